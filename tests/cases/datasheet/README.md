# Datasheet test inputs

Each folder stands for the output folder of one signoff run, as `hyatherm.datasheet` reads it: `spec/table.md`,
`spec/values.csv`, `report.json` and a folder `spec/BENCH/CORNER[_KEY_VALUE...][_sample_N]` for each run, holding the
`run.log` or `post.log` that the bench prints. The project commits no log, so the cases are not committed either.
`tests/test_datasheet.py` writes them afresh into a temporary folder at the start of every session with
`make_cases.py` in this folder. To look at them, you write them into a folder of your own from the project root:

```
python3 tests/cases/datasheet/make_cases.py /tmp/datasheet_cases
```

`sheet.toml` is the project's configuration (`signoff/tsense.toml` and the file it includes) cut to the corners tt,
ss and ff and to three mismatch samples a row, in one file. The tempsweep runs are curves about the published line
of `transfer.spice` (-350 mV at 27 C, 3 mV/C), and their `post.log` is what `hyatherm.benches.tempsweep` prints for
them. The other benches print figures set in the generator.

| Case | Contents | Expected |
|---|---|---|
| signoff | every row at its corners, points and samples | op_on least at ss and greatest at ff, idd_max greatest at ss and least at ff; idd_mc and idd_typ over the op samples 130, 133 and 139 nA (mean 134 nA, 3 sigma 13.75 nA); startup, area and iref_line_temp without a mismatch run |
| schematic | the rows without samples, at tt, scaled by 0.999 | the schematic column; rows with samples read "not run" |
| past | idd_typ 200.01 nA | idd_typ not met |
| no_table | `spec/table.md` removed | refused |
| garbled | one number of `values.csv` garbled | refused |
| absent_row | the lines of ref_on removed from `values.csv` | refused |
| tt.csv, corners.csv | Monte Carlo records with the header that `make mc` writes | the run named from the header |
| headless.csv | tt.csv without its header | refused |
