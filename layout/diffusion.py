import collections
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
CONDUCTORS = ["li", "met1", "met2", "met3", "met4"]

# A gate with its nets and its distances to the ends of its diffusion along the channel (um). A
# net without a label is None.
Gate = collections.namedtuple("Gate", "x y w l sa sb gate ends bulk")


def flat(layout, cell, name):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    region.merge()
    return region


def box_region(x1, y1, x2, y2):
    return db.Region(db.Box(x1, y1, x2, y2))


# Nets are traced through the drawn layers and named by the labels on their metal.
def trace(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}
    texts = {name: l2n.make_text_layer(layout.layer(*pair), name + ".label") for name, pair in LABELS.items()}
    source_drain = layers["diff"] - layers["poly"]
    well_tap = layers["tap"] & layers["nwell"]
    via3_plate = layers["via3"] & layers["capm"]
    via3_metal = layers["via3"] - layers["capm"]
    l2n.register(source_drain, "sd")
    l2n.register(well_tap, "well_tap")
    l2n.register(via3_plate, "via3_plate")
    l2n.register(via3_metal, "via3_metal")

    for name in ("nwell", "poly", "li", "met1", "met2", "met3", "met4", "capm"):
        l2n.connect(layers[name])
    l2n.connect(source_drain)
    l2n.connect(well_tap)
    for lower in (source_drain, well_tap, layers["poly"]):
        l2n.connect(layers["licon"], lower)
    l2n.connect(layers["licon"], layers["li"])
    l2n.connect(well_tap, layers["nwell"])
    l2n.connect(layers["mcon"], layers["li"])
    l2n.connect(layers["mcon"], layers["met1"])
    l2n.connect(layers["via1"], layers["met1"])
    l2n.connect(layers["via1"], layers["met2"])
    l2n.connect(layers["via2"], layers["met2"])
    l2n.connect(layers["via2"], layers["met3"])
    l2n.connect(via3_metal, layers["met3"])
    l2n.connect(via3_metal, layers["met4"])
    l2n.connect(via3_plate, layers["capm"])
    l2n.connect(via3_plate, layers["met4"])
    for name in CONDUCTORS:
        l2n.connect(layers[name], texts[name])
    l2n.extract_netlist()
    return l2n, layers, source_drain


def net_name(l2n, layer, point):
    net = l2n.probe_net(layer, point)
    if net is None:
        raise ValueError("no net on the layer at %s" % point)
    return net.name or None


def measure(path):
    if not os.path.isfile(path):
        raise ValueError("no layout file %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError("%s is not a readable layout: %s" % (path, error))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError("%s has %d top cells, not one" % (path, len(tops)))
    cell = tops[0]
    unit = layout.dbu

    diff = flat(layout, cell, "diff")
    poly = flat(layout, cell, "poly")
    nwell = flat(layout, cell, "nwell")
    source_drain = diff - poly
    polygons = list((diff & poly).each())
    if not polygons:
        raise ValueError("no gate (poly over diffusion) in %s" % path)
    l2n, layers, traced_sd = trace(layout, cell)

    gates = []
    for polygon in polygons:
        box = polygon.bbox()
        where = "gate at (%.3f, %.3f)" % (box.center().x * unit, box.center().y * unit)
        if not polygon.is_box():
            raise ValueError("%s is not a rectangle" % where)

        # The channel runs between the two sides that touch source and drain, and poly must leave
        # the diffusion on the other two.
        sides = {
            "left": db.Box(box.left - 1, box.bottom + 1, box.left, box.top - 1),
            "right": db.Box(box.right, box.bottom + 1, box.right + 1, box.top - 1),
            "bottom": db.Box(box.left + 1, box.bottom - 1, box.right - 1, box.bottom),
            "top": db.Box(box.left + 1, box.top, box.right - 1, box.top + 1),
        }
        touching = {side for side, probe in sides.items() if not (source_drain & db.Region(probe)).is_empty()}
        if touching == {"left", "right"}:
            along_x = True
        elif touching == {"bottom", "top"}:
            along_x = False
        else:
            raise ValueError("%s has source or drain on sides %s" % (where, sorted(touching) or "none"))

        # the diffusion across the gate's width must end square on both sides
        if along_x:
            band = diff & box_region(box.left - 10 ** 9, box.bottom, box.right + 10 ** 9, box.top)
        else:
            band = diff & box_region(box.left, box.bottom - 10 ** 9, box.right, box.top + 10 ** 9)
        band = band.interacting(db.Region(box))
        pieces = list(band.each())
        if len(pieces) != 1 or not pieces[0].is_box():
            raise ValueError("%s: its diffusion does not end square across the gate" % where)
        ends = pieces[0].bbox()
        if along_x:
            width, length = box.height(), box.width()
            sa, sb = box.left - ends.left, ends.right - box.right
            outside = [db.DPoint((box.left - 2) * unit, box.center().y * unit),
                       db.DPoint((box.right + 2) * unit, box.center().y * unit)]
        else:
            width, length = box.width(), box.height()
            sa, sb = box.bottom - ends.bottom, ends.top - box.top
            outside = [db.DPoint(box.center().x * unit, (box.bottom - 2) * unit),
                       db.DPoint(box.center().x * unit, (box.top + 2) * unit)]

        centre = db.DPoint(box.center().x * unit, box.center().y * unit)
        in_well = not (nwell & db.Region(box)).is_empty()
        gates.append(Gate(
            x=centre.x, y=centre.y, w=round(width * unit, 4), l=round(length * unit, 4),
            sa=round(sa * unit, 4), sb=round(sb * unit, 4),
            gate=net_name(l2n, layers["poly"], centre),
            ends=tuple(net_name(l2n, traced_sd, point) for point in outside),
            bulk=net_name(l2n, layers["nwell"], centre) if in_well else None))
    return gates
