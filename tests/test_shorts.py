"""Shorts that survived the review's fault draw"""

import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from hyatherm import schematic, sim
from hyatherm.benches import supply
from hyatherm.sizing import pelgrom, reference

ROOT = Path(__file__).resolve().parent.parent
SUPPLY_DECK = ROOT / "blocks/tsense/benches/supply.sp"
SEEDS = (1, 2)
COPIES = 20

# Drain, gate and source of each shorted device as drawn
DRAWN = {"Mprc": ("rg", "vpg", "pr"), "Mn5c": ("xp", "vng", "n5")}


def row_limit(name):
    rows = tomllib.loads((ROOT / "signoff/tsense.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    print("xschem netlist of the committed tsense schematic")
    return schematic.netlist(ROOT / "blocks/tsense/tsense.sch", tmp_path_factory.mktemp("tsense"))


def shorted(netlist, device, folder):
    """A copy of the netlist with one device's drain tied to its source through 1 ohm."""
    drain, gate, source = DRAWN[device]
    text = netlist.read_text()
    assert re.search(rf"^X{device} {drain} {gate} {source} ", text, re.M), f"{device} is not drawn as expected"
    text, count = re.subn(r"^(\.subckt tsense .*?)^\.ends", rf"\1Rfault {drain} {source} 1\n.ends", text,
                          count=1, flags=re.M | re.S)
    assert count == 1, "no .subckt tsense"
    path = Path(folder) / device / netlist.name
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def sensitivities(netlist):
    """sens of the supply bench at every corner."""
    def one(corner):
        return supply.figures(reference.bench_run(SUPPLY_DECK, netlist, corner, 27.0, 1.8, "supply"))["sens"]

    with ThreadPoolExecutor(max_workers=3) as pool:
        return dict(zip(sim.CORNERS, pool.map(one, sim.CORNERS)))


def vdiff_deck(netlist, vdd, seed=None, copies=1):
    """Operating point at 27 C of side-by-side copies of the block; each copy draws its own mismatch."""
    lines = [f"* tsense V_diff, {copies} copies", f".lib {sim.model_library()} {'tt_mm' if seed else 'tt'}",
             ".temp 27", f".include {netlist}", f"Vdd vdd 0 {vdd}"]
    if seed:
        lines.append(f".option seed={seed}")
    for copy in range(copies):
        lines += [f"Vo{copy} iout{copy} 0 0.9", f"x{copy} vdd 0 vp{copy} vn{copy} iout{copy} tsense",
                  pelgrom.nodeset(f"x{copy}.xref", vdd, f"x{copy}.vpg", f"x{copy}.vng").rstrip()]
    return "\n".join(lines + [".op", ".end"]) + "\n"


def vdiffs(runs, copies):
    failed = [run for run in runs if isinstance(run, Exception)]
    assert not failed, failed[0]
    return np.array([run.value(f"v(vp{copy})") - run.value(f"v(vn{copy})") for run in runs for copy in range(copies)])


def test_shorted_rail_cascode_breaks_the_supply_row(netlist, tmp_path):
    limit = row_limit("supply_sens_max")
    print(f"row supply_sens_max: at most {limit} C/V at every corner")
    clean = sensitivities(netlist)
    print("as drawn: " + ", ".join(f"{corner} {value:.2f}" for corner, value in clean.items()))
    faulty = sensitivities(shorted(netlist, "Mprc", tmp_path))
    print("Mprc drain to source: " + ", ".join(f"{corner} {value:.2f}" for corner, value in faulty.items()))
    assert max(clean.values()) <= limit
    assert max(faulty.values()) > limit


def test_shorted_core_cascode_moves_vdiff_less_than_mismatch(netlist, tmp_path):
    print(f"mismatch at tt, 27 C: seeds {SEEDS}, {COPIES} copies each")
    fault = shorted(netlist, "Mn5c", tmp_path)
    for vdd in (1.8, 2.0):
        decks = [vdiff_deck(netlist, vdd), vdiff_deck(fault, vdd)]
        decks += [vdiff_deck(netlist, vdd, seed, COPIES) for seed in SEEDS]
        runs = sim.run_many(decks, base="build/sim/shorts", workers=3)
        clean, faulty = vdiffs(runs[:1], 1)[0], vdiffs(runs[1:2], 1)[0]
        samples = vdiffs(runs[2:], COPIES)
        shift, sigma = abs(faulty - clean), samples.std(ddof=1)
        print(f"{vdd:g} V: V_diff {clean * 1e3:.2f} mV, Mn5c drain to source moves it {shift * 1e3:.2f} mV; "
              f"mismatch sigma {sigma * 1e3:.2f} mV over {len(samples)} samples (mean {samples.mean() * 1e3:.2f} mV)")
        assert len(np.unique(samples)) == len(samples)
        assert 0 < shift < sigma
