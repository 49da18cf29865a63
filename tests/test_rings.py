"""Guard-ring rule"""

import klayout.db as db
import pytest

from hyatherm import draw
from hyatherm.primitives import ring
from hyatherm.rules import rings

GRID = 0.005


def unit(layout, name):
    cell = layout.create_cell(name)
    draw.rect(cell, "diff", 0.0, 0.0, 2.0, 2.0)
    return cell


def tagged(top, cell, x, y, kind):
    instance = top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return rings.tag(instance, kind)


def tap_loop(top, box, gap=0.0):
    """A tap loop 0.4 um wide around box, cut by a slot of the given width in its bottom side."""
    x1, y1, x2, y2 = box
    loop = db.Region(draw.box(x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4).to_itype(0.001))
    loop -= db.Region(draw.box(x1, y1, x2, y2).to_itype(0.001))
    if gap:
        middle = (x1 + x2) / 2
        loop -= db.Region(draw.box(middle, y1 - 0.5, middle + gap, y1 + 0.1).to_itype(0.001))
    top.shapes(draw.index(top.layout(), "tap")).insert(loop)


def write(layout, tmp_path, name="case.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def two_instances(tmp_path, ring_pair, ring_pnp):
    layout = draw.new_layout()
    top = layout.create_cell("top")
    tagged(top, unit(layout, "pair_core"), 0.0, 0.0, "pair")
    tagged(top, unit(layout, "pnp_core"), 10.0, 0.0, "pnp8")
    if ring_pair:
        ring.draw(layout, {"name": "ring_a", "kind": "p", "box": [-1, -1, 3, 3], "net": "vss"})
        top.insert(db.DCellInstArray(layout.cell("ring_a").cell_index(), db.DTrans()))
    if ring_pnp:
        tap_loop(top, (9.0, -1.0, 13.0, 3.0))
    return write(layout, tmp_path)


def test_closed_rings_pass(tmp_path, capsys):
    print("a pair in a drawn ring and a PNP array in a tap loop both pass")
    path = two_instances(tmp_path, True, True)
    assert rings.main([str(path), "--expect", "pair", "--expect", "pnp8"]) == 0
    assert "2 tagged, 2 inside" in capsys.readouterr().out


@pytest.mark.parametrize("ring_pair, ring_pnp, named", [(True, False, "pnp8 pnp_core"), (False, True, "pair pair_core")])
def test_one_ring_missing_fails(tmp_path, capsys, ring_pair, ring_pnp, named):
    print(f"a ring around one instance only fails and names {named}")
    path = two_instances(tmp_path, ring_pair, ring_pnp)
    assert rings.main([str(path)]) == 1
    out = capsys.readouterr().out
    assert out.count(rings.MISSING) == 1 and f"{rings.MISSING}: {named} at (" in out


def test_gap_of_one_grid_step_fails(tmp_path, capsys):
    print("a tap loop cut by one grid step does not count as a ring")
    layout = draw.new_layout()
    top = layout.create_cell("top")
    tagged(top, unit(layout, "pair_core"), 0.0, 0.0, "pair")
    tap_loop(top, (-1.0, -1.0, 3.0, 3.0), gap=GRID)
    assert rings.main([str(write(layout, tmp_path))]) == 1
    assert rings.MISSING in capsys.readouterr().out

    print("the same loop closed passes")
    layout = draw.new_layout()
    top = layout.create_cell("top")
    tagged(top, unit(layout, "pair_core"), 0.0, 0.0, "pair")
    tap_loop(top, (-1.0, -1.0, 3.0, 3.0))
    assert rings.main([str(write(layout, tmp_path, "closed.gds"))]) == 0


def test_instance_across_its_ring_fails(tmp_path, capsys):
    print("an instance that reaches over its ring is not inside it")
    layout = draw.new_layout()
    top = layout.create_cell("top")
    tagged(top, unit(layout, "pair_core"), 0.0, 0.0, "pair")
    tap_loop(top, (-1.0, -1.0, 1.5, 3.0))
    assert rings.main([str(write(layout, tmp_path))]) == 1
    assert rings.MISSING in capsys.readouterr().out


def test_tagged_instance_deeper_down_is_found(tmp_path, capsys):
    print("a tagged instance two levels down is judged in the top cell's place")
    layout = draw.new_layout()
    top, middle = layout.create_cell("top"), layout.create_cell("middle")
    tagged(middle, unit(layout, "pair_core"), 0.0, 0.0, "pair")
    top.insert(db.DCellInstArray(middle.cell_index(), db.DTrans(20.0, 5.0)))
    tap_loop(top, (19.0, 4.0, 23.0, 8.0))
    assert rings.main([str(write(layout, tmp_path)), "--expect", "pair"]) == 0

    print("the same loop left at the origin misses it")
    layout.clear()
    top, middle = layout.create_cell("top"), layout.create_cell("middle")
    tagged(middle, unit(layout, "pair_core"), 0.0, 0.0, "pair")
    top.insert(db.DCellInstArray(middle.cell_index(), db.DTrans(20.0, 5.0)))
    tap_loop(top, (-1.0, -1.0, 3.0, 3.0))
    assert rings.main([str(write(layout, tmp_path, "moved.gds"))]) == 1
    assert "(20.000, 5.000)" in capsys.readouterr().out


def test_expected_kind_must_be_found(tmp_path, capsys):
    print("a layout with no tagged pair fails when a pair is expected")
    layout = draw.new_layout()
    unit(layout, "plain")
    path = write(layout, tmp_path)
    assert rings.main([str(path)]) == 0
    assert rings.main([str(path), "--expect", "pair"]) == 1
    assert "no pair instance is tagged" in capsys.readouterr().err


def test_missing_and_garbled_layouts_fail(tmp_path, capsys):
    print("a missing file fails")
    assert rings.main([str(tmp_path / "absent.gds")]) == 1
    assert "missing" in capsys.readouterr().err

    print("a file that is not a layout fails")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert rings.main([str(garbled)]) == 1
    assert "not a readable layout" in capsys.readouterr().err


def test_unknown_tag_fails(tmp_path, capsys):
    print("an instance tagged with an unknown kind fails")
    layout = draw.new_layout()
    top = layout.create_cell("top")
    instance = top.insert(db.DCellInstArray(unit(layout, "odd").cell_index(), db.DTrans()))
    instance.set_property(rings.TAG, "triple")
    assert rings.main([str(write(layout, tmp_path))]) == 1
    assert "unknown ring tag triple" in capsys.readouterr().err
    with pytest.raises(ValueError):
        rings.tag(instance, "triple")
