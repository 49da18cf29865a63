# Behavioural model test inputs

These are the inputs of `tests/test_model.py`. The `.txt` files are ngspice output as the check reads it, with
the values that `print` gives one point of the model check. The `.va` files are model files that
`hyatherm.model.read_model` must refuse. Every file is written by hand.

| File | Content | Expected |
|---|---|---|
| point.txt | vp, vn, idd and iout of the extracted block at tt, 27 C, 1.8 V (run of `make check-model`) | read |
| garbled.txt | vn printed as 6.64x550e-01 | refused, vn not a number |
| nan.txt | idd printed as nan | refused, idd not finite |
| no_iout.txt | no iout line | refused, iout printed 0 times |
| doubled.txt | vp printed twice | refused, vp printed 2 times |
| garbled.va | vp_0 is 0.3x15 | refused, not a number |
| suffix.va | rp is 22.2M, a SPICE suffix | refused, not a number |
| short.va | the V_P polynomial alone | refused, no parameter vn_0 and the rest |

A missing model file and a missing netlist are tested with paths that do not exist.
