"""Behavioural model of tsense"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from hyatherm import BuildError, model, sim
from hyatherm.benches.settle import read_transfer

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "model"
NETLIST = ROOT / model.NETLIST
COMMITTED = ROOT / model.MODEL
SLOPE = 2.5e-3
REFERENCE = model.point_label(model.REFERENCE_TEMP, model.REFERENCE_SUPPLY)

# Coefficients of the synthetic model, near those of the extracted block
SYNTHETIC = {
    "vp": (0.3, 2.7e-3, 8e-7, -1.2e-8, -2.5e-12, 2.3e-3, 2.1e-5, 1.1e-7, -4.9e-3, -5e-5),
    "vn": (0.66, -3.4e-4, 6e-7, 1.3e-9, 8e-11, 5e-4, -2.3e-6, 1.7e-8, -9e-5, 1.3e-6),
    "idd": (-15.8, 1.2e-3, 9e-7, 5e-8, 1.3e-9, 1e-2, -7e-5, 5e-7, -1.6e-3, 3e-5),
    "iout": (-18.2, 1.6e-3, -3e-7, 5.7e-8, 1.3e-9, 1e-2, -7.5e-5, 5e-7, -1.9e-3, 3.3e-5,
             4.8e-3, -1.3e-3, 1e-3, -3.6e-5, 1.4e-6),
}


def synthetic(**changes):
    parameters = {f"{prefix}_{name}": value for prefix, values in SYNTHETIC.items()
                  for (name, *_), value in zip(model.POLYNOMIALS[prefix], values)}
    parameters.update(rp=22e6, rp_t=1.2e-3, rp_t2=-2e-5, rn=1.3e6, rn_t=1.5e-3, rn_t2=-8e-6, iout_knee=0.95,
                      **model.fixed_parameters())
    parameters.update(changes)
    return parameters


def synthetic_grid(parameters):
    pins = np.concatenate([model.KNEE_PINS, model.FLAT_PINS])
    temp, supply, pin = (axis.ravel() for axis in np.meshgrid(model.TEMPERATURES, model.SUPPLIES, pins))
    values = model.evaluate(parameters, temp, supply, pin)
    return model.Grid(temp, supply, pin, values["vp"], values["vn"], values["idd"], values["iout"])


def figures(parameters, temp, supply, reference=False):
    values = {name: float(value) for name, value in model.evaluate(parameters, temp, supply).items()}
    if reference:
        values["iout_low"] = float(model.evaluate(parameters, temp, supply, model.PIN_LOW)["iout"])
        values["iout_high"] = float(model.evaluate(parameters, temp, supply, model.PIN_HIGH)["iout"])
        values.update(rp=float(model.resistance(parameters, "rp", temp)),
                      rn=float(model.resistance(parameters, "rn", temp)))
    return model.point_figures(values)


def every_point(parameters):
    points = {model.point_label(temp, supply): figures(parameters, temp, supply, reference=True)
              for temp, supply in model.CHECK_POINTS}
    points[REFERENCE] = figures(parameters, model.REFERENCE_TEMP, model.REFERENCE_SUPPLY, reference=True)
    return points


def one_point(**values):
    return {REFERENCE: {"vdiff": -0.35, "idd": 130e-9, "iout": 12.5e-9, "iout_low": 12.4e-9, "iout_high": 12.6e-9,
                        "rp": 22e6, "rn": 1.3e6, **values}}


def rows_of(figure, model_value, extracted_value):
    rows = model.compare(one_point(**{figure: model_value}), one_point(**{figure: extracted_value}), SLOPE)
    return [row for row in rows if row.figure == figure]


# Fit

def test_fit_recovers_known_coefficients():
    print("synthetic grid: every coefficient, the knee and both resistances come back from the fit")
    parameters = synthetic()
    measured = {name: {temp: float(model.resistance(parameters, name, temp)) for temp in model.RESISTANCE_TEMPS}
                for name in ("rp", "rn")}
    fitted, misfit = model.fit(synthetic_grid(parameters), measured["rp"], measured["rn"])
    for name, value in parameters.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-15), name
    assert max(misfit.values()) < 1e-9


def test_fit_refuses_a_dead_reference():
    print("synthetic grid with the iout copy at zero: no logarithm, so the fit stops")
    grid = synthetic_grid(synthetic())
    grid.iout[:] = 0.0
    with pytest.raises(model.ModelError, match="reference is off"):
        model.fit(grid, 22e6, 1.3e6)


def test_knee_falls_to_zero_smoothly():
    print("knee: 0 at 0 V, rising to 1 by 0.3 V, and the reverse current bounded below vss")
    parameters = synthetic()
    pins = np.linspace(-1.0, 0.3, 1301)
    fraction = model.knee(parameters, 27.0, pins)
    assert abs(model.knee(parameters, 27.0, 0.0)) < 1e-12
    assert fraction[-1] > 0.999
    assert np.all(np.diff(fraction) >= 0)
    assert np.all(np.diff(fraction[pins > -parameters["pin_floor"]]) > 0)
    assert -10 < model.knee(parameters, 27.0, -100.0) <= fraction.min()

    # Check that the slope changes little from one 1 mV step to the next, so Newton sees no corner
    slope = np.diff(fraction)
    assert np.abs(np.diff(slope)).max() < 0.05 * slope.max()


def test_written_model_reads_back(tmp_path):
    print("model text: the header names the command and the run, and every parameter reads back")
    parameters = synthetic()
    text = model.model_text(parameters, "python3 -m hyatherm.model fit", "commit abc1234 on 2000-01-01, test",
                            ["V_P 0.01 mV"])
    lines = text.splitlines()
    assert lines[0] == "// Generated by python3 -m hyatherm.model fit, do not edit"
    assert lines[1] == "// Run at commit abc1234 on 2000-01-01, test"
    assert "module tsense(vdd, vss, vp, vn, iout);" in lines
    path = tmp_path / "tsense.va"
    path.write_text(text)
    read = model.read_model(path)
    assert read.keys() == parameters.keys()
    for name, value in parameters.items():
        assert read[name] == pytest.approx(value, rel=1e-9), name


# Comparison

@pytest.mark.parametrize("published", [False, True])
@pytest.mark.parametrize("degrees, passed", [(0.199, True), (0.201, False), (-0.199, True), (-0.201, False)])
def test_vdiff_either_side_of_limit(degrees, passed, published):
    slope = read_transfer(ROOT / "blocks/tsense/transfer.spice")[1] if published else SLOPE
    print(f"V_diff {degrees:+} C off through {slope * 1e3:.4g} mV/C against the 0.2 C limit")
    rows = model.compare(one_point(vdiff=-0.35 + degrees * slope), one_point(), slope)
    (row,) = [row for row in rows if row.figure == "vdiff"]
    assert row.error == pytest.approx(abs(degrees), rel=1e-6)
    assert row.passed is passed


@pytest.mark.parametrize("figure", ["idd", "iout", "iout_low", "iout_high"])
@pytest.mark.parametrize("percent, passed", [(4.9, True), (5.1, False), (-4.9, True), (-5.1, False)])
def test_current_either_side_of_limit(figure, percent, passed):
    print(f"{figure} {percent:+} % off against the 5 % limit")
    (row,) = rows_of(figure, 12e-9 * (1 + percent / 100), 12e-9)
    assert row.error == pytest.approx(abs(percent), rel=1e-6)
    assert row.passed is passed


@pytest.mark.parametrize("figure", ["rp", "rn"])
@pytest.mark.parametrize("percent, passed", [(4.9, True), (5.1, False), (-4.9, True), (-5.1, False)])
def test_resistance_either_side_of_limit(figure, percent, passed):
    print(f"{figure} {percent:+} % off against the 5 % limit")
    (row,) = rows_of(figure, 2e6 * (1 + percent / 100), 2e6)
    assert row.passed is passed


def test_wrong_temperature_sign_fails():
    # Both models agree at 27 C, where t is zero, so only the points at -40 C and 85 C can tell them apart
    print("V_P and V_N with their linear temperature terms negated: equal at 27 C, far off at -40 C and 85 C")
    parameters = synthetic()
    flipped = synthetic(vp_t=-parameters["vp_t"], vn_t=-parameters["vn_t"])
    rows = model.compare(every_point(flipped), every_point(parameters), SLOPE)
    vdiff = {row.point: row for row in rows if row.figure == "vdiff"}
    assert vdiff[REFERENCE].passed
    for temp, supply in model.CHECK_POINTS:
        if temp in (-40.0, 85.0):
            assert not vdiff[model.point_label(temp, supply)].passed
    assert not all(row.passed for row in rows)
    print(f"worst V_diff {model.worst(rows, 'vdiff').error:.1f} C")


def test_resistance_without_temperature_fails():
    # The synthetic rp falls 17 % from 27 C to -40 C, about as the extracted block's does
    print("Rp and Rn held at their 27 C values: equal at 27 C, past the limit at -40 C")
    parameters = synthetic()
    constant = synthetic(rp_t=0.0, rp_t2=0.0, rn_t=0.0, rn_t2=0.0)
    rows = model.compare(every_point(constant), every_point(parameters), SLOPE)
    by_point = {(row.point, row.figure): row for row in rows}
    assert by_point[(REFERENCE, "rp")].passed and by_point[(REFERENCE, "rn")].passed
    assert not by_point[(model.point_label(-40.0, 1.6), "rp")].passed
    assert not by_point[(model.point_label(-40.0, 1.6), "rn")].passed


def test_fit_resistance_through_three_temperatures():
    print("R of 18, 22 and 23 MOhm at -40, 27 and 85 C: the parabola passes through all three")
    fitted = model.fit_resistance("rp", {-40.0: 18e6, 27.0: 22e6, 85.0: 23e6})
    for temp, value in ((-40.0, 18e6), (27.0, 22e6), (85.0, 23e6)):
        assert float(model.resistance(fitted, "rp", temp)) == pytest.approx(value, rel=1e-9)
    assert model.fit_resistance("rn", 1.3e6) == {"rn": 1.3e6, "rn_t": 0.0, "rn_t2": 0.0}
    with pytest.raises(model.ModelError, match="positive"):
        model.fit_resistance("rp", {-40.0: -1.0, 27.0: 22e6, 85.0: 23e6})
    with pytest.raises(model.ModelError, match="no value at 27"):
        model.fit_resistance("rp", {-40.0: 18e6, 85.0: 23e6})


def test_equal_models_pass():
    print("the synthetic model against itself: every figure passes with no error")
    parameters = synthetic()
    rows = model.compare(every_point(parameters), every_point(parameters), SLOPE)
    assert len(rows) == 7 * (len(model.CHECK_POINTS) + 1)
    assert all(row.passed and row.error == 0 for row in rows)


@pytest.mark.parametrize("figure, small, large", [("vdiff", 0.05 * SLOPE, 0.15 * SLOPE), ("idd", 1e-9, 3e-9)])
def test_worst_point_in_either_order(figure, small, large):
    print(f"{figure}: two points unequally off, listed in both orders; the larger is the worst")
    base = {"vdiff": -0.35, "idd": 130e-9}[figure]
    extracted = {"a": {figure: base}, "b": {figure: base}}
    for first, second in (("a", "b"), ("b", "a")):
        shifted = {first: {figure: base + small}, second: {figure: base + large}}
        rows = model.compare(shifted, extracted, SLOPE)
        assert model.worst(rows, figure).point == second
        assert model.worst(rows).point == second


def test_nan_fails():
    print("a model value of nan never passes, and is the worst")
    rows = model.compare({"a": {"idd": float("nan")}, "b": {"idd": 140e-9}},
                         {"a": {"idd": 130e-9}, "b": {"idd": 130e-9}}, SLOPE)
    assert not rows[0].passed and not rows[1].passed
    assert model.worst(rows).point == "a"


def test_missing_model_figure_fails():
    print("a figure of the extracted block that the model run lacks stops the comparison")
    with pytest.raises(model.ModelError, match="no model figure rp"):
        model.compare({"a": {"idd": 1e-9}}, {"a": {"idd": 1e-9, "rp": 2e6}}, SLOPE)
    with pytest.raises(model.ModelError, match="no model run at b"):
        model.compare({"a": {"idd": 1e-9}}, {"b": {"idd": 1e-9}}, SLOPE)


# Inputs

def test_printed_point_reads():
    print("point.txt: the four values of one run")
    values = model.read_point((CASES / "point.txt").read_text())
    assert values == {"vp": 0.3154164, "vn": 0.664255, "idd": 1.316684e-07, "iout": 1.251498e-08}
    assert model.point_figures(values)["vdiff"] == pytest.approx(-0.3488386, rel=1e-9)


@pytest.mark.parametrize("case, reason", [
    ("garbled.txt", "printed vn as 6.64x550e-01"),
    ("nan.txt", "printed idd as nan"),
    ("no_iout.txt", "printed iout 0 times"),
    ("doubled.txt", "printed vp 2 times"),
])
def test_bad_printed_value_fails(case, reason):
    print(f"{case}: must fail ({reason})")
    with pytest.raises(sim.SimulationError, match=reason):
        model.read_point((CASES / case).read_text())


@pytest.mark.parametrize("case, reason", [
    ("garbled.va", "vp_0 is not a number: 0.3x15"),
    ("suffix.va", "rp is not a number: 22.2M"),
    ("short.va", "no parameter vn_0"),
    ("absent.va", "missing"),
])
def test_bad_model_file_fails(case, reason):
    print(f"{case}: must fail ({reason})")
    with pytest.raises(model.ModelError, match=reason):
        model.read_model(CASES / case)


def test_check_refuses_missing_model(capsys):
    print("check with a model file that does not exist: exit 1 before any run")
    assert model.main(["check", "--model", str(CASES / "absent.va")]) == 1
    assert "absent.va: missing" in capsys.readouterr().err


def test_check_refuses_missing_netlist(monkeypatch, tmp_path, capsys):
    print("check with a netlist that does not exist: exit 1 before any run")
    monkeypatch.chdir(ROOT)
    assert model.main(["check", "--netlist", str(tmp_path / "tsense.spice")]) == 1
    assert "tsense.spice: missing, run make extract" in capsys.readouterr().err
    with pytest.raises(BuildError, match="missing"):
        model.run_check(netlist=tmp_path / "tsense.spice")


def test_failed_run_fails_the_check(monkeypatch, tmp_path, capsys):
    print("check whose model run at 85 C, 2.0 V fails: the other points are compared, and the exit is 1")
    monkeypatch.chdir(ROOT)
    netlist = tmp_path / "tsense.spice"
    netlist.write_text(".subckt tsense vdd vss vp vn iout\n.ends\n")
    osdi = tmp_path / "tsense.osdi"
    osdi.write_text("")
    parameters = synthetic()

    def fake_run(dut, title, temp, supply, base, reference=False):
        if title == "model" and (temp, supply) == (85.0, 2.0):
            raise sim.SimulationError("point.cir: Error: the run stopped")
        values = {name: float(value) for name, value in model.evaluate(parameters, temp, supply).items()}
        if reference:
            values.update(iout_low=1e-8, iout_high=1e-8, rp=2e7, rn=1e6)
        return values

    monkeypatch.setattr(model, "compile_model", lambda *args: osdi)
    monkeypatch.setattr(model, "run_point", fake_run)
    assert model.main(["check", "--netlist", str(netlist)]) == 1
    captured = capsys.readouterr()
    assert "run failed: model at 85 C, 2.0 V" in captured.err
    assert "FAIL" not in captured.out
    assert captured.out.count(" pass") == 7 * len(model.CHECK_POINTS)


# Runs of the compiled model

def require_tools(*names):
    for name in names:
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not on PATH")


def test_compiled_model_matches_python(tmp_path):
    print("synthetic model compiled by openvaf against the same forms in Python, in and out of the fitted range")
    require_tools("openvaf", "ngspice")
    parameters = synthetic()
    source = tmp_path / "tsense.va"
    source.write_text(model.model_text(parameters, "test", "test", ["none"]))
    dut = model.model_dut(model.compile_model(source, tmp_path / "tsense.osdi"))
    points = [(27.0, 1.8, 0.9), (-40.0, 1.6, 0.4), (85.0, 2.0, 1.6), (5.0, 1.7, 0.05), (27.0, 1.8, 0.0),
              (27.0, 1.8, -0.3), (27.0, 1.2, 0.9), (27.0, 2.4, 2.2), (-40.0, 0.05, 0.9)]
    for temp, supply, pin in points:
        values = model.run_point(dut, "model", temp, supply, tmp_path / "runs", pin=pin)
        expected = model.evaluate(parameters, temp, supply, pin)
        print(f"{temp:g} C, {supply:g} V, pin {pin:g} V: iout {values['iout'] * 1e9:.4f} nA")
        for name in ("vp", "vn", "idd", "iout"):
            assert values[name] == pytest.approx(float(expected[name]), rel=1e-6, abs=1e-15), name


def test_check_end_to_end(monkeypatch, capsys):
    print("make check-model: the committed model compiled and compared with the extracted block")
    require_tools("openvaf", "ngspice")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run make extract")
    read_transfer(ROOT / "blocks/tsense/transfer.spice")
    monkeypatch.chdir(ROOT)
    status = model.main(["check"])
    output = capsys.readouterr().out
    with capsys.disabled():
        print(output)
    assert status == 0
    assert output.count(" pass") == 7 * (len(model.CHECK_POINTS) + 1)
