"""1:8 PNP array and its test instance"""

import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hyatherm import BuildError, draw, magic
from hyatherm.primitives import pnp
from hyatherm.rules import rings

ROOT = Path(__file__).resolve().parent.parent
PRIMITIVES = ROOT / "blocks/primitives"


def load_instance():
    sys.path.insert(0, str(PRIMITIVES))
    spec = importlib.util.spec_from_file_location("prim_pnp8", PRIMITIVES / "prim_pnp8.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def built():
    module = load_instance()
    layout = draw.new_layout()
    return module, layout, module.draw_cell(layout)


def test_netlist_puts_one_unit_on_e1_and_eight_on_e8():
    print("schematic: nine units, collector, base, emitter in the kit's order, the centre alone on e1")
    settings = {"name": "array", "model": "pnp_05v5_W3p40L3p40", "ports": {"e1": "e1", "e8": "e8", "b": "b", "c": "vss"}}
    lines = pnp.netlist(settings).splitlines()
    units = [line.split() for line in lines if line.startswith("XQ")]
    assert lines[0] == ".subckt array e1 e8 b vss"
    assert len(units) == 9
    assert all(unit[1] == "vss" and unit[2] == "b" for unit in units)
    assert [unit[3] for unit in units].count("e1") == 1
    assert [unit[3] for unit in units].count("e8") == 8
    assert {unit[4] for unit in units} == {"sky130_fd_pr__pnp_05v5_W3p40L3p40"}


def test_only_three_by_three():
    print("a 4 x 4 array is refused")
    with pytest.raises(BuildError, match="only a 3 x 3"):
        pnp.positions({"name": "array", "side": 4})


def test_outline_refuses_a_transistor():
    print("a MOS device cell is no PNP unit")
    layout = draw.new_layout()
    with pytest.raises(BuildError, match="not a PNP"):
        pnp.unit_outline(magic.place(layout, "nfet_01v8", 1.0, 1.0))


def test_units_and_their_emitters(built):
    _, layout, top = built
    array = layout.cell("prim_pnp8_array")
    units = [instance for instance in array.each_inst()]
    print(f"array: {len(units)} units of {layout.cell(units[0].cell_index).name}")
    assert len(units) == 9
    unit = pnp.unit_outline(layout.cell(units[0].cell_index))
    assert unit.emitter.width() == pytest.approx(3.05)

    # Each emitter's met2 pad lies on the met2 of exactly one of e1 and e8, the centre alone on e1
    metal = [polygon.to_dtype(layout.dbu) for polygon in draw.region(array, "met2").each()]
    labels = {name: draw.port(array, name, metal="met2").center() for name in ("e1", "e8", "b")}
    net_of = {name: next(k for k, piece in enumerate(metal) if piece.inside(point)) for name, point in labels.items()}
    assert len(set(net_of.values())) == 3
    counts = {"e1": 0, "e8": 0}
    for instance in units:
        centre = instance.dcplx_trans * unit.emitter.center()
        on = [name for name in counts if metal[net_of[name]].inside(centre)]
        assert len(on) == 1
        counts[on[0]] += 1
    print(f"array: emitters on e1 {counts['e1']}, on e8 {counts['e8']}")
    assert counts == {"e1": 1, "e8": 8}


def test_array_is_tagged_and_ringed(built):
    _, layout, top = built
    tagged = [instance for instance in top.each_inst() if instance.property(rings.TAG) == "pnp8"]
    ring = [instance for instance in top.each_inst() if layout.cell(instance.cell_index).name == "prim_pnp8_pring"]
    print(f"top: {len(tagged)} tagged array, {len(ring)} ring")
    assert len(tagged) == 1 and len(ring) == 1
    array_box = tagged[0].dbbox()

    # The ring's tap stays 0.5 um or more clear of the array on every side
    tap = db.Region(ring[0].cell.begin_shapes_rec(draw.index(layout, "tap"))).merged()
    holes = [polygon for polygon in tap.each() if polygon.holes() == 1]
    assert len(holes) == 1
    inner = db.Polygon(list(holes[0].each_point_hole(0))).bbox().to_dtype(layout.dbu)
    clear = min(array_box.left - inner.left, array_box.bottom - inner.bottom, inner.right - array_box.right,
                inner.top - array_box.top)
    print(f"top: {clear:.3f} um between the array and the ring")
    assert clear >= 0.5


def test_ports_pinned_in_the_top_cell(built):
    _, _, top = built
    found = draw.ports(top, deep=True)
    print(f"top: ports {sorted(found)}")
    assert sorted(found) == ["b", "e1", "e8", "vss"]
    assert {metal for name in ("b", "e1", "e8") for metal, _ in found[name]} == {"met2"}
    assert found["vss"][0][0] == "met1"
