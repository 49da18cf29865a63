# Hyatherm

Hyatherm is a sky130 library of matched layout primitives and the all-MOS subthreshold temperature sensor of
"A 40 nW CMOS-Based Temperature Sensor with Calibration Free Inaccuracy within ±0.6 °C" (Chouhan and Halonen,
Sensors, 2019), built from them. Sizes are written by code, schematics are drawn in xschem and stamped from the
sizes, device cells come from Magic's sky130 generators, and blocks are placed and wired with klayout.db.

The sensor block tsense places the reference tsense_ref beside two temperature-sensing cores. The CTAT core
(Mna to Mnd, biased by PMOS copies of the reference at a mirror ratio N of 7) gives V_N above vss. The PTAT core
(Mpa to Mpd, biased by NMOS copies at a ratio K of 4) gives V_P below an on-block rail, which a native source
follower of 16 segments holds one gate voltage below a diode-connected hvt stack, so V_P does not follow the
supply. The reading is V_diff = V_P - V_N, negative over -40 to 85 °C and rising about 3.0 mV/°C (run B1). The topology,
its equations and the rail study are in `doc/topology.md`. The block is laid out whole from the primitives
(`blocks/tsense/layout.py`), and every row is judged on its extracted netlist. Its floorplan is in
`doc/floorplan.md`.

The reference tsense_ref is a resistorless beta multiplier (Mn1 and Mn2 at 1:8 in weak inversion, Mn3 a triode
stack of 8 segments, Mn4 its diode-connected driver of 16 segments, a PMOS mirror) with a start-up branch and an
nfet copy of the reference current on iout. Every unit of the pair, the copy and the PMOS mirror is a
self-cascode, so the current holds within about 1 %/V from 1.6 V to 2.0 V. Its topology and start-up branch are
explained in `doc/design_review.rst`. Pictures of both schematics and of both layouts are in
`doc/pictures/` (`make pictures` draws them again).

| pin of tsense | direction | function |
|---|---|---|
| vdd | supply | 1.8 V (1.6 V to 2.0 V) |
| vss | supply | ground and substrate |
| vp | output | PTAT core output V_P |
| vn | output | CTAT core output V_N |
| iout | output | sinks a copy of the reference current (12.5 nA at tt and 27 °C on the schematic, run Z2 in `doc/runs.md`) |

tsense_ref has the pins vdd, vss and iout, and exports the gates of its PMOS mirror (vpg) and of its NMOS pair
(vng) to bias the cores' copies.

The primitives that the blocks are drawn from (ratioed mirror, series stack, n-tap and p-tap rings,
common-centroid pair, MIM array, segmented xhigh_po resistor and the 1:8 PNP array) each have a test instance in
`blocks/primitives/`, signed off alone by `signoff/primitives.toml`. Their parameters, characterisation and
pictures are in `doc/primitives.md`. A pair or PNP array that a layout places must sit inside a closed tap ring,
which `make rings` checks on every built layout.

After extraction (run B1 in `doc/runs.md`), the block takes 21285 µm² and draws 132 nA at tt and 27 °C. At the
12.5 °C steps of the tempsweep bench, V_diff deviates at most 0.34 °C from its own line at tt, and more between
them. |V_diff| stays at least 114 mV over every corner at 1.6 V, 1.8 V and 2.0 V. At 27 °C the reading moves at
most 1.07 °C/V of supply from 1.6 V to 2.0 V (sf), and this sensitivity grows with temperature. Two milliseconds
after the start of a 100 µs supply ramp at -40 °C, the reading is within 0.025 °C of its final value at every
corner. A slower supply ramp fails this: the start-up branch then lets go before the loop holds, and the reference
takes longer to settle, the longer the ramp. Read through the published transfer function
(`blocks/tsense/transfer.spice`), 40 mismatch samples at tt are off by 0.37 °C to 4.01 °C, so the block needs a
trim to reach the paper's accuracy. It is a one-point-trim sensor. After its own offset at 27 °C is removed, 500
samples at tt read within 0.64 °C over -40 °C to 85 °C, and 500 samples at each other corner within 1.26 °C at
worst (runs MC1 and MC3, `make mc` and `make mc-corners`).

## Views of the block

Beside its schematic and layout, tsense has the views that a design at the next level uses.

| view | file | how it is made |
|---|---|---|
| symbol | `blocks/tsense/tsense.sym` | drawn in xschem, pins in the subckt's order vdd vss vp vn iout |
| testbench | `blocks/tsense/tb_tsense.sch` | drawn in xschem, the block with a 1.8 V supply and iout held at 0.9 V |
| LEF abstract | `blocks/tsense/tsense.lef` | written from `build/gds/tsense.gds` by `python3 -m hyatherm.lef` |
| Verilog-A model | `blocks/tsense/tsense.va` | fitted to the extracted block by `make model`, compiled by OpenVAF (below) |
| datasheet | `doc/datasheet.md` | written by `make datasheet` from a sign-off run, the schematic at tt and the Monte Carlo records |

`make layout` writes the abstract to `build/lef/tsense.lef` every time it draws the block, and `make lef` copies it
over the committed one, which you do after every change to the layout. Sign-off refuses a committed abstract that
differs from the one just built. The abstract is a CLASS BLOCK of 147.15 µm by 144.645 µm whose size is the outline
on prBoundary (235/4). Each pin is the met3 column under its label. li1, met1 and met2 are obstructed over the
whole outline, and met3 too, less a gap of 0.3 µm around each pin, so you reach the pins from met4. No wire of
your chip can then pass between the block's shapes and couple into V_P and V_N, whose output resistances are
22 MOhm and 1.3 MOhm. The block draws nothing on met4 or above, which you may route over it. vdd and vss are
INOUT with USE POWER and GROUND, vp and vn are OUTPUT, and iout is OUTPUT with USE ANALOG because it carries a
current.

The testbench holds no models and no analysis. `tests/test_views.py` netlists it, adds the tt models, the
extracted block (`make extract` writes `build/extracted/tsense.spice`) and the ON state of the reference, and
checks that its operating point is the block's: V_diff from -450 mV to -250 mV, iout from 5 nA to 30 nA and a
supply current under 200 nA. `make pictures` draws both views into `doc/pictures/`.

## Sign-off

The project is signed off by `signoff`, a tool that must be installed on the machine (`signoff help` describes it).
It judges DRC, LVS, extraction and the specification on the extracted netlist. A run is signed off only when its
last line is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that every failure stands in `signoff/pending`,
the list of what is not built or not met yet.

## Set-up and use

You need Magic, netgen, KLayout, xschem, ngspice, OpenVAF, the sky130A PDK under `$PDK_ROOT`, and Python 3.10 or
later.

```
python3 -m pip install -e '.[test]'
make         # build every netlist and layout, then sign off tsense
make rings   # check that every pair and PNP array sits inside a closed tap ring
make lef     # copy the LEF abstract of the block just built over the committed one
make test    # unit tests, the ring check, then every signoff run
make pictures  # redraw the schematic and layout pictures in doc/pictures (needs xvfb-run)
make check-model  # compare the behavioural model with the extracted block
make datasheet  # sign off, run the schematic at tt and write the datasheet doc/datasheet.md with its plots
make mc      # 500 mismatch samples at tt, summarised into doc/mc/tt.csv (make mc-corners: every corner)
```

`make sizing` sizes the reference again and rewrites `blocks/tsense/sizing.json` and its report. It runs about
320 ngspice simulations, most of them the model checks of every size at every corner, which are cached in
`build/`, so it is not part of `make`. `make cores` sizes the cores from the equations and rewrites the cores part
of the same file and `blocks/tsense/cores-report.md`. It refuses every choice that draws a size whose model fails
at some corner, ranks the other choices by the equations, calibrated by one ngspice run, and checks them best
first at every corner and supply until one holds every limit (run K2 ranked 192 of 288 choices, and the first
one checked held). `make optimise` works out the same sizing of the cores at its start, from the reference's part
of the file alone, and searches from there, so its result does not depend on the cores part that an earlier run
wrote. It rewrites the cores part with its own result, and its report goes to `blocks/tsense/sizing-report.md`.
It runs scipy's Nelder-Mead on lin_err at tt, with the schematic simulated at every corner and at 1.6 V, 1.8 V
and 2.0 V in every evaluation and a penalty past each limit of the sizing. It is limited to 120 evaluations and
40 more with N and K rounded. Each evaluation runs one deck at each of the five corners, and run O2 took
52 minutes with `--workers 3`. Every package the project imports was served by PyPI, so nothing stands in
for a missing one.

`make transfer` extracts the block (`signoff extract`), fits the published transfer function
T = 27 °C + (V_diff - tf_v0) / tf_s to a run of the tempsweep bench on the extracted netlist at tt and 1.8 V, and
rewrites `blocks/tsense/transfer.spice`. tf_s is the least-squares slope of V_diff from -40 °C to 85 °C, and tf_v0
is that line's value at 27 °C. The file is committed, and the tempsweep and startup benches read it, so you remake
it only when the block changes. To fit the schematic instead, run `python3 -m hyatherm.benches.transfer` alone.

`blocks/tsense/tsense.va` is a behavioural Verilog-A model of the block, for simulations of a system around it. V_P
and V_N are polynomials in temperature and supply, each behind its own output resistance, which follows temperature
as a parabola (22.2 MOhm on vp and 1.28 MOhm on vn at tt, 27 °C and 1.8 V, about 16 % less at -40 °C). The supply
current and the iout copy are exponentials of polynomials, and the copy also follows its pin voltage and falls
smoothly to zero below about 0.1 V, as the transistor does. Outside 1.6 V to 2.0 V the model holds the supply at
the nearer bound, and every output falls to zero as the supply drops below about 0.1 V, so a power-up ramp starts
from rest. The model has no start-up time, so a system simulated with it must not read the sensor before the
block's start-up time in the datasheet. Every coefficient is a `parameter real`, which you can override on the
`.model` line. To use the model in ngspice, you compile it with OpenVAF and load it before the netlist is read
(ngspice takes a relative path from the netlist's folder):

```
openvaf blocks/tsense/tsense.va -o build/model/tsense.osdi

.model tsense_model tsense
Nsense vdd 0 vp vn iout tsense_model
.control
pre_osdi build/model/tsense.osdi
...
.endc
```

`make model` extracts the block and fits the model again to the extracted netlist at tt, from -40 °C to 85 °C at
1.6 V, 1.8 V and 2.0 V, in about one minute on 3 cores. The file is committed, so you remake it only when the block
changes. `make check-model`, which `make test` runs as a test, compiles the committed model and compares it with the
extracted block at -40 °C and 85 °C at both ends of the supply, at 5 °C and 1.7 V, and at 27 °C and 1.8 V. V_diff
must agree within 0.2 °C through tf_s, and idd, iout and the output resistances within 5 %. In run VA2 the model is
at most 0.015 °C, 0.087 % on the currents and 0.32 % on the resistances off.

`python3 -m hyatherm.sizing.techparams` fits eta, Vth and mu*Cox of every device size in `blocks/tsense/sizing.json`
at the five corners, from -40 °C to 85 °C in steps of 12.5 °C and at 27 °C, and prints them at -40, 27 and 85 °C.
You can name a model and size instead (`--models nfet_03v3_nvt:2:0.905`). Each device is swept in gate voltage at
a drain-source voltage of 1 V, and the values are cached in `build/techparams/`, one JSON file per kit, model, W
and L. Vth is signed for nfets and a magnitude for pfets. The models known to the sweep are nfet_01v8, pfet_01v8,
pfet_01v8_hvt and the native nfet_03v3_nvt, whose model bins cover L from 0.5 µm to 0.908 µm only. A size that the
kit's model refuses at some corner stops with the model, size and corner named.

CI (`.ci/run`) installs the Python packages, runs `make test` with an empty HOME and prints `signoff/pending` last.
On a clean clone limited to 2 cores it took 25 min 6 s (run C12 in `doc/runs.md`), against a budget of 45 minutes.
The block's sign-off simulates the extracted netlist and runs 220 temperature sweeps. 200 of them are the 40
mismatch samples at each corner of the stretch row mc_yield_corners, which the rows mc_yield and vdiff_margin_mc
share at tt.

## Layout of the repository

| path | contents |
|---|---|
| `hyatherm/` | the Python library: simulation, schematic stamp, sizing, primitives, drawing |
| `blocks/primitives/` | test instances of the primitives, their parameters and benches |
| `blocks/tsense/` | schematics, sizing, layout script, benches, studies and behavioural model of the sensor block |
| `signoff/` | sign-off configurations, the locked limits and the open list |
| `tests/` | unit tests, their inputs (`cases/`) and the planted faults (`faults/`) |
| `doc/` | primitives, topology of the cores, floorplan, design review and run records |
