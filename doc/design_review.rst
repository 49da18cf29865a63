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
     - Not built yet (PTAT core, transfer function).
   * - DR-3
     - high
     - Codes fall with temperature at ff when the ramp current rises faster than V_diff.
     - Clock from the same current, or a margin of 1000 ppm/C held by the sizing.
     - Not built yet (optimiser, ADC).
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
     - Not built yet (bench dvbe).
   * - DR-7
     - high
     - A ``.op`` in the zero-current state passes idd_typ, and a dead sample can count as within.
     - Row op_on, and within only with lin_err, slope and iout_min all met.
     - Not built yet (benches op and tempsweep).
   * - DR-8
     - medium
     - abs_err read from another run's curve makes runs depend on each other.
     - tf_err and abs_err read a two-parameter generated transfer function.
     - Not built yet (transfer function).
   * - DR-9
     - high
     - A fault patch without a build leaves the clean views in the copy, so nothing can be caught.
     - Every fault that patches a source has a build that remakes what it touches.
     - Fault open_startup has ``build = "make netlist layout"``.
   * - DR-10
     - low
     - mc_yield_corners adds 160 runs and gates nothing.
     - Kept as a stretch row; CI time is measured and written in the README.
     - Not built yet (bench tempsweep).
   * - DR-11
     - high
     - nfet_01v8 at W 0.42 um, L 20 um stops ngspice at ss.
     - Every size the sizing may choose is run at all five corners first and refused where the model fails.
     - ``tests/test_models.py``; the refusal is listed in ``blocks/tsense/sizing-report.md``.
   * - DR-12
     - high
     - A linear sizing gives V_diff near 4 mV at -40 C at tt and below zero at ss, which the ADC cannot convert.
     - The sizing holds V_diff >= 50 mV at -40 C at every corner.
     - Not built yet (optimiser).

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
     - Not built yet (cores); the rule stands in the row unbuilt:sizing:optimiser of ``signoff/pending``.
   * - R2-2
     - high
     - T_dvbe = T0 * dVBE(T) / dVBE(T0) cancels every constant factor, so seven outer units read as eight.
     - The bench reads T = q dVBE / (n k ln 8) with one committed ideality n from a separate single-device sweep.
     - Not built yet (bench dvbe); the rule stands in the row unbuilt:primitives:bench/dvbe.
   * - R2-3
     - high
     - No run starts the reference hot, where leakage can stop a sub-nanoampere start-up branch.
     - The start-up branch does not depend on a leakage ratio (see below). Both start-up runs are held at 85 C at
       every corner, and at 1.6 V and 2.0 V at -40 C and 85 C, as rows of the project's own configuration.
     - Rows startup_hot, startup_on_hot, startup_supply and startup_on_supply in ``signoff/tsense.toml``.

Start-up branch
---------------

The injectors Mk1 and Mk2 pull vng and vg up while node x is low. Mpx, a unit of the PMOS mirror, charges x only
when the reference carries current. Mnl pulls x towards vg with its gate on vpg, so it conducts while the mirror is
off (vpg near vdd, vg near 0) and is cut off in the ON state, where vpg lies below vg plus a threshold. Mc holds x
low while the supply ramps. Once x reaches vdd, the branch carries only leakage, 24 pA at most (ff, 85 C and 2.0 V
on the schematic, run Z1 in ``doc/runs.md``).

Two earlier versions failed, and are kept here because the failures are easy to repeat:

- Sensing vng against a leaking pfet fails, because the loop's own low-current state is a copy of the same
  currents, so no ratio of devices separates it from the ON state at every corner and temperature. This was
  seen in exploratory runs that are not recorded.
- Pulling x down with an nfet whose gate is on vss leaves x at a leakage balance in the zero-current state. At
  1.6 V and -40 C (run F1) that was 0.8 V, the injectors were barely on, and the extracted reference started only after
  2.3 ms (settle_err 77 % to 99 % at four corners). The row startup_supply caught it.
