# Monte Carlo summary test inputs

Each folder stands for the output folder of one `signoff sim` run, with a folder `spec/tempsweep/CORNER_sample_N` for
every sample. A sample holds the `tempsweep.txt` that the bench writes and a `run.sp` that carries its seed. Every
file is written by `make_cases.py` in this folder, which you run from the project root:

```
python3 tests/cases/mc/make_cases.py
```

Each curve is the published line of `tests/cases/transfer/published.spice` (-0.4 V at 27 C, 2.5 mV/C) plus a known
error in C. A parabola of lin_err L reads 1.667 L off at -40 C without a trim and 1.643 L after it.

| Case | Samples | Expected |
|---|---|---|
| limits | parabolas of lin_err 0.99 C and 1.01 C, errors of 0.99 C and 1.01 C at -40 C alone, a parabola of 1.51 C, an offset of 20 C | each bound of the summary inside and just past |
| first, last | errors of 1.3 C and 0.4 C at -40 C, in either order | trim_err at most 1.3 C |
| corners | two samples at tt and two at ss | a row for each corner |
| short | sample 2 of 2 missing | refused |
| garbled | a character in a number | refused |
| unseeded | sample 1 has no deck | refused |
| empty | no tempsweep folder | refused |
