"""Delta-VBE thermometer and the ideality of one unit"""

import importlib.util
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hyatherm import BuildError, sim
from hyatherm.benches import dvbe, ideality
from hyatherm.benches.settle import BenchDataError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "dvbe"
CASE_IDEALITY = CASES / "ideality.json"
COMMITTED = ROOT / "blocks/primitives/dvbe_ideality.json"
DECK = ROOT / "blocks/primitives/benches/dvbe.sp"
NETLIST = ROOT / "build/netlist/prim_pnp8.spice"
HOTTEST = 85.0 + dvbe.ZERO_CELSIUS


def figures(case, path=CASE_IDEALITY):
    return dvbe.figures(CASES / case, ideality=path)


def committed_ideality():
    return dvbe.read_ideality(COMMITTED)


def schematic_netlist():
    """The schematic view of prim_pnp8, built first where it is missing."""
    if not NETLIST.is_file():
        spec = importlib.util.spec_from_file_location("layout", ROOT / "blocks/primitives/layout.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        module.build("prim_pnp8")
    return NETLIST.read_text()


def standalone(netlist, corner="tt"):
    """The bench deck with the models and the cell that signoff would supply."""
    title, rest = DECK.read_text().split("\n", 1)
    return f"{title}\n{sim.header(corner, 27)}{netlist}{rest}"


# Hand values

def test_hand_value_at_27():
    print("(kT/q) ln 8 at 300.15 K is 53.8 mV")
    assert 1e3 * dvbe.hand_dvbe(27.0) == pytest.approx(53.785, abs=0.001)


def test_ideal_reading_is_exact():
    print("ideal: n (kT/q) ln 8 read with the same n gives temp_err 0 and dvbe27 = 1.012 x 53.785 mV")
    result = figures("ideal")
    assert result["temp_err"] < 1e-6
    assert result["dvbe27"] == pytest.approx(1.012 * 53.785, abs=0.002)


def test_high_by_one_and_a_half_percent():
    print("high: 1.5 % too much delta-VBE reads 0.015 x 358.15 K = 5.372 C off at 85 C")
    result = figures("high")
    assert result["temp_err"] == pytest.approx(0.015 * HOTTEST, rel=1e-6)
    assert result["temp_err"] == pytest.approx(5.372, abs=0.001)


def test_ideality_left_out_costs_four_degrees():
    print("an ideality of 1.012 read as 1 leaves 0.012 x 358.15 K = 4.3 C at 85 C")
    temp = np.linspace(-40.0, 85.0, 11)
    error = dvbe.reading(dvbe.hand_dvbe(temp, 1.012), 1.0) - temp
    assert np.abs(error).max() == pytest.approx(0.012 * HOTTEST, rel=1e-9)
    assert np.argmax(np.abs(error)) == len(temp) - 1


@pytest.mark.parametrize("case, limit_error", [("inside", 0.99), ("past", 1.01)])
def test_either_side_of_the_limit(case, limit_error):
    print(f"{case}: temp_err {limit_error} C against the 1.0 C limit")
    result = figures(case)
    assert result["temp_err"] == pytest.approx(limit_error, rel=1e-6)
    assert (result["temp_err"] <= 1.0) == (case == "inside")


def test_equal_densities_fail_rather_than_divide():
    print("ratio_one: a delta-VBE of 0 reads 0 K, so temp_err is 358.15 C and no division by zero")
    result = figures("ratio_one")
    assert result["temp_err"] == pytest.approx(HOTTEST, rel=1e-9)
    assert result["dvbe27"] == 0.0


# Seven outer units (review case R2-2)

def test_seven_outer_units_read_through_the_committed_ideality(tmp_path):
    n = committed_ideality()
    print(f"seven: n (kT/q) ln 7 read as ln 8 with the committed n = {n}")
    temp = np.linspace(-40.0, 85.0, 11)
    outer = 0.70 - 1.9e-3 * (temp - 27.0)
    rows = np.column_stack([temp, outer + dvbe.hand_dvbe(temp, n, ratio=7), temp, outer])
    (tmp_path / "dvbe.txt").write_text("".join(" ".join(f"{v:.10e}" for v in row) + "\n" for row in rows))
    result = dvbe.figures(tmp_path, ideality=COMMITTED)

    # The reading is T ln 7 / ln 8, low by 6.4 %, so 19 C at 22.5 C and 23 C at 85 C
    expected = HOTTEST * (1 - math.log(7) / math.log(8))
    print(f"seven: temp_err {result['temp_err']:.3f} C, hand {expected:.3f} C")
    assert result["temp_err"] == pytest.approx(expected, rel=1e-6)
    assert result["temp_err"] > 1.0
    assert (22.5 + dvbe.ZERO_CELSIUS) * (1 - math.log(7) / math.log(8)) == pytest.approx(19.0, abs=0.1)


def test_seven_outer_units_simulated(tmp_path):
    print("seven, simulated: the schematic with one outer unit left out, I into the seven")
    netlist = schematic_netlist()
    lines = netlist.splitlines(keepends=True)
    outer = [line for line in lines if line.startswith("XQ") and " e8 " in line]
    assert len(outer) == 8
    folder = sim.run_control(standalone("".join(line for line in lines if line != outer[-1])), tmp_path, "seven")
    result = dvbe.figures(folder, ideality=COMMITTED)
    print(f"seven, simulated: temp_err {result['temp_err']:.2f} C")
    assert result["temp_err"] > 10.0


# Bad data

@pytest.mark.parametrize("case", ["missing", "garbled", "nan", "columns", "coarse", "disagree"])
def test_bad_sweep_is_refused(case):
    print(f"{case}: refused as bad data")
    with pytest.raises(BenchDataError):
        figures(case)


@pytest.mark.parametrize("name", ["garbled.json", "stranger.json", "text.json", "wide.json", "absent.json"])
def test_bad_ideality_is_refused(name):
    print(f"bad_ideality/{name}: refused")
    with pytest.raises(BenchDataError):
        figures("ideal", CASES / "bad_ideality" / name)


@pytest.mark.parametrize("case, code", [("ideal", 0), ("missing", 1), ("garbled", 1)])
def test_post_script_exit_status(case, code, tmp_path):
    print(f"{case}: the post script exits {code}")
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / case))
    done = subprocess.run([sys.executable, "-m", "hyatherm.benches.dvbe"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == code, done.stderr
    if code == 0:
        printed = dict(line.split(" = ") for line in done.stdout.splitlines())
        assert set(printed) == {"temp_err", "dvbe27"}
        assert float(printed["temp_err"]) < 1.0
    else:
        assert done.stdout == ""


# Real runs

def test_dvbe27_of_the_schematic_against_hand(tmp_path):
    n = committed_ideality()
    hand = 1e3 * dvbe.hand_dvbe(27.0, n)
    print(f"schematic, tt: dvbe27 against 53.785 mV x {n} = {hand:.3f} mV")
    folder = sim.run_control(standalone(schematic_netlist()), tmp_path, "dvbe")
    result = dvbe.figures(folder, ideality=COMMITTED)
    print(f"schematic, tt: dvbe27 {result['dvbe27']:.3f} mV, temp_err {result['temp_err']:.3f} C")
    assert result["dvbe27"] == pytest.approx(hand, rel=0.01)
    assert result["temp_err"] < 1.0


# Ideality fit

def test_fit_of_a_known_junction():
    print("fit: VBE = n (kT/q) ln(I / Is) with n = 1.02 over 1 nA to 1 uA gives 1.02")
    current = np.logspace(-9, -6, 7)
    thermal = dvbe.BOLTZMANN * 300.15 / dvbe.CHARGE
    assert ideality.fit(current, 1.02 * thermal * np.log(current / 1e-17), 27.0) == pytest.approx(1.02, rel=1e-9)


def test_fit_at_another_temperature():
    print("fit: the same junction at 85 C, read at 85 C, still gives 1.02; read at 27 C, 1.02 x 358.15 / 300.15")
    current = np.logspace(-7, -6, 5)
    thermal = dvbe.BOLTZMANN * HOTTEST / dvbe.CHARGE
    voltage = 1.02 * thermal * np.log(current / 1e-15)
    assert ideality.fit(current, voltage, 85.0) == pytest.approx(1.02, rel=1e-9)
    assert ideality.fit(current, voltage, 27.0) == pytest.approx(1.02 * HOTTEST / 300.15, rel=1e-9)


@pytest.mark.parametrize("current, voltage", [
    ([1e-6], [0.68]),
    ([1e-6, -1e-7], [0.68, 0.62]),
    ([1e-6, 1e-7], [0.68, float("nan")]),
    ([1e-6, 1e-6], [0.68, 0.68]),
])
def test_fit_refuses_bad_points(current, voltage):
    print(f"fit: {current}, {voltage} refused")
    with pytest.raises(BenchDataError):
        ideality.fit(current, voltage)


def test_points_off_the_currents_asked_for(tmp_path):
    print("an alter that did not take leaves every point at one current, and is refused")
    levels = ideality.currents(1e-6)
    (tmp_path / "unit.txt").write_text("".join(f"0.68 1e-06 0.68 0.68\n" for _ in levels))
    with pytest.raises(BenchDataError, match="not the ones asked for"):
        ideality.read_points(tmp_path / "unit.txt", levels)


def test_spice_numbers():
    print("iemit is read with its SPICE suffix")
    assert ideality.spice_number("1u") == pytest.approx(1e-6)
    assert ideality.spice_number("250n") == pytest.approx(2.5e-7)
    assert ideality.spice_number("2.5e-7") == pytest.approx(2.5e-7)
    assert ideality.spice_number("1Meg") == pytest.approx(1e6)
    with pytest.raises(BuildError):
        ideality.spice_number("1x")


def test_committed_ideality_matches_its_points_and_the_deck():
    content = json.loads(COMMITTED.read_text())
    print(f"committed: n = {content['ideality']} from {len(content['points'])} points at {content['current']} A")
    assert next(iter(content)) == "generator"
    current, voltage = np.array(content["points"]).T
    assert ideality.fit(current, voltage) == pytest.approx(content["ideality"], rel=1e-5)
    assert content["current"] == pytest.approx(ideality.bench_current(DECK), rel=1e-12)
    assert current.max() / current.min() == pytest.approx(8.0, rel=1e-5)
    assert 1.0 < content["ideality"] < 1.03


def test_committed_ideality_is_what_the_generator_writes(tmp_path, monkeypatch):
    print("the ideality script run again writes the committed file unchanged")
    monkeypatch.chdir(ROOT)
    output = tmp_path / "dvbe_ideality.json"
    assert ideality.main(output) == 0
    assert output.read_text() == COMMITTED.read_text()
