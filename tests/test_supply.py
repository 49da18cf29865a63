"""Supply sensitivity of the temperature reading"""

from pathlib import Path

import numpy as np
import pytest

from hyatherm.benches import supply
from hyatherm.benches.settle import BenchDataError

CASES = Path(__file__).parent / "cases" / "supply"


def test_hand_value_on_a_straight_line():
    # 1.0 mV/V over 2.5 mV/C is 0.4 C/V
    print("hand: V_diff = -300 mV + 2.5 mV/C * (T - 27) + 1.0 mV/V * (vdd - 1.8)")
    result = supply.figures(CASES / "hand")
    assert result["sens"] == pytest.approx(0.4, rel=1e-6)
    assert result["vdiff27"] == pytest.approx(-300.0, rel=1e-9)
    assert result["slope27"] == pytest.approx(2.5, rel=1e-6)


def test_falling_supply_dependence_reads_the_same_magnitude():
    print("falling: -1.0 mV/V")
    assert supply.figures(CASES / "falling")["sens"] == pytest.approx(supply.figures(CASES / "hand")["sens"])


def test_flat_temperature_response_fails_without_exception():
    print("flat: V_diff does not move with temperature")
    result = supply.figures(CASES / "flat")
    assert result["sens"] == supply.FLAT_SENSITIVITY
    assert result["slope27"] == 0.0


@pytest.mark.parametrize("case, sens", [("inside", 1.99), ("past", 2.01)])
def test_either_side_of_two_per_volt(case, sens):
    print(f"{case}: sens {sens} C/V")
    result = supply.figures(CASES / case)
    assert result["sens"] == pytest.approx(sens, rel=1e-6)
    assert (result["sens"] <= 2.0) == (case == "inside")


def test_blocks_follow_the_temperatures():
    print("hand: blocks at 14.5 C, 27 C and 39.5 C")
    vdiff = supply.read_blocks(CASES / "hand")
    assert vdiff.shape == (3, 9)
    middle = 4
    expected = -0.3 + 2.5e-3 * (np.array(supply.TEMPERATURES) - 27.0)
    assert vdiff[:, middle] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("case, reason", [
    ("missing", "missing"),
    ("garbled", "not a number"),
    ("nan", "nan"),
    ("columns", "columns"),
    ("coarse", "blocks"),
    ("order", "does not increase"),
    ("disagree", "disagree"),
])
def test_bad_input_fails(case, reason, monkeypatch, capsys):
    print(f"{case}: must fail ({reason})")
    with pytest.raises(BenchDataError, match=reason):
        supply.figures(CASES / case)
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
    assert supply.main() == 1
    assert " = " not in capsys.readouterr().out


def test_printed_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "hand"))
    assert supply.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(f"hand: printed {', '.join(printed)}")
    assert list(printed) == ["sens", "vdiff27", "slope27"]
    assert float(printed["sens"]) == pytest.approx(0.4)
    assert float(printed["vdiff27"]) == pytest.approx(-300.0)
    assert float(printed["slope27"]) == pytest.approx(2.5)
