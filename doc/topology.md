# Cores and the PTAT rail

The sensor block tsense places the reference tsense_ref and two temperature-sensing cores beside it. The CTAT
core gives V_N above vss, the PTAT core gives V_P below an on-block rail, and the reading is V_diff = V_P - V_N.
You find the drawing in `blocks/tsense/tsense.sch` and its picture in `doc/pictures/tsense_sch.png`. Sizes are
stamped from the `cores` part of `blocks/tsense/sizing.json`, written by `python3 -m hyatherm.sizing.optimise`
(see Sizing below).

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.6 V to 2.0 V |
| vss | supply | ground and substrate |
| vp | output | PTAT core output V_P |
| vn | output | CTAT core output V_N |
| iout | output | sinks a copy of the reference current |

## CTAT core

The core is read from the loop equations of section 2.2 of "A 40 nW CMOS-Based Temperature Sensor with
Calibration Free Inaccuracy within ±0.6 °C", because the paper's Figure 2 is not in the text.

Equation 8, V_N = V_gsd + V_dsc, puts the source of Mnc on vss and the source of Mnd on the drain of Mnc (node
midn), with Mnd diode-connected at vn. Equation 10 closes only with the source of Mnb on midn and its drain on the
source of Mna (node xn), and with the gate of Mna on vn. Equation 9 then puts the gate of Mnc on xn. Mnb and Mnd
are diodes, I1 enters xn and N * I1 enters vn, and Mnc carries (N + 1) * I1. Equations 13 and 14 give
V_gsa = eta VT ln(N S_nb / S_nd), and equation 15 gives V_N = V_gsc + V_gsa, which is equation 16.

The drain of Mna is the one terminal the equations leave open. Three readings were simulated:

| Mna drain on | V_N at tt, 27 C | current in Mnb | verdict |
|---|---|---|---|
| vdd | 751.3 mV | 8.98 nA | chosen |
| vn | 751.3 mV | 8.98 nA | equivalent |
| the I1 source, in series | 955.5 mV | 0.022 nA | rejected |

In series, Mna's V_gs is held near V_gsd - V_gsb, so it cannot carry I1 and the branch collapses. The table is
run A1 (`python3 blocks/tsense/study/readings.py`).

With its drain on vdd, Mna is off at every corner and temperature, and the core is set by Mnb, Mnc and Mnd alone.
The currents I1 and N * I1 come from Mp4 and Mp5, PMOS copies of the reference's self-cascode unit on its gate
line vpg. The PMOS mirror ratio N is the multiplier of Mp5.

Mnc must stay saturated. Its drain sits at V_gsc - V_gsb = eta VT ln((N + 1) S_nb / S_nc) above vss, less the
body effect of Mnb, whose source is on midn. The sizing keeps S_nb much larger than S_nc for this reason.

## PTAT core

The PTAT core is the PMOS dual. Mpc has its source on the rail and its drain on midp, Mpb and Mpd are diodes at
xp and vp with their sources on midp, and Mpa has its gate on vp, its source on xp and its drain on vss. The
currents I2 and K * I2 are drawn out of xp and vp by Mn5 and Mn6, NMOS copies of the reference's self-cascode unit
on its gate line vng. Equation 17 gives V_P = V_rail - V_sgc - V_sga. The wells of the four core devices are on
the rail, because a well on vdd would bring the supply back through body effect.

## Rail

On vdd, V_P follows the supply one to one while V_N does not, so the reading moved about 390 C/V and V_diff
changed sign at 1.6 V (design review R2-1). The PTAT core therefore runs from a rail. A copy of the reference
(Mpr) feeds a diode-connected stack of four pfet_01v8_hvt segments (Mhv, well on its source), whose source-gate
voltage rg is referred to vss. A native nfet_03v3_nvt source follower (Mnat), drawn as a series stack of eight
segments from vdd to the rail, carries the PTAT core's (K + 1) * I2 and sets the rail one V_gs of the native
below rg. The native's gate-source voltage falls faster with temperature than the diode's, so the rail rises
slightly and the PTAT slope is kept.

The stack cuts the native's drain dependence. A single segment of L 0.5 um follows vdd through its short channel,
and each added segment takes a share of the drain-source voltage. The rail study (run R5 in `doc/runs.md`,
`python3 blocks/tsense/study/rail.py`) gave, with the rest of the block as sized:

| native segments | corner | rail at 22.5 C, 1.6 V (V) | supply sensitivity at 22.5 C (C/V) | worst over -40 to 85 C (C/V) | least vdd - rail at 1.6 V (mV) |
|---|---|---|---|---|---|
| 1 | tt | 1.427 | 28.7 | 37.7 | 118 |
| 1 | sf | 1.503 | 36.1 | 49.3 | 47 |
| 2 | tt | 1.393 | 8.29 | 13.0 | 149 |
| 2 | sf | 1.477 | 12.1 | 20.5 | 68 |
| 4 | tt | 1.365 | 3.27 | 5.65 | 178 |
| 4 | sf | 1.453 | 5.12 | 9.72 | 92 |
| 8 | tt | 1.340 | 1.40 | 2.63 | 207 |
| 8 | sf | 1.429 | 2.33 | 4.77 | 118 |
| 12 | tt | 1.326 | 0.85 | 1.69 | 224 |
| 12 | sf | 1.415 | 1.47 | 3.15 | 134 |
| 16 | tt | 1.316 | 0.58 | 1.23 | 236 |
| 16 | sf | 1.405 | 1.04 | 2.34 | 145 |

sf is the corner with the highest rail and the least headroom. Sixteen segments are drawn, the fewest that hold the
sensitivity at 22.5 C near 1 C/V at sf and keep more than 100 mV across the stack at 1.6 V.

Every segment is W 10 um, L 0.5 um, inside one bin of the native's model. The kit's native model covers L from
0.5 um to 0.908 um only, with bin edges at 0.5, 0.6 and 0.908 um, and the plan reports a step of about 75 mV in
V_GS at the 0.6 um edge, so the stack never mixes segment lengths. The hvt diode uses W 0.55 um, L 8 um segments
because the single W 0.42 um, L 20 um device stops ngspice at ss (DR-11).

Rails rejected by the feasibility runs of the plan: an nfet_01v8 or nfet_01v8_lvt follower needs a gate above
the 1.6 V supply, a CTAT rail halves the slope, and a rail of diode stacks alone cut the slope to 0.8 mV/C.
No rail below 1.6 V can hold V_P above V_N, so V_diff is negative over the whole range and its magnitude falls
with temperature. The slope of V_diff is positive.

## Sizing

The cores are sized in two steps. The first step, `python3 -m hyatherm.sizing.cores` (`make cores`), keeps N = 8
and K = 4 and searches the widths of the copies, of the diodes Mnb, Mnd, Mpb and Mpd, and of the PTAT tail Mpc.
Every size that a choice can draw is first run at all five corners, and a choice that draws a size whose model
stops ngspice anywhere is refused (DR-11). The step reads the reference current, the copies' ratios and the loaded
rail from ngspice at every corner, predicts V_N, V_P and the tails' drain voltages from equations 13 to 18,
corrects them by one ngspice run of a starting choice, and ranks the choices. It then runs the best ones at every
corner and at 1.6 V, 1.8 V and 2.0 V from -40 to 85 C until one holds every limit. In the kit's compatibility mode,
pfet_01v8 at W 1 um, L 8 um fails the model's parameter check at ss, so run K2 refused the 96 choices with Mpc at
that width. The first of the other 192 choices held every limit, with lin_err 0.76 C at tt
(`blocks/tsense/cores-report.md`).

The second step, `python3 -m hyatherm.sizing.optimise` (`make optimise`), works out the first step again at its
start, from the reference's part of `blocks/tsense/sizing.json` alone, and searches from that sizing. It never
reads the cores part of the file, which is its own last result, so its result depends only on the reference's
sizing and the kit. It minimises lin_err at tt and 1.8 V with scipy's Nelder-Mead over ten knobs: the width scales
alpha and beta of the copies, N and K, and the widths of Mnb, Mnd, Mpb, Mpd, Mnc and Mpc. Every evaluation runs the
block's schematic, with the transistor reference and the rail in the loop, at every corner and supply over the
temperature grid, so that a sizing that breaks a limit anywhere pays a penalty:

| limit | value |
|---|---|
| V_diff | one sign, \|V_diff\| >= 50 mV |
| slope of V_diff | >= 2 mV/C |
| Vds of every unit that must saturate (Mnc, Mpc, Mp4, Mp5, Mn5, Mn6, Mpr, the native stack) | >= 100 mV |
| supply current at tt and 27 C | <= 150 nA |
| supply sensitivity at 27 C | <= 2 C/V |
| area estimate (gate area times 3.6) | <= 20000 um2 |

The search is limited to 120 evaluations. N and K are then rounded either way, and the other knobs are searched
again with the best whole ratios held, in 40 more evaluations. A sizing whose models stop ngspice at some corner
is refused. Run O2 refused 1 of its 164 sizings for that reason. The run, its evaluations and the final figures at
every corner are in `blocks/tsense/sizing-report.md`.

| device | W (um) | L (um) | count |
|---|---|---|---|
| Mp4, Mp5 units | 3.29 | 20, two segments | Mp5: 7 |
| Mp4c, Mp5c | 10.96 | 1 | Mp5c: 7 |
| Mnb, Mnd | 7.2, 3.51 | 4 | |
| Mnc | 2.11 | 8 | |
| Mn5, Mn6 units | 0.54 | 20 | Mn6: 4 |
| Mn5c, Mn6c | 1.34 | 2 | Mn6c: 4 |
| Mpb, Mpd | 4.77, 3.98 | 4 | |
| Mpc | 0.87 | 8 | |
| Mna, Mpa | 1 | 1 | |
| Mpr | 6, cascode 20 | 20 (two segments), cascode 1 | |
| Mhv (pfet_01v8_hvt) | 0.55 | 8 | 4 segments |
| Mnat (nfet_03v3_nvt) | 10 | 0.5 | 16 segments |

The optimiser brought lin_err at tt from 0.76 C to 0.29 C, with the supply current at tt and 27 C at 132 nA (run
O2). Its margins are thinner than the first step's. The least |V_diff| is 115 mV (sf, 85 C, 2.0 V), and Mpc keeps
100 mV of Vds at fs and 2.0 V, exactly the limit. The block's rows on the schematic are run S6 in `doc/runs.md`.

## Equations against ngspice

`tests/test_equations.py` compares the equations with one operating point of the block's schematic at tt, 27 C
and 1.8 V, with the technology parameters of `hyatherm/sizing/techparams.py` at each device's size and the
simulated branch currents:

| quantity | equation | ngspice | difference |
|---|---|---|---|
| V_N, equation 16 with Mnc's parameters | 684 mV | 751 mV | -8.9 % |
| V_P, equation 17 on the simulated rail | 346 mV | 326 mV | +6.1 % |
| V_diff, equation 18 | -337 mV | -426 mV | -21 % |
| rail, equation 13 for the diode and the follower | 1488 mV | 1320 mV | +12.7 % |
| drain of Mnc, equations 13 and 14 | 190 mV | 178 mV | +6.7 % |

These are from run E1 in `doc/runs.md`, on the first sizing of run K1. The same tests hold the same bounds on the
optimised sizing in every CI run.

The equations leave out the body effect of Mnb, Mnd, Mpb and Mpd, and the paper's closed forms take one device's
eta, Vth and mu Cox for a whole core, so they agree to about 10 %. The native stack, modelled as one device of the
summed length, is the worst case. The sizing therefore ranks its choices by the equations and checks them with
ngspice before it writes anything.

The copies of the reference are scaled by width. At tt and 22.5 C a pfet_01v8 unit of W 3 um carries 0.72 of the
W 6 um unit's current, not 0.5, because of the narrow-width effect (run K1).
The sizing therefore reads alpha and beta from ngspice copies at the cores' drain voltages instead of taking the
width ratio.

## Mirror ratio cut to one

The mirror ratio K is the multiplier of Mn6 and its cascode Mn6c. Equation 17 holds it in
eta VT ln[K (K + 1) S_pb I2 / (2 eta mu Cox VT^2 S_pc S_pd)], where K comes from Mpa's V_sg (equation 14) and
K + 1 from Mpc, which carries (K + 1) * I2. A K of 1 in place of 4, with I2 and the sizes held, cuts the argument
from 20 to 2, so V_P rises by eta VT ln 10. This is the paper's eta VT ln(K (K + 1) / 2) at K = 4. V_N does not
depend on K, so V_diff rises by the same amount. V_diff is negative in this design, so the cut moves it toward
zero and |V_diff| falls. The change grows with VT, so the slope of V_diff rises as well. The curve hardly bends,
and the row that must catch a lost multiplier is tf_err, the reading through the published transfer function
T = 27 + (V_diff - V0) / S.

You can run the study from the project's root with `python3 blocks/tsense/study/ratio_one.py`, or name another
sizing file as its one argument. It makes a K = 1 copy of the sizing in memory (ratios.K and the mult of Mn6 and
Mn6c, nothing else), stamps and netlists both variants in a temporary folder, and runs one sweep of each at tt
and 1.8 V from -40 C to 85 C in 12.5 C steps. Every figure of a variant comes from its own sweep, and both are
read through `blocks/tsense/transfer.spice`. I1 and I2 for the equations come from copies of the reference's
units at the cores' widths. Run the study again after every sizing of the cores. The tables below are from run
T4 in `doc/runs.md`, on the optimised sizing of run O2. The 27 C values are read from the fitted lines, because 27 C is not
on the grid.

| K | V_diff at -40 C (mV) | V_diff at 27 C, fitted (mV) | V_diff at 85 C (mV) | slope (mV/C) | lin_err (C) |
|---|---|---|---|---|---|
| 4 (as built) | -549.2 | -349.9 | -177.5 | 2.987 | 0.287 |
| 1 | -418.6 | -194.9 | -6.3 | 3.304 | 0.907 |
| change, 1 less 4 | +130.5 | +155.0 | +171.2 | +0.317 | +0.619 |

| source | change of V_diff at 27 C (mV) | change of slope (mV/C) |
|---|---|---|
| ngspice | +155.0 | +0.317 |
| equation 18 on the built rail, Mpc's eta for the PTAT core | +84.0 | +0.137 |
| equation 18 and the rail's rise by equation 13 | +119.8 | +0.257 |
| paper's eta VT ln(20/2), eta 1.384 (Mpc at tt, 27 C) | +82.4 | |

The equations give about half of the simulated change. Equation 18 takes the rail as fixed, but the native
follower carries (K + 1) * I2, so at K = 1 its V_gs falls and the rail rises. With
V_P = rail - V_sd(Mpc) - V_sg(Mpd), the change splits as follows:

| part of the change of V_diff | ngspice (mV) | equation 13 (mV) | ngspice slope (mV/C) | equation 13 slope (mV/C) |
|---|---|---|---|---|
| rail (equation 13, native at 2 I2 in place of 5 I2) | +30.1 | +35.9 | +0.100 | +0.119 |
| Vsd of Mpc, less (equation 13, Mpc at 2 I2 in place of 5 I2) | +40.8 | +33.4 | +0.113 | +0.055 |
| Vsg of Mpd, less (equation 13, Mpd at 1 I2 in place of 4 I2) | +84.1 | +49.5 | +0.104 | +0.098 |
| V_N, less (not moved by K) | -0.0 | 0 | -0.000 | 0 |
| V_diff | +155.0 | +118.7 | +0.317 | +0.272 |

Mpd's V_sg falls more than equation 13 gives. The equations leave out body effect, and at K = 1 Mpd's source
(midp) sits closer to its well on the rail, but the study does not separate the causes.

| row | reading | limit | K = 4 | K = 1 | catches the cut |
|---|---|---|---|---|---|
| tf_err | through the published function | <= 1 C | 0.29 | 57.04 | yes |
| lin_err | own line | <= 1 C | 0.287 | 0.907 | no |
| slope_min | least squares | >= 1 mV/C | 2.987 | 3.304 | no |
| vdiff_margin | least \|V_diff\|, 1.8 V only | >= 50 mV | 177.5 | 6.3 | yes |

tf_err catches the cut 57 times over, worst at 85 C, where V_diff of the K = 1 circuit has come within 6.3 mV of
zero. vdiff_margin catches it too at tt and 1.8 V for that reason. lin_err stays inside its limit (0.91 C), and
slope_min does not catch the cut, since the slope rises. Fault ptat_ratio_one plants this cut in a copy of the
project and fails tf_err on the schematic at 57.1 C (run S6).
