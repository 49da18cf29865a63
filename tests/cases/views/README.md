# Inputs of the view tests

These files are read by `tests/test_views.py`.

| File | Contents | Expected |
|---|---|---|
| `tiny.lef` | the abstract that `python3 -m hyatherm.lef` writes for the tiny layout that the test draws (`tiny()`), with pin a as INOUT POWER and pin b as OUTPUT ANALOG | equal to the abstract written again |
| `garbled_tb.spice` | a testbench netlist that lost its `.subckt tb_tsense` line and is cut off | refused before ngspice runs |
| `garbled_extracted.spice` | an extracted netlist cut off in its second device, with no `.ends` | ngspice stops with an error |
| `garbled_device.spice` | the same netlist closed by `.ends`, so its second device names no model | ngspice stops with an error |

The tiny layout has a boundary from (-1, -2) to (19, 8) µm drawn as two overlapping halves, the met3 pins a
(2, 5 to 4, 7) and b (14, 1 to 15, 7), one more met3 box, a met1 box and a met1 ring, and a subcell whose met2 box
is placed at (6, 1). Its OBS is the whole outline on met1 and met2 and, on met3, the outline less a gap of 0.3 µm
around each pin, cut into six rectangles. The abstract was checked by hand against these coordinates. After a change to the generator's
format, you write `tiny.lef` again from the project root:

```
python3 -c "import sys; sys.path.insert(0, 'tests'); import test_views; test_views.write_case()"
```
