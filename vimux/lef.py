from pathlib import Path

import klayout.db as db

DEFAULT_LAYERS = {
    "metal1": (8, 0),
    "pin": (8, 2),
    "label": (8, 25),
    "boundary": (189, 4),
}

SITE_WIDTH = 0.48
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND")


class LefError(Exception):
    pass


def micron(value):
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(value), 1000)
    if fraction:
        return f"{sign}{whole}.{fraction:03d}".rstrip("0")
    return f"{sign}{whole}"


def nanometre(value):
    return int(round(value * 1000))


def check_ports(ports):
    if not ports:
        raise LefError("no ports given")
    for name, entry in ports.items():
        try:
            direction, use = entry
        except (TypeError, ValueError):
            raise LefError(f"port {name}: expected (direction, use), got {entry!r}") from None
        if direction not in DIRECTIONS:
            raise LefError(f"port {name}: direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise LefError(f"port {name}: use {use!r} is not one of {', '.join(USES)}")


def layer_table(layers):
    table = dict(DEFAULT_LAYERS)
    for key, value in (layers or {}).items():
        if key not in DEFAULT_LAYERS:
            raise LefError(f"unknown layer key {key!r}, expected one of {', '.join(DEFAULT_LAYERS)}")
        table[key] = tuple(value)
    return table


def load(gds_path, cell):
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: cannot read GDS ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{path}: no cell named {cell}")
    if not top.is_top():
        raise LefError(f"{path}: cell {cell} is not a top cell")
    scale = layout.dbu * 1000
    if abs(scale - round(scale)) > 1e-9 or round(scale) < 1:
        raise LefError(f"{path}: database unit {layout.dbu} um is not a whole number of nanometres")
    return layout, top, round(scale)


def region(layout, top, layer, scale):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    return shapes.transformed(db.ICplxTrans(scale)).merged()


def labels(layout, top, layer, scale):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    for text in db.Texts(top.begin_shapes_rec(index)).each():
        position = text.position()
        found.append((text.string, db.Point(position.x * scale, position.y * scale)))
    return sorted(found, key=lambda item: (item[0], item[1].x, item[1].y))


def place(point):
    return f"({micron(point.x)}, {micron(point.y)})"


def outline(source, cell, boundary, height):
    if boundary.is_empty():
        raise LefError(f"{source}: cell {cell} has no prBoundary")
    if boundary.count() != 1 or not boundary[0].is_box():
        raise LefError(f"{source}: prBoundary of {cell} is not one rectangle")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{source}: prBoundary of {cell} starts at {place(box.p1)}, not at (0, 0)")
    if box.height() != nanometre(height):
        raise LefError(f"{source}: prBoundary height of {cell} is {micron(box.height())} um, expected {micron(nanometre(height))} um")
    site = nanometre(SITE_WIDTH)
    if box.width() % site:
        raise LefError(f"{source}: prBoundary width of {cell} is {micron(box.width())} um, not a whole number of {micron(site)} um sites")
    return box.width(), box.height()


def rectangles(source, polygon):
    # try horizontal and vertical slabs and keep the shorter list, so a rail
    # with a strap and an L-shaped line both come out as two rectangles
    choices = []
    for flip in (db.Trans.R0, db.Trans.M45):
        trans = db.Trans(flip)
        boxes = []
        for piece in polygon.transformed(trans).decompose_trapezoids(db.Polygon.TD_simple):
            if not piece.is_box():
                raise LefError(f"{source}: Metal1 shape at {place(polygon.bbox().p1)} is not Manhattan")
            boxes.append(piece.bbox())
        boxes = [box.transformed(trans.inverted()) for box in stack(boxes)]
        choices.append(sorted((box.left, box.bottom, box.right, box.top) for box in boxes))
    return min(choices, key=len)


def stack(boxes):
    boxes = sorted(boxes, key=lambda box: (box.left, box.right, box.bottom))
    joined = []
    for box in boxes:
        last = joined[-1] if joined else None
        if last and last.left == box.left and last.right == box.right and last.top == box.bottom:
            joined[-1] = db.Box(last.left, last.bottom, last.right, box.top)
        else:
            joined.append(box)
    return joined


def assign(source, metal, pins, texts, ports):
    for text, point in texts:
        if text not in ports:
            raise LefError(f"{source}: label {text} at {place(point)} names no port")

    owners = []
    for pin in pins.each():
        names = sorted({text for text, point in texts if pin.inside(point)})
        if not names:
            raise LefError(f"{source}: pin shape at {place(pin.bbox().p1)} has no label")
        if len(names) > 1:
            raise LefError(f"{source}: short, one pin shape at {place(pin.bbox().p1)} carries labels {', '.join(names)}")
        owners.append((names[0], pin))

    for text, point in texts:
        if not any(owner == text and pin.inside(point) for owner, pin in owners):
            raise LefError(f"{source}: label {text} at {place(point)} lies on no pin shape")

    pieces = list(metal.each())
    claims = {}
    pin_regions = {}
    for port in ports:
        pin_region = db.Region([pin for owner, pin in owners if owner == port])
        if pin_region.is_empty():
            raise LefError(f"{source}: port {port} has no labelled pin shape")
        bare = pin_region - metal
        if not bare.is_empty():
            raise LefError(f"{source}: pin shape of {port} at {place(bare.bbox().p1)} is not covered by Metal1")
        pin_regions[port] = pin_region
        for index, piece in enumerate(pieces):
            if not db.Region(piece).interacting(pin_region).is_empty():
                claims.setdefault(index, []).append(port)

    for index, owned in claims.items():
        if len(owned) > 1:
            raise LefError(f"{source}: short, Metal1 at {place(pieces[index].bbox().p1)} touches pin shapes of {', '.join(sorted(owned))}")

    members = {port: [] for port in ports}
    obstructions = []
    for index, piece in enumerate(pieces):
        boxes = rectangles(source, piece)
        if index in claims:
            members[claims[index][0]].extend(boxes)
        else:
            obstructions.extend(boxes)
    return {port: sorted(boxes) for port, boxes in members.items()}, sorted(obstructions)


def rect_lines(boxes):
    return [f"        RECT {' '.join(micron(value) for value in box)} ;" for box in boxes]


def abstract(gds_path, cell, ports, site="CoreSite", height=3.78, layers=None):
    check_ports(ports)
    table = layer_table(layers)
    layout, top, scale = load(gds_path, cell)
    source = f"{gds_path}: {cell}"

    boundary = region(layout, top, table["boundary"], scale)
    width, tall = outline(str(gds_path), cell, boundary, height)
    metal = region(layout, top, table["metal1"], scale)
    pins = region(layout, top, table["pin"], scale)
    texts = labels(layout, top, table["label"], scale)
    members, obstructions = assign(source, metal, pins, texts, ports)

    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {micron(width)} BY {micron(tall)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site} ;",
    ]
    for port, (direction, use) in ports.items():
        lines += [
            f"  PIN {port}",
            f"    DIRECTION {direction} ;",
            f"    USE {use} ;",
        ]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += rect_lines(members[port])
        lines += ["    END", f"  END {port}"]
    if obstructions:
        lines += ["  OBS", "      LAYER Metal1 ;"]
        lines += rect_lines(obstructions)
        lines.append("  END")
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(gds_path, cell, ports, out_path, **kw):
    text = abstract(gds_path, cell, ports, **kw)
    path = Path(out_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
