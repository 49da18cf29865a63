"""Temperature sweep figures"""

from pathlib import Path

import numpy as np
import pytest

from hyatherm.benches import tempsweep
from hyatherm.benches.settle import BenchDataError

CASES = Path(__file__).parent / "cases" / "tempsweep"
SAMPLE = Path(__file__).parent / "fixtures" / "tempsweep_tt_sample_5"
TRANSFER = Path(__file__).parent / "cases" / "transfer" / "published.spice"


def figures(case):
    return tempsweep.figures(CASES / case, transfer=TRANSFER)


def vdiff_of(case):
    temp, vp, vn, _, _ = tempsweep.read_sweep(CASES / case)
    return temp, vp - vn


def test_fit_against_numpy():
    print("parabola: 2 mV/C plus 1 uV/C^2 about 22.5 C, lin_err 2343.75 uV / 2 mV/C = 1.171875 C")
    temp, vdiff = vdiff_of("parabola")
    slope, intercept = np.polyfit(temp, vdiff, 1)
    deviation = np.abs(vdiff - np.polyval([slope, intercept], temp)).max()
    result = figures("parabola")
    assert result["slope"] == pytest.approx(1e3 * slope, rel=1e-9)
    assert result["lin_err"] == pytest.approx(deviation / slope, rel=1e-9)
    assert result["slope"] == pytest.approx(2.0, rel=1e-6)
    assert result["lin_err"] == pytest.approx(1.171875, rel=1e-6)


def test_explicit_least_squares():
    print("cold: polyfit against the normal equations")
    # The normal equations of a straight line give the same slope as the fit
    temp, vdiff = vdiff_of("cold")
    centred = temp - temp.mean()
    slope = np.sum(centred * (vdiff - vdiff.mean())) / np.sum(centred ** 2)
    assert tempsweep.fit_line(temp, vdiff)[0] == pytest.approx(slope, rel=1e-12)


def test_falling_curve_has_negative_slope():
    print("falling: -2 mV/C with the parabola of the parabola case")
    result = figures("falling")
    assert result["slope"] == pytest.approx(-2.0, rel=1e-6)
    assert result["lin_err"] == pytest.approx(1.171875, rel=1e-6)
    assert result["within"] == 0


@pytest.mark.parametrize("case, lin_err", [("inside", 0.99), ("past", 1.01)])
def test_linearity_either_side_of_limit(case, lin_err):
    print(f"{case}: lin_err {lin_err} C against the 1.0 C limit")
    result = figures(case)
    assert result["lin_err"] == pytest.approx(lin_err, rel=1e-6)
    assert (result["lin_err"] <= 1.0) == (case == "inside")


@pytest.mark.parametrize("case", ["flat", "dead"])
def test_flat_curve_fails_without_exception(case):
    print(f"{case}: V_diff does not move with temperature")
    result = figures(case)
    assert result["lin_err"] == tempsweep.FLAT_LINEARITY
    assert result["within"] == 0
    assert all(np.isfinite(value) for value in result.values())


def test_flat_fit_noise_counts_as_flat():
    print("constant 0.1 V and 0 V: lin_err is the failing constant")
    # A constant of 0.1 V does not fit to an exact zero slope
    temp = tempsweep.TEMPERATURES
    assert tempsweep.linearity_error(temp, np.full(len(temp), 0.1)) == tempsweep.FLAT_LINEARITY
    assert tempsweep.linearity_error(temp, np.zeros(len(temp))) == tempsweep.FLAT_LINEARITY


def test_worst_deviation_at_either_end():
    print("cold and hot: unequal end deviations, the worse at -40 C and then mirrored to 85 C")
    for case, worst, other in (("cold", 0, 10), ("hot", 10, 0)):
        temp, vdiff = vdiff_of(case)
        deviation = np.abs(vdiff - np.polyval(np.polyfit(temp, vdiff, 1), temp))
        assert deviation.argmax() == worst
        assert deviation[worst] > 1.5 * deviation[other]
    cold = figures("cold")
    hot = figures("hot")
    assert cold["lin_err"] == pytest.approx(hot["lin_err"], rel=1e-9)
    assert cold["slope"] == pytest.approx(hot["slope"], rel=1e-9)


@pytest.mark.parametrize("case", ["cold", "hot"])
def test_current_extremes_at_either_end(case):
    print(f"{case}: idd peaks and iout dips at opposite ends of the sweep")
    result = figures(case)
    assert result["idd_max"] == pytest.approx(150.0)
    assert result["iout_min"] == pytest.approx(8.0)


@pytest.mark.parametrize("case, least", [("negative", 100.0), ("crossing", 0.0), ("touching", 0.0), ("margin", 49.0)])
def test_least_magnitude(case, least):
    print(f"{case}: vdiff_min {least} mV")
    assert figures(case)["vdiff_min"] == pytest.approx(least, abs=1e-6)


@pytest.mark.parametrize("case, within", [
    ("within_inside", 1),
    ("within_past", 0),
    ("shallow", 0),
    ("weak", 0),
    ("inside", 1),
])
def test_within(case, within):
    result = figures(case)
    print(f"{case}: lin_err {result['lin_err']:.4g} C, slope {result['slope']:.4g} mV/C, "
          f"iout_min {result['iout_min']:.4g} nA, within {within}")
    assert result["within"] == within


def test_within_limits_of_each_case():
    print("within cases: each sits 0.01 past or inside one limit")
    assert figures("within_inside")["lin_err"] == pytest.approx(1.49, rel=1e-6)
    assert figures("within_past")["lin_err"] == pytest.approx(1.51, rel=1e-6)
    assert figures("shallow")["slope"] == pytest.approx(0.99, rel=1e-6)
    assert figures("weak")["iout_min"] == pytest.approx(0.99, rel=1e-6)


@pytest.mark.parametrize("case, trim_err", [
    ("trim_cold", 1.2),
    ("trim_hot", 1.2),
    ("trim_gain", 6.7),
    ("trim_middle", 0.64),
])
def test_trim_error(case, trim_err):
    print(f"{case}: trim_err {trim_err} C through the published slope of 2.5 mV/C")
    assert figures(case)["trim_err"] == pytest.approx(trim_err, abs=1e-6)


def test_trim_error_ignores_offset():
    print("trim_gain: an offset of 50 mV leaves trim_err alone and moves tf_err by 20 C")
    temp, vdiff = vdiff_of("trim_gain")
    base = tempsweep.trim_error(temp, vdiff, 2.5e-3)
    assert tempsweep.trim_error(temp, vdiff + 0.05, 2.5e-3) == pytest.approx(base, abs=1e-9)
    shift = tempsweep.transfer_error(temp, vdiff + 0.05, -0.4, 2.5e-3) - tempsweep.transfer_error(temp, vdiff, -0.4, 2.5e-3)
    assert abs(shift) == pytest.approx(20.0, abs=1e-6)


def test_trim_error_needs_27_inside_the_sweep():
    print("a sweep from 30 C up: no V_diff at 27 C to trim")
    with pytest.raises(BenchDataError, match="straddle"):
        tempsweep.trim_error(np.array([30.0, 40.0, 50.0]), np.array([-0.3, -0.27, -0.24]), 3e-3)


def test_trim_error_of_a_sample_by_hand():
    # Columns 2 and 4 of the sample's wrdata, in V
    vdiff_22 = 0.31565935081 - 0.66683193355
    vdiff_35 = 0.34917657301 - 0.66275728477
    vdiff_85 = 0.48304869473 - 0.64928919028
    slope = 0.002977727001

    # Trim at 27 C, 4.5 C of the 12.5 C step above 22.5 C, and read the hot end, the sample's worst
    vdiff_27 = vdiff_22 + 0.36 * (vdiff_35 - vdiff_22)
    by_hand = abs(27 + (vdiff_85 - vdiff_27) / slope - 85)
    print(f"tt sample 5: V_diff(27 C) {1e3 * vdiff_27:.4f} mV, error at 85 C {by_hand:.4f} C by hand")
    assert by_hand == pytest.approx(0.4396, abs=1e-4)

    result = tempsweep.figures(SAMPLE, transfer=SAMPLE / "transfer.spice")
    assert result["trim_err"] == pytest.approx(by_hand, abs=1e-6)
    assert result["tf_err"] == pytest.approx(4.01199, abs=1e-5)


def test_reference_tc_against_hand_value():
    print("parabola: iout = 10 nA * (1 + 1500 ppm/C * (T - 27 C))")
    assert figures("parabola")["iref_tc"] == pytest.approx(1500.0, rel=1e-6)


def test_dead_reference_tc_reads_zero():
    print("dead: iout of pA")
    assert figures("dead")["iref_tc"] == 0.0


@pytest.mark.parametrize("case, reason", [
    ("missing", "missing"),
    ("garbled", "not a number"),
    ("nan", "nan"),
    ("columns", "columns"),
    ("coarse", "grid"),
    ("backwards", "does not increase"),
    ("disagree", "disagree"),
])
def test_bad_input_fails(case, reason, monkeypatch, capsys):
    print(f"{case}: must fail ({reason})")
    with pytest.raises(BenchDataError, match=reason):
        figures(case)
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
    assert tempsweep.main(transfer=TRANSFER) == 1
    assert " = " not in capsys.readouterr().out


def test_printed_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "inside"))
    assert tempsweep.main(transfer=TRANSFER) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(f"inside: printed {', '.join(printed)}")
    assert list(printed) == ["idd_max", "iout_min", "slope", "lin_err", "within", "vdiff_min", "iref_tc",
                             "tf_err", "abs_err", "trim_err"]
    assert float(printed["lin_err"]) == pytest.approx(0.99)
    assert printed["within"] == "1"


def test_flat_prints_finite_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "flat"))
    assert tempsweep.main(transfer=TRANSFER) == 0
    out = capsys.readouterr().out
    print("flat: printed figures are finite")
    assert "lin_err = 1000" in out and "within = 0" in out
    assert "nan" not in out and "inf" not in out
