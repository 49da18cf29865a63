# Delta-VBE test inputs

Each folder is one run folder of the `dvbe` bench for `tests/test_dvbe.py` and holds the `dvbe.txt` that `hyatherm.benches.dvbe` reads. A file has the four columns that wrdata writes for `v(e1) v(e8)`, with the temperature before each vector, on the grid of -40 C to 85 C in 12.5 C steps. A wrdata file has no room for a comment, so the source of the files is given here.

Every file is written by `make_cases.py` in this folder. To change a case, you edit the generator and run it from the project root:

```
python3 tests/cases/dvbe/make_cases.py
```

The cases are read with `ideality.json` of this folder (n = 1.012), so that they do not depend on the committed `blocks/primitives/dvbe_ideality.json`. The outer emitter sits at 0.70 V - 1.9 mV/C (T - 27 C), and the centre emitter is above it by ΔVBE. The ideal ΔVBE is n (kT/q) ln 8, which is 54.43 mV at 27 C. A ΔVBE that is high by a factor 1 + e reads T_K (1 + e), so its error is largest at 85 C (358.15 K).

| Case | ΔVBE | Expected |
|---|---|---|
| ideal | n (kT/q) ln 8 | temp_err 0, dvbe27 54.43 mV |
| high | 1.5 % high | temp_err 0.015 x 358.15 K = 5.372 C |
| inside, past | high by 0.99 C and 1.01 C at 85 C | temp_err 0.99 C and 1.01 C, either side of the 1.0 C limit |
| ratio_one | 0, equal current densities (review case DR-6) | temp_err 358.15 C, a failing figure rather than 0/0 |

The remaining cases must be rejected as bad data: `missing` holds the output of an ngspice run that stopped and no `dvbe.txt`, `garbled` has a character in a number, `nan` has a nan, `columns` has three columns, `coarse` is on a 25 C grid and `disagree` has one temperature column off by 0.5 C. In `bad_ideality`, `garbled.json` is cut short, `stranger.json` names another generator, `text.json` gives the ideality as a string and `wide.json` gives 1.5, outside 0.9 to 1.2.

The array with seven outer units of review case R2-2 is not a file here. `tests/test_dvbe.py` writes it from the committed ideality, and also simulates a schematic with one outer unit left out.
