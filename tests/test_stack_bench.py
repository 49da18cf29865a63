"""Series stack against one device of the summed length"""

from pathlib import Path

import pytest

from hyatherm import sim

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "blocks/primitives/benches/stack.sp"
NETLIST = ROOT / "build/netlist/prim_stack.spice"


def ratios(netlist):
    folder = sim.run_control(sim.bench_deck(DECK, netlist), base=ROOT / "build/sim/stack", name="stack")
    log = (folder / "stack.log").read_text()
    return sim.printed(log, "ratio_weak"), sim.printed(log, "ratio_strong")


def test_stack_carries_the_current_of_its_summed_length():
    # Four L 5 um segments act as one device of L 20 um, within the short-channel terms of the model
    print("the stack's schematic against one nfet_01v8 of L 20 um at tt")
    weak, strong = ratios(NETLIST)
    print(f"ratio {weak:.4f} at 0.5 V, {strong:.4f} at 1.2 V")
    assert 0.8 < weak < 1.25 and 0.8 < strong < 1.25


def test_half_the_segments_read_double(tmp_path):
    print("a stack of two segments reads about twice the current, so a wrong length is caught")
    lines = [line for line in NETLIST.read_text().splitlines() if not line.startswith(("Xprim_stack_chain_3", "Xprim_stack_chain_4"))]
    lines = [line.replace("Xprim_stack_chain_2 prim_stack_chain_n1 g prim_stack_chain_n2",
                          "Xprim_stack_chain_2 prim_stack_chain_n1 g vss") for line in lines]
    short = tmp_path / "prim_stack.spice"
    short.write_text("\n".join(lines) + "\n")
    weak, strong = ratios(short)
    print(f"ratio {weak:.4f} at 0.5 V, {strong:.4f} at 1.2 V")
    assert weak > 1.6 and strong > 1.6


def test_printed_value_is_read_once():
    print("a value printed twice or as text is refused")
    assert sim.printed("ratio_weak = 9.0e-01\n", "ratio_weak") == pytest.approx(0.9)
    with pytest.raises(sim.SimulationError):
        sim.printed("ratio_weak = 1\nratio_weak = 2\n", "ratio_weak")
    with pytest.raises(sim.SimulationError):
        sim.printed("ratio_weak = nothing\n", "ratio_weak")
    with pytest.raises(sim.SimulationError):
        sim.printed("", "ratio_weak")
