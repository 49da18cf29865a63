# Optimiser test inputs

Each folder holds the `supply0.txt` that `hyatherm.sizing.optimise.read_run` reads: the twenty columns that wrdata writes for the optimiser's ten probes, with the temperature before every vector. Every file is written by `make_cases.py` in this folder. To change a case, you edit the generator and run it from the project root:

```
python3 tests/cases/optimise/make_cases.py
```

| Case | Contents | Expected |
|---|---|---|
| good | V_diff -400 mV at 27 C rising 2.5 mV/C, straight | slope 2.5 mV/C, lin_err 0 |
| garbled | good with a letter in one number | rejected |
| columns | eighteen columns | rejected |
| coarse | a 25 C grid | rejected |
| missing | no file | rejected |
