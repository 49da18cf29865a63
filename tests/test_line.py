"""Line sensitivity of the reference"""

from pathlib import Path

import numpy as np
import pytest

from hyatherm.benches import line
from hyatherm.benches.settle import BenchDataError

CASES = Path(__file__).parent / "cases" / "line"


def test_just_inside_limit():
    print("inside: 4.99 %/V")
    result = line.figures(CASES / "inside")
    assert result["line"] == pytest.approx(4.99, rel=1e-4)
    assert result["line"] <= 5.0
    assert result["iout"] == pytest.approx(10.0)


def test_just_past_limit():
    print("past: 5.01 %/V")
    result = line.figures(CASES / "past")
    assert result["line"] == pytest.approx(5.01, rel=1e-4)
    assert result["line"] > 5.0


def test_falling_current_reads_the_same_magnitude():
    print("falling: the current falls with the supply by as much as past rises")
    assert line.figures(CASES / "falling")["line"] == pytest.approx(line.figures(CASES / "past")["line"])


def test_hand_value_on_a_straight_line():
    # 10 nA at 1.8 V rising 0.4 nA/V is 4 %/V
    supply = np.array([1.6, 1.7, 1.8, 1.9, 2.0])
    current = 10e-9 + 0.4e-9 * (supply - 1.8)
    assert line.line_sensitivity(supply, current) == pytest.approx(4.0)
    assert line.line_sensitivity(supply, current[::-1]) == pytest.approx(4.0)


def test_dead_reference_reads_100():
    print("dead: pA everywhere")
    assert line.figures(CASES / "dead")["line"] == line.DEAD_LINE


@pytest.mark.parametrize("case", ["garbled", "missing", "coarse"])
def test_bad_input_fails(case, monkeypatch, capsys):
    print(f"{case}: must fail")
    with pytest.raises(BenchDataError):
        line.figures(CASES / case)
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
    assert line.main() == 1
    assert "line =" not in capsys.readouterr().out


def test_printed_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "inside"))
    assert line.main() == 0
    out = capsys.readouterr().out
    assert "iout = 10" in out and "line = 4.99" in out
