# Floorplan of tsense

The block is one cell, tsense, drawn by `blocks/tsense/layout.py` (`make layout`) from the primitives. It places
the reference tsense_ref as a subcell, five groups of its own devices in a column, and a routing channel between
the two. The picture is `doc/pictures/tsense_layout.png`.

![Layout of tsense](pictures/tsense_layout.png)

Sizes are those that `make layout` prints for the layout of run B1.

| part | devices | well and ring | size |
|---|---|---|---|
| tsense_ref (left, turned over) | the reference and its start-up | n-well on vdd, p-tap ring on vss | 65.2 x 130.3 um |
| tsense_pmirror (top right) | Mp4, Mp5, Mpr and their cascodes | n-well on vdd in an n-tap ring | 70.0 x 63.7 um |
| tsense_ptat | Mpa to Mpd | n-well on rail in an n-tap ring | 50.2 x 12.6 um |
| tsense_rail | Mnat stack, Mhv stack | p-tap ring on vss, the hvt stack in an n-well on rg inside an n-tap ring | 24.5 x 20.1 um |
| tsense_ctat | Mna to Mnd | p-tap ring on vss | 48.1 x 11.5 um |
| tsense_nmirror (bottom right) | Mn5, Mn6 and their cascodes | p-tap ring on vss | 23.8 x 30.8 um |

The block is 147.15 um x 144.65 um, 21285 um² (the row area allows 30000 um²).

## Mirrors

Mp4 and Mp5 share one turned row at 1:7, each unit a column of two L 20 um segments, spread evenly along the row
with a dummy at each end. Their cascodes lie in a flat row under them, unit over unit, so each cascode's source
lands on its own unit's drain track. The schematic gives Mp5 as one instance with m = 7, so the seven units share
the node between their segments. The layout straps those joints together on met2 for the same reason. Mpr and its
cascode sit beside them on the same channel and the same gate line vpg. Mn5 and Mn6 are drawn the same way at 1:4.
The cascodes' dummies are tied to a rail track in the channel, so no dummy is left floating.

## Cores

The difference of the gate-source voltages of Mnb and Mnd, and of Mpb and Mpd, is the reading, so each pair is
drawn on a common centroid. Both devices of a pair are split into two halves in the order B D D B, with a dummy
at each end of the group and Mna and Mnc (Mpa and Mpc) outside it. A split of the wider device alone (B D B)
moves V_diff by 21.4 mV at tt (20.1 mV to 22.6 mV over the corners), because the halves fall in another model bin
than the whole device. Splitting both moves V_N and V_P alike, and V_diff moves by 1.53 mV at most at tt and
2.19 mV at most at any corner (run SP1). Sign-off's LVS merges the parallel halves, so the schematic keeps one device each. The transfer function
is fitted to the extracted block, so the shift does not reach tf_err.

## Wells and rings

Every n-well has its own potential and its own n-tap ring:

| n-well | potential | why |
|---|---|---|
| tsense_ref, tsense_pmirror | vdd | sources of the PMOS mirrors |
| tsense_ptat | rail | the PTAT core's bodies on the rail, so that the supply does not reach V_P through body effect |
| tsense_rail (hvt stack) | rg | the hvt diode stack has its body on its own source |

The rail and rg wells are kept at least 1.5 um inside their group's outline, and the groups stand 1.5 um apart,
so wells of different potential are at least 3 um apart, above the kit's spacing of 1.27 um. The CTAT core, the
NMOS mirror and the native stack sit in p-tap rings on vss. The native stack keeps its thick-oxide and native
markers from Magic's generator and stays clear of every thin-oxide n-well. All segments of the native stack are
one finger of W 10 um and L 0.5 um, in one model bin. The matched cores are tagged for the ring rule, and
`make rings` finds both inside a closed tap ring.

## Routing

Each group brings every net that leaves it to its left edge on a met2 track, and holds nothing on met3. The
reference is turned over, so that its pins iout, vpg and vng face the channel. In the channel, each net has one
met3 column, and each track ends on its column with a via. The order of the columns keeps the reference's stubs
clear of the groups' stubs, and the layout script refuses two stubs of different nets that come closer than
0.2 um. vn and vp run in neighbouring columns, which is where the fault short_vn_vp joins them.

| port | metal | where |
|---|---|---|
| vdd | met3 | top of its column |
| vss | met3 | top of its column |
| vp | met3 | top of its column |
| vn | met3 | top of its column |
| iout | met3 | top of its column |

## Area

The paper's block takes 0.013 mm², and this layout takes 0.0213 mm². Two spaces are left empty. The right third of
the reference's n-well holds no device, and it faces away from the channel because the reference's pins are on the
other side. The groups below the PMOS mirror are narrower than it, which leaves about 45 um x 80 um beside them.
Filling either needs wiring that crosses the reference or a group on met4, and was not done in this layout.
