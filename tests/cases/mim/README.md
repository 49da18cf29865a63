# MIM bench test inputs

Each folder is one case of `tests/test_mim.py` and holds the `mim_ac.txt` that `hyatherm.benches.mim` reads. A row
holds the four columns that wrdata writes in `blocks/primitives/benches/mim.sp`: the scale (the frequency), the
frequency again as a real vector, then the real and the imaginary part of `i(vtop)`, the current of the 1 V AC
source on the top plate. The bench reads C = -Im(i(vtop)) / (2 pi f).

`deck` is the file that the bench wrote on the schematic netlist `build/netlist/prim_mim.spice` at tt and 27 C,
copied unchanged from its run folder. To make it again, from the project root after `make layout`:

```
python3 -c "from hyatherm import sim; print(sim.run_control(sim.bench_deck('blocks/primitives/benches/mim.sp', 'build/netlist/prim_mim.spice'), base='build/sim/mim', name='mim'))"
```

and copy `mim_ac.txt` from the folder that it prints.

Every other file is written by `make_cases.py` in this folder. To change a case, you edit the generator and run it
from the project root:

```
python3 tests/cases/mim/make_cases.py
```

| Case | Contents | Expected cap |
|---|---|---|
| deck | the bench's own output, 2 x 2 units of 10 x 10 um at tt | 824.18 fF |
| hand | 1 pF at 1 MHz: Im(i(vtop)) = -2 pi 1e6 1e-12 A | 1000 fF |

The remaining cases must be rejected as bad data: `missing` holds no `mim_ac.txt` (only `run.txt`, as if ngspice stopped before wrdata), `garbled` has a
character in a number, `columns` has three columns and `two_rows` has two frequencies.
