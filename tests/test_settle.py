"""Start-up settling figures"""

import math
from pathlib import Path

import numpy as np
import pytest

from hyatherm import sim
from hyatherm.benches import settle
from hyatherm.sizing import reference

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "settle"
TRANSFER = CASES / "transfer.spice"
PUBLISHED = ROOT / "blocks/tsense/transfer.spice"
NETLIST = ROOT / "build/netlist/tsense_ref.spice"
BLOCK = ROOT / "build/netlist/tsense.spice"
DECK = ROOT / "blocks/tsense/benches/startup.sp"
OP_DECK = ROOT / "blocks/tsense/benches/op.sp"


def figures(case):
    return settle.figures(CASES / case, transfer=TRANSFER)


def test_deviation_just_inside_limit():
    print("inside: 0.99 % off at 2 ms in the ramp run")
    result = figures("inside")
    assert result["settle_err"] == pytest.approx(0.99, rel=1e-3)
    assert result["settle_err"] <= 1.0


def test_deviation_just_past_limit():
    print("past: 1.01 % off at 5 ms in the held run")
    result = figures("past")
    assert result["settle_err"] == pytest.approx(1.01, rel=1e-3)
    assert result["settle_err"] > 1.0


def test_dead_reference_reads_100():
    print("dead: ON state under 1 nA, V_diff at its ON value throughout")
    result = figures("dead")
    assert result["settle_err"] == 100.0
    assert result["iout_final"] < 1.0
    assert settle.settle_times(CASES / "dead") == {"ramp": math.inf, "held": math.inf}

    # Check that a dead ON point fails vdiff_settle, where the plain deviation is 0
    assert result["vdiff_settle"] == settle.OFF_READING
    assert result["vdiff_settle"] > 0.1


@pytest.mark.parametrize("case", ["late", "swapped"])
def test_worse_run_is_taken_in_either_order(case):
    print(f"{case}: one run still off at 2 ms")
    result = figures(case)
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
    result = figures(case)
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


def test_vdiff_settle_against_hand_value(monkeypatch, capsys):
    # Largest V_diff deviation from 2 ms on is 0.15 mV, read at 2.5 mV/C
    print("hand: V_diff 0.15 mV and 0.12 mV off its ON value from 2 ms on, 12 mV off at 1 ms")
    result = figures("hand")
    print(f"vdiff_settle {result['vdiff_settle']:.6g} C against 0.06 C by hand")
    assert result["vdiff_settle"] == pytest.approx(0.15e-3 / 2.5e-3, rel=1e-6)
    assert result["settle_err"] == 0.0

    # Check the printed figures
    capsys.readouterr()
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "hand"))
    assert settle.main(transfer=TRANSFER) == 0
    assert capsys.readouterr().out.splitlines() == ["settle_err = 0", "iout_final = 10", "vdiff_settle = 0.06"]


@pytest.mark.parametrize("case, expected", [("vdiff_inside", 0.099), ("vdiff_past", 0.101)])
def test_vdiff_settle_either_side_of_limit(case, expected):
    print(f"{case}: V_diff {expected * 2.5:.4f} mV off, {expected} C at 2.5 mV/C")
    result = figures(case)
    assert result["vdiff_settle"] == pytest.approx(expected, rel=1e-6)
    assert (result["vdiff_settle"] <= 0.1) == (expected < 0.1)


@pytest.mark.parametrize("case", ["vdiff_ramp_worse", "vdiff_held_worse"])
def test_vdiff_worse_run_is_taken_in_either_order(case):
    print(f"{case}: 0.2 mV off in one run, 0.1 mV in the other")
    assert figures(case)["vdiff_settle"] == pytest.approx(0.08, rel=1e-6)


def test_vdiff_error_of_one_run():
    time = np.array([0.0, 1e-3, 2e-3, 1e-2])
    vdiff = np.array([0.0, -0.3, -0.3004, -0.3])
    assert settle.vdiff_error(time, vdiff, -0.3, 2e-3, 1e-8) == pytest.approx(0.2, rel=1e-6)
    assert settle.vdiff_error(time, vdiff, -0.3, -2e-3, 1e-8) == pytest.approx(0.2, rel=1e-6)
    assert settle.vdiff_error(time, vdiff, -0.3, 2e-3, 0.99e-9) == settle.OFF_READING


@pytest.mark.parametrize("case, reason", [
    ("garbled", "columns"),
    ("missing", "missing"),
    ("missing_held", "startup_held.txt: missing"),
    ("nan", "nan"),
    ("backwards", "does not increase"),
    ("short", "before the window ends"),
    ("columns", "expected 4 columns, got 2"),
    ("garbled_vdiff", "not a number"),
    ("nan_vdiff", "nan"),
    ("disagree", "scale columns disagree"),
])
def test_bad_input_fails(case, reason, monkeypatch, capsys):
    print(f"{case}: must fail ({reason})")
    with pytest.raises(settle.BenchDataError, match=reason):
        figures(case)
    with pytest.raises(settle.BenchDataError, match=reason):
        settle.settle_times(CASES / case)
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
    assert settle.main(transfer=TRANSFER) == 1
    output = capsys.readouterr().out
    assert "settle_err" not in output
    assert "iout_final" not in output
    assert "vdiff_settle" not in output


@pytest.mark.parametrize("text", [" 0.0 nan 0.0 -0.35 \n", " 0.0 1e-8 0.0 nan \n", " 0.0 1e-8 \n",
                                  " 0.0 1e-8 0.0 -0.35 \n 1e-3 1e-8 1e-3 -0.35 \n", ""])
def test_bad_on_point_fails(text, tmp_path):
    print(f"ON point file {text!r}: must fail")
    for name in ("startup_on.txt", "startup_ramp.txt", "startup_held.txt"):
        (tmp_path / name).write_text((CASES / "inside" / name).read_text())
    (tmp_path / "startup_on.txt").write_text(text)
    with pytest.raises(settle.BenchDataError):
        settle.figures(tmp_path, transfer=TRANSFER)


@pytest.mark.parametrize("text", [None, ".param tf_v0 = -0.35\n", ".param tf_v0 = -0.35\n.param tf_s = 2.5m\n"])
def test_bad_transfer_fails(text, tmp_path, monkeypatch, capsys):
    print(f"transfer file {text!r}: must fail")
    transfer = tmp_path / "transfer.spice"
    if text is not None:
        transfer.write_text(text)
    with pytest.raises(settle.BenchDataError):
        settle.figures(CASES / "hand", transfer=transfer)
    capsys.readouterr()
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "hand"))
    assert settle.main(transfer=transfer) == 1
    assert capsys.readouterr().out == ""


def test_settle_time_against_hand_value():
    # First-order rise with a 0.2 ms time constant reaches 1 % after 0.2 ms * ln(100)
    time = np.linspace(0, 10e-3, 200001)
    current = 1e-8 * (1 - np.exp(-time / 0.2e-3))
    assert settle.settle_time(time, current, 1e-8) == pytest.approx(0.2e-3 * np.log(100), rel=1e-3)
    assert settle.settle_time(time, current, 1e-12) == float("inf")


def test_deck_output_format():
    print("deck: wrdata files of the bench on the block at tt, -40 C and 1.6 V, every 50th row kept after the first 40")
    result = figures("deck")
    times = settle.settle_times(CASES / "deck")
    print(f"settle_err {result['settle_err']:.3g} %, iout_final {result['iout_final']:.4g} nA, "
          f"ion {result['ion']:.4g} nA, vdiff_settle {result['vdiff_settle']:.3g} C")
    assert result["ion"] == pytest.approx(11.2462, rel=1e-4)
    assert settle.read_on_point(CASES / "deck")[1] == pytest.approx(-0.54938, rel=1e-4)
    assert result["iout_final"] == pytest.approx(result["ion"], rel=1e-5)
    assert result["settle_err"] == pytest.approx(0.0727, rel=1e-2)
    assert result["vdiff_settle"] == pytest.approx(0.0112, rel=1e-2)
    assert all(1e-3 < value < 2e-3 for value in times.values())


def test_deck_runs_on_block():
    print("startup.sp on the block's schematic netlist, tt, 27 C, 1.8 V")
    folder = sim.run_control(sim.bench_deck(DECK, BLOCK, "tt", 27.0, 1.8), base=ROOT / "build/sim/settle",
                             name="startup")
    result = settle.figures(folder, transfer=PUBLISHED)
    times = settle.settle_times(folder)
    print(f"settle_err {result['settle_err']:.3g} %, ion {result['ion']:.4g} nA, "
          f"vdiff_settle {result['vdiff_settle']:.3g} C, settled after {times['ramp'] * 1e3:.3f} ms (ramp) "
          f"and {times['held'] * 1e3:.3f} ms (held)")
    assert result["settle_err"] < 1.0
    assert result["vdiff_settle"] < 0.1

    # Compare the ON point with the cell's current and the block's own operating point
    assert result["ion"] == pytest.approx(reference.operating_point(NETLIST)["iout"] * 1e9, rel=1e-3)
    op = sim.run_control(sim.bench_deck(OP_DECK, BLOCK, "tt", 27.0, 1.8), base=ROOT / "build/sim/settle", name="op")
    log = (op / "op.log").read_text()
    on_vdiff = settle.read_on_point(folder)[1]
    print(f"V_diff at the ON point {on_vdiff * 1e3:.3f} mV")
    assert on_vdiff == pytest.approx(sim.printed(log, "vp") - sim.printed(log, "vn"), abs=1e-5)

    # Check that both runs start from the zero-current state
    for run in settle.RUNS:
        time, current, _ = settle.read_run(folder, run)
        assert time[0] == 0.0
        assert abs(current[0]) < 1e-3 * result["ion"] * 1e-9


def test_sizing_runs_the_cell_alone():
    print("startup.sp with the cell alone in the block's place, as the sizing runs it, tt, 27 C, 1.8 V")
    folder = reference.startup_run(NETLIST, "tt", 27.0, 1.8)
    result = settle.figures(folder, transfer=PUBLISHED)
    print(f"settle_err {result['settle_err']:.3g} %, ion {result['ion']:.4g} nA")
    assert result["ion"] == pytest.approx(reference.operating_point(NETLIST)["iout"] * 1e9, rel=1e-3)
    assert result["settle_err"] < 1.0
    assert result["vdiff_settle"] == 0.0
