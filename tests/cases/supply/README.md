# Supply test inputs

Each folder is one case of `tests/test_supply.py` and holds the `supply.txt` that `hyatherm.benches.supply` reads. A file has the four columns that wrdata writes for `v(vp) v(vn)`, with the supply before each vector. The supply runs from 1.6 V to 2.0 V in 50 mV steps inside three temperature blocks at 14.5 C, 27 C and 39.5 C. The temperature is not written. A wrdata file has no room for a comment, so the source of the files is given here.

Every file is written by `make_cases.py` in this folder. To change a case, you edit the generator and run it from the project root:

```
python3 tests/cases/supply/make_cases.py
```

The good cases follow V_diff = -300 mV + S*(T - 27 C) + D*(vdd - 1.8 V), so sens is |D|/|S|.

| Case | S | D | Expected sens |
|---|---|---|---|
| hand | 2.5 mV/C | 1.0 mV/V | 0.4 C/V |
| falling | 2.5 mV/C | -1.0 mV/V | 0.4 C/V |
| flat | 0 | 1.0 mV/V | 1e6 C/V |
| inside | 2.5 mV/C | 4.975 mV/V | 1.99 C/V |
| past | 2.5 mV/C | 5.025 mV/V | 2.01 C/V |

The remaining cases must be rejected as bad data: `missing` holds no `supply.txt`, `garbled` has a character in a number, `nan` has a nan, `columns` has three columns, `coarse` steps the supply by 100 mV, `order` runs the 27 C block from 2.0 V down to 1.6 V and `disagree` has one supply column off by 50 mV.
