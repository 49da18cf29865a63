# Temperature sweep test inputs

Each folder is one case of `tests/test_tempsweep.py` and holds the `tempsweep.txt` that `hyatherm.benches.tempsweep` reads. A file has the eight columns that wrdata writes for `v(vp) v(vn) idd iout`, with the temperature before every vector, on the grid of -40 C to 85 C in 12.5 C steps. A wrdata file has no room for a comment, so the source of the files is given here.

Every file is written by `make_cases.py` in this folder. To change a case, you edit the generator and run it from the project root:

```
python3 tests/cases/tempsweep/make_cases.py
```

The curves are built to give known figures. The parabola cases add a*(T - 22.5 C)^2 to a line, which leaves the best-fit line by 2343.75*|a| at both ends of the grid.

| Case | V_diff and currents | Expected |
|---|---|---|
| parabola | 2 mV/C with a = 1 uV/C^2 | slope 2 mV/C, lin_err 1.171875 C, iref_tc 1500 ppm/C |
| falling | -2 mV/C with the same parabola | slope -2 mV/C, within 0 |
| inside, past | lin_err 0.99 C and 1.01 C | either side of the 1.0 C limit |
| within_inside, within_past | lin_err 1.49 C and 1.51 C | within 1 and 0 |
| shallow | straight, 0.99 mV/C | within 0 |
| weak | iout 0.99 nA at -40 C | within 0 |
| flat | constant -300 mV | lin_err 1000 C, within 0 |
| dead | V_diff 0, currents of pA | lin_err 1000 C, iref_tc 0 |
| cold, hot | worst deviation, idd peak and iout dip at opposite ends, then mirrored | equal lin_err, idd_max 150 nA, iout_min 8 nA |
| negative | -500 mV to -100 mV | vdiff_min 100 mV |
| crossing, touching | -65 mV to 55 mV and -60 mV to 60 mV | vdiff_min 0 |
| margin | 49 mV to 299 mV | vdiff_min 49 mV |
| trim_cold, trim_hot | errors of 1.2 C at one end and 0.8 C at the other, zero at 22.5 C and 35 C, then mirrored | trim_err 1.2 C |
| trim_gain | 1.1 times the published slope | trim_err 6.7 C (at -40 C) |
| trim_middle | errors of 0.5 C at 22.5 C and -0.5 C at 35 C | offset 0.14 C at 27 C, trim_err 0.64 C |

The trim cases are read through the published slope of 2.5 mV/C, and their error at each grid point is in C.

The remaining cases must be rejected as bad data: `missing` holds no `tempsweep.txt`, `garbled` has a character in a number, `nan` has a nan, `columns` has six columns, `coarse` is on a 25 C grid, `backwards` has two rows swapped and `disagree` has one temperature column off by 0.5 C.

The tests read every sweep with the transfer function in `tests/cases/transfer/published.spice`, so that they do not depend on the committed `blocks/tsense/transfer.spice`.
