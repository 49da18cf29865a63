"""MIM capacitor array"""

import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from hyatherm import draw, kit, sim
from hyatherm.benches import mim as bench
from hyatherm.benches.settle import BenchDataError
from hyatherm.primitives import mim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "mim"
DECK = ROOT / "blocks/primitives/benches/mim.sp"
NETLIST = ROOT / "build/netlist/prim_mim.spice"
PARAMS = json.loads((ROOT / "blocks/primitives/prim_mim.json").read_text())

# The kit's cap_mim_m3_1 model, as the benches load it (libs.tech/combined/sky130.lib.spice, section tt):
# continuous/models_capacitors.spice gives C = sw_cap_mim_ca * (w + dw) * (l + dw), dw = sw_cap_mim_dw in um,
# and continuous/parameters_cap_nom.spice sets sw_cap_mim_ca = 2e-15 F/um2 and sw_cap_mim_dw = 1.5e-07 m.
# Written out, C = Ca W L + Ca dw (W + L) + Ca dw^2, so the area term is Ca = 2.0 fF/um2 and the perimeter (fringe)
# term is Cp = Ca dw / 2 = 0.15 fF/um of 2 (W + L). (The older model in libs.tech/ngspice, which the benches do not
# load, writes the fringe as cpmimc = 0.19 fF/um, and Magic's generator quotes cperi 0.19 for it.)
CAP_FILE = "combined/continuous/parameters_cap_nom.spice"
CA = 2.0      # fF/um2, sw_cap_mim_ca
DW = 0.15     # um, sw_cap_mim_dw
CP = CA * DW / 2

# The hand formula leaves out only Ca dw^2, 0.045 fF a unit (0.02 % of a 10 x 10 um unit), so 0.5 % holds on the
# schematic, and still catches a lost perimeter term (2.9 %), a lost unit (25 %) or a factor of 2.
TOLERANCE = 0.005


def hand_value(params):
    units = int(params["rows"]) * int(params["columns"])
    w, l = float(params["w"]), float(params["l"])
    return units * (CA * w * l + CP * 2 * (w + l))


def measured(netlist, corner="tt"):
    folder = sim.run_control(sim.bench_deck(DECK, netlist, corner), base=ROOT / "build/sim/mim", name="mim")
    return bench.figures(folder)["cap"]


def test_hand_constants_are_the_kits():
    print(f"sw_cap_mim_ca and sw_cap_mim_dw in {CAP_FILE}")
    text = (kit.kit_folder() / "libs.tech" / CAP_FILE).read_text()
    values = {name: float(value) for name, value in re.findall(r"\.param (sw_cap_mim_\w+) = \{([-+.e\d]+)\+corner", text)}
    assert values["sw_cap_mim_ca"] * 1e15 == pytest.approx(CA)
    assert values["sw_cap_mim_dw"] * 1e6 == pytest.approx(DW)


def test_bench_on_schematic_matches_hand_value():
    hand = hand_value(PARAMS)
    print(f"hand value {hand:.2f} fF = 4 x ({CA} x 10 x 10 + {CP:.2f} x 2 x 20) fF")
    cap = measured(NETLIST)
    print(f"bench on the schematic at tt: {cap:.2f} fF, {100 * (cap / hand - 1):+.3f} % off the hand value")
    assert cap == pytest.approx(hand, rel=TOLERANCE)


def test_bench_catches_half_the_units(tmp_path):
    print("the schematic with two of its four units reads half, outside the tolerance")
    lines = [line for line in NETLIST.read_text().splitlines() if not line.startswith(("XC2_1", "XC2_2"))]
    half = tmp_path / "prim_mim.spice"
    half.write_text("\n".join(lines) + "\n")
    cap = measured(half)
    print(f"{cap:.2f} fF")
    assert cap == pytest.approx(hand_value(PARAMS) / 2, rel=TOLERANCE)
    assert cap != pytest.approx(hand_value(PARAMS), rel=TOLERANCE)


@pytest.mark.parametrize("case, cap", [("deck", 824.18), ("hand", 1000.0)])
def test_post_script_reads_the_capacitance(case, cap, monkeypatch, capsys):
    print(f"{case}: {cap} fF")
    assert bench.figures(CASES / case)["cap"] == pytest.approx(cap, rel=1e-5)
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
    assert bench.main() == 0
    assert f"cap = {cap:g}" in capsys.readouterr().out


@pytest.mark.parametrize("case, reason", [
    ("missing", "missing"),
    ("garbled", "not a number"),
    ("columns", "columns"),
    ("two_rows", "one frequency"),
])
def test_post_script_refuses_bad_data(case, reason, monkeypatch, capsys):
    print(f"{case}: must fail ({reason})")
    with pytest.raises(BenchDataError, match=reason):
        bench.figures(CASES / case)
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
    assert bench.main() == 1
    assert "cap =" not in capsys.readouterr().out


def test_netlist_units_and_pin_order():
    params = {"name": "caps", "rows": 2, "columns": 3, "w": 5.0, "l": 8.0, "top": "a", "bottom": "b"}
    lines = mim.netlist(params).splitlines()
    print("\n".join(lines))
    assert lines[0] == ".subckt caps a b" and lines[-1] == ".ends"
    units = [line.split() for line in lines[1:-1]]
    assert len(units) == 6
    assert len({words[0] for words in units}) == 6
    for words in units:
        # A MIM's top plate comes first: c0 is the kit's top plate, c1 its bottom plate
        assert words[1:4] == ["a", "b", "sky130_fd_pr__cap_mim_m3_1"]
        assert words[4:] == ["w=5", "l=8"]


def test_netlist_matches_the_kits_subcircuit():
    text = (kit.kit_folder() / "libs.tech/combined/continuous/models_capacitors.spice").read_text()
    header = re.search(r"^\.subckt\s+sky130_fd_pr__cap_mim_m3_1\s+(.*?)\n(?!\+)", text, re.M | re.S)[1]
    words = header.replace("+", " ").split()
    pins = [word for word in words if "=" not in word]
    names = {word.split("=")[0].lower() for word in words if "=" in word}
    print(f"kit: pins {pins}, parameters {sorted(names)}")
    assert pins == ["c0", "c1"]
    for line in mim.netlist(PARAMS).splitlines()[1:-1]:
        given = line.split()[4:]
        assert {word.split("=")[0] for word in given} <= names


def merged(cell, name):
    return list(draw.region(cell, name).each())


def plates(cell, params):
    """Each unit's top-plate met4 and bottom-plate met3, in the array's dbu."""
    layout = cell.layout()
    shape = mim.unit(layout, params)
    found = []
    for _, _, x, y in mim.origins(layout, params):
        move = db.DCplxTrans(1 / layout.dbu) * db.DCplxTrans(x, y)
        found.append((db.Region((move * shape.top).to_itype(1)), db.Region((move * shape.bottom).to_itype(1)),
                      db.Region((move * shape.contact).to_itype(1))))
    return found


def owners(pieces, region_list):
    """The index of the merged polygon that holds each piece."""
    return [next(index for index, polygon in enumerate(region_list) if (piece - db.Region(polygon)).is_empty())
            for piece in pieces]


@pytest.mark.parametrize("rows, columns", [(2, 2), (3, 2)])
def test_draw_joins_top_plates_on_met4_and_bottom_plates_on_met3(rows, columns):
    params = dict(PARAMS, rows=rows, columns=columns)
    layout = draw.new_layout()
    cell = mim.draw(layout, params)
    met4, met3 = merged(cell, "met4"), merged(cell, "met3")
    found = plates(cell, params)
    tops = set(owners([top for top, _, _ in found], met4))
    contacts = set(owners([contact for _, _, contact in found], met4))
    bottoms = set(owners([bottom for _, bottom, _ in found], met3))
    print(f"{rows} x {columns}: top plates in {len(tops)} met4 region, bottom plates in {len(bottoms)} met3 region, "
          f"{len(met4)} met4 pieces in all")
    assert len(tops) == 1 and len(bottoms) == 1 and len(met3) == 1
    assert not tops & contacts

    # The ports' labels lie on the joined regions
    ports = draw.ports(cell, deep=True)
    top_label, bottom_label = (ports[net][0] for net in mim.nets(params))
    assert top_label[0] == "met4" and bottom_label[0] == "met3"
    assert top_label[1] == met4[tops.pop()].bbox().to_dtype(layout.dbu)
    assert bottom_label[1] == met3[0].bbox().to_dtype(layout.dbu)


def test_plates_fall_apart_without_the_straps():
    print("the same check finds four top plates once the array's own met4 is taken away")
    layout = draw.new_layout()
    cell = mim.draw(layout, PARAMS)
    cell.shapes(draw.index(layout, "met4")).clear()
    found = plates(cell, PARAMS)
    assert len(set(owners([top for top, _, _ in found], merged(cell, "met4")))) == 4
