"""Device cells from Magic's generators"""

import dataclasses
import hashlib
import json
import subprocess
from pathlib import Path

import klayout.db as db

from hyatherm import BuildError
from hyatherm import kit

CACHE = kit.ROOT / "build" / "devices"
GENERATORS = {
    "nfet_01v8": "sky130::sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130::sky130_fd_pr__pfet_01v8",
    "pfet_01v8_hvt": "sky130::sky130_fd_pr__pfet_01v8_hvt",
    "nfet_03v3_nvt": "sky130::sky130_fd_pr__nfet_03v3_nvt",
    "cap_mim_m3_1": "sky130::sky130_fd_pr__cap_mim_m3_1",
    "res_xhigh_po_0p35": "sky130::sky130_fd_pr__res_xhigh_po_0p35",
    "res_xhigh_po_0p69": "sky130::sky130_fd_pr__res_xhigh_po_0p69",
    "res_xhigh_po_1p41": "sky130::sky130_fd_pr__res_xhigh_po_1p41",
    "pnp_05v5_W3p40L3p40": "sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40",
    "pnp_05v5_W0p68L0p68": "sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68",
}

# Single finger, no guard ring, gate contact below the channel, metal over every contact
DEFAULTS = {"nf": 1, "m": 1, "guard": 0, "topc": 0, "botc": 1, "full_metal": 1,
            "viasrc": 100, "viadrn": 100, "viagate": 100}
FETS = ("nfet_01v8", "pfet_01v8", "pfet_01v8_hvt", "nfet_03v3_nvt")
FIXED = ("pnp_05v5_W3p40L3p40", "pnp_05v5_W0p68L0p68")


def parameters(model, w=None, l=None, **options):
    """Generator parameters: the transistor defaults above, or only what is given for other devices."""
    if model not in GENERATORS:
        raise BuildError(f"no Magic generator is used for {model}")
    values = dict(DEFAULTS) if model in FETS else {}
    values |= {key: kit.snap(value) for key, value in (("w", w), ("l", l)) if value is not None} | options
    return {"model": model, "kit": kit.KIT, **{key: values[key] for key in sorted(values)}}


def name_of(params):
    text = json.dumps(params, sort_keys=True)
    digest = hashlib.sha1(text.encode()).hexdigest()[:10]
    return f"{params['model']}_{digest}"


def script(params, name, gds):
    pairs = " ".join(f"{key} {value}" for key, value in params.items() if key not in ("model", "kit"))

    # A fixed device is the kit's read-only cell, so the cell that holds it becomes the device cell
    if params["model"] in FIXED:
        made = f"""set made [lindex [cellname list children {name}_hold] 0]
    if {{$made eq ""}} {{ error "the generator made no cell" }}
    cellname rename {name}_hold {name}"""
    else:
        made = f"""set made [lindex [cellname list children {name}_hold] 0]
    if {{$made eq ""}} {{ error "the generator made no cell" }}
    cellname rename $made {name}"""
    # The generator places its cell in the edit cell only while a box is set, so a zero box is set first
    return f"""crashbackups stop
drc off
if {{[catch {{
    load {name}_hold
    box 0 0 0 0
    magic::gencell {GENERATORS[params['model']]} device {pairs}
    {made}
    load {name}
    gds write {gds}
}} problem]}} {{
    puts "DEVICE FAILED: $problem"
}} else {{
    puts "DEVICE WRITTEN"
}}
quit -noprompt
"""


def device(model, w=None, l=None, folder=None, **options):
    """The GDS of one generated device, made once for each parameter set."""
    params = parameters(model, w, l, **options)
    name = name_of(params)
    folder = Path(folder or CACHE)
    gds = folder / f"{name}.gds"
    if gds.is_file():
        return gds

    # Write the script and run Magic in the cache folder
    sizes = " ".join(f"{key.upper()}={params[key]:g}" for key in ("w", "l") if key in params)
    print(f"magic: making {name} ({model} {sizes})".replace(" )", ")"), flush=True)
    folder.mkdir(parents=True, exist_ok=True)
    tcl, log = folder / f"{name}.tcl", folder / f"{name}.log"
    tcl.write_text(script(params, name, gds.name))
    (folder / f"{name}.json").write_text(json.dumps(params, indent=1) + "\n")
    command = [kit.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), tcl.name]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise BuildError(f"Magic took over 5 minutes on {tcl}") from None
    log.write_text(done.stdout + done.stderr)
    if "DEVICE WRITTEN" not in done.stdout or not gds.is_file():
        reason = next((line for line in done.stdout.splitlines() if line.startswith("DEVICE FAILED")), "no GDS written")
        raise BuildError(f"Magic could not make {name} ({reason}), see {log}")
    return gds


def place(layout, model, w=None, l=None, folder=None, **options):
    """The device's cell in layout, read from the cache the first time."""
    gds = device(model, w, l, folder, **options)
    name = gds.stem
    if layout.has_cell(name):
        return layout.cell(name)
    source = db.Layout()
    source.read(str(gds))
    if not source.has_cell(name):
        raise BuildError(f"{gds} holds no cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(source.cell(name))
    return target


@dataclasses.dataclass(frozen=True)
class Outline:
    """Where a generated device's contacts lie, in its own um."""
    cell: db.Cell
    diff: db.DBox
    left: db.DBox
    right: db.DBox
    gate: db.DBox
    extent: db.DBox


def outline(cell):
    layout = cell.layout()

    def boxes(name):
        found = layout.find_layer(*kit.LAYERS[name])
        return [] if found is None else [shape.dbox for shape in cell.shapes(found).each()]

    diffusions = boxes("diff")
    if len(diffusions) != 1:
        raise BuildError(f"{cell.name} has {len(diffusions)} diffusions, but one finger was asked for")
    diff = diffusions[0]
    metal = boxes("met1")
    contacts = sorted((piece for piece in metal if piece.overlaps(diff)), key=lambda piece: piece.left)
    gates = [piece for piece in metal if not piece.overlaps(diff)]
    if len(contacts) != 2 or len(gates) != 1:
        raise BuildError(f"{cell.name} is not a single device with metal on source, drain and gate")
    return Outline(cell, diff, contacts[0], contacts[1], gates[0], cell.dbbox())
