"""Optimiser of the cores"""

import copy
import json
from pathlib import Path

import numpy as np
import pytest

from hyatherm import BuildError, schematic, sim
from hyatherm.benches.settle import BenchDataError
from hyatherm.sizing import cores, optimise

CASES = Path(__file__).parent / "cases" / "optimise"
TEMPS = np.linspace(-40.0, 85.0, 11)
MARGINS = ("Mnc", "Mpc", "Mn5", "Mn6", "Mp4", "Mp5", "Mpr", "Mnat")


def run(corner, vdd, offset=-0.4, slope=2.5e-3, vds=0.3, idd=130e-9, bend=0.0):
    vdiff = offset + slope * (TEMPS - 27.0) + bend * (TEMPS - 22.5) ** 2
    return {"corner": corner, "vdd": vdd, "vdiff": vdiff, "slope": float(np.polyfit(TEMPS, vdiff, 1)[0]),
            "lin_err": float(np.abs(vdiff - np.polyval(np.polyfit(TEMPS, vdiff, 1), TEMPS)).max() / slope),
            "idd": np.full(11, idd), "iout": np.full(11, 12e-9), "margins": {name: vds for name in MARGINS}}


def all_runs(changes=None):
    """Fifteen straight runs; changes maps (corner, vdd) to keyword changes of one run."""
    changes = changes or {}
    return [run(corner, vdd, **changes.get((corner, vdd), {})) for corner in sim.CORNERS for vdd in optimise.SUPPLIES]


def nominal():
    return optimise.figures(all_runs(), 15000.0)


def start():
    """A choice of every knob inside its bounds, as the equations give one."""
    return {"alpha": 0.5, "beta": 0.125, "N": 8.0, "K": 4.0, "nb": 8.0, "nd": 2.0, "pb": 8.0, "pd": 8.0,
            "nc": 1.0, "pc": 0.75}


# Search

def bowl(unit):
    centre = np.linspace(0.2, 0.7, len(unit))
    return float(np.sum((unit - centre) ** 2) + 0.3 * unit[0] * unit[1])


def test_search_repeats_exactly():
    print("Nelder-Mead twice on a bowl with the same evaluation count")
    start = np.full(len(optimise.KNOBS), 0.5)
    first = optimise.search(bowl, start, maxfev=60)
    second = optimise.search(bowl, start, maxfev=60)
    assert np.array_equal(first.x, second.x)
    assert first.nfev == second.nfev
    assert first.nfev <= 60 + len(start)
    assert first.fun < bowl(start)


def test_search_stops_at_the_count():
    print("a smaller count stops sooner and no better")
    start = np.full(len(optimise.KNOBS), 0.5)
    short = optimise.search(bowl, start, maxfev=20)
    long = optimise.search(bowl, start, maxfev=60)
    assert short.nfev < long.nfev
    assert long.fun <= short.fun


def test_unit_coordinates_round_trip():
    print("knobs to unit coordinates and back, clipped at the bounds")
    choice = {"alpha": 0.5, "beta": 0.125, "N": 8.0, "K": 4.0, "nb": 8.0, "nd": 2.0, "pb": 8.0, "pd": 8.0,
              "nc": 1.0, "pc": 1.0}
    back = optimise.from_unit(optimise.to_unit(choice))
    assert back == pytest.approx(choice, rel=1e-12)
    clipped = optimise.from_unit(np.full(len(optimise.KNOBS), 1.5))
    assert clipped["N"] == optimise.KNOBS["N"][1]
    assert clipped["alpha"] == pytest.approx(optimise.KNOBS["alpha"][1])


def test_rounding_takes_the_nearest_first():
    print("N 7.6 and K 3.2 round to 8 and 3 first, then the other whole numbers")
    options = optimise.rounded({"N": 7.6, "K": 3.2})
    assert [(o["N"], o["K"]) for o in options] == [(8, 3), (8, 4), (7, 3), (7, 4)]
    assert [(o["N"], o["K"]) for o in optimise.rounded({"N": 8.0, "K": 4.0})] == [(8, 4)]


# Penalties

EDGES = [
    ("idd", "idd", optimise.IDD_LIMIT, 1),
    ("slope", "slope", optimise.SLOPE_LIMIT, -1),
    ("area", "area", optimise.AREA_LIMIT, 1),
    ("vdiff", "vdiff", optimise.VDIFF_LIMIT, -1),
    ("vds", "vds", optimise.VDS_LIMIT, -1),
    ("sens", "sens", optimise.SENS_LIMIT, 1),
]


def test_nominal_sizing_has_no_penalty():
    print("a sizing inside every limit costs its lin_err alone")
    found = nominal()
    assert all(value == 0 for value in optimise.penalties(found).values())
    assert optimise.cost(found) == found["lin_err"]


@pytest.mark.parametrize("term, figure, limit, sense", EDGES)
def test_penalty_either_side_of_limit(term, figure, limit, sense):
    print(f"{term}: 1 % inside and 1 % past {limit:g}")
    found = nominal()
    inside = dict(found, **{figure: limit * (1 - 0.01 * sense)})
    past = dict(found, **{figure: limit * (1 + 0.01 * sense)})
    assert optimise.penalties(inside)[term] == 0
    assert optimise.penalties(past)[term] > 0
    assert optimise.cost(past) > optimise.cost(inside)


def test_penalty_scale_by_hand():
    print("idd 165 nA is one scale past 150 nA: one penalty")
    found = dict(nominal(), idd=165e-9)
    assert optimise.penalties(found)["idd"] == pytest.approx(optimise.PENALTY)


@pytest.mark.parametrize("order", [(0.5, 0.6), (0.6, 0.5)])
def test_best_takes_the_lesser_deviation_in_either_order(order):
    print(f"lin_err {order[0]} then {order[1]}: the 0.5 C sizing wins")
    entries = [{"index": number, "cost": optimise.cost(dict(nominal(), lin_err=value)), "lin": value}
               for number, value in enumerate(order, 1)]
    assert optimise.best(entries)["lin"] == 0.5


def test_best_keeps_the_earlier_on_a_tie():
    entries = [{"index": 2, "cost": 0.4}, {"index": 1, "cost": 0.4}]
    assert optimise.best(entries)["index"] == 1


# Figures from runs

def test_figures_of_straight_runs():
    print("straight runs: lin_err 0, slope 2.5 mV/C, least |V_diff| at the cold end")
    found = nominal()
    assert found["lin_err"] == pytest.approx(0.0, abs=1e-9)
    assert found["slope"] == pytest.approx(2.5e-3)
    assert found["vdiff"] == pytest.approx(0.4 - 2.5e-3 * 58.0)


@pytest.mark.parametrize("low, high", [("ss", "ff"), ("ff", "ss")])
def test_least_slope_and_margin_in_either_order(low, high):
    print(f"the least slope and Vds at {low}, a larger one at {high}")
    found = optimise.figures(all_runs({(low, 1.6): {"slope": 1.9e-3, "vds": 0.09},
                                         (high, 2.0): {"slope": 2.2e-3, "vds": 0.12}}), 15000.0)
    assert found["slope"] == pytest.approx(1.9e-3)
    assert found["slope_at"] == f"{low} 1.6 V"
    assert found["vds"] == pytest.approx(0.09)
    assert found["vds_at"].endswith(f"{low} 1.6 V")


def test_sign_change_between_runs_is_zero_margin():
    print("one run above zero and the rest below: least |V_diff| is 0")
    found = optimise.figures(all_runs({("ff", 2.0): {"offset": 0.4}}), 15000.0)
    assert found["vdiff"] == 0.0
    assert optimise.penalties(found)["vdiff"] == pytest.approx(optimise.PENALTY * 5)


def test_supply_sensitivity_by_hand():
    print("V_diff 4 mV higher at 2.0 V than at 1.6 V, slope 2.5 mV/C: 4 C/V")
    low, middle, high = run("tt", 1.6), run("tt", 1.8, offset=-0.398), run("tt", 2.0, offset=-0.396)
    assert optimise.supply_sensitivity(low, middle, high) == pytest.approx(4.0)
    assert optimise.supply_sensitivity(high | {"vdd": 1.6}, middle, low | {"vdd": 2.0}) == pytest.approx(4.0)


def test_worst_supply_sensitivity_in_either_order():
    print("sf moves 4 mV and fs 1 mV over the supply: the worst is sf, then fs when swapped")
    for worse, better in (("sf", "fs"), ("fs", "sf")):
        found = optimise.figures(all_runs({(worse, 2.0): {"offset": -0.396}, (better, 2.0): {"offset": -0.399}}),
                                 15000.0)
        assert found["sens_at"] == worse
        assert found["sens"] == pytest.approx(4.0)


def test_missing_run_fails():
    print("fourteen runs of fifteen: refused")
    with pytest.raises(BenchDataError):
        optimise.figures(all_runs()[:-1], 15000.0)


def test_read_good_run():
    print("good: slope 2.5 mV/C, straight")
    found = optimise.read_run(CASES / "good" / "supply0.txt", "tt", 1.8)
    assert found["slope"] == pytest.approx(2.5e-3, rel=1e-9)
    assert found["lin_err"] == pytest.approx(0.0, abs=1e-6)
    assert found["margins"]["Mnc"] == pytest.approx(0.30)


@pytest.mark.parametrize("case", ["missing", "garbled", "columns", "coarse"])
def test_bad_run_fails(case):
    print(f"{case}: refused")
    with pytest.raises(BenchDataError):
        optimise.read_run(CASES / case / "supply0.txt", "tt", 1.8)


# Evaluations

def test_failed_simulation_costs_the_refusal():
    def fail(sizing):
        raise sim.SimulationError("deck: Fatal")

    print("a deck stopped by a failing model costs the refusal")
    evaluator = optimise.Evaluator(schematic.load_sizing(optimise.SIZING), simulate_sizing=fail)
    assert evaluator(start()) == optimise.REFUSED
    assert "failed" in evaluator.evaluations[0]


def test_repeated_sizing_runs_once():
    print("the same choice twice: one simulation, the same cost")
    calls = []

    def simulate(sizing):
        calls.append(sizing)
        return all_runs()

    evaluator = optimise.Evaluator(schematic.load_sizing(optimise.SIZING), simulate_sizing=simulate)
    choice = start()
    assert evaluator(choice) == evaluator(choice)
    assert len(calls) == 1
    assert evaluator.evaluations[1]["repeat"]


def test_optimise_ends_on_whole_ratios():
    print("a stand-in cost: the search, then whole N and K")

    def simulate(sizing):
        ratios = sizing["cores"]["ratios"]
        bend = 1e-7 * ((ratios["N"] - 6.3) ** 2 + (ratios["K"] - 3.6) ** 2)
        return all_runs({("tt", 1.8): {"bend": bend}})

    evaluator = optimise.Evaluator(schematic.load_sizing(optimise.SIZING), simulate_sizing=simulate)
    final = optimise.optimise(evaluator, start(), maxfev=40, refine=10)
    assert final["stage"] in ("rounded", "refined")
    assert all(float(entry["choice"]["N"]).is_integer() for entry in evaluator.evaluations if entry["stage"] == "refined")
    assert float(final["choice"]["N"]).is_integer() and float(final["choice"]["K"]).is_integer()
    assert final["sizing"]["cores"]["devices"]["Mn6"]["mult"] == final["choice"]["K"]
    assert isinstance(final["sizing"]["cores"]["ratios"]["K"], int)
    assert isinstance(final["sizing"]["cores"]["devices"]["Mp5"]["mult"], int)


def test_deck_runs_three_supplies():
    deck = optimise.corner_deck("block.spice", "ss")
    assert [line for line in deck.splitlines() if line.startswith("alterparam")] == [
        "alterparam supply=1.6", "alterparam supply=1.8", "alterparam supply=2"]
    assert "wrdata supply2.txt" in deck


# Area estimate

def test_area_estimate_against_the_reference_layout():
    print("gate area times the factor against tsense_ref's drawn box")
    import klayout.db as db
    gds = Path("build/gds/tsense_ref.gds")
    assert gds.is_file(), "build/gds/tsense_ref.gds is missing: run make layout"
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    sizing = schematic.load_sizing(optimise.SIZING)
    reference = dict(sizing, cores={"devices": {}})
    estimate = optimise.area_estimate(reference)
    print(f"estimate {estimate:.0f} um2, drawn {box.width() * box.height():.0f} um2")
    assert estimate == pytest.approx(box.width() * box.height(), rel=0.15)


def test_final_check_names_a_failing_size(monkeypatch):
    print("the final sizing's own check names a size whose model fails at ss")
    sizing = schematic.load_sizing(optimise.SIZING)
    tail = sizing["cores"]["devices"]["Mpc"]
    monkeypatch.setattr(optimise, "failing_corners",
                        lambda model, w, l, kit="sky130A": ["ss"] if (model, w, l) == (tail["model"], tail["w"], tail["l"]) else [])
    assert optimise.refused_sizes(sizing) == [f"Mpc pfet_01v8 W={tail['w']:g} L={tail['l']:g} at ss"]
    monkeypatch.setattr(optimise, "failing_corners", lambda model, w, l, kit="sky130A": [])
    assert optimise.refused_sizes(sizing) == []


# Start of the search

def altered_cores(sizing):
    """The committed sizing with every knob of its cores part moved."""
    altered = copy.deepcopy(sizing)
    part = altered["cores"]
    part["ratios"].update(N=11, K=7, alpha_width=0.9, beta_width=0.4)
    for name in ("Mnb", "Mnd", "Mpb", "Mpd", "Mnc", "Mpc"):
        part["devices"][name]["w"] = round(part["devices"][name]["w"] * 1.7, 2)
    return altered


def test_start_does_not_read_the_committed_cores():
    print("the start from the committed sizing, from one with its cores part moved, and from one without it")
    seen = []

    def equations(kit, workers, base):
        seen.append(json.dumps(base, sort_keys=True))
        choice = dict(cores.START, nb=len(seen[-1]) % 7 + 1.0)
        return choice, None, ["one choice checked"], {}

    committed = schematic.load_sizing(optimise.SIZING)
    starts = [optimise.equations_start(sizing, size_cores=equations)
              for sizing in (committed, altered_cores(committed), {k: v for k, v in committed.items() if k != "cores"})]
    print(f"  start {starts[0][0]}")
    assert starts[0] == starts[1] == starts[2]
    assert seen[0] == seen[1] == seen[2] and '"cores"' not in seen[0]
    assert starts[0][0]["N"] == cores.N and starts[0][0]["K"] == cores.K
    assert starts[0][1] == 1


def test_start_follows_the_reference_part():
    print("a moved reference part reaches the equations")
    seen = []

    def equations(kit, workers, base):
        seen.append(base["devices"]["Mn1"]["w"])
        return dict(cores.START), None, [], {}

    committed = schematic.load_sizing(optimise.SIZING)
    moved = copy.deepcopy(committed)
    moved["devices"]["Mn1"]["w"] *= 2
    optimise.equations_start(committed, size_cores=equations)
    optimise.equations_start(moved, size_cores=equations)
    assert seen == [committed["devices"]["Mn1"]["w"], 2 * committed["devices"]["Mn1"]["w"]]


def test_equations_sizing_drops_a_cores_part_it_is_given(monkeypatch):
    print("cores.size hands on the reference's part alone")
    handed = []

    class Stop(Exception):
        pass

    def netlist(base, work):
        handed.append(base)
        raise Stop

    monkeypatch.setattr(cores, "refused_sizes", lambda kit="sky130A": {})
    monkeypatch.setattr(cores, "netlist_for", netlist)
    with pytest.raises(Stop):
        cores.size(base=schematic.load_sizing(optimise.SIZING))
    assert "cores" not in handed[0] and "devices" in handed[0]


def test_equations_sizing_with_nothing_left_fails(monkeypatch):
    print("every choice refused: the equations' sizing stops, so the optimiser has no start")
    monkeypatch.setattr(cores, "refused_sizes", lambda kit="sky130A": {("nfet_01v8", 1.0, 1.0): ["ff"]})
    with pytest.raises(BuildError, match="every choice draws a size whose model fails"):
        optimise.equations_start(schematic.load_sizing(optimise.SIZING))
