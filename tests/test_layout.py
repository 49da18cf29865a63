"""Layout primitives and the tsense_ref cell"""

import importlib.util
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from hyatherm import BuildError, draw, kit, magic
from hyatherm.primitives import mirror, ring, stack

ROOT = Path(__file__).resolve().parent.parent


def ref_layout():
    spec = importlib.util.spec_from_file_location("ref_layout", ROOT / "blocks/tsense/ref_layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_missing_pdk_root_fails_in_one_line(monkeypatch):
    print("a missing PDK_ROOT stops with one line")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BuildError, match="PDK_ROOT is not set") as error:
        kit.magicrc()
    assert "\n" not in str(error.value)


def test_wrong_kit_is_refused():
    print("a kit that is not installed is refused")
    with pytest.raises(BuildError, match="no kit nokit") as error:
        kit.kit_folder("nokit")
    assert "\n" not in str(error.value)


def test_missing_tool_is_refused(monkeypatch):
    print("Magic off the PATH is refused")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(BuildError, match="magic is not on PATH"):
        kit.tool("magic")


def test_magic_cache_reuses_a_hash(tmp_path, monkeypatch):
    print("a device is generated once for each parameter set")
    first = magic.device("nfet_01v8", 0.42, 1.0, folder=tmp_path)
    assert first.is_file()
    assert magic.name_of(magic.parameters("nfet_01v8", 0.42, 1.0)) == first.stem
    assert magic.name_of(magic.parameters("nfet_01v8", 0.42, 1.5)) != first.stem

    print("the second request is served from the cache without Magic")

    def refuse(*args, **kwargs):
        raise AssertionError("Magic ran again for a cached device")

    monkeypatch.setattr(subprocess, "run", refuse)
    assert magic.device("nfet_01v8", 0.42, 1.0, folder=tmp_path) == first


def test_device_outline_has_three_contacts():
    print("a generated device has metal on source, drain and gate")
    layout = draw.new_layout()
    shape = magic.outline(magic.place(layout, "pfet_01v8", 1.0, 10.0))
    assert shape.left.right < shape.right.left
    assert shape.gate.top < shape.diff.bottom


def test_via_stack_lands_on_every_metal():
    print("a via stack from li to met3 has a cut and pads at each level")
    layout = draw.new_layout()
    cell = layout.create_cell("stack")
    draw.stack(cell, 1.0, 1.0, "li", "met3")
    for name in ("mcon", "via1", "via2", "li", "met1", "met2", "met3"):
        assert draw.region(cell, name).count() == 1, name
    assert draw.region(cell, "met3").area() * 1e-6 >= kit.RULES["met3.area"]
    with pytest.raises(BuildError, match="must go up"):
        draw.stack(cell, 0.0, 0.0, "met2", "met1")


@pytest.mark.parametrize("kind", ["n", "p"])
def test_ring_is_closed(kind):
    print(f"the {kind}-tap ring closes around its box")
    layout = draw.new_layout()
    cell = ring.draw(layout, {"name": f"ring_{kind}", "kind": kind, "box": [0, 0, 10, 5], "net": "tie"})
    for name in ("tap", "li", "met1"):
        drawn = draw.region(cell, name)
        assert drawn.count() == 1 and drawn.holes().count() == 1, name
        assert drawn.holes().bbox() == db.Box(0, 0, 10000, 5000), name
    contacts = draw.region(cell, "licon")
    assert contacts.count() > 40 and (contacts - draw.region(cell, "tap")).is_empty()
    assert draw.region(cell, "nwell").is_empty() == (kind == "p")
    assert "tie" in draw.ports(cell)


def test_mirror_spreads_the_units():
    print("the mirror spreads the one-unit devices among the eight")
    units = [{"name": "Mn1", "count": 1}, {"name": "Mn2", "count": 8}, {"name": "Mout", "count": 1}]
    sequence = mirror.order(units)
    assert sequence.count("Mn2") == 8 and len(sequence) == 10
    assert 2 <= sequence.index("Mn1") <= 7 and 2 <= sequence.index("Mout") <= 7


def test_mirror_netlist_has_dummies_and_own_sources():
    print("the mirror netlist keeps a source of its own for each device")
    params = {"name": "nmirror", "model": "nfet_01v8", "w": 1.0, "l": 1.0, "gate": "vng", "rail": "vss",
              "units": [{"name": "Mn1", "count": 1, "drain": "vng", "source": "vss"},
                        {"name": "Mn2", "count": 2, "drain": "vpg", "source": "s"}]}
    lines = mirror.netlist(params).splitlines()
    assert lines[0].split()[1] == "nmirror"
    assert sum(line.startswith("Xdummy") for line in lines) == 2
    assert sum(" vpg vng s vss " in line for line in lines) == 2


def test_stack_netlist_is_one_chain():
    print("a diode stack is one chain from its gate to the bottom")
    params = {"name": "mn4", "model": "nfet_01v8", "w": 0.5, "l": 20.0, "count": 5, "per_row": 2,
              "top": "vg", "gate": "vg", "bottom": "vss", "diode": True}
    devices = [line.split() for line in stack.netlist(params).splitlines() if line.startswith("X")]
    assert len(devices) == 5 and devices[0][1] == "vg" and devices[-1][3] == "vss"
    assert all(before[3] == after[1] for before, after in zip(devices, devices[1:]))
    assert stack.rows(params) == [2, 2, 1]


def test_sizing_is_read_back_from_a_netlist():
    print("the sizes are read back from a schematic netlist")
    text = ("XMp1 vng vpg vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=1 nf=1 m=1\n"
            "XMn2 vpg vng s vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1\n+ mult=8 m=8\n"
            "XMn3_1 s vg n3_1 vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1\n"
            "XMn3_2 n3_1 vg vss vss sky130_fd_pr__nfet_01v8 L=20 W=0.5 nf=1 m=1\n")
    devices = ref_layout().sizing_from_netlist(text)
    assert devices["Mp"]["instances"] == ["Mp1"]
    assert devices["Mn2"]["mult"] == 8
    assert devices["Mn3"] == {"model": "nfet_01v8", "w": 0.5, "l": 20.0, "segments": 2}


def test_cell_has_its_ports(tmp_path):
    print("tsense_ref is built and labels vdd, vss, iout, vpg and vng on metal in its top cell")
    module = ref_layout()
    output = tmp_path / "tsense_ref.gds"
    module.build(module.load_sizing(), output)
    layout = db.Layout()
    layout.read(str(output))
    top = layout.cell("tsense_ref")
    labels = draw.ports(top, deep=True)
    assert set(labels) == {"vdd", "vss", "iout", "vpg", "vng"}
    assert {metal for pieces in labels.values() for metal, _ in pieces} <= {"met1", "met2"}

    print("its area is well under the 30000 um2 limit")
    box = top.dbbox()
    assert box.width() * box.height() < 10000


def turned_row(**extra):
    return {"name": "pmos", "model": "pfet_01v8", "w": 4.0, "l": 2.0, "turn": True, "segments": 2,
            "gate": "vpg", "rail": "vdd", "tracks": ["vpg", "p1", "p2"],
            "units": [{"name": "Mp1", "drain": "p1", "source": "vdd"}, {"name": "Mp2", "drain": "p2", "source": "vdd"}]} | extra


def test_turned_row_stacks_segments_in_columns():
    print("a turned row places a column of segments for each unit and dummy")
    layout = draw.new_layout()
    params = turned_row()
    cell = mirror.draw(layout, params)
    placed = [instance.dcplx_trans for instance in cell.each_inst()]
    assert len(placed) == 4 * 2
    assert all(abs(trans.angle - 90) < 1e-6 for trans in placed)
    columns = sorted({round(trans.disp.x, 3) for trans in placed})
    assert len(columns) == 4
    assert all(abs(after - before - mirror.pitch(layout, params)) < 1e-6 for before, after in zip(columns, columns[1:]))

    print("its drains and gate reach tracks above the row, its sources the rail below")
    labels = draw.ports(cell)
    assert {"vpg", "p1", "p2", "vdd"} <= set(labels)
    assert labels["vdd"][0][0] == "met1"
    rail = labels["vdd"][0][1]
    assert rail.bottom < min(trans.disp.y for trans in placed) - 1.0
    assert all(box.bottom > rail.top for net in ("vpg", "p1", "p2") for _, box in labels[net])

    print("each gap between segments is reported for a tap bar")
    assert len(mirror.joints(layout, params)) == 1


def test_turned_row_netlist_chains_the_segments():
    print("a unit of a turned row is one chain of segments from its source to its drain")
    lines = [line.split() for line in mirror.netlist(turned_row()).splitlines() if line.startswith("XMp1")]
    assert [line[0] for line in lines] == ["XMp1_1_1", "XMp1_1_2"]
    assert lines[0][3] == "vdd" and lines[0][1] == lines[1][3] and lines[1][1] == "p1"
    assert all(line[2] == "vpg" for line in lines)


def test_turned_row_takes_a_source_track():
    print("a turned row brings a source that is not the rail to a track below the row")
    layout = draw.new_layout()
    params = turned_row(segments=1, source_tracks=["s"],
                        units=[{"name": "Mp1", "drain": "p1", "source": "s"}, {"name": "Mp2", "drain": "p2", "source": "vdd"}])
    labels = draw.ports(mirror.draw(layout, params))
    assert labels["s"][0][0] == "met2"
    assert labels["vdd"][0][1].bottom < labels["s"][0][1].bottom < labels["p1"][0][1].bottom
    with pytest.raises(BuildError, match="no track is given for s"):
        mirror.draw(draw.new_layout(), params | {"source_tracks": ["other"]})


def test_flat_row_keeps_a_pitch_and_a_rail_track():
    print("a flat row keeps the pitch asked of it, and a rail named as a track is wired to it")
    layout = draw.new_layout()
    params = {"name": "cascode", "model": "nfet_01v8", "w": 2.0, "l": 1.0, "gate": "vng", "rail": "vss", "pitch": 5.0,
              "tracks": ["n1", "vng", "vss"], "units": [{"name": "Mn1c", "drain": "vng", "source": "n1"}]}
    cell = mirror.draw(layout, params)
    xs = sorted(round(instance.dcplx_trans.disp.x, 3) for instance in cell.each_inst())
    assert xs == [0.0, 5.0, 10.0]
    labels = draw.ports(cell)
    assert [metal for metal, _ in labels["vss"]] == ["met2"]
    with pytest.raises(BuildError, match="segments need a turned row"):
        mirror.draw(draw.new_layout(), params | {"name": "bad", "segments": 2})


def test_ring_bars_cross_the_box():
    print("a ring with a bar keeps one tap shape with two holes, and the fill stays off the bar")
    layout = draw.new_layout()
    params = {"name": "ring_bar", "kind": "p", "box": [0, 0, 10, 6], "net": "vss", "bars": [3.0]}
    cell = ring.draw(layout, params)
    for name in ("tap", "li"):
        drawn = draw.region(cell, name)
        assert drawn.count() == 1 and drawn.holes().count() == 2, name
    assert draw.region(cell, "met1").holes().count() == 1
    implant = draw.region(cell, "psdm")
    fills = db.Region([draw.box(*piece).to_itype(draw.DBU) for piece in ring.fills(params)])
    assert len(ring.fills(params)) == 2 and (fills & implant).is_empty()
    assert (draw.region(cell, "licon") - draw.region(cell, "tap")).is_empty()
    with pytest.raises(BuildError, match="not inside the box"):
        ring.bars(params | {"bars": [5.9]})


def test_sizing_is_read_back_for_the_self_cascode():
    print("segments and cascodes of the PMOS units are read back as the groups Mp and Mpc")
    text = ("XMp1_1 p1_1 vpg vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=8 nf=1 mult=1 m=1\n"
            "XMp1_2 p1 vpg p1_1 vdd sky130_fd_pr__pfet_01v8 L=20 W=8 nf=1 mult=1 m=1\n"
            "XMp1c vng vpg p1 vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 mult=1 m=1\n"
            "XMpx_1 px_1 vpg vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=8 nf=1 mult=1 m=1\n"
            "XMpx_2 px vpg px_1 vdd sky130_fd_pr__pfet_01v8 L=20 W=8 nf=1 mult=1 m=1\n"
            "XMpxc x vpg px vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 mult=1 m=1\n")
    devices = ref_layout().sizing_from_netlist(text)
    assert devices["Mp"]["instances"] == ["Mp1", "Mpx"] and devices["Mp"]["segments"] == 2
    assert devices["Mpc"]["instances"] == ["Mp1c", "Mpxc"] and devices["Mpc"]["w"] == 20.0


def test_layout_refuses_what_it_does_not_place(monkeypatch, tmp_path):
    print("a sizing with a device that has no place is refused")
    module = ref_layout()
    monkeypatch.setattr(module, "NETLIST", tmp_path / "none.spice")
    devices = module.load_sizing()
    module.check(devices)
    with pytest.raises(BuildError, match="Mextra"):
        module.check(devices | {"Mextra": {"model": "nfet_01v8", "w": 1.0, "l": 1.0}})
    with pytest.raises(BuildError, match="differ in mult"):
        module.check(devices | {"Mn2c": dict(devices["Mn2c"], mult=4)})

    print("a schematic with an instance that has no place is refused")
    netlist = tmp_path / "tsense_ref.spice"
    netlist.write_text("XMextra a b c d sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1\n")
    monkeypatch.setattr(module, "NETLIST", netlist)
    with pytest.raises(BuildError, match="the schematic holds Mextra"):
        module.check(devices)


def test_flat_row_splits_units_into_fingers():
    print("a flat row places the fingers of each unit side by side within its pitch")
    layout = draw.new_layout()
    params = {"name": "fingered", "model": "nfet_01v8", "w": 2.0, "l": 1.0, "gate": "vng", "rail": "vss", "pitch": 5.0,
              "fingers": 2, "tracks": ["n1", "vng", "vss"], "units": [{"name": "Mn1c", "drain": "vng", "source": "n1"}]}
    cell = mirror.draw(layout, params)
    xs = sorted(round(instance.dcplx_trans.disp.x, 3) for instance in cell.each_inst())
    assert len(xs) == 6
    assert all(abs(x - round(x / 5.0) * 5.0) < 2.5 for x in xs)
    assert xs[1] - xs[0] < 2.5 and xs[2] - xs[1] > 2.5

    print("its netlist holds one device for each finger, on the nets of its unit")
    lines = [line.split() for line in mirror.netlist(params).splitlines() if line.startswith("XMn1c")]
    assert [line[0] for line in lines] == ["XMn1c_1_f1", "XMn1c_1_f2"]
    assert all(line[1:4] == ["vng", "vng", "n1"] for line in lines)

    print("the first finger's source stub is where a turned row below can land its drain")
    assert mirror.source_stub(layout, params) < 0
    with pytest.raises(BuildError, match="fingers need a flat row"):
        mirror.draw(draw.new_layout(), turned_row(fingers=2))
    with pytest.raises(BuildError, match="misses the drain"):
        mirror.draw(draw.new_layout(), turned_row(drain_at=5.0))


def test_cascodes_take_as_many_fingers_as_fit():
    print("a cascode is split into the most fingers that fit its column, none narrower than FINGER_WIDTH")
    module = ref_layout()
    assert module.fingers(20.0, 9.215, 1.98) == (4, 5.0)
    assert module.fingers(10.0, 4.99, 1.98) == (2, 5.0)
    assert module.fingers(3.0, 9.215, 1.98) == (1, 3.0)
    assert module.fingers(7.0, 9.215, 1.98) == (2, 3.5)


def test_turned_row_moves_its_gate_via():
    print("a turned row can put its gate via where a facing row lands the same net")
    layout = draw.new_layout()
    bar = mirror.gate_stub(layout, turned_row())
    cell = mirror.draw(layout, turned_row(gate_at=bar - 0.3))
    step = mirror.pitch(layout, turned_row())
    centres = {round(piece.bbox().to_dtype(draw.DBU).center().x, 3) for piece in draw.region(cell, "via1").each()}
    for column in (1, 2):
        assert round(column * step + bar - 0.3, 3) in centres
        assert round(column * step + bar, 3) not in centres

    print("the jog joins the gate stub to the via on one piece of met1")
    y = draw.port(cell, "vpg", None, "met2").center().y
    for column in (1, 2):
        pieces = [piece for piece in draw.region(cell, "met1").each()
                  if piece.inside(db.DPoint(column * step + bar, y).to_itype(draw.DBU))]
        assert len(pieces) == 1 and pieces[0].inside(db.DPoint(column * step + bar - 0.3, y).to_itype(draw.DBU))
