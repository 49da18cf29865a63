Design review
=============

This table holds every finding of the design review of the plan and of the second review, with the failing
case, its severity, the fix, and the test or run that covers it now. A row whose part is not built yet says so,
and the part's row in ``signoff/pending`` carries the rule.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-1
     - high
     - An opened start-up net leaves the reference at zero current, so iout at 2 ms and 10 ms are the same
       leakage and a ratio of the two passes. The supply ramp's displacement current can also start a loop that
       has no start-up circuit.
     - settle_err is the largest deviation from 2 ms to 10 ms against the ON current of a ``.op`` forced ON by
       ``.nodeset``, and 100 where that current is under 1 nA. A second run holds the supply and releases the
       reference from its zero-current state. The row takes the worse run. The ``.op`` and both runs use one
       instance in one deck, so under mismatch all three see the same sample.
     - Bench ``startup`` (rows startup, startup_on) and fault open_startup in ``signoff/tsense.toml``;
       ``tests/test_settle.py``.
   * - DR-2
     - high
     - K cut from 4 to 1 moves V_diff by about 77 mV without bending it, so no linearity row fails.
     - Binding row tf_err through the published transfer function.
     - Row tf_err reads ``blocks/tsense/transfer.spice`` in bench ``tempsweep``; fault ptat_ratio_one
       (``tests/faults/ptat_ratio_one.patch``) fails it at 57.1 C on the schematic (run S6); the K = 1 study in
       ``doc/topology.md`` (run T4).
   * - DR-3
     - high
     - Codes fall with temperature at ff when the ramp current rises faster than V_diff.
     - Clock from the same current, or a margin of 1000 ppm/C held by the sizing.
     - Not built yet (ADC). V_diff is negative over the whole range, so the optimiser's term for a positive
       V_diff does not apply, and the choice of clock falls to the ADC.
   * - DR-4
     - high
     - A 208 um device has no model bin and LVS never merges series transistors.
     - Every device over 20 um is a stack drawn segment by segment, and the stamp refuses a count that differs
       from the drawing.
     - Mn3 and Mn4 of tsense_ref are stacks of 8 and 16 segments; ``tests/test_schematic.py`` holds the refusal.
   * - DR-5
     - medium
     - Start-up time grows as W^2/Iref^2 and was not in the sizing loop.
     - The startup bench runs inside the sizing of the reference at ss and -40 C.
     - ``hyatherm/sizing/reference.py`` (penalty over 1 ms); ``blocks/tsense/sizing-report.md``.
   * - DR-6
     - high
     - The delta-VBE bench fed equal densities, normalised at a temperature off the grid and printed the wrong name.
     - I into the centre unit and I in total into the eight outer units, T0 at 22.5 C, print temp_err.
     - Bench ``dvbe`` in ``signoff/primitives.toml`` feeds 1 uA into the centre unit and 1 uA in total into the
       eight outer units and prints temp_err, which row dvbe_temp_err holds (0.39 C at ss, run P1). The reading is
       absolute since R2-2, so no T0 is used. ``tests/test_dvbe.py``.
   * - DR-7
     - high
     - A ``.op`` in the zero-current state passes idd_typ, and a dead sample can count as within.
     - Row op_on, and within only with lin_err, slope and iout_min all met.
     - Row op_on reads bench op at every corner; ``hyatherm/benches/tempsweep.py`` gives within = 0 to a flat or
       dead sample (``tests/test_tempsweep.py``); both judged on the schematic in run S4 of ``doc/runs.md``.
   * - DR-8
     - medium
     - abs_err read from another run's curve makes runs depend on each other.
     - tf_err and abs_err read a two-parameter generated transfer function.
     - ``blocks/tsense/transfer.spice`` (written by ``make transfer``) is read by the post of bench
       ``tempsweep`` in every run; ``tests/test_transfer.py``.
   * - DR-9
     - high
     - A fault patch without a build leaves the clean views in the copy, so nothing can be caught.
     - Every fault that patches a source has a build that remakes what it touches.
     - Faults open_startup, wide_triode and ptat_ratio_one each have ``build = "make netlist layout"``, and all
       three are caught in run S6 (wide_triode by idd_typ at 3089 nA).
   * - DR-10
     - low
     - mc_yield_corners adds 160 runs and gates nothing.
     - Kept as a stretch row; CI time is measured and written in the README.
     - Bench tempsweep runs it on the schematic in every sign-off run (200 of the block's runs); CI time in the
       README.
   * - DR-11
     - high
     - nfet_01v8 at W 0.42 um, L 20 um stops ngspice at ss.
     - Every size the sizing may choose is run at all five corners first and refused where the model fails.
     - ``tests/test_models.py``; the refusal is listed in ``blocks/tsense/sizing-report.md``. The optimiser runs
       every size of a sizing in every corner's deck and refuses the sizing where a deck stops
       (``tests/test_optimise.py``), then runs each size of its result alone at every corner.
   * - DR-12
     - high
     - A linear sizing gives V_diff near 4 mV at -40 C at tt and below zero at ss, which the ADC cannot convert.
     - The sizing holds V_diff >= 50 mV at -40 C at every corner.
     - V_diff is negative over the whole range (``doc/topology.md``). ``hyatherm/sizing/cores.py`` refuses a sizing
       with \|V_diff\| under 50 mV or a change of sign at any corner and supply (``tests/test_cores.py``), and the
       optimiser penalises one (see below); row vdiff_margin and the goal on vdiff_margin_mc hold it in
       sign-off.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R2-1
     - high
     - V_P is referred to vdd and V_N to vss, so V_diff follows the supply 1:1 (about 425 C/V at 2.35 mV/C), and at
       1.6 V, ss and -40 C it is negative.
     - The core sizing must hold V_diff >= 50 mV and the temperature reading at 1.6 V and 2.0 V, for example by
       feeding the PTAT core from a regulated rail or referring both outputs to one rail.
     - The PTAT core runs from a rail (``doc/topology.md``). Row vdiff_margin holds \|V_diff\| >= 50 mV at every
       corner at 1.6 V, 1.8 V and 2.0 V, and the stretch row supply_sens prints the sensitivity (run S4). The rail
       study (run R5) chose 16 native segments for it.
   * - R2-2
     - high
     - T_dvbe = T0 * dVBE(T) / dVBE(T0) cancels every constant factor, so seven outer units read as eight.
     - The bench reads T = q dVBE / (n k ln 8) with one committed ideality n from a separate single-device sweep.
     - Bench ``dvbe`` reads n = 1.011826 from ``blocks/primitives/dvbe_ideality.json``, fitted on one unit
       (run I1). ``tests/test_dvbe.py`` reads seven outer units 23.0 C off through it, and 22.7 C in an ngspice
       run of the schematic with one outer unit removed.
   * - R2-3
     - high
     - No run starts the reference hot, where leakage can stop a sub-nanoampere start-up branch.
     - The start-up branch does not depend on a leakage ratio (see below). Both start-up runs are held at 85 C at
       every corner, and at 1.6 V and 2.0 V at -40 C and 85 C, as rows of the project's own configuration.
     - Rows startup_hot, startup_on_hot, startup_supply and startup_on_supply in ``signoff/tsense.toml``.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R3-1
     - high
     - The start-up bench ran three copies of tsense_ref side by side, each with its own mismatch, so under a
       mismatch run I_on belonged to another circuit (settle_err 11.3 % to 97.9 % over 20 samples while every
       copy had settled).
     - One instance gives I_on, the ramp run and the held run in turn, with ``alterparam`` and ``reset``.
     - Bench ``startup`` and row startup_mc (20 samples, tt, -40 C, 1.6 V); ``tests/test_settle.py`` feeds the
       deck's own output; runs M1 and S3 in ``doc/runs.md``.
   * - R3-2
     - high
     - Mn1, Mn2 and Mout at W 1 um, L 1 um gave iout a spread of 33 % over mismatch.
     - Every current-setting device is sized for matching, with a Pelgrom estimate from the kit's own mismatch
       parameters in the sizing's cost.
     - Row iref_sigma (bench ``iref``, 20 samples); ``hyatherm/sizing/pelgrom.py`` and
       ``tests/test_pelgrom.py`` (estimate against a 40-sample mismatch run); runs M2 and S3.
   * - R3-3
     - medium
     - Mn2's drain followed the supply through a 1 um channel, so iout rose 31 %/V.
     - Self-cascode units for the pair, the copy and the PMOS mirror (see below).
     - Rows iref_line (every corner, 27 C) and the stretch row iref_line_temp (-40 C and 85 C); runs T1, M2
       and S3.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R4-1
     - high
     - Longer single devices cannot reach 5 %/V, and stacks of four L 20 um segments stop at the limit.
     - The topology changed before the sizing: every unit of the pair, the copy and the PMOS mirror is a
       self-cascode (see below).
     - Run T1 (the three loops side by side); row iref_line.
   * - R4-2
     - high
     - Matching area slowed the start-up to 5.9 ms at ss, -40 C and 1.6 V with the first start-up branch.
     - A new start-up branch that pulls vpg low and pushes vng up until x rises, sized together with the
       reference, with the start-up bench at ss, -40 C and 1.6 V inside the sizing's cost.
     - Run Z2 (``blocks/tsense/sizing-report.md``); rows startup, startup_supply and startup_mc.
   * - R4-3
     - medium
     - An ADC ramp reset to vp hands its current to vp's sink and flips V_diff.
     - The ramp starts at vss, and only comparator gates touch vp and vn.
     - Not built yet (ADC).

Primitives
----------

Found while the primitives were characterised alone (runs P1 and X2). None of them moves a row of the
specification, and each is stated in ``doc/primitives.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - P-1
     - medium
     - ngspice 45 does not apply the temperature coefficient of the xhigh_po body. prim_xres reads 107.26 kOhm
       at 27 C and 107.22 kOhm at 85 C at ff, where the model's tc1 of -2.3e-3/K at ff would give about 13 % less.
       The body resistor's value depends on its own voltage, and ngspice 45 applies no tc1 or tc2 to such a
       resistor. At 85 C a resistor of 1 kOhm with tc1 = -2e-3/K reads 0.880 kOhm, and the same resistor written
       as 1 kOhm times an expression of a node voltage reads 1.000 kOhm.
     - No temperature coefficient of this resistor is taken from simulation. The sensor uses no resistor.
     - ``doc/primitives.md``; stretch row xres_res; ``tests/test_xres.py`` holds the simulator's behaviour on
       the two resistors above.
   * - P-2
     - low
     - The extracted MIM array reads 870 fF against 824 fF on the schematic and by hand (5.6 %), because Magic adds
       43 fF of met4-over-met3 wiring between the plates, part of it likely where the model already counts it.
     - The extracted figure is stated as an upper bound beside the schematic's.
     - Stretch row mim_cap; ``tests/test_mim.py`` (schematic against the hand value within 0.5 %).
   * - P-3
     - medium
     - Four L 5 um segments carry 23 % less current than one L 20 um device in weak inversion at ss and -40 C
       (10 % at tt), so a stack sized from the single device's current is wrong by that much.
     - Stacks are sized from their own simulation, as the block's sizing does.
     - Stretch rows stack_ratio_weak and stack_ratio_strong; ``tests/test_stack_bench.py``.
   * - P-4
     - low
     - mirror_ratio_err on the extracted mirror is 5e-8 %, because the extraction adds only capacitance and no
       layout effect of the kit (diffusion length, well proximity) reaches the netlist. The row cannot see a
       systematic error of the drawing.
     - The spread over mismatch is printed beside it (2.6 % at 10 nA, 3.3 % at ss and -40 C), which is the
       figure to budget for.
     - Stretch row mirror_ratio_sigma.

Review of the sizing and the block schematic
--------------------------------------------

The review reran the sizing on clean clones of 01dcab1 (its runs R-OPT2 and R-SZ2) and planted 60 single shorts or
opens of one device terminal in the schematic netlists (run R-MUT1, seed 20261224). Its figures below are from
those runs. R5-1 is the review's start-up finding, and R5-9 and R5-10 are its fourth and fifth cases.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R5-1
     - medium
     - The start-up rows ran tsense_ref alone with vpg and vng unloaded, while in the block the cores' copies load
       both lines. The time to 1 % at ss, -40 C and 1.6 V was 0.88 ms for the cell and 1.20 ms for the block on
       the schematic.
     - The startup deck instantiates the block and prints vdiff_settle, the largest change of V_diff from its ON
       value between 2 ms and 10 ms, in C through the published slope. Row startup_vdiff holds it at 0.1 C at every
       corner at -40 C. The iref deck keeps the cell alone. The reference's sizing still judges the cell's
       start-up (0.88 ms against its 1 ms limit), because it runs before the cores exist, and the block takes
       1.41 ms on the schematic (run SU1).
     - Rows startup, startup_on, startup_hot, startup_on_hot, startup_supply, startup_on_supply, startup_mc and
       startup_vdiff on the extracted block (run B1: settle_err 0.19 % and vdiff_settle 0.025 C at worst, both at
       ss), fault open_startup, ``tests/test_settle.py``.
   * - R5-6
     - medium
     - ``make optimise`` started from the committed sizing, whose cores part was its own last result, while its log
       said it started from the equations' sizing. A rerun gave other widths (alpha width 0.3714 to 0.4059) and
       lin_err 0.263 C against 0.277 C. ``make cores`` stopped on a clean clone, because pfet_01v8 at W 1 um, L 8 um
       (every choice's Mpc) fails the model's parameter check at ss in the kit's compatibility mode.
     - The cores' sizing refuses every choice that draws a failing size and goes on with the rest, with Mpc's
       width a knob of its own. The optimiser works out the equations' sizing at its start from the reference's
       part of the file alone, and its log and report say so.
     - Runs K2 and O2 in ``doc/runs.md``; ``tests/test_cores.py`` (refusal of the choices that draw a failing
       size) and ``tests/test_optimise.py`` (the start is the same with the cores part moved or removed).
   * - R5-7
     - low
     - ``make sizing`` rewrote the top-level note of ``blocks/tsense/sizing.json`` without the cores' generator,
       and the committed report was older than the kit's compatibility mode (equation 7 16.49 nA, 17.04 nA today).
     - The writer keeps the cores' note, and the reference's sizing was run again and committed as written.
     - Run Z3; ``tests/test_models.py`` (the note with and without a cores part).
   * - R5-8
     - medium
     - Mprc shorted drain to source raised the supply sensitivity from 0.60 C/V to 1.39 C/V at tt and 1.85 C/V at
       sf, and only the stretch row supply_sens moved. Mn5c shorted drain to source moved V_diff by about 2 mV,
       which no row can catch without failing good samples.
     - Row supply_sens_max holds the supply sensitivity that the datasheet states, 1.5 C/V at every corner. The
       locked open list has no key for it and the block has no layout yet, so the row is printed as a stretch row
       and a goal holds it on the schematic. The short of Mn5c is equivalent to mismatch (below).
     - Row supply_sens_max and its goal in ``signoff/tsense.toml``; ``tests/test_shorts.py`` (both shorts, run
       V1).
   * - R5-9
     - low
     - ``hyatherm/sizing/pelgrom.py`` and ``hyatherm/sizing/reference.py`` imported each other.
     - The reference's netlist and its ON-state nodeset moved into the Pelgrom module, the lower of the two.
     - ``tests/test_pelgrom.py`` orders the sizing modules by their imports and fails on a cycle.
   * - R5-10
     - low
     - On a fresh mismatch draw the reference's spread was 3.6 % at 27 C and 1.8 V but 4.8 % at -40 C and 1.6 V,
       where no row read it.
     - Stretch row iref_sigma_temp prints the spread at -40 C and 85 C, at 1.6 V and 2.0 V, for the datasheet.
     - Row iref_sigma_temp (run M4: 4.00 % at -40 C and 1.6 V, 2.38 % at 85 C).

On the sizing of run O2, the short of Mprc raises the supply sensitivity to 1.45 C/V at tt and 1.93 C/V at sf, past
row supply_sens_max at ff and sf, while the block as drawn reads 1.08 C/V at worst (run V1). The short of Mn5c, the
cascode of the NMOS copy that sinks I2 from the PTAT core's node xp, moves V_diff at tt and 27 C by 1.43 mV, against
a sigma of 5.18 mV over 40 mismatch samples (run V1). That is 0.28 sigma, so the short is equivalent to a good
sample, and it is named here rather than caught by a row.

Optimiser penalties
-------------------

The optimiser of the cores (``hyatherm/sizing/optimise.py``) adds a penalty past each limit below to lin_err at
tt and 1.8 V. Each penalty is zero at its limit and rises from there, and ``tests/test_optimise.py`` holds every
one of them zero 1 % inside and positive 1 % past. The figures of the chosen sizing are in
``blocks/tsense/sizing-report.md``.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - penalty
     - from
     - covered in sign-off by
   * - supply current over 150 nA at tt, 27 C
     - power budget (architecture section 4)
     - row idd_typ (limit 200 nA) and idd_max
   * - slope under 2 mV/C at any corner and supply
     - plan section 4
     - row slope_min (limit 1.0 mV/C)
   * - area estimate over 20000 um2 (gate area times 3.6, the ratio of tsense_ref's layout, 8491 um2 for
       2359 um2 of gate in run S3)
     - plan section 4
     - row area, once the block's layout exists
   * - \|V_diff\| under 50 mV, or a change of sign, at any corner at 1.6 V, 1.8 V or 2.0 V
     - DR-12, R2-1
     - rows vdiff_margin and vdiff_margin_mc
   * - Vds under 100 mV on a device that must saturate
     - plan section 6
     - none directly; a device out of saturation moves lin_err and the supply sensitivity
   * - supply sensitivity over 2 C/V at any corner
     - R2-1
     - row supply_sens_max (1.5 C/V at every corner, held on the schematic by a goal, R5-8) and the stretch row
       supply_sens (bench ``supply``)
   * - a size whose model stops ngspice at some corner
     - DR-11
     - every bench at that corner fails

Reference topology
------------------

Every current-setting unit of the loop is a self-cascode: a long bottom device that sets the current and a short,
wide device above it with the same gate. The cascode holds the bottom device's drain a few thermal voltages above
its source, whatever the supply does, so the current no longer follows vdd. The units are Mn1, Mn2 (8 units) and
Mout with their cascodes Mn1c, Mn2c and Moutc, and Mp1, Mp2, Mp3 and Mpx, each a stack of two L 20 um segments
under its cascode (Mp1c and so on). The self-cascode needs no bias node and no extra branch, so the loop keeps its
two states and its start-up stays as simple as before.

Run T1 compares the line sensitivity of three loops with the first start-up branch and the same Mn3 and Mn4:

+----------------------------------+----------+----------+----------+----------+----------+-----------+
| loop                             | tt, 27 C | ss, 27 C | ff, 27 C | sf, 27 C | fs, 27 C | tt, -40 C |
+==================================+==========+==========+==========+==========+==========+===========+
| single devices, as first built   | 30.64    | 30.96    | 30.36    | 31.11    | 30.21    | 42.67     |
+----------------------------------+----------+----------+----------+----------+----------+-----------+
| stacks of four L 20 um segments  | 5.04     | 5.11     | 4.99     | 5.09     | 4.99     | 6.53      |
+----------------------------------+----------+----------+----------+----------+----------+-----------+
| self-cascode units               | 1.00     | 1.07     | 0.95     | 1.01     | 0.99     | 1.53      |
+----------------------------------+----------+----------+----------+----------+----------+-----------+

The figures are in %/V. These were rejected:

- Stacks of equal segments. Only the top segment is saturated, so the drain dependence falls roughly with the
  segment count, and four segments sit on the 5 %/V limit with no room for the corners or for extraction.
- An NMOS cascode on Mn2's drain with its own gate bias. It needs a bias branch, and a bias node that can start
  in a state of its own. It was not simulated.
- A cascoded PMOS mirror alone. It leaves Mn2's drain on vpg, which follows the supply, so it was not simulated.

Start-up branch
---------------

While node x is low, the inverter Mip and Min drives xb high, so Mkp pulls vpg towards vss and Mkn pushes current
into vng. Both turn the loop hard on, the current overshoots, and the loop settles back to its ON state from above,
which is fast because the devices carry more than their ON current. Mpx, a unit of the PMOS mirror, charges x as
soon as the mirror conducts, and the inverter then releases vpg. Mnl pulls x towards vg while the mirror is off
(vpg near vdd, vg near 0) and is cut off in the ON state, where vpg lies below vg plus a threshold. Mc holds x low
while the supply ramps. In the ON state x sits at vdd, xb at vss, and the branch carries only leakage (see the
sizing report).

Mkn is needed for the supply ramp. Without it the inverter fires at about 1 V of a rising supply, x rises within
microseconds, and the loop is left with vng far below its ON value, which the mirror's own ON current then takes
over a millisecond to charge. With Mkn, vng overshoots during the same short kick. Both behaviours were seen in
exploratory runs of the schematic that are not recorded; the sizing run Z2 holds the start-up of the chosen branch.

Three earlier versions failed, and are kept here because the failures are easy to repeat:

- Sensing vng against a leaking pfet fails, because the loop's own low-current state is a copy of the same
  currents, so no ratio of devices separates it from the ON state at every corner and temperature. This was
  seen in exploratory runs that are not recorded.
- Pulling x down with an nfet whose gate is on vss leaves x at a leakage balance in the zero-current state. At
  1.6 V and -40 C (run F1) that was 0.8 V, the injectors were barely on, and the extracted reference started only after
  2.3 ms (settle_err 77 % to 99 % at four corners). The row startup_supply caught it.
- Two pfet injectors into vng and vg (the first signed-off branch) are too slow for the matched devices, because
  Mnl ties x to vg, so x rises with vg and throttles both injectors (seen in exploratory runs that are not recorded). The review
  measured 5.9 ms with stacked devices (R4-2).

Layout of the block
-------------------

Found while the block was laid out and extracted (run B1 and the layout's own checks). Each is covered on the
extracted block.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - L-1
     - medium
     - Drawing Mnb as two halves either side of Mnd (and Mpb either side of Mpd) moves V_diff by 21.4 mV at tt
       (run SP1), because the halves fall in another model bin than the whole device, mostly in the PTAT core.
     - Both devices of each pair are split into halves in the order B D D B. V_N and V_P then move alike, and
       V_diff moves 1.53 mV at most at tt and 2.19 mV at any corner (run SP1). The transfer function is fitted to
       the extracted block.
     - ``tests/test_cores_layout.py`` (both halves, centroids in line); row tf_err on the extracted block.
   * - L-2
     - low
     - The first extraction of the block held ten cascode dummies whose gate, source and drain were one floating
       net, because the flat cascode rows of the block's mirrors had no rail track in their channel. Sign-off's LVS
       drops shorted dummies, so it passed.
     - The rail is a track of each mirror group's channel and is tied to the group's ring.
     - The extracted netlist of run B1 holds no floating device.

Views of the block
------------------

Found while the symbol, the LEF abstract, the model and the Monte Carlo runs were built, and for V-5 in runs of
slower supply ramps that are not recorded. The trim goal below is open.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - V-1
     - medium
     - After a one-point trim at 27 C, the project's goal of 1 C holds at tt (0.64 C at worst over 500 samples) but
       not at the other corners: 1.12 C at ss, 1.26 C at ff, 1.16 C at sf and 1.11 C at fs (run MC3). The slope
       spreads 2.952 to 3.018 mV/C over the corners against the published 2.978 mV/C, which alone reads 0.9 C off at
       -40 C, and the curvature (own-line error up to 0.74 C) adds the rest.
     - None yet. The datasheet states the trimmed accuracy at every corner. A second trim point, or a slope
       published per corner from a production test, would remove the slope part.
     - Stretch rows trim_err_mc and trim_err_corners; runs MC1 and MC3; ``tests/test_tempsweep.py`` and
       ``tests/test_mc.py``.
   * - V-2
     - low
     - The first model held Rp and Rn constant, and the check compared them at 27 C and 1.8 V only, where they
       had been measured, so the rows could not fail. The extracted Rp is 16 % lower at -40 C.
     - The fit measures both resistances at -40 C, 27 C and 85 C and passes a parabola through them. The check
       compares them at every point within 5 %, so a constant resistance fails at -40 C.
     - Run VA2; ``tests/test_model.py`` (a model with constant resistances fails).
   * - V-3
     - low
     - The top cell of tsense carried no outline on prBoundary, only its core subcells did, so a LEF abstract
       had no size of its own to take.
     - The layout script draws the top cell's bounding box on prBoundary, and the LEF writer refuses a layout
       without one.
     - Checks lef and rebuilt; ``tests/test_views.py``.
   * - V-4
     - medium
     - The first LEF abstract obstructed only the drawn metal, about 1,100 pieces, so a router could run a wire of
       the chip between the block's shapes on li1 to met3, over the mirrors and beside V_P and V_N, whose output
       resistances are 22 MOhm and 1.3 MOhm.
     - The abstract obstructs the whole outline on every metal that the block draws, less a gap of the layer's
       spacing around each pin, and the pins are reached from met4.
     - Checks lef and rebuilt; ``tests/test_views.py`` (the OBS of the tiny layout against the outline less the
       pins).
   * - V-5
     - medium
     - A ramp slower than the startup bench's 100 us releases the start-up branch before the loop holds, so a
       reading 2 ms after power-up can be off.
     - README and datasheet name the ramp.
     - No bench runs a slower ramp.
