import dataclasses
import functools
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from vimux.rules import RuleError, load_rules


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    gds: str
    lef: str
    tech_lef: str
    layer_properties: str
    deck: str
    site: str


KITS = {
    "ihp-sg13g2": Kit(
        gds="libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
        lef="libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        tech_lef="libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
        layer_properties="libs.tech/klayout/tech/sg13g2.lyp",
        deck="libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
        site="CoreSite",
    ),
}

# template layer -> entry of the kit's layer properties
LAYER_ENTRIES = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "Metal1.pin": "Metal1.pin",
    "Metal1.text": "Metal1.text",
    "pSD": "pSD.drawing",
    "NWell": "NWell.drawing",
    "prBoundary": "prBoundary.boundary",
}

MARGIN_RULES = {"Activ": "Act_b", "GatPoly": "Gat_b", "Metal1": "M1_b"}

# rails and ties span every cell edge by design, so edge margins are taken between them
MARGIN_BAND = (0.30, 3.48)

FAR = 10**7


@dataclass(frozen=True)
class Template:
    kit: str
    height: float
    site: str
    site_width: float
    vss_rail: tuple[float, float]
    vdd_rail: tuple[float, float]
    nwell: tuple[float, float]
    nwell_overhang: float
    psd_tie: tuple[float, float]
    psd_pmos: tuple[float, float]
    psd_overhang: float
    sub_tie: tuple[float, float]
    well_tie: tuple[float, float]
    tie_contact: tuple[float, float]
    pin_grid: tuple[float, float]
    layers: dict[str, tuple[int, int]]
    kit_margins: dict[str, float]
    margins: dict[str, float]
    tightest: dict[str, list[str]]


def kit_dir(kit="ihp-sg13g2", pdk_root=None) -> Path:
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r} (known: {', '.join(sorted(KITS))})")
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set and no pdk_root was given")
    folder = Path(pdk_root) / kit
    if not folder.is_dir():
        raise KitError(f"kit folder {folder} does not exist")
    return folder


def kit_file(kit="ihp-sg13g2", item="gds", pdk_root=None) -> Path:
    path = kit_dir(kit, pdk_root) / getattr(KITS[kit], item)
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    return path


def template_margin(rule, kit_margin, grid=0.005, floor=0.0) -> float:
    if grid <= 0:
        raise ValueError(f"grid must be positive, got {grid}")
    need = max(rule - kit_margin, rule / 2, floor)

    # the tolerance keeps float noise (0.105 / 0.005 = 21.000000000000004) from adding a step
    steps = math.ceil(need / grid - 1e-6)
    return round(steps * grid, 6)


def check_template(t: Template, expected: Template) -> None:
    differences = []
    for field in dataclasses.fields(Template):
        actual, wanted = getattr(t, field.name), getattr(expected, field.name)
        if not _same(actual, wanted):
            differences.append(f"{field.name} is {actual!r}, expected {wanted!r}")
    if differences:
        raise KitError("template differs from the kit: " + "; ".join(differences))


def _same(a, b):
    if _is_number(a) and _is_number(b):
        return abs(a - b) <= 1e-6
    if isinstance(a, dict) and isinstance(b, dict):
        return a.keys() == b.keys() and all(_same(a[key], b[key]) for key in a)
    if isinstance(a, (tuple, list)) and isinstance(b, (tuple, list)):
        return len(a) == len(b) and all(_same(x, y) for x, y in zip(a, b))
    return type(a) is type(b) and a == b


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read_template(kit="ihp-sg13g2", pdk_root=None, rules=None) -> Template:
    if rules is None:
        rules = load_rules()
    needed = ("grid", "pSD_c", *MARGIN_RULES.values())
    missing = [name for name in needed if name not in rules]
    if missing:
        raise RuleError(f"rules lack {', '.join(missing)}")
    folder = kit_dir(kit, pdk_root).resolve()
    measured = _measure(kit, str(folder), tuple((name, float(rules[name])) for name in needed))

    # hand out fresh containers so that callers cannot change the cached template
    return dataclasses.replace(
        measured,
        layers=dict(measured.layers),
        kit_margins=dict(measured.kit_margins),
        margins=dict(measured.margins),
        tightest={layer: list(cells) for layer, cells in measured.tightest.items()},
    )


@functools.lru_cache(maxsize=8)
def _measure(kit, folder, rule_items):
    rules = dict(rule_items)
    files = KITS[kit]
    paths = {}
    for item in ("gds", "lef", "tech_lef", "layer_properties"):
        paths[item] = Path(folder) / getattr(files, item)
        if not paths[item].is_file():
            raise KitError(f"kit file {paths[item]} is missing")

    site_width, height = _read_site(paths["lef"], files.site)
    macros = _read_macros(paths["lef"], files.site)
    technology = _read_technology(paths["tech_lef"])
    layers = _read_layers(paths["layer_properties"])
    layout = _read_gds(paths["gds"])

    dbu = layout.dbu

    def to_dbu(um):
        return int(round(um / dbu))

    def to_um(value):
        return round(value * dbu, 6)

    def bands_um(bands):
        return tuple((to_um(low), to_um(high)) for low, high in bands)

    edge = to_dbu(technology["grid"])
    if edge <= 0:
        raise KitError(f"{paths['tech_lef']}: manufacturing grid {technology['grid']} is below the GDS unit")

    indexes = {}
    for name, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            raise KitError(f"{paths['gds']} has no layer {name} ({layer}/{datatype})")
        indexes[name] = index

    site_dbu, height_dbu = to_dbu(site_width), to_dbu(height)
    rails, nwell_edges, psd_edges, activ_edges = {}, {}, {}, {}
    nwell_overhangs, psd_overhangs = [], []
    contact_rows = []
    margins = {layer: {} for layer in MARGIN_RULES}
    band = (to_dbu(MARGIN_BAND[0]), to_dbu(MARGIN_BAND[1]))

    cells = []
    for name, (width, cell_height) in sorted(macros.items()):
        cell = layout.cell(name)
        if cell is None:
            raise KitError(f"{paths['gds']} has no cell {name}, which {paths['lef']} lists")
        width_dbu = to_dbu(width)
        if to_dbu(cell_height) != height_dbu or width_dbu % site_dbu:
            raise KitError(f"{paths['lef']}: {name} is {width} by {cell_height} um, not whole {files.site} sites")
        boundary = _region(cell, indexes["prBoundary"]).bbox()
        if boundary != db.Box(0, 0, width_dbu, height_dbu):
            raise KitError(f"{paths['gds']}: {name} boundary {boundary} differs from its LEF size {width} by {cell_height} um")
        cells.append((name, cell, width_dbu))

    for name, cell, width in cells:
        metal = _region(cell, indexes["Metal1"])
        nwell = _region(cell, indexes["NWell"])
        psd = _region(cell, indexes["pSD"])
        activ = _region(cell, indexes["Activ"])

        rails[name] = bands_um(_full_width(metal, width))
        for side, (x0, x1) in (("left", (0, edge)), ("right", (width - edge, width))):
            nwell_edges[f"{name} {side}"] = bands_um(_covered(nwell, x0, x1))
            psd_edges[f"{name} {side}"] = bands_um(_covered(psd, x0, x1))
            activ_edges[f"{name} {side}"] = bands_um(_covered(activ, x0, x1))

        nwell_overhangs += [to_um(value) for value in _overhangs(nwell, width, (-FAR, FAR))]
        for low, high in _covered(psd, 0, edge):
            psd_overhangs += [to_um(value) for value in _overhangs(psd, width, (low, high))]

        for layer in MARGIN_RULES:
            clipped = _region(cell, indexes[layer]) & db.Region(db.Box(-FAR, band[0], FAR, band[1]))
            if not clipped.is_empty():
                box = clipped.bbox()
                margins[layer][name] = min(box.left, width - box.right)

        contacts = _region(cell, indexes["Cont"])
        for low, high in _covered(activ, 0, edge):
            row = sorted(
                box.center().x for box in (polygon.bbox() for polygon in contacts.each()) if low <= box.center().y <= high
            )
            contact_rows.append((name, row))

    gds = paths["gds"]
    vss, vdd = _split(_agree(rails, "Metal1 rails spanning the cell width", gds), 0, height, "Metal1 rails", gds)
    nwell_band = _agree(nwell_edges, "NWell at the cell edges", gds)
    if len(nwell_band) != 1:
        raise KitError(f"{gds}: NWell at the cell edges is {list(nwell_band)}, expected one band")
    psd_tie, psd_pmos = _split(_agree(psd_edges, "pSD at the cell edges", gds), 0, None, "pSD at the cell edges", gds)
    sub_tie, well_tie = _split(
        _agree(activ_edges, "Activ at the cell edges", gds), 0, height, "Activ at the cell edges", gds
    )
    nwell_overhang = _prevailing(nwell_overhangs, "NWell overhang", gds)
    psd_overhang = _prevailing(psd_overhangs, "pSD overhang", gds)
    first, pitch = _contact_grid(contact_rows, gds)

    kit_margins, tightest, template_margins = {}, {}, {}
    for layer, rule in MARGIN_RULES.items():
        if not margins[layer]:
            raise KitError(f"{gds}: no kit cell has {layer} between y = {MARGIN_BAND[0]} and {MARGIN_BAND[1]} um")
        least = min(margins[layer].values())
        kit_margins[layer] = to_um(least)
        tightest[layer] = tuple(sorted(name for name, value in margins[layer].items() if value == least))
        # a pmos strip at the edge must stay enclosed by pSD, which ends psd_overhang past the edge
        floor = rules["pSD_c"] - psd_overhang if layer == "Activ" else 0.0
        template_margins[layer] = template_margin(rules[rule], kit_margins[layer], rules["grid"], floor)

    return Template(
        kit=kit,
        height=height,
        site=files.site,
        site_width=site_width,
        vss_rail=vss,
        vdd_rail=vdd,
        nwell=nwell_band[0],
        nwell_overhang=nwell_overhang,
        psd_tie=psd_tie,
        psd_pmos=psd_pmos,
        psd_overhang=psd_overhang,
        sub_tie=sub_tie,
        well_tie=well_tie,
        tie_contact=(to_um(first), to_um(pitch)),
        pin_grid=(technology["pitch"]["Metal2"], technology["pitch"]["Metal1"]),
        layers=layers,
        kit_margins=kit_margins,
        margins=template_margins,
        tightest=tightest,
    )


# kit file readers


def _read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read kit file {path}: {error}") from None


def _number(text, path, what):
    try:
        return float(text)
    except ValueError:
        raise KitError(f"{path}: {what} {text!r} is not a number") from None


def _read_site(path, site):
    text = _read_text(path)
    block = re.search(rf"^\s*SITE\s+{site}\s*$(.*?)^\s*END\s+{site}\b", text, re.MULTILINE | re.DOTALL)
    if block is None:
        raise KitError(f"{path} has no SITE {site}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block.group(1), re.MULTILINE)
    if size is None:
        raise KitError(f"{path}: SITE {site} has no SIZE")
    return _number(size.group(1), path, "site width"), _number(size.group(2), path, "site height")


def _read_macros(path, site):
    text = _read_text(path)
    macros = {}
    for match in re.finditer(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.MULTILINE | re.DOTALL):
        name, body = match.group(1), match.group(2)
        header = re.split(r"^\s*(?:PIN|OBS)\b", body, maxsplit=1, flags=re.MULTILINE)[0]
        kind = re.search(r"^\s*CLASS\s+([^;]*);", header, re.MULTILINE)
        placed = re.search(r"^\s*SITE\s+(\S+)\s*;", header, re.MULTILINE)
        if kind is None or not kind.group(1).split() or kind.group(1).split()[0] != "CORE":
            continue
        if placed is None or placed.group(1) != site:
            continue
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", header, re.MULTILINE)
        if size is None:
            raise KitError(f"{path}: MACRO {name} has no SIZE")
        macros[name] = (_number(size.group(1), path, f"{name} width"), _number(size.group(2), path, f"{name} height"))
    if not macros:
        raise KitError(f"{path} has no core cell on SITE {site}")
    return macros


def _read_technology(path):
    text = _read_text(path)
    grid = re.search(r"^\s*MANUFACTURINGGRID\s+(\S+)\s*;", text, re.MULTILINE)
    if grid is None:
        raise KitError(f"{path} has no MANUFACTURINGGRID")
    pitches = {}
    for match in re.finditer(r"^\s*LAYER\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.MULTILINE | re.DOTALL):
        pitch = re.search(r"^\s*PITCH\s+(\S+)\s*;", match.group(2), re.MULTILINE)
        if pitch:
            pitches[match.group(1)] = _number(pitch.group(1), path, f"{match.group(1)} PITCH")
    for layer in ("Metal1", "Metal2"):
        if layer not in pitches:
            raise KitError(f"{path} has no PITCH for {layer}")
    return {"grid": _number(grid.group(1), path, "MANUFACTURINGGRID"), "pitch": pitches}


def _read_layers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"cannot read kit layer properties {path}: {error}") from None
    sources = {}
    for properties in root.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source:
            sources.setdefault(name.strip(), source.strip())
    layers = {}
    for layer, entry in LAYER_ENTRIES.items():
        if entry not in sources:
            raise KitError(f"{path} has no layer {entry}")
        numbers = re.match(r"(\d+)/(\d+)", sources[entry])
        if numbers is None:
            raise KitError(f"{path}: layer {entry} has source {sources[entry]!r}, not LAYER/DATATYPE")
        layers[layer] = (int(numbers.group(1)), int(numbers.group(2)))
    return layers


def _read_gds(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError(f"cannot read kit GDS {path}: {error}") from None
    if layout.cells() == 0:
        raise KitError(f"kit GDS {path} holds no cells")
    return layout


# geometry in GDS units


def _region(cell, index):
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _merge(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def _covered(region, x0, x1):
    strip = region & db.Region(db.Box(x0, -FAR, x1, FAR))
    return tuple(_merge((polygon.bbox().bottom, polygon.bbox().top) for polygon in strip.each()))


def _full_width(region, width):
    if region.is_empty():
        return ()
    box = region.bbox()
    gaps = db.Region(db.Box(0, box.bottom, width, box.top)) - region
    bands, low = [], box.bottom
    for gap_low, gap_high in _merge((polygon.bbox().bottom, polygon.bbox().top) for polygon in gaps.each()):
        if gap_low > low:
            bands.append((low, gap_low))
        low = max(low, gap_high)
    if box.top > low:
        bands.append((low, box.top))
    return tuple(bands)


def _overhangs(region, width, band):
    low, high = band
    left = region & db.Region(db.Box(-FAR, low, 0, high))
    right = region & db.Region(db.Box(width, low, FAR, high))
    return [0 if left.is_empty() else -left.bbox().left, 0 if right.is_empty() else right.bbox().right - width]


# agreement over the kit cells


def _agree(samples, what, path):
    groups = {}
    for key, value in samples.items():
        groups.setdefault(value, []).append(key)
    if len(groups) != 1:
        listed = "; ".join(
            f"{list(value)} in {len(keys)} ({', '.join(keys[:4])}{', ...' if len(keys) > 4 else ''})"
            for value, keys in sorted(groups.items(), key=lambda item: -len(item[1]))
        )
        raise KitError(f"{path}: kit cells disagree on {what} (um): {listed}")
    return next(iter(groups))


def _split(bands, low_point, high_point, what, path):
    if len(bands) != 2:
        raise KitError(f"{path}: {what} form {len(bands)} bands {list(bands)}, expected two")
    lower, upper = bands
    if not lower[0] <= low_point <= lower[1]:
        raise KitError(f"{path}: lower band of {what} {lower} does not hold y = {low_point}")
    if high_point is not None and not upper[0] <= high_point <= upper[1]:
        raise KitError(f"{path}: upper band of {what} {upper} does not hold y = {high_point}")
    return lower, upper


def _prevailing(values, what, path):
    counts = Counter(values)
    if not counts:
        raise KitError(f"{path}: no {what} found")
    value, count = counts.most_common(1)[0]

    # kit overhangs vary from cell to cell, so the template takes the one drawn at most edges
    if 2 * count <= len(values):
        raise KitError(f"{path}: no {what} holds a majority of kit cell edges: {dict(counts)}")
    return value


def _contact_grid(rows, path):
    steps = [b - a for _, row in rows for a, b in zip(row, row[1:])]
    if not steps:
        raise KitError(f"{path}: no tie row holds two contacts, so the contact pitch cannot be read")
    pitch = _prevailing(steps, "tie contact step", path)
    first = min(row[0] for _, row in rows if row)
    for name, row in rows:
        for x in row:
            if (x - first) % pitch:
                raise KitError(f"{path}: {name} has a tie contact off the pitch {pitch} from {first} (GDS units) at x = {x}")
    return first, pitch
