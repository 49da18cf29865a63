"""Layout of the CTAT and PTAT cores"""

import importlib.util
import re
from pathlib import Path

import pytest

from hyatherm import BuildError, draw, kit
from hyatherm.primitives import ring
from hyatherm.rules import rings

import layout_nets

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/tsense.spice"


def cores():
    spec = importlib.util.spec_from_file_location("cores_layout", ROOT / "blocks/tsense/cores.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def drawn(module, name, devices=None):
    layout = draw.new_layout()
    top = module.draw_core(layout, devices or module.load_sizing(), module.CORES[name])
    return layout, top


def part(top, suffix):
    return next(instance.cell for instance in top.each_inst() if instance.cell.name.endswith(suffix))


def schematic(core):
    """{device: (model, W, L, gate, {drain, source})} of one core in the block's schematic netlist."""
    text = re.sub(r"\n\+", " ", kit.existing(NETLIST, "schematic netlist").read_text())
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][1:] in core["devices"]:
            values = dict(re.findall(r"(\w+)=(\S+)", line))
            found[words[0][1:]] = (words[5].replace("sky130_fd_pr__", ""), float(values["W"]), float(values["L"]),
                                   words[2], {words[1], words[3]})
    return found


def size_problems(top, core):
    devices = layout_nets.devices(part(top, "_row"))
    problems, used = [], []
    for key, (model, w, l, gate, ends) in schematic(core).items():
        parts = [device for device in devices if (device[0], device[2], device[6], {device[5], device[7]}) ==
                 (model, l, gate, ends)]
        used += parts
        total = sum(device[1] for device in parts)
        if abs(total - w) > 0.005 * w:
            problems.append(f"{key} drawn as W {total:g} um, W {w:g} um in the schematic")
        if key in core["pair"].values() and len({device[1] for device in parts}) != 1:
            problems.append(f"{key} is not drawn in equal parts")
        if key == core["pair"]["B"] and len(parts) != 2:
            problems.append(f"{key} is not drawn as two halves")
    dummies = [device for device in devices if set(device[5:]) == {core["rail"]}]
    if len(used) + len(dummies) != len(devices):
        problems.append("the row holds a device of no schematic device")
    return problems


def port_problems(top, core):
    edge, problems = top.dbbox(), []
    ports = draw.ports(top)
    if set(ports) != set(core["ports"]):
        problems.append(f"ports {sorted(ports)}")
    for net, pieces in ports.items():
        metal, track = pieces[0]
        if len(pieces) != 1 or metal != "met2" or round(track.height(), 3) != 0.4 or track.width() < 2:
            problems.append(f"{net} is no horizontal met2 track 0.4 um wide")
        if abs(track.left - edge.left) > 1e-6:
            problems.append(f"{net} ends {track.left - edge.left:.3f} um from the left edge")
    heights = sorted(pieces[0][1].center().y for pieces in ports.values())
    if any(upper - lower < 0.8 - 1e-6 for lower, upper in zip(heights, heights[1:])):
        problems.append("tracks closer than 0.8 um")
    if any(not draw.region(top, name).is_empty() for name in ("via2", "met3", "via3", "met4")):
        problems.append("metal on met3 or above")

    # Probe the ring's left side for its net
    outer = part(top, "ring").dbbox_per_layer(draw.index(top.layout(), "met1"))
    if layout_nets.tracer(top)(outer.left + ring.WIDTH / 2, outer.center().y) != core["rail"]:
        problems.append(f"the ring is not tied to {core['rail']}")
    well = draw.region(top, "nwell").bbox().to_dtype(draw.DBU)
    if not well.empty() and min(well.left - edge.left, well.bottom - edge.bottom, edge.right - well.right,
                                edge.top - well.top) < 1.5 - 1e-6:
        problems.append("the n-well lies within 1.5 um of the edge")
    return problems


def centroid_offset(top, core):
    """How far apart along the row the W-weighted centres of the pair's two devices lie."""
    devices = layout_nets.devices(part(top, "_row"))
    centres = []
    for key in core["pair"].values():
        _, _, _, gate, ends = schematic(core)[key]
        parts = [device for device in devices if device[6] == gate and {device[5], device[7]} == ends]
        centres.append(sum(device[1] * device[3] for device in parts) / sum(device[1] for device in parts))
    return abs(centres[0] - centres[1])


@pytest.mark.parametrize("name", ["ctat", "ptat"])
def test_core_devices_match_the_schematic(name):
    print(f"the {name} core draws each schematic device at its class and size, the pair in halves")
    module = cores()
    core = module.CORES[name]
    _layout, top = drawn(module, name)
    assert size_problems(top, core) == []

    print("a core drawn from other sizes is caught")
    pair = core["pair"]["B"]
    devices = module.load_sizing()
    _other, wrong = drawn(module, name, devices | {pair: devices[pair] | {"w": devices[pair]["w"] - 0.2}})
    problems = size_problems(wrong, core)
    assert len(problems) == 1 and problems[0].startswith(f"{pair} drawn as W")


@pytest.mark.parametrize("name", ["ctat", "ptat"])
def test_core_ports_leave_at_the_left_edge(name, tmp_path):
    print(f"every port of the {name} core is a met2 track that ends on the left edge, and the ring is tied")
    module = cores()
    core = module.CORES[name]
    layout, top = drawn(module, name)
    assert port_problems(top, core) == []

    print("the ring rule finds the pair inside its ring")
    gds = tmp_path / f"{top.name}.gds"
    layout.write(str(gds))
    assert rings.check(gds) == (["pair"], [])

    print("a cell widened past its tracks is caught")
    edge = top.dbbox()
    draw.rect(top, "boundary", edge.left - 1.0, edge.bottom, edge.right, edge.top)
    assert all("from the left edge" in line for line in port_problems(top, core)) and port_problems(top, core)


@pytest.mark.parametrize("name", ["ctat", "ptat"])
def test_core_pair_shares_one_centroid(name, monkeypatch):
    print(f"the {name} core's matched devices share one centroid along the row")
    module = cores()
    core = module.CORES[name]
    _layout, top = drawn(module, name)
    assert centroid_offset(top, core) < 1e-3

    print("a pair drawn side by side is caught")
    monkeypatch.setattr(module, "GROUP", ("B", "B", "D", "D"))
    _other, apart = drawn(module, name)
    assert centroid_offset(apart, core) > 1.0


def test_garbled_sizing_fails_in_one_line():
    print("a sizing without Mnb, or Mpd without its w, stops with one line")
    module = cores()
    devices = module.load_sizing()
    with pytest.raises(BuildError, match="the cores' sizing lacks Mnb") as error:
        module.draw_ctat(draw.new_layout(), {key: value for key, value in devices.items() if key != "Mnb"})
    assert "\n" not in str(error.value)
    garbled = devices | {"Mpd": {key: value for key, value in devices["Mpd"].items() if key != "w"}}
    with pytest.raises(BuildError, match="Mpd in the cores' sizing lacks w") as error:
        module.draw_ptat(draw.new_layout(), garbled)
    assert "\n" not in str(error.value)
