# Layout primitives

The blocks of Hyatherm are drawn from a small set of primitives, each a generator in `hyatherm/primitives/` with
`draw(layout, params)`, which returns a cell with its ports labelled on metal, and `netlist(params)`, which returns
the schematic view as a SPICE subcircuit. Every device cell comes from Magic's sky130 generators through
`hyatherm/magic.py`, so no kit layout is copied. The fixed pnp_05v5 device is the one exception the generator makes
itself, because it places the kit's own cell.

Each primitive has a test instance in `blocks/primitives/`: a script `CELL.py` that places the generator's cell in a
top cell with its ring and pins, and `CELL.json`, which holds the parameters. `make layout` builds all of them into
`build/gds/` and `build/netlist/`, and `make test` signs them off alone with `signoff run signoff/primitives.toml`.
You can build one instance with `python3 blocks/primitives/layout.py prim_pair`.

Every figure below comes from run P1 in `doc/runs.md` (the extracted netlists at 27 °C) unless a run is named. The
corners of the crossings are in run X2, and the schematic's figures and hand values beside them in run Q1.

## Ratioed current mirror (prim_mirror)

![prim_mirror](pictures/prim_mirror_layout.png)

The mirror draws its units in one row, spread so that each device's units are centred on the row, with one dummy at
each end. The gates are strapped below the row, and met2 tracks over the row carry every drain and gate.

| parameter | test instance |
|---|---|
| device | nfet_01v8, W 4 um, L 4 um |
| units | 1 input (diode), 4 output, 2 dummies |
| row | dummy, out, out, in, out, out, dummy |
| ports | in, out, vss (p-tap ring) |

| figure | limit | tt | over the corners |
|---|---|---|---|
| ratio_err, 10 nA to 10 uA at equal drain voltages | <= 1 % | 5.3e-8 % | 7.5e-9 to 5.3e-8 % |
| sigma of the ratio at 10 nA, 20 mismatch samples (stretch) | none | 2.61 % | |
| area | | 324 um² | |

The bench `mirror` holds the output drain at the input's own voltage, so the ratio error is read without the
output conductance. Because the extraction adds only capacitance, the ratio is exact to the solver's tolerance. The
error that a designer must budget for is mismatch, which is 2.6 % (one sigma) at 10 nA for this size and 3.3 % at
ss and -40 °C.

## Series stack (prim_stack)

![prim_stack](pictures/prim_stack_layout.png)

The stack chains equal devices drain to source under one gate bar a row, folded as a serpentine when a row is
full, with the gate bars joined on a met2 spine. Every device longer than 20 um in a block is drawn this way,
because the kit's models bin only up to L 20 um.

| parameter | test instance |
|---|---|
| device | nfet_01v8, W 1 um, L 5 um |
| segments | 4 in one row |
| ports | d, g, vss (p-tap ring) |

The bench `stack` compares the stack with one nfet_01v8 of the summed length (L 20 um) at a drain voltage of
0.9 V.

| figure | tt | over the corners | ss, -40 °C | ff, 85 °C, 1.6 V |
|---|---|---|---|---|
| I_stack / I_single at V_GS 0.5 V (stretch) | 0.905 | 0.894 to 0.905 | 0.766 | 0.929 |
| I_stack / I_single at V_GS 1.2 V (stretch) | 0.956 | 0.952 to 0.960 | 0.936 | 0.965 |

The stack carries 5 to 10 % less current than one long device at 27 °C, and 23 % less in weak inversion at ss and
-40 °C. The model of an L 5 um device is not that of an L 20 um device cut in four, so you should size a stack from
its own simulation, not from the single device's. A two-segment chain reads 1.74 to 1.94 times the current of the single
device (run Q1), so the bench catches a wrong segment count.

## Tap rings (prim_nring, prim_pring)

![prim_nring](pictures/prim_nring_layout.png)

A ring closes tap, li and met1 around a box, with licon and mcon on its centre line, its implant, and for an n-tap
ring the n-well. Bars of tap can cross the box so that no diffusion lies 15 um or more from a tap. The test
instances put one device inside each ring, tied by its body alone, because a ring without a device has nothing to
compare in LVS.

| parameter | prim_nring | prim_pring |
|---|---|---|
| ring | n-tap in n-well, net vdd | p-tap, net vss |
| device inside | pfet_01v8, W 2 um, L 1 um | nfet_01v8, W 2 um, L 1 um |
| ports | g, d, s, vdd | g, d, s, vss |
| area | 40.2 um² | 37.6 um² |

The bench `rings` wires the two devices as an inverter, which switches only when both bodies are tied through
their rings.

| figure | tt | over the corners | ss, -40 °C | ff, 85 °C, 1.6 V |
|---|---|---|---|---|
| switching point (stretch) | 0.661 V | 0.624 to 0.699 V | 0.652 V | 0.592 V |
| largest crossing current (stretch) | 2.11 uA | 1.69 to 2.59 uA | 0.49 uA | 1.52 uA |

Note that in this kit's models the sf corner makes the nfet faster and the pfet slower than tt (the switching point
falls to 0.624 V), and fs the other way round.

## Common-centroid matched pair (prim_pair)

![prim_pair](pictures/prim_pair_layout.png)

The pair draws two devices A and B in two rows, ABBA over BAAB, with one dummy at each end of every row, so the
centroids of A and B coincide exactly. The rows face each other over a channel of five met2 tracks (da, db, s, da,
db), and the wiring of db is that of da turned half a turn about the centre, so both drains see the same wire.

| parameter | test instance |
|---|---|
| device | nfet_01v8, W 2 um, L 2 um |
| units | 4 of A, 4 of B, 4 dummies |
| ports | da, db, ga, gb, s, vss (p-tap ring) |
| area | 362 um² |

| figure | value |
|---|---|
| wiring capacitance of da, db (the extracted capacitors on each net) | 7.00 fF, 7.03 fF |
| offset sigma, both halves diode-connected at 1 uA, 20 samples at tt (stretch) | 1.24 mV |
| offset sigma on the schematic (run Q1) | 1.03 mV |
| Pelgrom estimate from the kit's mismatch parameters (run Q1) | 1.34 mV |

## MIM capacitor array (prim_mim)

![prim_mim](pictures/prim_mim_layout.png)

The array places rows by columns of cap_mim_m3_1 units 1.2 um apart on one met3 plate, which joins the bottom
plates, and a met4 strap up each column joins the top plates to a met4 bus over the array.

| parameter | test instance |
|---|---|
| units | 2 x 2, each W 10 um, L 10 um |
| ports | top, bottom |
| area | 663 um² |

The bench `mim` reads the capacitance from the AC current into the top plate at 1 MHz.

| figure | tt | ss (cap high) | ff (cap low) |
|---|---|---|---|
| capacitance, extracted (stretch) | 870 fF | 982 fF | 766 fF |
| capacitance, schematic (run Q1) | 824 fF | 936 fF | 720 fF |
| hand value, 4 x (2.0 fF/um² x 100 um² + 0.15 fF/um x 40 um) | 824 fF | | |

The extraction adds 46 fF (5.6 %) at every corner, of which 43 fF is Magic's met4-over-met3 wiring capacitance
between the plates and 3 fF runs from the top plate to the substrate. Part of the former is likely counted again
beside the device, where the model already holds it, so the extracted figure is an upper bound.

## Segmented xhigh_po resistor (prim_xres)

![prim_xres](pictures/prim_xres_layout.png)

The resistor places S segments side by side at the generator's own spacing and joins them in series on met1,
under one psdm strip. The project's p-tap ring is the body of every segment.

| parameter | test instance |
|---|---|
| segments | 4 of res_xhigh_po_0p69, L 10 um |
| ports | a, b, vss |
| area | 119 um² |

| figure | tt | ss (res high) | ff (res low) |
|---|---|---|---|
| resistance at 1 uA (stretch) | 126.2 kΩ | 145.1 kΩ | 107.3 kΩ |
| hand value, 4 x (2000 Ω/sq x 10 um + 2 x 188.2 Ω um) / 0.634 um | 128.6 kΩ | | |

The hand value is the generator's own formula with the model's effective width (W - 0.056 um). The model's smaller
end resistance and shorter effective length leave the bench 1.9 % below it. Note that ngspice 45 does
not apply the model's body temperature coefficient: the chain reads 107.26 kΩ at 27 °C and 107.22 kΩ at 85 °C at
ff (run X2). The model's body resistor has a voltage-dependent value, which ngspice evaluates without the .model's
tc1 and tc2, so you must not take a temperature coefficient of this resistor from simulation.

## 1:8 PNP array (prim_pnp8)

![prim_pnp8](pictures/prim_pnp8_layout.png)

The array abuts nine pnp_05v5_W3p40L3p40 units at a 6.7 um pitch, with tap filling the gaps between their collector
rings. The centre emitter (e1) is taken out apart, the eight outer emitters are joined on met2 (e8), and every base
is joined on met1 (b). The collectors are the substrate (vss).

| parameter | test instance |
|---|---|
| units | 3 x 3, centre unit apart |
| ports | e1, e8, b, vss |
| area | 520 um² |

The bench `dvbe` forces 1 uA into the centre emitter and 1 uA in total into the eight outer ones, sweeps -40 °C to
85 °C, and reads the temperature absolutely as T = q ΔVBE / (n k ln 8). The ideality n = 1.011826 is fitted once on
a single unit at tt and 27 °C by `python3 -m hyatherm.benches.ideality` (run I1) and committed in
`blocks/primitives/dvbe_ideality.json`. It is never fitted on the array under test.

| figure | limit | tt | worst corner |
|---|---|---|---|
| temp_err, largest \|T_dvbe - T\| from -40 °C to 85 °C | <= 1 °C | 0.27 °C | 0.39 °C (ss) |
| ΔVBE at 27 °C | | 54.42 mV | 54.39 to 54.45 mV |
| hand value, (kT/q) ln 8 x n at 27 °C | | 54.42 mV | |

An array that joins seven outer units instead of eight reads 22.7 °C off through the same n (run Q1), so the bench catches
it although LVS of such a layout against its own schematic would match.

## Guard-ring rule

A pair or PNP array that a layout places must lie inside a closed tap ring. You mark its instance with
`hyatherm.rules.rings.tag(instance, "pair")` (or `"pnp8"`), which sets GDS property 1 on it, and draw the ring with
`ring.draw` (or `common.enclose` in a test instance). The rule merges the tap of the whole hierarchy and looks for
each tagged instance's bounding box inside one hole of a tap loop, so a gap of one grid step in the ring fails.

```
python3 -m hyatherm.rules.rings --expect pair --expect pnp8 build/gds/*.gds
```

It prints `guard ring missing` with the kind, the cell and its box for each instance outside every ring, and exits
with 1. A missing or unreadable GDS, an unknown tag, or an expected kind that no layout tags also fails. `make rings`
runs it on every built layout. The faults pair_ring_deleted and pnp_ring_deleted remove the ring from a copy of
prim_pair and prim_pnp8 (`tests/faults/delete_ring.py`), and the rule must then report it.
