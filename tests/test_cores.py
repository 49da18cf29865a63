"""Limits and choices of the cores' sizing"""

import numpy as np
import pytest

from hyatherm import BuildError
from hyatherm.sizing import cores

TEMPS = np.array(cores.TEMPS)


def run(corner="tt", vdd=1.8, vdiff_mv=None, slope=3e-3, margin=0.15, idd=120e-9):
    if vdiff_mv is None:
        vdiff = -0.4 + slope * (TEMPS - 27.0)
    else:
        vdiff = np.asarray(vdiff_mv, dtype=float) * 1e-3
    return {"corner": corner, "vdd": vdd, "vdiff": vdiff, "slope": slope, "lin_err": 0.3,
            "idd": np.full(len(TEMPS), idd), "iout": np.full(len(TEMPS), 12e-9), "rail": np.full(len(TEMPS), 1.3),
            "margins": {name: margin for name in ("Mnc", "Mpc", "Mn5", "Mn6", "Mp4", "Mp5", "Mpr", "Mnat")}}


def test_a_good_sizing_breaks_nothing():
    print("every limit met")
    assert cores.verdict([run(), run("ss", 1.6)]) == []


def test_slope_just_past_and_just_inside():
    print("slope 1.99 and 2.01 mV/C")
    assert cores.verdict([run(), run("ss", 1.6, slope=1.99e-3)]) == ["slope 1.99 mV/C at ss 1.6 V"]
    assert cores.verdict([run(), run("ss", 1.6, slope=2.01e-3)]) == []


def test_saturation_just_past_and_just_inside():
    print("Vds of 99 and 101 mV")
    low = run("fs", 1.6)
    low["margins"]["Mn6"] = 0.099
    assert cores.verdict([run(), low]) == ["Mn6 Vds 99 mV at fs 1.6 V"]
    low["margins"]["Mn6"] = 0.101
    assert cores.verdict([run(), low]) == []


def test_least_vdiff_in_both_orders():
    print("|V_diff| of 49 mV at the first or the last run")
    near = run("sf", 2.0, vdiff_mv=np.linspace(-300, -49, len(TEMPS)))
    assert cores.verdict([run(), near]) == ["|V_diff| 49 mV"]
    assert cores.verdict([near, run()]) == ["|V_diff| 49 mV"]
    inside = run("sf", 2.0, vdiff_mv=np.linspace(-300, -51, len(TEMPS)))
    assert cores.verdict([inside, run()]) == []


def test_change_of_sign_fails_even_far_from_zero():
    print("V_diff from -60 to +60 mV, and one corner of the other sign")
    crossing = run("ff", 1.6, vdiff_mv=np.linspace(-60, 60, len(TEMPS)))
    assert cores.verdict([run(), crossing]) == ["V_diff changes sign"]
    other_sign = run("ff", 1.6, vdiff_mv=np.full(len(TEMPS), 200.0))
    assert cores.verdict([run(), other_sign]) == ["V_diff changes sign"]


def test_supply_current_just_past_and_just_inside():
    print("151 nA and 149 nA at tt, 27 C")
    assert cores.verdict([run(idd=151e-9)]) == ["supply current 151 nA at tt, 27 C"]
    assert cores.verdict([run(idd=149e-9)]) == []


def test_a_missing_typical_run_fails():
    print("no tt run at 1.8 V")
    with pytest.raises(StopIteration):
        cores.verdict([run("ss", 1.6)])


def test_slack_picks_the_least_term():
    print("slack is the least normalised distance, negative past a limit")
    rows = [{"temp": t, "vn": 0.7 - 2e-3 * (t - 27), "vp": 0.35 + 1e-3 * (t - 27), "rail": 1.3,
             "mnc": 0.2, "mpc": 0.2, "idd": 1e-7} for t in cores.TEMPS]
    score, slope = cores.slack(rows)
    assert slope == pytest.approx(3e-3)
    assert score > 0
    tight = [dict(row, mpc=0.095) for row in rows]
    assert cores.slack(tight)[0] == pytest.approx((0.095 - 0.100) / 0.100)
    assert cores.terms(tight)[0][1] > cores.terms(tight)[0][0]
    flipped = [dict(row, vp=row["vn"] + 0.01 * (row["temp"] - 22.5)) for row in rows]
    assert cores.slack(flipped)[0] == -1.0


def test_choices_draw_the_ratios_as_multipliers():
    print("N and K are the multipliers of Mp5 and Mn6")
    for choice in cores.choices()[:4]:
        devices = cores.devices(choice)
        assert devices["Mp5"]["mult"] == cores.N and devices["Mp5c"]["mult"] == cores.N
        assert devices["Mn6"]["mult"] == cores.K and devices["Mn6c"]["mult"] == cores.K
        assert devices["Mp4"]["w"] == pytest.approx(cores.PMOS_UNIT["w"] * choice["alpha"])
        assert devices["Mnat"]["segments"] == cores.NATIVE_SEGMENT["segments"]


def only_failing(size, corners=("ss",)):
    return lambda model, w, l, kit="sky130A": list(corners) if (model, w, l) == size else []


def test_a_size_whose_model_fails_refuses_the_choices_that_draw_it(monkeypatch):
    print("pfet_01v8 W 1 um, L 8 um stops ngspice at ss: every choice with Mpc at W 1 um is refused, the rest go on")
    monkeypatch.setattr(cores, "failing_corners", only_failing(("pfet_01v8", 1.0, 8.0)))
    refused = cores.refused_sizes()
    assert refused == {("pfet_01v8", 1.0, 8.0): ["ss"]}
    allowed = cores.allowed_choices(refused)
    assert allowed and all(choice["pc"] != 1.0 for choice in allowed)
    assert len(allowed) == len(cores.choices()) * 2 // 3


def test_a_size_in_every_choice_leaves_nothing(monkeypatch):
    print("nfet_01v8 W 1 um, L 1 um (Mna, in every choice) stops ngspice at ff: nothing is left, which fails")
    monkeypatch.setattr(cores, "failing_corners", only_failing(("nfet_01v8", 1.0, 1.0), ("ff",)))
    with pytest.raises(BuildError, match="nfet_01v8 W=1 L=1 at ff"):
        cores.allowed_choices(cores.refused_sizes())


def test_no_refusal_keeps_every_choice(monkeypatch):
    print("no size fails: every choice is kept")
    monkeypatch.setattr(cores, "failing_corners", lambda model, w, l, kit="sky130A": [])
    assert cores.allowed_choices(cores.refused_sizes()) == cores.choices()


def test_calibrating_start_is_a_choice_of_the_knobs():
    print("the calibrating start is a choice of the knobs, Mpc at an allowed width")
    assert set(cores.START) == set(cores.KNOBS)
    assert all(cores.START[knob] in values for knob, values in cores.KNOBS.items())
    assert cores.START["pc"] != 1.0


# Readings of the sizing against the block itself, tt, 1.8 V

@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    print("reference sweep with copies and rail replicas, and the block's own check run, at tt")
    from hyatherm import schematic
    work = tmp_path_factory.mktemp("cores")
    # Take the equations' own choice (run K1), since the optimiser moves the committed widths off the knobs' values
    choice = {"alpha": 0.5, "beta": 0.125, "nb": 8.0, "nd": 2.0, "pb": 8.0, "pd": 8.0}
    sizing = dict(schematic.load_sizing(cores.SIZING), cores={"ratios": {"N": cores.N, "K": cores.K},
                                                              "devices": cores.devices(choice)})
    sizing["cores"]["ratios"].update(alpha_width=choice["alpha"], beta_width=choice["beta"])
    reference = cores.reference_sweep(cores.ROOT / "build/netlist/tsense_ref.spice", "tt")
    block = cores.check_run(cores.netlists(sizing, work), "tt", 1.8)
    return sizing["cores"], reference, block


def test_rail_replica_matches_the_block(readings):
    part, reference, block = readings
    replica = np.array([reference[temp]["rails"][part["ratios"]["beta_width"]] for temp in cores.TEMPS])
    print(f"rail at 22.5 C: replica {replica[5] * 1e3:.1f} mV, block {block['rail'][5] * 1e3:.1f} mV")
    assert np.max(np.abs(replica - block["rail"])) < 0.005


def test_copy_ratio_matches_the_block(readings):
    part, reference, block = readings
    choice = {"alpha": part["ratios"]["alpha_width"], "beta": part["ratios"]["beta_width"]}
    choice.update({knob: part["devices"][f"M{knob}"]["w"] for knob in ("nb", "nd", "pb", "pd")})
    predicted = cores.predict(choice, {"tt": reference}, "tt")
    supply = np.array([row["idd"] for row in predicted])
    print(f"supply current at 22.5 C: from the copies' ratios {supply[5] * 1e9:.1f} nA, block {block['idd'][5] * 1e9:.1f} nA")
    assert np.max(np.abs(supply / block["idd"] - 1)) < 0.05
