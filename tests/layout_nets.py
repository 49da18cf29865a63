"""Nets and devices of a drawn row, traced on its metal"""

import klayout.db as db

from hyatherm import draw, kit, magic


def tracer(cell):
    """A function that names the labelled net on met1 at a point of the cell, through via1 and met2."""
    layout = draw.new_layout()
    flat = layout.create_cell(cell.name)
    flat.copy_tree(cell)
    flat.flatten(-1, True)

    # Connect met1, via1 and met2, and name each net by the met2 labels on it
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, flat, []))
    layers = [l2n.make_layer(draw.index(layout, name), name) for name in ("met1", "via1", "met2")]
    labels = l2n.make_text_layer(draw.index(layout, "met2", kit.LABEL_PURPOSE), "labels")
    for layer in layers:
        l2n.connect(layer)
    for below, above in zip(layers, layers[1:]):
        l2n.connect(below, above)
    l2n.connect(layers[2], labels)
    l2n.extract_netlist()

    def net(x, y):
        found = l2n.probe_net(layers[0], db.DPoint(x, y))
        return found.name if found is not None and found.name else None

    return net


def devices(cell):
    """(model, W, L, x of the diffusion's middle, diffusion box, drain, gate, source) of each device placed in cell."""
    net = tracer(cell)
    found = []
    for instance in cell.each_inst():
        shape = magic.outline(instance.cell)
        trans = instance.dcplx_trans
        well = draw.region(instance.cell, "nwell")
        channel = (draw.region(instance.cell, "poly") & draw.region(instance.cell, "diff")).bbox().to_dtype(draw.DBU)
        diff = trans * shape.diff
        points = [trans * piece.center() for piece in (shape.right, shape.gate, shape.left)]
        found.append(("nfet_01v8" if well.is_empty() else "pfet_01v8", round(diff.height(), 3),
                      round(channel.width(), 3), round(diff.center().x, 4), diff,
                      *(net(point.x, point.y) for point in points)))
    return sorted(found, key=lambda device: device[3])
