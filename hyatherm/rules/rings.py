"""Guard rings around pairs and PNP arrays"""

import argparse
import sys

import klayout.db as db

from hyatherm import draw, kit

# GDS property attribute that marks an instance which must sit inside a closed tap ring
TAG = 1
KINDS = ("pair", "pnp8")
MISSING = "guard ring missing"


class RuleError(Exception):
    pass


def tag(instance, kind):
    """Mark a placed instance as a pair or a PNP array, so that the ring rule looks for its ring."""
    if kind not in KINDS:
        raise ValueError(f"ring tag must be one of {', '.join(KINDS)}, not {kind}")
    instance.set_property(TAG, kind)
    return instance


def read(path):
    return draw.read_top(path, RuleError)


def tagged(top):
    """(kind, cell name, box in the top cell's dbu) for every tagged instance at any depth."""
    found = []
    walk = top.begin_instances_rec()
    while not walk.at_end():
        instance = walk.current_inst_element().inst()
        kind = instance.property(TAG)
        if kind is not None:
            if kind not in KINDS:
                raise RuleError(f"{top.name}: an instance of {instance.cell.name} has the unknown ring tag {kind}")
            box = walk.trans() * instance.bbox()
            found.append((kind, instance.cell.name, box))
        walk.next()
    return found


def holes(top):
    """The inside of every closed loop of tap, as polygons in the top cell's dbu."""
    layout = top.layout()
    number, datatype = kit.LAYERS["tap"]
    found = layout.find_layer(number, datatype)
    if found is None:
        return []
    taps = db.Region(top.begin_shapes_rec(found)).merged()
    inside = []
    for polygon in taps.each():
        for hole in range(polygon.holes()):
            inside.append(db.Polygon(list(polygon.each_point_hole(hole))))
    return inside


def enclosed(box, loops):
    region = db.Region(box)
    return any((region - db.Region(loop)).is_empty() for loop in loops)


def check(path):
    """(kinds found, one line for each tagged instance outside every closed tap ring)."""
    layout, top = read(path)
    loops = holes(top)
    kinds, missing = [], []
    for kind, name, box in tagged(top):
        kinds.append(kind)
        if not enclosed(box, loops):
            place = box.to_dtype(layout.dbu)
            missing.append(f"{MISSING}: {kind} {name} at ({place.left:.3f}, {place.bottom:.3f}) to "
                           f"({place.right:.3f}, {place.top:.3f}) um in {top.name} of {path}")
    return kinds, missing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hyatherm.rules.rings")
    parser.add_argument("layouts", nargs="+", help="GDS files")
    parser.add_argument("--expect", action="append", default=[], choices=KINDS,
                        help="a kind of which at least one tagged instance must be found")
    args = parser.parse_args(argv)
    failed, kinds = False, []
    for path in args.layouts:
        try:
            found, missing = check(path)
        except RuleError as error:
            print(f"rings: {error}", file=sys.stderr)
            failed = True
            continue
        kinds += found
        for line in missing:
            print(line)
        failed |= bool(missing)
        print(f"rings: {path}: {len(found)} tagged, {len(found) - len(missing)} inside a closed tap ring")
    for kind in args.expect:
        if kind not in kinds:
            print(f"rings: no {kind} instance is tagged in {', '.join(args.layouts)}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
