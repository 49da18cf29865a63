"""Deliberate test bug: deletes a guard ring from a built layout.

The build of a fault runs this on the copy's GDS. Every placement of the named ring cell is removed from the top
cell, so the tagged pair or PNP array stands on the open substrate while its devices and wires stay as drawn.
"""

import sys

import klayout.db as db


def main(path, ring):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cells()[0]
    if not layout.has_cell(ring):
        print(f"delete_ring: {path} has no cell {ring}", file=sys.stderr)
        return 1

    # Drop the ring's placements, then the ring cell itself
    target = layout.cell(ring).cell_index()
    doomed = [instance for instance in top.each_inst() if instance.cell_index == target]
    for instance in doomed:
        instance.delete()
    layout.delete_cell(target)
    layout.write(path)
    print(f"delete_ring: removed {len(doomed)} placement(s) of {ring} from {path}")
    return 0 if doomed else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
