import dataclasses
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
    n_top: int
    p_bottom: int
    lanes: dict
    contact_pitch: int
    rows: tuple
    via_rows: tuple
    poly_levels: tuple
    poly_contacts: tuple
    gate_extension: int
    rules: dict
    template: object

    def width(self, halves):
        # contact columns at both ends, and half pitches of gates and breaks between them
        return 2 * self.edge + self.half_pitch * halves

    def sites(self, halves):
        return math.ceil(self.width(halves) / self.site)

    def activ_span(self, kind, width):
        # a device narrower than its strip sits on the strip's inner edge
        if kind == "n":
            return self.n_top - nm(width), self.n_top
        return self.p_bottom, self.p_bottom + nm(width)

    def strip_contacts(self, kind, width):
        # nmos rows climb from the strip's outer edge and pmos rows hang from it, so that
        # dropping the inner or the outer contact opens a track beside the strip; a narrower
        # device keeps the rows that fit it
        low, high = self.activ_span(kind, width)
        enclosure = nm(self.rules["Cnt_c"]) + nm(self.rules["Cnt_a"]) // 2
        if kind == "n":
            rows = range(self.n_bottom + enclosure, self.n_top - enclosure + 1, self.contact_pitch)
        else:
            rows = reversed(range(self.p_top - enclosure, self.p_bottom + enclosure - 1, -self.contact_pitch))
        return tuple(y for y in rows if low + enclosure <= y <= high - enclosure)

    def lane_widest(self, kind):
        """the widest device, in nm, whose gate ends Gat_c past its Activ and Gat_b short of the
        outer lane of its strip"""
        extension = nm(self.rules["Gat_b"]) + nm(self.rules["Gat_c"])
        low, high = self.lanes[kind]
        grid = nm(self.rules["grid"])
        if kind == "n":
            return (self.n_top - high - extension) // grid * grid
        return (low - extension - self.p_bottom) // grid * grid

    def leaves_lane(self, kind, width):
        return nm(width) <= self.lane_widest(kind)

    def track_capacity(self):
        """the most metal1 runs of different nets that cross one column: rows M1_a + M1_b apart,
        taken from the lowest up, which no other choice of rows beats"""
        if not self.rows:
            raise ValueError("the frame has no metal1 rows")
        pitch = nm(self.rules["M1_a"]) + nm(self.rules["M1_b"])
        taken = [self.rows[0]]
        for y in self.rows[1:]:
            if y - taken[-1] >= pitch:
                taken.append(y)
        return tuple(taken)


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
    contact_pitch = r["Cnt_a"] + r["Cnt_b"]

    # strips pushed out to the ties and implant edges, so that the gap between them holds poly
    n_bottom = max(nm(template.sub_tie[1]) + r["Gat_d"] + r["Gat_c"], nm(template.psd_tie[1]) + r["pSD_j"])
    p_top = min(nm(template.well_tie[0]) - r["Gat_d"] - r["Gat_c"], nm(template.psd_pmos[1]) - r["pSD_i"])
    n_top = n_bottom + nm(n_width)
    p_bottom = p_top - nm(p_width)

    # outer poly lanes, Gat_d from the tie Activ, below the nmos and above the pmos strip
    lanes = {"n": (nm(template.sub_tie[1]) + r["Gat_d"], nm(template.sub_tie[1]) + r["Gat_d"] + r["Gat_a"]),
             "p": (nm(template.well_tie[0]) - r["Gat_d"] - r["Gat_a"], nm(template.well_tie[0]) - r["Gat_d"])}

    # poly contacts between the strips at the lowest, middle and highest height that Cnt_e allows
    lowest = snap_up(n_top + r["Cnt_e"] + half_cont, grid)
    highest = (p_bottom - r["Cnt_e"] - half_cont) // grid * grid
    if highest < lowest:
        poly_contacts = ()
    elif highest - lowest < contact_pitch:
        poly_contacts = tuple(sorted({lowest, highest}))
    else:
        poly_contacts = (lowest, snap_up((lowest + highest) // 2, grid), highest)

    # lanes that meet the gate ends of each strip, and the contact heights between them
    lower = snap_up(n_top + r["Gat_d"] + half_poly, grid)
    upper = (p_bottom - r["Gat_d"] - half_poly) // grid * grid
    poly_levels = tuple(sorted({lower, upper, *poly_contacts}))

    # metal1 rows: a track inside each rail, every contact row, and tracks between the strips at
    # the contact pitch, clear of the innermost contacts; poly contacts reach them with their own metal
    bottom = nm(template.vss_rail[1]) + r["M1_e"] + half_wire
    top = nm(template.vdd_rail[0]) - r["M1_e"] - half_wire
    frame = Frame(site, height, edge, half_pitch, n_bottom, p_top, n_top, p_bottom, lanes, contact_pitch, (), (),
                  poly_levels,
                  poly_contacts, r["Gat_c"], dict(rules), template)
    n_rows = frame.strip_contacts("n", n_width)
    p_rows = frame.strip_contacts("p", p_width)
    cap = half_cont + r["M1_c1"]
    first = n_rows[-1] + cap + r["M1_b"] + half_wire
    last = p_rows[0] - cap - r["M1_b"] - half_wire
    rows = {bottom, top, *n_rows, *p_rows, *range(first, last + 1, r["M1_a"] + r["M1_b"])}

    # the via rows of the block router, where a pin's landing sits on a wire of its own height
    pitch_y = nm(template.pin_grid[1])
    end = nm(rules["V1_a"]) // 2 + nm(rules["V1_c1"])
    via_rows = tuple(y for y in range(0, height, pitch_y) if bottom - half_wire + end <= y <= top + half_wire - end)
    rows |= set(via_rows)
    # a row 20 nm from another adds nothing
    kept = []
    for y in sorted(rows):
        if kept and y - kept[-1] <= 4 * grid and y not in via_rows:
            continue
        if kept and y - kept[-1] <= 4 * grid and kept[-1] not in via_rows:
            kept[-1] = y
            continue
        kept.append(y)
    return dataclasses.replace(frame, rows=tuple(kept), via_rows=via_rows)
