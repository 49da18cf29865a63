"""Start-up settling figures"""

from pathlib import Path

import numpy as np
import pytest

from hyatherm.benches import settle

CASES = Path(__file__).parent / "cases" / "settle"


def test_deviation_just_inside_limit():
    print("inside: 0.99 % off at 2 ms")
    result = settle.figures(CASES / "inside")
    assert result["settle_err"] == pytest.approx(0.99, rel=1e-3)
    assert result["settle_err"] <= 1.0


def test_deviation_just_past_limit():
    print("past: 1.01 % off at 5 ms in the held run")
    result = settle.figures(CASES / "past")
    assert result["settle_err"] == pytest.approx(1.01, rel=1e-3)
    assert result["settle_err"] > 1.0


def test_dead_reference_reads_100():
    print("dead: ON state under 1 nA")
    result = settle.figures(CASES / "dead")
    assert result["settle_err"] == 100.0
    assert result["iout_final"] < 1.0


@pytest.mark.parametrize("case", ["late", "swapped"])
def test_worse_run_is_taken_in_either_order(case):
    print(f"{case}: one run still off at 2 ms")
    result = settle.figures(CASES / case)
    assert result["settle_err"] == pytest.approx(100 * (1e-8 - 1e-12) / 1e-8)


@pytest.mark.parametrize("case", ["final_ramp_low", "final_held_low"])
def test_final_current_is_the_lesser_in_either_order(case):
    print(f"{case}: one run ends 0.5 % low")
    result = settle.figures(CASES / case)
    assert result["iout_final"] == pytest.approx(9.95)
    assert result["settle_err"] == pytest.approx(0.5)


def test_window_starts_at_two_milliseconds():
    time = np.array([0.0, 1.999e-3, 2e-3, 1e-2])
    current = np.array([0.0, 0.0, 1e-8, 1e-8])
    assert settle.settle_error(time, current, 1e-8) == 0.0
    assert settle.settle_error(time, current, 1e-8, start=1.9e-3) == 100.0


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_bad_input_fails(case, monkeypatch, capsys):
    print(f"{case}: must fail")
    with pytest.raises(settle.BenchDataError):
        settle.figures(CASES / case)
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
    assert settle.main() == 1
    assert "settle_err" not in capsys.readouterr().out


def test_not_a_number_fails(tmp_path):
    (tmp_path / "startup_on.txt").write_text(" 0.0 nan \n")
    (tmp_path / "startup_tran.txt").write_text(" 0.0 1e-8 0.0 1e-8 \n 1e-2 1e-8 1e-2 1e-8 \n")
    with pytest.raises(settle.BenchDataError):
        settle.figures(tmp_path)


def test_settle_time_against_hand_value():
    # First-order rise with a 0.2 ms time constant reaches 1 % after 0.2 ms * ln(100)
    time = np.linspace(0, 10e-3, 200001)
    current = 1e-8 * (1 - np.exp(-time / 0.2e-3))
    assert settle.settle_time(time, current, 1e-8) == pytest.approx(0.2e-3 * np.log(100), rel=1e-3)
    assert settle.settle_time(time, current, 1e-12) == float("inf")
