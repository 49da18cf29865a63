# Start-up settling test inputs

Each folder is one case of `tests/test_settle.py` and holds the files that `hyatherm.benches.settle` reads:
`startup_on.txt` (the ON operating point), `startup_ramp.txt` and `startup_held.txt` (the two transients). A row
holds the four columns that wrdata writes for `current vdiff` in `blocks/tsense/benches/startup.sp`: the scale,
iout, the scale again and V_diff. The tests read V_diff through `transfer.spice` in this folder (tf_s 2.5 mV/C,
so 0.1 C is 0.25 mV), so that they do not depend on the committed `blocks/tsense/transfer.spice`.

`deck` holds the files that the bench wrote on the block's schematic netlist at tt, -40 C and 1.6 V, with the first
40 rows of each run kept whole and one in every 50 after them. To make it again, from the project root after
`make netlist`:

```
python3 -c "from hyatherm import sim; print(sim.run_control(sim.bench_deck('blocks/tsense/benches/startup.sp', 'build/netlist/tsense.spice', 'tt', -40, 1.6), base='build/sim/settle', name='startup'))"
python3 tests/cases/settle/make_cases.py --deck FOLDER
```

where FOLDER is the folder that the first command prints.

Every other file is written by `make_cases.py` in this folder. To change a case, you edit the generator and run it
from the project root:

```
python3 tests/cases/settle/make_cases.py
```

The ON current is 10 nA and the ON value of V_diff is -350 mV in every case but `dead`. In the cases of the current
figures, V_diff is 0 V at the start and at its ON value from the next step on.

| Case | Runs | Expected |
|---|---|---|
| inside, past | 0.99 % off at 2 ms (ramp), 1.01 % off at 5 ms (held) | settle_err either side of 1 % |
| dead | ON current 0.9 pA, V_diff at its ON value | settle_err 100 %, vdiff_settle 1000 C |
| late, swapped | one run at 1 pA at 2 ms, settled at 3 ms | settle_err 99.99 % in either order |
| final_ramp_low, final_held_low | one run ends 0.5 % low | iout_final 9.95 nA in either order |
| hand | V_diff 0.15 mV off at 2 ms (ramp) and 0.12 mV off at 6 ms (held), 12 mV off at 1 ms | vdiff_settle 0.06 C |
| vdiff_inside, vdiff_past | 0.2475 mV off at 5 ms (ramp), 0.2525 mV off at 9 ms (held) | vdiff_settle 0.099 C and 0.101 C |
| vdiff_ramp_worse, vdiff_held_worse | 0.2 mV off in one run, 0.1 mV in the other | vdiff_settle 0.08 C in either order |

The remaining cases must be rejected as bad data: `missing` holds only `startup_on.txt`, `missing_held` has no
held run, `garbled` has a row cut short, `nan` has a nan current, `backwards` has two rows swapped, `short` ends
before 10 ms, `columns` has a ramp run in two columns, `garbled_vdiff` has a character in a V_diff number,
`nan_vdiff` has a nan V_diff and `disagree` has one row whose two scale columns differ.
