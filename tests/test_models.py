"""Model refusal at corners"""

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


def test_cost_penalties_start_just_past_each_limit():
    base = {"iout": reference.TARGET, "settle": 0.999e-3, "branch": 0.999e-9}
    assert reference.cost(base) == pytest.approx(0.0)
    assert reference.cost(dict(base, settle=1.001e-3)) > 0.0
    assert reference.cost(dict(base, branch=1.001e-9)) > 0.0
    assert reference.cost(dict(base, settle=float("inf"))) >= 100


def test_cost_is_symmetric_in_current_ratio():
    low = reference.cost({"iout": reference.TARGET / 2, "settle": 0.0, "branch": 0.0})
    high = reference.cost({"iout": reference.TARGET * 2, "settle": 0.0, "branch": 0.0})
    assert low == pytest.approx(high)
    assert low > reference.cost({"iout": reference.TARGET * 1.1, "settle": 0.0, "branch": 0.0})


@pytest.mark.parametrize("runner", [sim.run, sim.run_control])
def test_broken_deck_fails(runner):
    deck = "* broken\n.include no_such_file.spice\nX1 d g 0 0 no_such_model\n.op\n.end\n"
    with pytest.raises(sim.SimulationError):
        runner(deck, base="build/sim/tests")
