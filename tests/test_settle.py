"""Start-up settling figures"""

import math
from pathlib import Path

import numpy as np
import pytest

from hyatherm.benches import settle
from hyatherm.sizing import reference

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "settle"
NETLIST = ROOT / "build/netlist/tsense_ref.spice"


def test_deviation_just_inside_limit():
    print("inside: 0.99 % off at 2 ms in the ramp run")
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
    assert settle.settle_times(CASES / "dead") == {"ramp": math.inf, "held": math.inf}


@pytest.mark.parametrize("case", ["late", "swapped"])
def test_worse_run_is_taken_in_either_order(case):
    print(f"{case}: one run still off at 2 ms")
    result = settle.figures(CASES / case)
    assert result["settle_err"] == pytest.approx(100 * (1e-8 - 1e-12) / 1e-8)


@pytest.mark.parametrize("case, late_run", [("late", "ramp"), ("swapped", "held")])
def test_settle_time_of_each_run(case, late_run):
    print(f"{case}: the {late_run} run settles at 3 ms, the other at 2 ms")
    times = settle.settle_times(CASES / case)
    assert times.pop(late_run) == pytest.approx(3e-3)
    assert list(times.values()) == [pytest.approx(2e-3)]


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


def test_window_with_one_sample_fails():
    with pytest.raises(settle.BenchDataError):
        settle.settle_error(np.array([0.0, 1e-3, 1e-2]), np.full(3, 1e-8), 1e-8)


@pytest.mark.parametrize("case, reason", [
    ("garbled", "columns"),
    ("missing", "missing"),
    ("missing_held", "startup_held.txt: missing"),
    ("nan", "nan"),
    ("backwards", "does not increase"),
    ("short", "before the window ends"),
])
def test_bad_input_fails(case, reason, monkeypatch, capsys):
    print(f"{case}: must fail ({reason})")
    with pytest.raises(settle.BenchDataError, match=reason):
        settle.figures(CASES / case)
    with pytest.raises(settle.BenchDataError, match=reason):
        settle.settle_times(CASES / case)
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
    assert settle.main() == 1
    output = capsys.readouterr().out
    assert "settle_err" not in output
    assert "iout_final" not in output


@pytest.mark.parametrize("text", [" 0.0 nan \n", " 0.0 1e-8 \n 1e-3 1e-8 \n", ""])
def test_bad_on_current_fails(text, tmp_path):
    print(f"ON current file {text!r}: must fail")
    for name in ("startup_on.txt", "startup_ramp.txt", "startup_held.txt"):
        (tmp_path / name).write_text((CASES / "inside" / name).read_text())
    (tmp_path / "startup_on.txt").write_text(text)
    with pytest.raises(settle.BenchDataError):
        settle.figures(tmp_path)


def test_settle_time_against_hand_value():
    # First-order rise with a 0.2 ms time constant reaches 1 % after 0.2 ms * ln(100)
    time = np.linspace(0, 10e-3, 200001)
    current = 1e-8 * (1 - np.exp(-time / 0.2e-3))
    assert settle.settle_time(time, current, 1e-8) == pytest.approx(0.2e-3 * np.log(100), rel=1e-3)
    assert settle.settle_time(time, current, 1e-12) == float("inf")


def test_deck_output_format():
    print("deck: wrdata files of the bench at tt, -40 C and 1.6 V, every 50th row kept after the first 40")
    result = settle.figures(CASES / "deck")
    times = settle.settle_times(CASES / "deck")
    print(f"settle_err {result['settle_err']:.3g} %, iout_final {result['iout_final']:.4g} nA, ion {result['ion']:.4g} nA")
    assert result["ion"] == pytest.approx(8.5808, rel=1e-4)
    assert result["iout_final"] == pytest.approx(result["ion"], rel=1e-5)
    assert result["settle_err"] < 1e-3
    assert all(0 < value < 1e-3 for value in times.values())


def test_deck_runs_on_schematic():
    print("startup.sp on the schematic netlist, tt, 27 C, 1.8 V")
    folder = reference.startup_run(NETLIST, "tt", 27.0, 1.8)
    result = settle.figures(folder)
    times = settle.settle_times(folder)
    print(f"settle_err {result['settle_err']:.3g} %, ion {result['ion']:.4g} nA, "
          f"settled after {times['ramp'] * 1e3:.3f} ms (ramp) and {times['held'] * 1e3:.3f} ms (held)")
    assert result["ion"] == pytest.approx(reference.operating_point(NETLIST)["iout"] * 1e9, rel=1e-3)
    assert result["settle_err"] < 1.0

    # Check that both runs start from the zero-current state
    for run in settle.RUNS:
        time, current = settle.read_run(folder, run)
        assert time[0] == 0.0
        assert abs(current[0]) < 1e-3 * result["ion"] * 1e-9
