"""Model refusal at corners"""

import json

import pytest

from hyatherm import BuildError, sim
from hyatherm.sizing import reference


def test_segment_that_fails_at_ss_is_refused():
    print("nfet_01v8 W 0.42 um, L 20 um stops ngspice at ss")
    bad = reference.failing_corners("nfet_01v8", 0.42, 20.0, cache=None)
    assert "ss" in bad
    assert "tt" not in bad


def test_chosen_segment_runs_at_every_corner():
    print("the chosen segment runs at all five corners")
    assert reference.failing_corners("nfet_01v8", 0.5, 20.0, cache=None) == []


def test_kit_not_on_this_machine_stops():
    with pytest.raises(BuildError, match="nokit"):
        reference.failing_corners("nfet_01v8", 0.5, 20.0, kit="nokit", cache=None)


def test_missing_pdk_root_stops(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BuildError, match="PDK_ROOT"):
        sim.header("tt", 27)


def test_unknown_corner_stops():
    with pytest.raises(BuildError, match="corner"):
        sim.header("xx", 27)


def inside():
    return {"iout": reference.TARGET, "sigma": reference.SIGMA_GOAL * 0.999, "line": reference.LINE_GOAL * 0.999,
            "settle": 0.999e-3, "branch": 0.999e-9}


def test_cost_penalties_start_just_past_each_limit():
    base = reference.cost(inside())
    assert base == pytest.approx(0.999 + 0.999)
    for key, limit in (("sigma", reference.SIGMA_GOAL), ("line", reference.LINE_GOAL),
                       ("settle", reference.SETTLE_LIMIT), ("branch", reference.BRANCH_LIMIT)):
        past = reference.cost(dict(inside(), **{key: limit * 1.001}))
        print(f"{key}: {base:.4f} inside, {past:.4f} just past")
        assert past - base > 0.009
    assert reference.cost(dict(inside(), settle=float("inf"))) >= 100


def test_cost_is_symmetric_in_current_ratio():
    low = reference.cost(dict(inside(), iout=reference.TARGET / 2))
    high = reference.cost(dict(inside(), iout=reference.TARGET * 2))
    assert low == pytest.approx(high)
    assert low > reference.cost(dict(inside(), iout=reference.TARGET * 1.1))


@pytest.mark.parametrize("key", ["sigma", "line"])
def test_smaller_spread_or_line_costs_less_in_either_order(key):
    first, second = dict(inside(), **{key: 0.5 * inside()[key]}), inside()
    assert reference.cost(first) < reference.cost(second)
    assert reference.cost(second) > reference.cost(first)


def test_failed_evaluation_never_wins():
    assert reference.cost({"error": "ngspice stopped"}) == float("inf")


def test_draws_are_repeatable_and_distinct():
    allowed = {knob: [(w, l) for w in widths for l in lengths] for knob, (_, _, widths, lengths) in reference.KNOBS.items()}
    first, again = reference.draws(allowed, 12, seed=1), reference.draws(allowed, 12, seed=1)
    assert first == again and first[0] == reference.START
    assert len({tuple(choice.values()) for choice in first}) == 12
    assert reference.draws(allowed, 12, seed=2) != first


@pytest.mark.parametrize("runner", [sim.run, sim.run_control])
def test_broken_deck_fails(runner):
    deck = "* broken\n.include no_such_file.spice\nX1 d g 0 0 no_such_model\n.op\n.end\n"
    with pytest.raises(sim.SimulationError):
        runner(deck, base="build/sim/tests")


def chosen():
    choice = dict(reference.START)
    point = {"iout": 12.5e-9, "idd": 37.4e-9, "branch": 4e-14}
    return dict(point, choice=choice, line=1.0, settle=0.9e-3, sigma=0.04, predicted=16.5e-9, cost=1.0,
                terms=[{"instance": "XMn1", "sigma_vth": 1e-3, "sensitivity": 20.0, "term": 0.02}],
                extremes=[("tt", 27.0, 1.8, point)], lines={corner: 1.0 for corner in sim.CORNERS},
                settles={corner: 0.9e-3 for corner in sim.CORNERS})


def test_writer_keeps_the_cores_and_their_note(tmp_path, monkeypatch):
    print("sizing.json with a cores part: the top-level note keeps the cores' generator")
    path = tmp_path / "sizing.json"
    cores = {"generated_by": "python3 -m hyatherm.sizing.optimise (commit abc1234, 2026-12-24, 164 evaluations)",
             "ratios": {"N": 5}, "devices": {}}
    path.write_text(json.dumps({"generated_by": "old", "devices": {}, "cores": cores}))
    monkeypatch.setattr(reference, "SIZING", path)
    monkeypatch.setattr(reference, "REPORT", tmp_path / "sizing-report.md")
    best = chosen()
    reference.write(reference.candidate(best["choice"]), best, [best], [], "python3 -m hyatherm.sizing.reference")
    written = json.loads(path.read_text())
    print(f"  {written['generated_by']}")
    assert written["cores"] == cores
    assert written["generated_by"].startswith("python3 -m hyatherm.sizing.reference (commit ")
    assert written["generated_by"].endswith("; the cores by " + cores["generated_by"])
    assert path.read_text().startswith('{"generated_by": "python3 -m hyatherm.sizing.reference')


def test_writer_without_cores_writes_its_own_note(tmp_path, monkeypatch):
    print("no sizing.json yet: the note names the reference's sizing alone")
    monkeypatch.setattr(reference, "SIZING", tmp_path / "sizing.json")
    monkeypatch.setattr(reference, "REPORT", tmp_path / "sizing-report.md")
    best = chosen()
    reference.write(reference.candidate(best["choice"]), best, [best], [], "python3 -m hyatherm.sizing.reference")
    written = json.loads((tmp_path / "sizing.json").read_text())
    assert "cores" not in written and "; the cores by " not in written["generated_by"]
