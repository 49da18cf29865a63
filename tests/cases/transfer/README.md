# Transfer function test inputs

These are the inputs of `tests/test_transfer.py`. Each folder holds one `tempsweep.txt` in the wrdata format of
the tempsweep bench (see `tests/cases/tempsweep/README.md`), and each `.spice` file is a published transfer
function as `hyatherm.benches.tempsweep` reads it. The tempsweep tests read `published.spice` as their transfer
function too.

Every file is written by `make_cases.py` in this folder. To change a case, you edit the generator and run it from
the project root:

```
python3 tests/cases/transfer/make_cases.py
```

## Sweeps

The published line of the tests is V_diff = -0.4 V + 2.5 mV/C * (T - 27 C), as in `published.spice`.

| Case | V_diff | Expected |
|---|---|---|
| curved | the published line plus 1 uV/C^2 * (T - 27 C)^2 | tf_v0 -0.39845775 V, tf_s 2.491 mV/C when fitted |
| shift_up, shift_down | the published line moved by +1 mV and -1 mV | tf_err 0.4 C for both |
| inside, past | the published line moved by 2.475 mV and 2.525 mV | tf_err 0.99 C and 1.01 C |
| falling | -2.5 mV/C through -0.4 V at 27 C, moved by +1 mV, read with `falling.spice` | tf_err 0.4 C |
| cold | the published line, 2 mV high at -40 C and 1 mV low at 85 C | tf_err 0.8 C, worst at -40 C |
| hot | the cold case's errors reversed, 1 mV low at -40 C and 2 mV high at 85 C | tf_err 0.8 C, worst at 85 C |

The fit of the curved case is worked out by hand. With x = T - 22.5 C, the centre of the grid, the parabola is
a * (x^2 - 9x + 20.25). On the symmetric grid the best-fit line of x^2 is its mean, 1562.5 C^2, so the parabola's
line is a * (1582.75 - 9x). This lowers the slope by 9a and, at 27 C (x = 4.5 C), raises the line by 1542.25a.
With a = 1 uV/C^2 that gives tf_s = 2.491 mV/C and tf_v0 = -0.4 V + 1.54225 mV = -0.39845775 V.

## Transfer files

`published.spice` and `falling.spice` hold tf_v0 = -0.4 V with tf_s = 2.5 mV/C and -2.5 mV/C. The other files must
be refused.

| File | Fault |
|---|---|
| garbled.spice | tf_s is 2.5x-3 |
| suffix.spice | tf_v0 is -400m, a SPICE suffix |
| no_slope.spice | no tf_s |
| doubled.spice | tf_v0 twice |
| zero.spice | tf_s is 0 |
| nan.spice | tf_s is nan |
| stray.spice | a line that is neither a comment nor a .param |

A missing file is tested with a path that does not exist.
