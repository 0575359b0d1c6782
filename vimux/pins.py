import klayout.db as db

from . import lef
from .frame import nm


class PinError(Exception):
    pass


def landings(gds_path, cell, template, rules):
    """port name -> the grid points of the block router where a Via1 landing lies inside the pin's Metal1"""
    try:
        layout, top, scale = lef.load(gds_path, cell)
    except lef.LefError as error:
        raise PinError(str(error))
    if scale != 1:
        raise PinError(f"{gds_path}: database unit {layout.dbu} um is not 1 nm")
    metal = db.Region(top.begin_shapes_rec(layout.layer(*template.layers["Metal1"]))).merged()
    pins = db.Region(top.begin_shapes_rec(layout.layer(*template.layers["Metal1.pin"]))).merged()
    texts = db.Texts(top.begin_shapes_rec(layout.layer(*template.layers["Metal1.text"])))
    pitch_x, pitch_y = nm(template.pin_grid[0]), nm(template.pin_grid[1])
    side = nm(rules["V1_a"]) // 2 + nm(rules["V1_c"])
    end = nm(rules["V1_a"]) // 2 + nm(rules["V1_c1"])
    box = top.bbox()
    found = {}
    for text in texts.each():
        name = text.string
        piece = pins.interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1, 1)))
        if piece.is_empty():
            raise PinError(f"{gds_path}: label {name} is on no pin shape")
        shape = metal.interacting(piece)
        points = []
        for x in range(0, box.right + 1, pitch_x):
            for y in range(0, box.top + 1, pitch_y):
                for w, h in ((end, side), (side, end)):
                    landing = db.Region(db.Box(x - w, y - h, x + w, y + h))
                    if (landing - shape).is_empty():
                        points.append((x, y))
                        break
        found[name] = points
    if not found:
        raise PinError(f"{gds_path}: {cell} has no labelled pins")
    return found
