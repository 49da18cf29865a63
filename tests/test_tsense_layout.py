"""Layout of the sensor block tsense"""

import importlib.util
import json
import re
import shutil
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from hyatherm import BuildError, kit
from hyatherm.primitives import mirror

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/tsense.gds"
NETLIST = ROOT / "build/netlist/tsense.spice"
DEVICES = ROOT / "build/devices"
PORTS = ("vdd", "vss", "vp", "vn", "iout")

# Magic draws widths on a 10 nm grid, so a half of 3.51 um is drawn as 1.76 um
TOLERANCE = 0.005


def block_layout():
    spec = importlib.util.spec_from_file_location("tsense_layout", ROOT / "blocks/tsense/layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make netlist layout first")
    return path


# Census of devices

def schematic_census(path):
    """{(model, l): [w of each device, one entry for each m]} over the block and the reference in it."""
    text = re.sub(r"\n\+", " ", built(path).read_text())
    found = defaultdict(list)
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].upper() != "X":
            continue
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        values = dict(re.findall(r"\b(W|L|m)=(\S+)", line))
        found[(model.removeprefix("sky130_fd_pr__"), float(values["L"]))] += [float(values["W"])] * int(float(values.get("m", 1)))
    return found


def layout_census(path, cache=DEVICES):
    """The same census of a GDS, each placement of a generated device once, dummies left out."""
    layout = db.Layout()
    layout.read(str(built(path)))
    top = layout.top_cells()[0]
    found = defaultdict(list)
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        instance = iterator.current_inst_element().inst()
        cell = layout.cell(instance.cell_index)
        params = cache / f"{cell.name}.json"
        if params.is_file() and instance.property(mirror.DUMMY) != "dummy":
            device = json.loads(params.read_text())
            if "w" in device:
                found[(device["model"], float(device["l"]))].append(float(device["w"]))
        iterator.next()
    return found


def differences(schematic, drawn):
    """One line for each device class whose drawn width or unit sizes differ from the schematic's."""
    problems = []
    for key in sorted(set(schematic) | set(drawn)):
        wanted, placed = schematic.get(key, []), drawn.get(key, [])
        if abs(sum(wanted) - sum(placed)) > TOLERANCE * sum(wanted):
            problems.append(f"{key[0]} L {key[1]:g}: {sum(placed):.3f} um drawn, {sum(wanted):.3f} um in the schematic")
        elif len(placed) < len(wanted):
            problems.append(f"{key[0]} L {key[1]:g}: {len(placed)} devices drawn, {len(wanted)} in the schematic")
        elif strange := sorted({w for w in placed if not any(round(whole / w) >= 1 and abs(whole / round(whole / w) - w) < TOLERANCE * w for whole in wanted)}):
            problems.append(f"{key[0]} L {key[1]:g}: width {strange[0]:g} is no part of a schematic device")
    return problems


def test_every_device_class_is_drawn_at_its_size():
    print("the block holds each device class of the schematic at its total width")
    schematic = schematic_census(NETLIST)
    drawn = layout_census(GDS)
    assert any(key[0] == "nfet_03v3_nvt" for key in schematic), "the schematic holds no native device"
    assert differences(schematic, drawn) == []


def test_census_catches_a_missing_device(tmp_path):
    print("a layout with one device fewer fails the census")
    layout = db.Layout()
    layout.read(str(built(GDS)))
    for cell in layout.each_cell():
        doomed = [instance for instance in cell.each_inst()
                  if (DEVICES / f"{layout.cell(instance.cell_index).name}.json").is_file()
                  and instance.property(mirror.DUMMY) != "dummy"]
        if doomed:
            doomed[0].delete()
            break
    broken = tmp_path / "tsense.gds"
    layout.write(str(broken))
    assert differences(schematic_census(NETLIST), layout_census(broken))


def test_census_sums_widths_in_either_order():
    print("the census compares unequal splits in both orders")
    key = ("nfet_01v8", 4.0)
    assert differences({key: [7.2, 3.51]}, {key: [3.51, 3.6, 3.6]}) == []
    assert differences({key: [3.51, 7.2]}, {key: [3.6, 3.6, 3.51]}) == []
    assert differences({key: [7.2, 3.51]}, {key: [3.6, 3.6, 1.76, 1.76]}) == []
    assert differences({key: [7.2, 3.51]}, {key: [3.6, 3.6, 3.6]})
    assert differences({key: [7.2]}, {key: [7.3]})
    assert differences({key: [7.2]}, {key: [3.6, 3.6, 0.1]})


# Ports

def labelled_ports(path):
    """{net: metal} for each label of the top cell that lies on its own metal."""
    layout = db.Layout()
    layout.read(str(built(path)))
    top = layout.top_cells()[0]
    found = {}
    for metal in kit.METALS:
        number, datatype = kit.LAYERS[metal]
        texts = layout.find_layer(number, kit.LABEL_PURPOSE)
        if texts is None:
            continue
        drawn = db.Region(top.begin_shapes_rec(layout.find_layer(number, datatype) or 0))
        pins = layout.find_layer(number, kit.PIN_PURPOSE)
        if pins is not None:
            drawn += db.Region(top.shapes(pins))
        for shape in top.shapes(texts).each(db.Shapes.STexts):
            point = db.Point(shape.text_pos.x, shape.text_pos.y)
            if drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count():
                found[shape.text_string] = metal
    return found


def test_every_port_is_labelled_on_metal():
    print("vdd, vss, vp, vn and iout are labelled on metal in the top cell")
    ports = labelled_ports(GDS)
    assert [net for net in PORTS if net not in ports] == []


def test_a_missing_label_is_found(tmp_path):
    print("a layout with the vp label removed fails the port test")
    layout = db.Layout()
    layout.read(str(built(GDS)))
    top = layout.top_cells()[0]
    for layer in layout.layer_indexes():
        for shape in list(top.shapes(layer).each(db.Shapes.STexts)):
            if shape.text_string == "vp":
                top.shapes(layer).erase(shape)
    broken = tmp_path / "tsense.gds"
    layout.write(str(broken))
    assert "vp" not in labelled_ports(broken)


# Sizing

def test_garbled_sizing_fails_in_one_line(tmp_path):
    print("a sizing file without the cores part, or not JSON, stops with one line")
    module = block_layout()
    sizing = json.loads((ROOT / "blocks/tsense/sizing.json").read_text())
    del sizing["cores"]["devices"]["Mnd"]
    broken = tmp_path / "sizing.json"
    broken.write_text(json.dumps(sizing))
    with pytest.raises(BuildError, match="lacks Mnd") as error:
        module.load_sizing(broken)
    assert "\n" not in str(error.value)
    broken.write_text("{\"cores\": ")
    with pytest.raises(BuildError, match="not JSON") as error:
        module.load_sizing(broken)
    assert "\n" not in str(error.value)


def test_mirror_units_must_share_a_size(tmp_path):
    print("Mp4 and Mp5 of different widths are refused, as they share one row")
    module = block_layout()
    sizing = json.loads((ROOT / "blocks/tsense/sizing.json").read_text())
    sizing["cores"]["devices"]["Mp5"]["w"] = 3.3
    broken = tmp_path / "sizing.json"
    broken.write_text(json.dumps(sizing))
    with pytest.raises(BuildError, match="share one row"):
        module.load_sizing(broken)


def test_fault_script_joins_vn_and_vp(tmp_path):
    print("the fault short_vn_vp draws a met1 bar between the vn and vp columns")
    copy = tmp_path / "tsense.gds"
    shutil.copy(built(GDS), copy)
    spec = importlib.util.spec_from_file_location("short_vn_vp", ROOT / "tests/faults/short_vn_vp.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    before = db.Layout()
    before.read(str(copy))
    assert module.main(str(copy)) == 0
    after = db.Layout()
    after.read(str(copy))
    metal1 = after.find_layer(*kit.LAYERS["met1"])
    count = after.top_cells()[0].shapes(metal1).size()
    assert count == before.top_cells()[0].shapes(before.find_layer(*kit.LAYERS["met1"])).size() + 3
