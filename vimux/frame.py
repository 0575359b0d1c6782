import math
from dataclasses import dataclass


def nm(value):
    return int(round(value * 1000))


def snap_up(value, grid):
    return -(-value // grid) * grid


@dataclass(frozen=True)
class Frame:
    site: int
    height: int
    edge: int
    half_pitch: int
    n_bottom: int
    p_top: int
    n_contacts: tuple
    p_contacts: tuple
    tracks: tuple
    poly_levels: tuple
    contact_row: int
    gate_extension: int
    rules: dict
    template: object

    def width(self, slots):
        # contact columns at both ends, one gate or break slot between each pair
        return 2 * self.edge + 2 * self.half_pitch * slots

    def sites(self, slots):
        return math.ceil(self.width(slots) / self.site)

    def activ_span(self, kind, width):
        if kind == "n":
            return self.n_bottom, self.n_bottom + nm(width)
        return self.p_top - nm(width), self.p_top

    def strip_contacts(self, kind, width):
        low, high = self.activ_span(kind, width)
        enclosure = nm(self.rules["Cnt_c"]) + nm(self.rules["Cnt_a"]) // 2
        rows = self.n_contacts if kind == "n" else self.p_contacts
        return tuple(y for y in rows if low + enclosure <= y <= high - enclosure)


def build(template, rules, n_width=0.74, p_width=1.12):
    r = {k: nm(v) for k, v in rules.items() if k not in ("M1_d", "Act_d", "Gat_e")}
    grid = r["grid"]
    site = nm(template.site_width)
    height = nm(template.height)
    edge = nm(template.margins["Activ"]) + r["Cnt_c"] + r["Cnt_a"] // 2
    gate_pitch = r["Gat_a"] + 2 * r["Cnt_f"] + r["Cnt_a"]
    break_pitch = r["Cnt_a"] + 2 * r["Cnt_c"] + r["Act_b"]
    half_pitch = snap_up(snap_up(max(gate_pitch, break_pitch), 2) // 2, grid)
    half_cont = r["Cnt_a"] // 2
    half_wire = r["M1_a"] // 2
    half_poly = r["Gat_a"] // 2
    cap = half_cont + r["M1_c1"]
    enclosure = r["Cnt_c"] + half_cont

    # strips pushed out to the ties and implant edges, so that the gap between them holds poly lanes
    n_bottom = max(nm(template.sub_tie[1]) + r["Gat_d"] + r["Gat_c"], nm(template.psd_tie[1]) + r["pSD_j"])
    p_top = min(nm(template.well_tie[0]) - r["Gat_d"] - r["Gat_c"], nm(template.psd_pmos[1]) - r["pSD_i"])
    n_top = n_bottom + nm(n_width)
    p_bottom = p_top - nm(p_width)
    contact_pitch = r["Cnt_a"] + r["Cnt_b"]

    # lanes just clear of each strip, and the poly contact row a gate space above the lower lane
    pad = half_cont + r["Cnt_d"]
    lower = snap_up(n_top + r["Gat_d"] + half_poly, grid)
    upper = p_bottom - r["Gat_d"] - half_poly
    contact_row = snap_up(lower + half_poly + r["Gat_b"] + pad, grid)
    if contact_row + half_cont + r["Cnt_e"] > p_bottom:
        contact_row = snap_up((n_top + p_bottom) // 2, grid)
    poly_levels = tuple(sorted({lower, contact_row, upper}))

    # metal1 tracks on the via rows of the block router, less the one that crowds the contact row
    pitch_y = nm(template.pin_grid[1])
    low = nm(template.vss_rail[1]) + r["M1_e"] + half_wire
    high = nm(template.vdd_rail[0]) - r["M1_e"] - half_wire
    rows = [y for y in range(0, height, pitch_y) if low <= y <= high]
    tracks = sorted({y for y in rows if abs(y - contact_row) >= r["M1_a"] + r["M1_b"]} | {contact_row})
    middle = [y for y in tracks if n_top <= y <= p_bottom]

    # contacts stop a space short of the first track over each strip
    first = max(n_bottom + enclosure, nm(template.vss_rail[1]) + r["M1_b"] + cap)
    ceiling = min(n_top - enclosure, middle[0] - half_wire - r["M1_b"] - cap)
    n_contacts = tuple(range(first, ceiling + 1, contact_pitch))
    floor = max(p_bottom + enclosure, middle[-1] + half_wire + r["M1_b"] + cap)
    top = min(p_top - enclosure, nm(template.vdd_rail[0]) - r["M1_b"] - cap)
    p_contacts = tuple(range(floor, top + 1, contact_pitch))
    tracks = tuple(tracks)
    return Frame(site, height, edge, half_pitch, n_bottom, p_top, n_contacts, p_contacts, tracks,
                 poly_levels, contact_row, r["Gat_c"], dict(rules), template)
