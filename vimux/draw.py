from pathlib import Path

import klayout.db as db

from .frame import nm
from .topology import SUPPLIES


class DrawError(Exception):
    pass


def shapes(routing):
    """(layer, net, box) of every drawn shape, in cell coordinates"""
    grid = routing.grid
    frame = grid.frame
    template = frame.template
    rules = {k: nm(v) for k, v in frame.rules.items() if k != "M1_d"}
    shift = routing.offset
    width = grid.width
    out = []

    def put(layer, net, box, moved=True):
        if moved:
            box = (box[0] + shift, box[1], box[2] + shift, box[3])
        out.append((layer, net, box))

    for element, net in routing.used():
        if element.kind == "rail":
            continue
        for layer, boxes in element.shapes.items():
            for box in boxes:
                put({"M1": "Metal1", "poly": "GatPoly", "cont": "Cont"}[layer], net, box)
    for box in grid.activ:
        put("Activ", None, box)

    # rails, ties and implants of the row
    for net, rail, tie in (("VSS", template.vss_rail, template.sub_tie),
                           ("VDD", template.vdd_rail, template.well_tie)):
        put("Metal1", net, (0, nm(rail[0]), width, nm(rail[1])), False)
        put("Activ", None, (0, nm(tie[0]), width, nm(tie[1])), False)
        middle = (nm(tie[0]) + nm(tie[1])) // 2
        first, pitch = nm(template.tie_contact[0]), nm(template.tie_contact[1])
        half = rules["Cnt_a"] // 2
        for x in range(first, width, pitch):
            put("Cont", net, (x - half, middle - half, x + half, middle + half), False)
    overhang = nm(template.psd_overhang)
    for low, high in (template.psd_tie, template.psd_pmos):
        put("pSD", None, (-overhang, nm(low), width + overhang, nm(high)), False)
    overhang = nm(template.nwell_overhang)
    put("NWell", None, (-overhang, nm(template.nwell[0]), width + overhang, nm(template.nwell[1])), False)
    put("prBoundary", None, (0, 0, width, frame.height), False)
    return out


def layout(routing):
    grid = routing.grid
    template = grid.frame.template
    name = grid.topology.name
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    index = {key: ly.layer(*value) for key, value in template.layers.items()}
    regions = {}
    metal = {}
    for layer, net, box in shapes(routing):
        regions.setdefault(layer, db.Region()).insert(db.Box(*box))
        if layer == "Metal1" and net:
            metal.setdefault(net, db.Region()).insert(db.Box(*box))
    for layer in sorted(regions):
        top.shapes(index[layer]).insert(regions[layer].merged())

    least = int(round(grid.frame.rules["M1_d"] * 1e6))
    for net in sorted(metal):
        for polygon in metal[net].merged().each():
            if polygon.area() < least:
                raise DrawError(f"{name}: Metal1 of {net} has a piece of {polygon.area() / 1e6:.4f} um2, "
                                f"under M1_d {grid.frame.rules['M1_d']}")

    # pins and labels
    for port in grid.ports + SUPPLIES:
        if port not in metal:
            raise DrawError(f"{name}: port {port} has no Metal1")
        if port in SUPPLIES:
            rail = template.vss_rail if port == "VSS" else template.vdd_rail
            pins = db.Region(db.Box(0, nm(rail[0]), grid.width, nm(rail[1])))
        else:
            pins = metal[port].merged()
        if pins.count() != 1:
            raise DrawError(f"{name}: Metal1 of {port} is in {pins.count()} pieces")
        top.shapes(index["Metal1.pin"]).insert(pins)
        spot = _label_spot(routing, port, pins)
        top.shapes(index["Metal1.text"]).insert(db.Text(port, db.Trans(db.Vector(*spot))))
    return ly


def _label_spot(routing, port, pins):
    if port in SUPPLIES:
        box = pins.bbox()
        return box.center().x, box.center().y
    for element, net in routing.used():
        if net == port and element.kind == "landing":
            box = element.shapes["M1"][0]
            return (box[0] + box[2]) // 2 + routing.offset, (box[1] + box[3]) // 2
    raise DrawError(f"{routing.grid.topology.name}: port {port} has no via landing")


def write(routing, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly = layout(routing)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    ly.write(str(path), options)
    return path
