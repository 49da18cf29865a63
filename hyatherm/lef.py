"""LEF abstracts of laid-out blocks"""

import argparse
import dataclasses
import sys
from pathlib import Path

import klayout.db as db

from hyatherm import BuildError, draw, kit

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python3 -m hyatherm.lef"

# Routing layers as the kit's technology LEF names them
LEF_NAMES = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")

# Least spacing of each metal in um (li.3, m1.2, m2.2, m3.2, m4.2), kept clear around a pin in its OBS
SPACING = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND")

# Work in integer nm, so that every coordinate can be checked against the 5 nm grid
NM = 0.001
GRID = round(kit.GRID / NM)


@dataclasses.dataclass
class Pin:
    name: str
    direction: str
    use: str = "SIGNAL"


def parse_pin(text):
    """A pin from NAME:DIRECTION or NAME:DIRECTION:USE, for example vdd:inout:power."""
    parts = text.split(":")
    if len(parts) not in (2, 3) or not parts[0]:
        raise BuildError(f"pin {text} is not NAME:DIRECTION or NAME:DIRECTION:USE")
    pin = Pin(parts[0], parts[1].upper(), parts[2].upper() if len(parts) == 3 else "SIGNAL")
    if pin.direction not in DIRECTIONS:
        raise BuildError(f"pin {pin.name}: direction {parts[1]} is none of {', '.join(DIRECTIONS)}")
    if pin.use not in USES:
        raise BuildError(f"pin {pin.name}: use {parts[2]} is none of {', '.join(USES)}")
    return pin


def to_nm(layout):
    return db.ICplxTrans(layout.dbu / NM)


def metal(cell, name):
    """The merged drawing of one metal over the whole hierarchy, in nm."""
    layout = cell.layout()
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).transformed(to_nm(layout)).merged()


def outline(cell):
    """The box around the top cell's own shapes on the boundary layer, in nm."""
    layout = cell.layout()
    index = layout.find_layer(*kit.layer("boundary"))
    shapes = db.Region(cell.shapes(index)) if index is not None else db.Region()
    if shapes.is_empty():
        number, datatype = kit.layer("boundary")
        raise BuildError(f"{cell.name} has no boundary of its own on {number}/{datatype}")
    return shapes.transformed(to_nm(layout)).bbox()


def labelled(cell, metals, names):
    """{port: {metal: the merged pieces under its labels}}, from the top cell's own labels."""
    layout = cell.layout()
    found = {}
    for name, region in metals.items():
        number, _ = kit.LAYERS[name]
        index = layout.find_layer(number, kit.LABEL_PURPOSE)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text.transformed(to_nm(layout))
            if text.string not in names:
                continue
            point = db.Point(text.x, text.y)
            under = [piece for piece in region.each() if piece.inside(point)]
            if not under:
                raise BuildError(f"label {text.string} of {cell.name} at ({text.x * NM:.3f}, {text.y * NM:.3f}) lies on no {name}")
            pieces = found.setdefault(text.string, {}).setdefault(name, db.Region())
            pieces.insert(under)
    if missing := [name for name in names if name not in found]:
        raise BuildError(f"{cell.name} labels no port {', '.join(missing)} on metal")
    return {port: {name: pieces.merged() for name, pieces in by_metal.items()} for port, by_metal in found.items()}


def number(value):
    if value % GRID:
        raise BuildError(f"{value * NM:.3f} um is off the {GRID} nm grid")
    return f"{value * NM + 0.0:.3f}"


def shape_lines(region, indent):
    """RECT and POLYGON statements for a region, sorted by place. LEF has no holes, so such pieces are cut up."""
    pieces = []
    for polygon in region.each():
        pieces += polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids) if polygon.holes() else [polygon]
    lines = []
    for piece in sorted(pieces, key=lambda piece: (piece.bbox().bottom, piece.bbox().left, str(piece))):
        if piece.is_box():
            box = piece.bbox()
            lines.append(f"{indent}RECT {' '.join(number(v) for v in (box.left, box.bottom, box.right, box.top))} ;")
        else:
            points = " ".join(f"{number(point.x)} {number(point.y)}" for point in piece.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def abstract(gds, pins):
    """The LEF text of the one top cell of a GDS file, with the given pins."""
    if not pins:
        raise BuildError("no pins are given")
    if len({pin.name for pin in pins}) != len(pins):
        raise BuildError("a pin is given twice")
    # Hold the layout to the end, because its cells are freed with it
    layout, top = draw.read_top(gds)
    box = outline(top)
    metals = {name: metal(top, name) for name in LEF_NAMES}
    ports = labelled(top, metals, [pin.name for pin in pins])

    # Refuse metal outside the boundary, which a placer would overlap
    for name, region in metals.items():
        if not (outside := region - db.Region(box)).is_empty():
            spot = outside.bbox()
            raise BuildError(f"{name} of {top.name} reaches outside its boundary near "
                             f"({spot.left * NM:.3f}, {spot.bottom * NM:.3f})")

    # Write the header and the macro's frame
    lines = [f"# LEF abstract of {top.name}",
             f"# Written by {COMMAND} from {shown(gds)}, so change the layout, not this file",
             "VERSION 5.8 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "",
             f"MACRO {top.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {top.name} ;",
             f"  ORIGIN {number(-box.left)} {number(-box.bottom)} ;",
             f"  SIZE {number(box.width())} BY {number(box.height())} ;",
             "  SYMMETRY X Y ;"]

    # Write each pin on the metal under its labels
    for pin in pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;", "    PORT"]
        for name, region in ports[pin.name].items():
            lines += [f"      LAYER {LEF_NAMES[name]} ;", *shape_lines(region, "        ")]
        lines += ["    END", f"  END {pin.name}"]

    # Obstruct the whole outline on every metal that the block draws, less a gap around each pin, so that no wire
    # of the chip runs between the block's shapes and couples into its nodes of tens of megohms
    covered = False
    for name, region in metals.items():
        if region.is_empty():
            continue
        taken = sum((ports[pin.name].get(name, db.Region()) for pin in pins), db.Region()).merged()
        gap = round(SPACING[name] / NM)
        rest = (db.Region(box) - taken.sized(gap)) + (region - taken)
        if not covered:
            lines.append("  OBS")
            covered = True
        lines += [f"    LAYER {LEF_NAMES[name]} ;", *shape_lines(rest.merged(), "      ")]
    if covered:
        lines.append("  END")
    lines += [f"END {top.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(gds, output, pins):
    text = abstract(gds, pins)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--pin", action="append", default=[], metavar="NAME:DIRECTION[:USE]",
                        help="a port labelled in the top cell, for example vdd:inout:power (repeat for each)")
    args = parser.parse_args(argv)
    try:
        pins = [parse_pin(text) for text in args.pin]
        output = write(args.gds, args.lef, pins)
    except BuildError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(f"lef: wrote {output} ({len(pins)} pins)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
