# Mirror bench test inputs

Each folder is one case of `tests/test_mirror_bench.py` and holds the `mirror_op.txt` that
`hyatherm.benches.mirror` reads. A row holds the scale column that wrdata writes, then the input current, the
output current and the nominal ratio (4), at inputs of 10 nA, 100 nA, 1 uA and 10 uA.

Every file is written by `make_cases.py` in this folder. To change a case, you edit the generator and run it from
the project root:

```
python3 tests/cases/mirror/make_cases.py
```

| Case | Output off 4 I_in at the four inputs | Expected ratio_err |
|---|---|---|
| inside | 0.99, 0.2, -0.1, 0 % | 0.99 % |
| past | 0.2, 0, 0.1, -1.01 % | 1.01 % |
| past_first | -1.01, 0, 0.1, 0.2 % | 1.01 % |
| dead | -100 % everywhere | 100 % |

The remaining cases must be rejected as bad data: `missing` holds no `mirror_op.txt`, `garbled` has a character in
a number, `nan` has a nan, `columns` has three columns, `zero_input` has an input current of zero and `empty` has
no rows.
