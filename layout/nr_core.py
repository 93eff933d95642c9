import os
import sys

import klayout.db as db

# the trim's tapped string and tap tree come from the generator of circuits/nr_rarray.sp, so that
# schematic and drawing have one source (klayout -r runs from the repository's root)
sys.path.insert(0, os.path.join(os.getcwd(), "scripts"))
from gen_arrays import LR_BASE, SEGMENT, SWITCH, TAPS, TRIM_BITS, tap_tree  # noqa: E402

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
OUT = globals().get("out", "build/gds/nr_core.gds")
# the drawn routes of the loop's nets, for scripts/pex_feeds.py
ROUTES_OUT = os.path.splitext(OUT)[0] + ".routes"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "v1": (19, 0),
    "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0),
    "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "tgo": (44, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]

# devices of circuits/nr_core.sp: model, drain, gate, source, w, l, ng
MOS = {
    "xmp1": ("pmosHV", "p1", "PG", "VDDA", 20, 12.5, 2),
    "xmp2": ("pmosHV", "p2", "PG", "VDDA", 20, 12.5, 2),
    "xmp3": ("pmosHV", "p3", "PG", "VDDA", 20, 12.5, 2),
    "xmp4": ("pmosHV", "p4", "PG", "VDDA", 20, 12.5, 2),
    "xmc1": ("pmosHV", "NG", "PC", "p1", 20, 2, 2),
    "xmc2": ("pmosHV", "PG", "PC", "p2", 20, 2, 2),
    "xmc3": ("pmosHV", "VBG", "PC", "p3", 20, 2, 2),
    "xmc4": ("pmosHV", "IBUF", "PC", "p4", 20, 2, 2),
    "xmn1": ("nmosHV", "NG", "NG", "A", 60, 20, 4),
    "xmn2": ("nmosHV", "PG", "NG", "B", 60, 20, 4),
    "xmncb": ("nmosHV", "PC", "NG", "E5", 15, 20, 1),
    "xmpcb": ("pmosHV", "PC", "PC", "VDDA", 2, 20, 1),
    "xmdpg": ("pmosHV", "PG", "EN_HV", "VDDA", 1, 0.5, 1),
    "xmdpc": ("pmosHV", "PC", "EN_HV", "VDDA", 1, 0.5, 1),
    "xmdng": ("nmosHV", "NG", "ENB_HV", "VSSA", 1, 0.5, 1),
    "xmdvbg": ("nmosHV", "VBG", "ENB_HV", "VSSA", 1, 0.5, 1),
    "xmdpgn": ("nmosHV", "PG", "ENB_HV", "VSSA", 1, 0.5, 1),
    "xmdpcn": ("nmosHV", "PC", "ENB_HV", "VSSA", 1, 0.5, 1),
    "xmda": ("nmosHV", "A", "ENB_HV", "VSSA", 1, 0.5, 1),
    "xmdb": ("nmosHV", "B", "ENB_HV", "VSSA", 1, 0.5, 1),
    "xmde5": ("nmosHV", "E5", "ENB_HV", "VSSA", 1, 0.5, 1),
    # dummies, one finger each, shorted to their supply
    "dmp": ("pmosHV", "VDDA", "VDDA", "VDDA", 10, 12.5, 1),
    "dmc": ("pmosHV", "VDDA", "VDDA", "VDDA", 10, 2, 1),
    "dmn": ("nmosHV", "VSSA", "VSSA", "VSSA", 15, 20, 1),
}
# top plate, bottom plate, w, l
CAPS = {
    "xcvbg": ("VBG", "VSSA", 30, 30),
    "xcpg": ("PG", "VDDA", 20, 20),
    "xcpc": ("PC", "VDDA", 10, 10),
}
DUMMIES = {"dmp", "dmc", "dmn"}
TRIM = [f"T{bit}" for bit in range(TRIM_BITS)] + [f"TB{bit}" for bit in range(TRIM_BITS)]
PORTS = ["VDDA", "VSSA", "EN_HV", "ENB_HV", "NG", "PG", "PC", "VBG", "IBUF", "INP"] + TRIM

# each entry is one finger; a device appears ng times, and the right half of a row is mirrored
MIRROR = ["dmp", "xmp1", "xmp2", "xmp3", "xmp4", "xmp4", "xmp3", "xmp2", "xmp1", "dmp"]
CASCODE = ["dmc", "xmc1", "xmc2", "xmc3", "xmc4", "xmc4", "xmc3", "xmc2", "xmc1", "dmc"]
PMOS_ROWS = [
    dict(units=MIRROR + ["xmpcb", "xmdpg", "xmdpc"], mirror=10, gate="down", source="up", drain="up"),
    # under the mirror's fingers, so that no two risers meet in the channel between the rows
    dict(units=CASCODE, mirror=10, gate="down", source="down", drain="up", align=(0, 3.0)),
]
# cross-quad: the upper row is the lower one's complement, shifted by half a gap to part the risers;
# the power-down clamps follow it, the last one moved 1 um on (space) to clear xmncb's source riser
NMOS_ROWS = [
    dict(units=["dmn", "xmn1", "xmn2", "xmn2", "xmn1", "dmn", "xmncb"], mirror=6, gate="down", source="up", drain="up",
         gap=2.0),
    dict(units=["dmn", "xmn2", "xmn1", "xmn1", "xmn2", "dmn",
                "xmdng", "xmdvbg", "xmdpgn", "xmdpcn", "xmda", "xmdb", "xmde5"],
         mirror=6, gate="up", source="down", drain="down", gap=2.0, shift=1.15, space={12: 1.0}),
]

# npn13G2 array: 16 x 20 units of Q1 (A), Q2 (C) and Q3 (D) in 4 x 5 tiles with point symmetry,
# a row of the cascode bias units (E5), and a ring of dummies
Q_TILE = ["CACCC",
          "CCCDC",
          "CDCCC",
          "CCCAC"]
Q_ROWS, Q_COLS = 16, 20
QCB_UNITS = 8
Q_PITCH = (6.3, 6.71)
Q_TRACK = {"A": -2.2, "C": -1.4, "D": -0.6, "E5": -2.2}

# rppd units: 11 x 13 places for L R's 120 units and R's 16, R in 8 adjacent pairs in point
# symmetry; below them 5 rows of 13 places for the trim's 63 segments (shorter rppd of the same width
# on the same pitch), dummies all round; a pair's link is as short as L R's links.  L R runs from
# VBG up the segment rows and on through the unit rows to D: its first 7 unit places (the bottom
# unit row's left end, beside the dummy column) and the last segment row's last 2 are dummies
R_ROWS, R_COLS = 11, 13
R_PLACES = ({(row, col) for row in (1, 9) for col in (1, 2, 10, 11)}
            | {(row, col) for row in (3, 7) for col in (4, 5, 7, 8)})
R_SPARE = R_ROWS * R_COLS - 16 - LR_BASE
SEG_ROWS = -(-(TAPS - 1) // R_COLS)
# R's B end in its top row, near the pair, and its C end in its bottom row, near Q2's bus below
# the npn13G2 array
R_STRINGS = {"R": ("C", "B"), "LR": ("VBG", "D")}
R_UNIT = {"w": "2u", "l": "8.5u", "b": "0"}
R_SEGMENT = dict(word.split("=") for word in SEGMENT.split())
R_PITCH = 3.0
# every link: 1 um Metal2 (0.09 Ohm a um at the kit's 88 mOhm/sq), 0.8 um Metal1 stubs and 2 x 2 cut vias
R_LINK = 1.0
R_STUB = 0.8
R_TRACK = 1.5
R_VIA = 0.8
# a string's end: 2 x 3 cuts a via, on a pad as wide as the heads' stubs
R_END = (0.8, 1.3)
R_END_CUTS = 6
R_HEAD_CUTS = int((1.86 - 0.16) / 0.34 + 1e-6) + 1

TRACK = 0.8
WIRE = 0.3
RING = 0.6
GAP = 3.0
TRUNK_SPACE = 0.8
# the loop's feeds: 4 um metal and via arrays from the pair and the strings to the trunks and the
# npn13G2 array's buses; the npn13G2 array's column tracks 0.5 um
FEEDS = {"A", "B", "C", "D", "VBG"}
FEED_W = 4.0
# A's route copies the resistance of B's and C's (below); its Metal4 also makes up what B and C hold
# more than the rest of A (the rppd heads' contacts, Metal1 and Metal2, and C's longer trunk since the
# trim's segment rows lifted R's units): 7.9 Ohm in scripts/pex_feeds.py with the copy's Metal4 at
# B's and C's squares alone, at Metal4's 88 mOhm a square (typical, magic/ihp-sg13g2-extract.tech);
# with it make pex reads A 28.51 Ohm against B's and C's 14.59 + 13.87 = 28.46 (7.5 Ohm gave 27.40
# against 27.43 before the segment rows)
COPY, COPIED = "A", ("B", "C")
COPY_EXTRA_OHM = 7.9
M4_SHEET_OHM = 0.088
Q_COLUMN = 0.5


def wire_width(net):
    return FEED_W if net in FEEDS else WIRE


def trunk_width(net):
    return FEED_W if net in FEEDS else 1.0 if net in ("VDDA", "VSSA") else 0.4


class LayoutError(Exception):
    pass


# Routes of the nets that Magic's rc extraction leaves without resistance (A, C, D and E5 touch
# npn13G2 units) and of B and VBG, to compare with Magic's: each wire piece, via and device
# terminal as drawn, in the frame of the block that draws it (scripts/pex_feeds.py reads them)
ROUTED = {"A", "B", "C", "D", "VBG", "E5"}
ROUTES = []


def route_wire(frame, net, layer, width, p1, p2):
    if net in ROUTED and (abs(p1[0] - p2[0]) > 1e-6 or abs(p1[1] - p2[1]) > 1e-6):
        ROUTES.append((frame, net, "wire", layer, width, (layer, p1), (layer, p2)))


def route_line(frame, net, layer, width, fixed, along, horizontal=True):
    """A straight wire through the points along it, split at each."""
    points = sorted({round(a, 4) for a in along})
    for a, b in zip(points, points[1:]):
        route_wire(frame, net, layer, width, (a, fixed) if horizontal else (fixed, a),
                   (b, fixed) if horizontal else (fixed, b))


def route_via(frame, net, lower, upper, cuts, point):
    if net in ROUTED:
        for index in range(METALS.index(lower), METALS.index(upper)):
            ROUTES.append((frame, net, "via", f"v{index + 1}", cuts, (METALS[index], point),
                           (METALS[index + 1], point)))


def route_end(frame, net, layer, point, kind, weight):
    """A device terminal: kind npn, mos or rppd, weight its share of the net's current."""
    if net in ROUTED:
        ROUTES.append((frame, net, kind, layer, weight, (layer, point), None))


def write_routes(path, offsets):
    def node(frame, end):
        layer, (x, y) = end
        dx, dy = offsets[frame]
        return f"{layer}:{x + dx:.3f}:{y + dy:.3f}"

    lines = ["# written by layout/nr_core.py: drawn routes of the nets A B C D VBG E5 of nr_core, in um",
             "# wire NET NODE NODE LAYER WIDTH LENGTH | via NET NODE NODE CUTLAYER CUTS | npn/mos/rppd NET NODE WEIGHT"]
    for frame, net, kind, layer, size, first, second in ROUTES:
        if kind == "wire":
            (_, (x1, y1)), (_, (x2, y2)) = first, second
            lines.append(f"wire {net} {node(frame, first)} {node(frame, second)} {layer} {size:g} "
                         f"{abs(x2 - x1) + abs(y2 - y1):.4f}")
        elif kind == "via":
            lines.append(f"via {net} {node(frame, first)} {node(frame, second)} {layer} {size}")
        else:
            lines.append(f"{kind} {net} {node(frame, first)} {size:g}")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


def local_nets():
    """Nets that stay inside one block, so that they need no trunk."""
    blocks = [{net for row in rows for unit in row["units"] for net in MOS[unit][1:4]} for rows in (PMOS_ROWS, NMOS_ROWS)]
    blocks.append(set("".join(Q_TILE)) | {"E5", "VSSA"})
    blocks.append({net for ends in R_STRINGS.values() for net in ends} | {"VSSA"})
    blocks.append({net for cap in CAPS.values() for net in cap[:2]})
    return {net for block in blocks for net in block if sum(net in other for other in blocks) == 1} - set(PORTS)


LOCAL = local_nets()

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("nr_core")


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(parent, child, x, y):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))


PCELLS = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = layout.create_cell(name, "SG13_dev", {word: str(value) for word, value in params.items()})
    return PCELLS[key]


def via(cell, x, y, lower, upper, pad=0.29):
    """Cuts from metal lower up to metal upper, with square pads."""
    for index in range(METALS.index(lower), METALS.index(upper)):
        box(cell, f"v{index + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in METALS[index:index + 2]:
            box(cell, metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    return 1


CUT, CUT_PITCH, CUT_ENCLOSURE = 0.19, 0.48, 0.05


def via_array(cell, x, y, lower, upper, width, height=None):
    """Cuts from metal lower up to metal upper over a width x height pad, 0.29 um apart, 0.05 um in."""
    height = width if height is None else height
    columns = int((width - 2 * CUT_ENCLOSURE - CUT) / CUT_PITCH + 1e-6) + 1
    rows = int((height - 2 * CUT_ENCLOSURE - CUT) / CUT_PITCH + 1e-6) + 1
    for index in range(METALS.index(lower), METALS.index(upper)):
        for column in range(columns):
            for row in range(rows):
                cx = x + (column - (columns - 1) / 2) * CUT_PITCH
                cy = y + (row - (rows - 1) / 2) * CUT_PITCH
                box(cell, f"v{index + 1}", cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
        for metal in METALS[index:index + 2]:
            box(cell, metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    return columns * rows


def hwire(cell, layer, y, x1, x2, width=WIRE):
    box(cell, layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width=WIRE):
    box(cell, layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def contacts(cell, x1, y1, x2, y2):
    """Cont on a 0.36 um pitch, centred in the box."""
    columns, rows = int((x2 - x1 - 0.16) / 0.36 + 1e-6) + 1, int((y2 - y1 - 0.16) / 0.36 + 1e-6) + 1
    left, bottom = (x1 + x2 - (columns - 1) * 0.36 - 0.16) / 2, (y1 + y2 - (rows - 1) * 0.36 - 0.16) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * 0.36, bottom + row * 0.36
            box(cell, "cont", x, y, x + 0.16, y + 0.16)
    return left, left + (columns - 1) * 0.36 + 0.16


def tap_ring(cell, x1, y1, x2, y2, kind):
    """Contacted ptap or ntap ring on Metal1, its outer edge on the box."""
    sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
             (x1, y1 + RING, x1 + RING, y2 - RING), (x2 - RING, y1 + RING, x2, y2 - RING)]
    for number, (a, b, c, d) in enumerate(sides):
        box(cell, "activ", a, b, c, d)
        box(cell, "m1", a, b, c, d)
        inset = (0.07, 0.07) if number < 2 else (0.07, 0.14)
        contacts(cell, a + inset[0], b + inset[1], c - inset[0], d - inset[1])
        if kind == "p":
            box(cell, "psd", a - 0.1, b - 0.1, c + 0.1, d + 0.1)


class Channel:
    """Horizontal Metal2 tracks between two rows, one a net, fed by Metal1 risers."""

    def __init__(self):
        self.nets, self.risers = [], []

    def need(self, net):
        if net not in self.nets:
            self.nets.append(net)

    def offsets(self):
        """Each track's centre above the lowest one's: 0.5 um between tracks of any width."""
        found, y = {}, 0.0
        for index, net in enumerate(self.nets):
            if index:
                y += (wire_width(self.nets[index - 1]) + wire_width(net)) / 2 + TRACK - WIRE
            found[net] = y
        return found

    def height(self):
        return max(self.offsets().values(), default=0.0)

    def y(self, net):
        return self.bottom + self.offsets()[net]


def check_risers(risers):
    for index, (x, y1, y2) in enumerate(risers):
        for u, v1, v2 in risers[index + 1:]:
            if abs(x - u) < 0.65 and min(y2, v2) > max(y1, v1) - 0.65:
                raise LayoutError(f"risers at x = {x:.2f} and {u:.2f} meet")


def mos_block(name, rows, kind):
    """Rows of one-finger MOS units with tracks between the rows, in a tap ring: (cell, {net: [bus y]}, bus end x)."""
    cell = layout.create_cell(name)
    counts = {}
    for row in rows:
        for unit in row["units"]:
            counts[unit] = counts.get(unit, 0) + 1
    for unit, count in counts.items():
        if unit not in DUMMIES and count != MOS[unit][6]:
            raise LayoutError(f"{unit} has {MOS[unit][6]} fingers but {count} units in the layout")

    channels = [Channel() for _ in range(len(rows) + 1)]
    placed = []
    for index, row in enumerate(rows):
        x, units = row.get("shift", 0.0), []
        for slot, unit in enumerate(row["units"]):
            model, drain, gate, source, width, length, fingers = MOS[unit]
            x += row.get("space", {}).get(slot, 0.0)
            finger = pcell(model, w=f"{width / fingers:g}u", l=f"{length:g}u", ng=1)
            if "align" in row:
                x = placed[row["align"][0]][1][slot][1] + row["align"][1]
            roles = [("source", source), ("drain", drain)]
            if row["mirror"] / 2 <= slot < row["mirror"]:
                roles.reverse()
            units.append((finger, x, width / fingers, length, gate, roles, unit))
            for role, net in [("gate", gate), *roles]:
                channels[index + (row[role] == "up")].need(net)
            x += length + 0.68 + row.get("gap", 1.0)
        placed.append((row, units))

    # rows and channels, bottom up; a gate head takes 0.9 um beside its row
    y, bases = 0.0, []
    for index, (row, units) in enumerate(placed):
        tall = max(unit[2] for unit in units)
        below_head = index > 0 and placed[index - 1][0]["gate"] == "up"
        channels[index].bottom = y + (1.6 if below_head else 0.7)
        y = channels[index].bottom + channels[index].height() + (1.6 if row["gate"] == "down" else 0.7)
        bases.append((y, tall))
        y += tall
    channels[-1].bottom = y + (1.6 if placed[-1][0]["gate"] == "up" else 0.7)
    top_y = channels[-1].bottom + channels[-1].height() + 0.7

    spans = {}
    for index, (row, units) in enumerate(placed):
        base, _ = bases[index]
        for finger, x, width, length, gate, roles, unit in units:
            place(cell, finger, x, base)
            gate_x = x + 0.34 + length / 2
            if row["gate"] == "down":
                cont_y = base - 0.83
                box(cell, "poly", x + 0.34, base - 0.9, x + 0.34 + length, base - 0.18)
            else:
                cont_y = base + width + 0.67
                box(cell, "poly", x + 0.34, base + width + 0.18, x + 0.34 + length, base + width + 0.9)
            first, last = contacts(cell, x + 0.46, cont_y, x + 0.22 + length, cont_y + 0.16)
            box(cell, "m1", first, cont_y - 0.05, last, cont_y + 0.21)
            terminals = [(gate_x, gate, row["gate"], cont_y + 0.08, WIRE, 0.0)]
            for column_x, (role, net) in zip((x + 0.15, x + length + 0.53), roles):
                terminals.append((column_x, net, row[role], base + (width if row[role] == "up" else 0), 0.16, width))
            for tx, net, side, ty, wide, strip in terminals:
                channel = channels[index + (side == "up")]
                track = channel.y(net)
                box(cell, "m1", tx - wide / 2, min(ty, track), tx + wide / 2, max(ty, track))
                if net in FEEDS:
                    cuts = via_array(cell, tx, track, "m1", "m2", 0.29, 1.25)
                else:
                    cuts = via(cell, tx, track, "m1", "m2")
                # the power-down clamps carry no current while the core runs; a source or drain takes its
                # current evenly along its Metal1 strip, which a third of the strip's length stands for
                inner = (tx, ty - strip / 3 if side == "up" else ty + strip / 3)
                route_end(name, net, "m1", inner, "mos", 0 if unit.startswith("xmd") else 1)
                route_wire(name, net, "m1", wide, inner, (tx, ty))
                route_wire(name, net, "m1", wide, (tx, ty), (tx, track))
                route_via(name, net, "m1", "m2", cuts, (tx, track))
                channel.risers.append((tx, min(ty, track), max(ty, track)))
                spans.setdefault((index + (side == "up"), net), []).append(tx)
    for channel in channels:
        check_risers(channel.risers)

    right = max(x + length + 0.68 for _, units in placed for _, x, _, length, _, _, _ in units) + 1.5
    ring = (-2.5, -1.9, right + 1.0, top_y + 1.3)
    edge = ring[2] + 1.0
    supply = "VDDA" if kind == "p" else "VSSA"
    exposed = {}
    for index, channel in enumerate(channels):
        for net in channel.nets:
            xs, y = spans[index, net], channel.y(net)
            start = ring[0] + RING / 2 if net == supply else min(xs)
            hwire(cell, "m2", y, start, max(xs) if net in LOCAL else edge, wire_width(net))
            route_line(name, net, "m2", wire_width(net), y, xs + ([] if net in LOCAL else [edge]))
            if net == supply:
                via(cell, ring[0] + RING / 2, y, "m1", "m2")
                via(cell, ring[2] - RING / 2, y, "m1", "m2")
            if net not in LOCAL:
                exposed.setdefault(net, []).append(y)
    tap_ring(cell, *ring, "n" if kind == "p" else "p")
    box(cell, "tgo", ring[0] + RING + 0.5, ring[1] + RING + 0.5, ring[2] - RING - 0.5, ring[3] - RING - 0.5)
    if kind == "p":
        box(cell, "nwell", ring[0] - 0.4, ring[1] - 0.4, ring[2] + 0.4, ring[3] + 0.4)
    low, high = ring[1] + RING, ring[3] - RING
    for base, tall in bases:
        worst = min(max((low + high) / 2, base), base + tall)
        print(f"{name}: active rows at y = {base:.2f} lie within {min(worst - low, high - worst):.2f} um of the tap ring")
    return cell, exposed, edge


def npn_plan():
    """{(row, column): net or None for a dummy} over the whole array, the ring included."""
    plan = {}
    rows, columns = Q_ROWS + 3, Q_COLS + 2
    for row in range(rows):
        for column in range(columns):
            plan[row, column] = None
    for row in range(Q_ROWS):
        for column in range(Q_COLS):
            plan[row + 2, column + 1] = {"A": "A", "C": "C", "D": "D"}[Q_TILE[row % 4][column % 5]]
    first = (Q_COLS - QCB_UNITS) // 2
    for column in range(first, first + QCB_UNITS):
        plan[1, column + 1] = "E5"
    counts = {net: list(plan.values()).count(net) for net in ("A", "C", "D", "E5")}
    if counts != {"A": 32, "C": 256, "D": 32, "E5": QCB_UNITS}:
        raise LayoutError(f"npn13G2 array holds {counts}")
    return plan, rows, columns


def npn_block():
    """The npn13G2 array: emitters on Metal2 row stripes to VSSA, base and collector up to Metal3 column tracks."""
    cell = layout.create_cell("qarray")
    kit = db.Layout()
    kit.read(KIT + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
    unit = layout.create_cell("npn13G2")
    unit.copy_tree(kit.cell("npn13G2"))
    plan, rows, columns = npn_plan()
    px, py = Q_PITCH
    ring = (-3.15 - 1.5 - RING, -3.13 - 1.5 - RING, (columns - 1) * px + 3.15 + 1.5 + RING,
            (rows - 1) * py + 3.58 + 1.5 + RING)
    tracks = {}
    for (row, column), net in plan.items():
        x, y = column * px, row * py
        place(cell, unit, x, y)
        # the cell's p+ ring carries no contact: one on its left side, tied to the row's VSSA
        # emitter stripe, puts a contacted substrate tie beside every unit (LU.b)
        box(cell, "cont", x - 2.98, y - 0.33, x - 2.82, y - 0.17)
        box(cell, "m1", x - 3.05, y - 0.4, x - 2.75, y + 0.4)
        box(cell, "v1", x - 2.995, y + 0.155, x - 2.805, y + 0.345)
        if net is None:
            box(cell, "m1", x - 0.35, y - 1.26, x + 0.35, y + 1.25)
            continue
        box(cell, "m1", x + 0.9, y - 1.26, x + 1.5, y - 1.02)
        box(cell, "m1", x + 0.9, y + 1.01, x + 1.5, y + 1.25)
        box(cell, "m1", x + 1.2, y - 1.26, x + 1.5, y + 2.2)
        via(cell, x + 1.35, y + 1.95, "m1", "m2")
        hwire(cell, "m2", y + 1.95, x + Q_TRACK[net], x + 1.35)
        via(cell, x + Q_TRACK[net], y + 1.95, "m2", "m3")
        tracks.setdefault((column, net), []).append(y + 1.95)
        # the unit's base and collector, taken at the middle of its Metal1 strap
        route_end("qarray", net, "m1", (x + 1.35, y), "npn", 1)
        route_wire("qarray", net, "m1", 0.3, (x + 1.35, y), (x + 1.35, y + 1.95))
        route_via("qarray", net, "m1", "m2", 1, (x + 1.35, y + 1.95))
        route_wire("qarray", net, "m2", WIRE, (x + 1.35, y + 1.95), (x + Q_TRACK[net], y + 1.95))
        route_via("qarray", net, "m2", "m3", 1, (x + Q_TRACK[net], y + 1.95))
    print(f"qarray: wide Metal2 emitter stripes keep {1.95 - WIRE / 2 - 0.77:.2f} um from the stubs above them")
    for row in range(rows):
        box(cell, "m2", ring[0], row * py - 0.785, ring[2], row * py + 0.77)
        for x in (ring[0] + RING / 2, ring[2] - RING / 2):
            via(cell, x, row * py, "m1", "m2")
    tap_ring(cell, *ring, "p")

    bus = FEED_W + TRACK - WIRE
    first = ring[3] + 1.0 + FEED_W / 2
    # A and D up to buses above the array, C and E5 down to buses below it
    above = {"A": first, "D": first + bus}
    below = {"C": ring[1] - 1.0 - FEED_W / 2, "E5": ring[1] - 1.0 - FEED_W - (TRACK - WIRE) - WIRE / 2}
    exposed = {}
    for (column, net), ys in tracks.items():
        x = column * px + Q_TRACK[net]
        end = above.get(net, below.get(net))
        vwire(cell, "m3", x, min(ys) if net in above else max(ys), end, Q_COLUMN if net in FEEDS else WIRE)
        if net in FEEDS:
            cuts = via_array(cell, x, end, "m2", "m3", Q_COLUMN, 0.77)
        else:
            cuts = via(cell, x, end, "m2", "m3")
        route_line("qarray", net, "m3", Q_COLUMN if net in FEEDS else WIRE, x, ys + [end], horizontal=False)
        route_via("qarray", net, "m2", "m3", cuts, (x, end))
    for column in range(columns):
        low_a = min(tracks.get((column, "A"), [1e9]))
        high_e5 = max(tracks.get((column, "E5"), [-1e9]))
        if high_e5 > low_a - 1.0:
            raise LayoutError(f"column {column}: the E5 and A tracks overlap")
    for net, y in {**above, **below}.items():
        xs = [column * px + Q_TRACK[net] for column, name in tracks if name == net]
        hwire(cell, "m2", y, min(xs), ring[2] + 1.0, wire_width(net))
        route_line("qarray", net, "m2", wire_width(net), y, xs + [ring[2] + 1.0])
        exposed[net] = [y]
    middle = (rows // 2) * py
    hwire(cell, "m2", middle, ring[2] - RING / 2, ring[2] + 1.0, 0.6)
    exposed["VSSA"] = [middle]
    return cell, exposed, ring[2] + 1.0


def resistor_plan():
    """Each string's places, (row, column) in the grid with its dummy ring, in series order (rows
    snake), and the spare places, dummies inside the grid.  Rows 1 to SEG_ROWS hold the segments,
    L R's string runs from VBG through them and on through the unit rows to D."""
    strings, segments, units, spare = {"R": [], "LR": []}, [], [], set()
    for row in range(SEG_ROWS):
        order = range(R_COLS) if row % 2 == 0 else reversed(range(R_COLS))
        for column in order:
            if len(segments) < TAPS - 1:
                segments.append((row + 1, column + 1))
            else:
                spare.add((row + 1, column + 1))
    spare_units = 0
    for row in range(R_ROWS):
        order = range(R_COLS) if row % 2 == 0 else reversed(range(R_COLS))
        for column in order:
            place = (row + 1 + SEG_ROWS, column + 1)
            if (row, column) in R_PLACES:
                strings["R"].append(place)
            elif spare_units < R_SPARE:
                spare.add(place)
                spare_units += 1
            else:
                units.append(place)
    strings["LR"] = segments + units
    if len(strings["R"]) != 16 or len(units) != LR_BASE or len(segments) != TAPS - 1:
        raise LayoutError(f"rppd array holds {len(strings['R'])} units of R, {len(units)} of L R "
                          f"and {len(segments)} segments")
    return strings, spare


def row_length(row):
    """Drawn length of the rppd bodies in a row of the grid: segments in the dummy row below them and
    in their own rows, units above."""
    return float(R_SEGMENT["l"].rstrip("u")) if row <= SEG_ROWS else float(R_UNIT["l"].rstrip("u"))


def link_net(name, index):
    """L R's links between two segments, and between the last segment and the first unit, are taps:
    the link after the string's element index (0 at VBG) is tap 62 - index."""
    return f"tap{TAPS - 2 - index}" if name == "LR" and index < TAPS - 1 else f"{name}{index}"


def pack(spans, gap):
    """Interval packing: the lane of each (low, high) span, in the order given, and the number of lanes."""
    ends, lanes = [], []
    for low, high in spans:
        lane = next((n for n, last in enumerate(ends) if last < low - gap), len(ends))
        ends[lane:lane + 1] = [high]
        lanes.append(lane)
    return lanes, len(ends)


# tap wires: Metal3 risers from the segments' links, Metal4 slots out to the tree's Metal3 spines;
# no dc current flows in them, so they are narrow
TAP_WIRE = 0.26
# as wide as the vias' pads, so that no notch opens between two vias close together; at least
# 0.5 um long, for the least area of Metal2 and Metal3 (M2.d, M3.d)
TAP_RISER = 0.29
RISER_MIN = 0.5
SLOT_PITCH = 0.6
SPINE_PITCH = 0.6
# tree: one-finger sg13_hv_nmos switches 1 um apart in rows, Metal2 lanes between the rows
SW_W, SW_L = (float(dict(word.split("=") for word in SWITCH.split())[key].rstrip("u")) for key in ("w", "l"))
SW_PITCH = SW_L + 0.68 + 1.0
LANE_PITCH = 0.6
LANE_WIRE = 0.26
SW_RISER = 0.16
# trim ports: Metal4 from the tree's spines across the array to its edge, between the feeds
PORT_PITCH = 1.0


def tree_rows():
    """Nine rows of 14 switches: row r < 8 takes taps 8r to 8r + 7 through levels 0 to 2 to t3_r,
    the ninth takes t3_0 to t3_7 through levels 3 to 5 to INP; each pair shares its drain."""
    if TRIM_BITS != 6:
        raise LayoutError(f"the tree's floorplan is drawn for 6 bits, not {TRIM_BITS}")
    switches = {name: (drain, gate, "VBG" if source == f"tap{TAPS - 1}" else source)
                for name, drain, gate, source in tap_tree()}
    rows = []
    for first in (0, 3):
        for group in range(8 if first == 0 else 1):
            rows.append([f"xms{level}_{index:02d}" for level in range(first, first + 3)
                         for index in range(group * (8 >> (level - first)), (group + 1) * (8 >> (level - first)))])
    placed = [name for row in rows for name in row]
    if sorted(placed) != sorted(switches) or len(placed) != len(switches):
        raise LayoutError(f"the tree's rows hold {len(placed)} switches, not its {len(switches)}")
    return rows, switches


def tree_block(cell, left, floor, taps, ports):
    """The tap tree beside the array, in its own ptap ring from left and floor on: taps {net: (slot y,
    riser x)} reach it on Metal4 slots and Metal3 spines over it, and its gates, the rows' outputs and
    its ports {net: y} leave on spines of their own, the ports on to Metal4 at y.  Returns its ring
    and the spines' x."""
    rows, switches = tree_rows()
    finger = pcell("nmosHV", w=f"{SW_W:g}u", l=f"{SW_L:g}u", ng=1)
    tap_nets = sorted(taps, key=lambda net: TAPS - 1 if net == "VBG" else int(net[3:]))
    ring_left = left
    x0 = ring_left + RING + 1.5
    width = max(len(row) for row in rows)

    # pins: (net, x, channel); channel n lies under row n
    pins = []
    for index, row in enumerate(rows):
        for slot, name in enumerate(row):
            drain, gate, source = switches[name]
            x = x0 + slot * SW_PITCH
            left_net, right_net = (source, drain) if slot % 2 == 0 else (drain, source)
            pins += [(left_net, x + 0.15, index + 1, "sd"), (right_net, x + SW_L + 0.53, index + 1, "sd"),
                     (gate, x + 0.34 + SW_L / 2, index, "gate")]
    channels_of = {}
    for net, _, channel, _ in pins:
        channels_of.setdefault(net, set()).add(channel)
    ring_right = x0 + (width - 1) * SW_PITCH + SW_L + 0.68 + 1.5 + RING
    right_nets = sorted(net for net, found in channels_of.items()
                        if net not in taps and (len(found) > 1 or net in ports))
    # Metal3 spines over the tree (its rows use Metal1 and Metal2 alone), the taps' first
    spine_x = {net: ring_left + 0.5 + index * SPINE_PITCH for index, net in enumerate(tap_nets + right_nets)}
    if missing := set(taps) - set(channels_of):
        raise LayoutError(f"taps {sorted(missing)} reach no switch")

    # lanes: each net's Metal2 in a channel spans its pins and its spine
    lanes, counts = {}, {}
    for channel in range(len(rows) + 1):
        spans = {}
        for net, x, found, _ in pins:
            if found == channel:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
        for net in spans:
            low, high = spans[net]
            if net in spine_x:
                low, high = min(low, spine_x[net]), max(high, spine_x[net])
            # at least 0.5 um long, for Metal2's least area (M2.d)
            stretch = max(0.0, RISER_MIN - (high - low)) / 2
            spans[net] = (low - stretch, high + stretch)
        order = sorted(spans, key=lambda net: spans[net])
        found, counts[channel] = pack([spans[net] for net in order], 0.8)
        lanes.update({(channel, net): (lane, spans[net]) for net, lane in zip(order, found)})

    # rows bottom up: a gate head takes 0.9 um below its row
    bottoms, bases = [], []
    y = floor + RING + 1.0
    for index in range(len(rows)):
        bottoms.append(y)
        bases.append(y + max(counts[index] - 1, 0) * LANE_PITCH + 1.6)
        y = bases[-1] + SW_W + 0.7
    bottoms.append(y)
    top = y + max(counts[len(rows)] - 1, 0) * LANE_PITCH + 1.0 + RING

    def lane_y(channel, net):
        return bottoms[channel] + lanes[channel, net][0] * LANE_PITCH

    for index, row in enumerate(rows):
        base = bases[index]
        for slot, name in enumerate(row):
            x = x0 + slot * SW_PITCH
            place(cell, finger, x, base)
            cont_y = base - 0.83
            box(cell, "poly", x + 0.34, base - 0.9, x + 0.34 + SW_L, base - 0.18)
            first, last = contacts(cell, x + 0.46, cont_y, x + 0.22 + SW_L, cont_y + 0.16)
            box(cell, "m1", first, cont_y - 0.05, last, cont_y + 0.21)
    risers = []
    for net, x, channel, kind in pins:
        y = lane_y(channel, net)
        start = bases[channel - 1] + SW_W if kind == "sd" else bases[channel] - 0.83 + 0.08
        box(cell, "m1", x - SW_RISER / 2, min(start, y), x + SW_RISER / 2, max(start, y))
        via(cell, x, y, "m1", "m2")
        risers.append((x, min(start, y), max(start, y)))
    for index, (x, y1, y2) in enumerate(risers):
        for u, v1, v2 in risers[index + 1:]:
            if abs(x - u) < 0.29 / 2 + SW_RISER / 2 + 0.18 and min(y2, v2) > max(y1, v1) - 0.35:
                raise LayoutError(f"tree risers at x = {x:.2f} and {u:.2f} meet")
    for (channel, net), (lane, (low, high)) in lanes.items():
        hwire(cell, "m2", lane_y(channel, net), low, high, LANE_WIRE)

    # spines: taps from their slots, the rest over their lanes and on to their ports
    for net, x in spine_x.items():
        ys = [lane_y(channel, net) for channel in sorted(channels_of[net])]
        for y in ys:
            via(cell, x, y, "m2", "m3")
        if net in taps:
            slot, riser = taps[net]
            ys.append(slot)
            via(cell, x, slot, "m3", "m4")
            hwire(cell, "m4", slot, riser, x, TAP_WIRE)
        if net in ports:
            ys.append(ports[net])
            via(cell, x, ports[net], "m3", "m4")
        stretch = max(0.0, RISER_MIN - (max(ys) - min(ys))) / 2
        vwire(cell, "m3", x, min(ys) - stretch, max(ys) + stretch, TAP_RISER)

    ring = (ring_left, floor, ring_right, top)
    tap_ring(cell, *ring, "p")
    box(cell, "tgo", ring[0] + RING + 0.5, ring[1] + RING + 0.5, ring[2] - RING - 0.5, ring[3] - RING - 0.5)
    low, high = ring[0] + RING, ring[2] - RING
    worst = max(min(x0 + slot * SW_PITCH - low, high - x0 - slot * SW_PITCH - SW_L - 0.68) for slot in range(width))
    print(f"tap tree: {sum(len(row) for row in rows)} switches in {len(rows)} rows, each within {worst:.2f} um "
          f"of its tap ring's sides; {len(tap_nets)} tap spines, {len(right_nets)} spines on the right")
    return ring, spine_x


def resistor_block():
    """The rppd array: Metal1 stubs from the heads to Metal2 tracks, Metal3 jumpers at the ends of the
    rows; the tap tree beside it, fed from the segments' links."""
    cell = layout.create_cell("rarray")
    kinds = {"unit": pcell("rppd", **R_UNIT), "segment": pcell("rppd", **R_SEGMENT)}
    rows, columns = R_ROWS + SEG_ROWS + 2, R_COLS + 2
    lengths = [row_length(row) for row in range(rows)]
    strings, spare = resistor_plan()
    width = (columns - 1) * R_PITCH + 2.0

    def end(place_of, side):
        """(channel, Metal1 stub x) of a unit's top or bottom head; channel n lies under row n."""
        row, column = place_of
        return row + (side == "top"), column * R_PITCH + (0.45 if side == "top" else 1.55)

    # links: (net, [(channel, stub x)]), the string's ends run out to the block's edge
    links = []
    for name, units in strings.items():
        first, last = R_STRINGS[name]
        links.append((first, [end(units[0], "bottom")]))
        links.append((last, [end(units[-1], "top" if (len(units) - 1) % 2 == 0 else "bottom")]))
        for index in range(len(units) - 1):
            side = "top" if index % 2 == 0 else "bottom"
            links.append((link_net(name, index), [end(units[index], side), end(units[index + 1], side)]))

    # jumpers join links whose ends lie in two channels: L R's in lanes beside the rows at its row
    # ends, R's straight up over the array at one end's stub, as short as L R's turns
    turns = {"left": [], "right": []}
    jumper_x, straight = {}, []
    for net, ends in links:
        if len(ends) == 2 and ends[0][0] != ends[1][0]:
            if net.startswith("R"):
                # at the first end's stub, or the second's where another of R's jumpers ends there
                low, high = sorted(channel for channel, _ in ends)
                free = [x for _, x in ends if not any(abs(x - u) < R_LINK + 0.5 and low <= h and l <= high
                                                        for u, l, h in straight)]
                if not free:
                    raise LayoutError(f"link {net}: both ends' columns hold another jumper")
                jumper_x[net] = free[0]
                straight.append((free[0], low, high))
                continue
            side = "right" if ends[0][1] + ends[1][1] > width else "left"
            turns[side].append(net)
    for side, nets in turns.items():
        spans = [sorted(channel for channel, _ in dict(links)[net]) for net in nets]
        order = sorted(range(len(nets)), key=lambda n: spans[n])
        lanes, count = pack([spans[n] for n in order], 0.5)
        for n, lane in zip(order, lanes):
            jumper_x[nets[n]] = -1.0 - lane * R_TRACK if side == "left" else width + 1.0 + lane * R_TRACK
        turns[side] = count
    inner = (-1.0 - turns["left"] * R_TRACK, width + 1.0 + turns["right"] * R_TRACK)
    ring = [inner[0] - 1.0 - RING, None, inner[1] + 1.0 + RING, None]
    edge = ring[0] - 1.0

    # segments: Metal2 pieces on the channels' tracks
    segments = {channel: [] for channel in range(rows + 1)}
    for net, ends in links:
        if len(ends) == 1:
            # a string's end: a via stack up to a Metal4 feed at its stub
            channel, x = ends[0]
            segments[channel].append((x - R_END[0] / 2, x + R_END[0] / 2, (x,), (), net))
        elif ends[0][0] == ends[1][0]:
            (channel, x1), (_, x2) = ends
            segments[channel].append((min(x1, x2), max(x1, x2), (x1, x2), (), net))
        else:
            for channel, x in ends:
                jx = jumper_x[net]
                segments[channel].append((min(x, jx), max(x, jx), (x,), (jx,), net))
    tracks, counts = {}, {}
    for channel, found in segments.items():
        found.sort()
        lanes, counts[channel] = pack([(low, high) for low, high, *_ in found], R_LINK + 0.5)
        tracks.update({(channel, segment[4]): lane for segment, lane in zip(found, lanes)})

    ys, y, bottoms = [], 0.0, {0: -0.43 - 0.8}
    for row in range(rows):
        ys.append(y)
        # 0.9 um from a head to the centre of the nearest track, for the strings' ends' 1.3 um pads
        bottoms[row + 1] = y + lengths[row] + 0.43 + 0.9
        y += lengths[row] + 0.43 + 0.43 + 1.8 + max(counts[row + 1] - 1, 0) * R_TRACK
    ring[1], ring[3] = -0.61 - 1.5 - RING, ys[-1] + lengths[-1] + 0.61 + 1.5 + RING

    def head(channel, x):
        """The y of the head that a stub at x in a channel starts from."""
        return ys[channel - 1] + lengths[channel - 1] + 0.28 if x % R_PITCH < 1.0 else ys[channel] - 0.28

    # units; dummies have their heads joined and tied to the ring, the spare places within the grid
    # by a Metal1 line along their top heads to the ring beside them
    for row in range(rows):
        unit = kinds["segment" if row <= SEG_ROWS else "unit"]
        for column in range(columns):
            x = column * R_PITCH
            place(cell, unit, x, ys[row])
            if row in (0, rows - 1) or column in (0, columns - 1) or (row, column) in spare:
                box(cell, "m1", x + 0.85, ys[row] - 0.43, x + 1.15, ys[row] + lengths[row] + 0.43)
        for y in (ys[row] - 0.28, ys[row] + lengths[row] + 0.28):
            if row == 0 and y < ys[row] or row == rows - 1 and y > ys[row]:
                hwire(cell, "m1", y, ring[0] + RING, ring[2] - RING)
            else:
                hwire(cell, "m1", y, ring[0] + RING, 0.17)
                hwire(cell, "m1", y, (columns - 1) * R_PITCH + 1.83, ring[2] - RING)
        found = sorted(column for place_row, column in spare if place_row == row)
        if found:
            y = ys[row] + lengths[row] + 0.28
            if found == list(range(1, len(found) + 1)):
                hwire(cell, "m1", y, ring[0] + RING, found[-1] * R_PITCH + 1.83)
            elif found == list(range(columns - 1 - len(found), columns - 1)):
                hwire(cell, "m1", y, found[0] * R_PITCH + 0.17, ring[2] - RING)
            else:
                raise LayoutError(f"spare places {found} of row {row} do not meet its dummy column")
    tap_ring(cell, *ring, "p")

    exposed, reach, pieces = {}, {}, {}
    for channel, found in segments.items():
        for x1, x2, stubs, jumps, net in found:
            y = bottoms[channel] + tracks[channel, net] * R_TRACK
            hwire(cell, "m2", y, x1, x2, R_LINK)
            pieces.setdefault(net, []).append((channel, x1, x2, y))
            string_end = net in R_STRINGS["R"] + R_STRINGS["LR"]
            for x in stubs:
                vwire(cell, "m1", x, head(channel, x), y, R_STUB)
                via_array(cell, x, y, "m1", "m2", *(R_END if string_end else (R_VIA,)))
            for x in jumps:
                via_array(cell, x, y, "m2", "m3", R_VIA)
                reach.setdefault(net, []).append(y)
            if string_end:
                x = stubs[0]
                cuts = via_array(cell, x, y, "m2", "m4", *R_END)
                if cuts != R_END_CUTS:
                    raise LayoutError(f"a string's end has {cuts} cuts a via, not {R_END_CUTS}")
                hwire(cell, "m4", y, x, edge, wire_width(net))
                exposed[net] = [y]
                # the head's contact bar, 1.86 um: six cuts of 0.16 um on the 0.34 um pitch
                route_end("rarray", net, "poly", (x, head(channel, x)), "rppd", 1)
                ROUTES.append(("rarray", net, "via", "pc", R_HEAD_CUTS, ("poly", (x, head(channel, x))),
                               ("m1", (x, head(channel, x)))))
                route_wire("rarray", net, "m1", R_STUB, (x, head(channel, x)), (x, y))
                route_via("rarray", net, "m1", "m2", cuts, (x, y))
                route_via("rarray", net, "m2", "m4", cuts, (x, y))
                route_line("rarray", net, "m4", wire_width(net), y, [x, edge])
    for net, (y1, y2) in reach.items():
        vwire(cell, "m3", jumper_x[net], y1, y2, R_LINK)
    y = ys[rows // 2] + 4.0
    via(cell, ring[0] + RING / 2, y, "m1", "m2")
    hwire(cell, "m2", y, ring[0] + RING / 2, edge)
    via(cell, edge, y, "m2", "m4", 0.4)
    exposed["VSSA"] = [y]

    # the taps: a Metal3 riser from each segment link's Metal2 (a turn's lower piece, inside the
    # columns) up or down to a Metal4 slot of its own, below the feeds of the unit rows; VBG's slot
    # leaves its string end's via stack at its own height
    feeds = sorted((exposed[net][0], net) for net in exposed if net in FEEDS)
    vbg_y = exposed["VBG"][0]
    vbg_x = pieces["VBG"][0][1] + R_END[0] / 2
    ceiling = min(y for y, net in feeds if y > vbg_y) - FEED_W / 2 - 0.6
    floor = ring[1]
    taps = []
    for net, found in pieces.items():
        if net.startswith("tap"):
            channel, x1, x2, y = min(found)
            low, high = max(x1, R_PITCH - 0.5), min(x2, (columns - 1) * R_PITCH - 0.5)
            if high - low < 0.6:
                raise LayoutError(f"{net}'s link leaves no room for its riser")
            taps.append((y, (low + high) / 2, net, low, high))
    # as many slots as fit SLOT_PITCH apart, none within SLOT_PITCH of VBG's
    count = int((ceiling - floor) / SLOT_PITCH) + 1
    pitch = (ceiling - floor) / (count - 1)
    free = [round((floor + n * pitch) * 100) / 100 for n in range(count)]
    free = [y for y in free if abs(y - vbg_y) > SLOT_PITCH]
    if len(free) < len(taps):
        raise LayoutError(f"{len(free)} tap slots between {floor:.2f} and {ceiling:.2f} um for {len(taps)} taps")
    # Metal3 already there: VBG's via stack; the links with least room for a riser go first, each to
    # the free slot nearest its track where its riser meets no other
    taken = [(vbg_x, vbg_y - R_END[1] / 2, vbg_y + R_END[1] / 2, R_END[0])]
    feed_end = vbg_x + FEED_W / 2
    placed = {"VBG": (vbg_y, vbg_x)}
    longest = 0.0
    for y, middle, net, low, high in sorted(taps, key=lambda tap: (tap[4] - tap[3], tap[0], tap[1])):
        candidates = sorted((round(low + n * 0.05, 2) for n in range(int((high - low) / 0.05) + 1)),
                            key=lambda x: abs(x - middle))
        found = None
        for slot in sorted(free, key=lambda slot: abs(slot - y)):
            stretch = max(0.0, RISER_MIN - abs(slot - y)) / 2
            for x in candidates:
                y1, y2 = min(y, slot) - 0.145 - stretch, max(y, slot) + 0.145 + stretch
                if abs(slot - vbg_y) < FEED_W / 2 + 0.6 and x - 0.145 < feed_end + 0.4:
                    continue
                if all(abs(x - u) >= (0.29 + w) / 2 + 0.25 or y2 + 0.25 <= v1 or v2 + 0.25 <= y1
                       for u, v1, v2, w in taken):
                    found = slot, x
                    break
            if found:
                break
        else:
            raise LayoutError(f"no room for {net}'s riser: link at {y:.2f} from {low:.2f} to {high:.2f}")
        slot, x = found
        free.remove(slot)
        taken.append((x, y1, y2, 0.29))
        via(cell, x, y, "m2", "m3")
        box(cell, "m3", x - TAP_RISER / 2, y1, x + TAP_RISER / 2, y2)
        via(cell, x, slot, "m3", "m4")
        placed[net] = (slot, x)
        longest = max(longest, abs(slot - y))
    print(f"rarray: {len(taps) + 1} tap slots {pitch:.2f} um apart, Metal3 risers up to {longest:.2f} um")

    # the ports: Metal4 over the unit rows, clear of the feeds and of VSSA's via at the edge
    ports, y = {}, ceiling + FEED_W + 0.6 + 1.0
    for net in ["INP"] + TRIM:
        while any(abs(y - fy) < FEED_W / 2 + 0.6 for fy, _ in feeds) or abs(y - exposed["VSSA"][0]) < 0.8:
            y += PORT_PITCH / 2
        ports[net] = round(y, 2)
        y += PORT_PITCH
    tree_ring, spine_x = tree_block(cell, ring[2] + 1.0, ring[1], placed, ports)
    # the tree's ring joins the array's along the bottom
    box(cell, "m1", ring[2] - RING, ring[1], tree_ring[0] + RING, ring[1] + RING)
    for net, y in ports.items():
        hwire(cell, "m4", y, edge, spine_x[net], WIRE)
        exposed[net] = [y]
    return cell, exposed, edge


def cap_block():
    """cap_cmim stack: top plates out on TopMetal1, bottom plates on Metal5 tabs, both down to Metal4."""
    cell = layout.create_cell("caps")
    exposed, y = {}, 0.0
    edge = -6.0
    for name, (top_net, bottom_net, width, length) in CAPS.items():
        place(cell, pcell("cmim", w=f"{width:g}u", l=f"{length:g}u"), 0, y)
        middle = y + length / 2
        box(cell, "tm1", -4.5, middle - 1.0, 0.55 + 1.0, middle + 1.0)
        box(cell, "tv1", -3.71, middle - 0.21, -3.29, middle + 0.21)
        box(cell, "m5", -4.3, middle - 0.6, -2.7, middle + 0.6)
        via(cell, -3.5, middle, "m4", "m5", 0.4)
        hwire(cell, "m4", middle, -3.5, edge)
        tab = y + 1.0
        box(cell, "m5", -2.0, tab - 0.5, 0.0, tab + 0.5)
        via(cell, -1.5, tab, "m4", "m5", 0.4)
        hwire(cell, "m4", tab, -1.5, edge)
        exposed.setdefault(top_net, []).append(middle)
        exposed.setdefault(bottom_net, []).append(tab)
        y += length + GAP
    return cell, exposed, edge


# left column: the bipolar array, the nMOS block, the pMOS block, bottom up; right column: the
# resistor array and the capacitors above it
left, right, column_width, y = [], [], 0.0, 0.0
frames = {"top": (0.0, 0.0)}
for cell, exposed, edge in (npn_block(), mos_block("nmos", NMOS_ROWS, "n"), mos_block("pmos", PMOS_ROWS, "p")):
    bounds = cell.dbbox()
    place(top, cell, -bounds.left, y - bounds.bottom)
    frames[cell.name] = (-bounds.left, y - bounds.bottom)
    left.append((exposed, edge - bounds.left, y - bounds.bottom))
    column_width = max(column_width, bounds.width())
    y += bounds.height() + GAP
y = 0.0
for cell, exposed, edge in (resistor_block(), cap_block()):
    bounds = cell.dbbox()
    right.append((cell, exposed, edge, y - bounds.bottom))
    y += bounds.height() + GAP

# trunks between the columns: Metal3, one a net, the ports first
nets = {net for exposed, *_ in left for net in exposed} | {net for _, exposed, *_ in right for net in exposed}
trunk_x, x = {}, column_width + 2.0
# the trim's ports last, beside the right column, so that the loop's trunks keep their places and
# A's copy of the B and C routes holds
TRIM_PORTS = ["INP"] + TRIM
for net in ([net for net in PORTS if net in nets and net not in TRIM_PORTS] + sorted(nets - set(PORTS))
            + [net for net in TRIM_PORTS if net in nets]):
    wide = trunk_width(net)
    trunk_x[net] = x + wide / 2
    x += wide + TRUNK_SPACE
print(f"trunks: the 1 um supply trunks keep {TRUNK_SPACE:.2f} um from their neighbours")
reach = {net: [] for net in trunk_x}
copies = []
for exposed, end, dy in left:
    for net, ys in exposed.items():
        for y in ys:
            if net == COPY:
                copies.append((end, y + dy))
                continue
            hwire(top, "m2", y + dy, end, trunk_x[net], wire_width(net))
            if net in FEEDS:
                cuts = via_array(top, trunk_x[net], y + dy, "m2", "m3", FEED_W)
            else:
                cuts = via(top, trunk_x[net], y + dy, "m2", "m3")
            route_line("top", net, "m2", wire_width(net), y + dy, [end, trunk_x[net]])
            route_via("top", net, "m2", "m3", cuts, (trunk_x[net], y + dy))
            reach[net].append(y + dy)
for cell, exposed, edge, dy in right:
    dx = x + 2.0 - edge
    place(top, cell, dx, dy)
    frames[cell.name] = (dx, dy)
    for net, ys in exposed.items():
        for y in ys:
            hwire(top, "m4", y + dy, trunk_x[net], edge + dx, wire_width(net))
            if net in FEEDS:
                cuts = via_array(top, trunk_x[net], y + dy, "m3", "m4", FEED_W)
            else:
                cuts = via(top, trunk_x[net], y + dy, "m3", "m4")
            route_line("top", net, "m4", wire_width(net), y + dy, [trunk_x[net], edge + dx])
            route_via("top", net, "m3", "m4", cuts, (trunk_x[net], y + dy))
            reach[net].append(y + dy)

# A, a matched copy of the B and C route: the strings' two ends hold six via levels of R_END
# cuts, A's two joins to its trunk four of 2 x 2 cuts on stacks from Metal2 to Metal4 (every via
# level has the kit's same resistance a cut), and A's Metal4 to the trunk is as many squares as
# B's and C's Metal4 together
squares = sum(length / width for frame, net, kind, layer, width, first, second in ROUTES
              if kind == "wire" and layer == "m4" and net in COPIED
              for length in [abs(first[1][0] - second[1][0]) + abs(first[1][1] - second[1][1])])
if len(copies) != 2:
    raise LayoutError(f"net {COPY} leaves {len(copies)} blocks; two expected")
runs = [trunk_x[COPY] - (end + 1.0) for end, _ in copies]
# on the 10 nm grid, so that both edges lie on the 5 nm one
copy_width = round(sum(runs) / (squares + COPY_EXTRA_OHM / M4_SHEET_OHM), 2)
if not WIRE <= copy_width <= FEED_W:
    raise LayoutError(f"{COPY}'s Metal4 would be {copy_width:.2f} um wide")
for end, y in copies:
    stack = end + 1.0
    hwire(top, "m2", y, end, stack, wire_width(COPY))
    cuts = via_array(top, stack, y, "m2", "m4", R_VIA)
    if 4 * R_END_CUTS != 6 * cuts:
        raise LayoutError(f"{COPY}'s four vias of {cuts} cuts do not match six of {R_END_CUTS}")
    hwire(top, "m4", y, stack, trunk_x[COPY], copy_width)
    trunk_cuts = via_array(top, trunk_x[COPY], y, "m3", "m4", FEED_W)
    route_line("top", COPY, "m2", wire_width(COPY), y, [end, stack])
    route_via("top", COPY, "m2", "m4", cuts, (stack, y))
    route_line("top", COPY, "m4", copy_width, y, [stack, trunk_x[COPY]])
    route_via("top", COPY, "m3", "m4", trunk_cuts, (trunk_x[COPY], y))
    reach[COPY].append(y)
print(f"{COPY}: 4 vias of {cuts} cuts for the strings' ends' 6 of {R_END_CUTS}, "
      f"{copy_width:.2f} um Metal4 for {squares:.1f} squares of B and C and {COPY_EXTRA_OHM} Ohm")
for net, ys in reach.items():
    if len(ys) < 2 and net not in PORTS:
        raise LayoutError(f"net {net} reaches one block only")
    wide = trunk_width(net)
    route_line("top", net, "m3", wide, trunk_x[net], ys, horizontal=False)
    ys = ys + [max(ys) + 2.0] if net in PORTS else ys
    vwire(top, "m3", trunk_x[net], min(ys), max(ys), wide)
    if net in PORTS:
        top.shapes(layout.layer(30, 25)).insert(db.DText(net, trunk_x[net], max(ys)))
if missing := set(PORTS) - set(trunk_x):
    raise LayoutError(f"ports {sorted(missing)} reach no block")

bounds = top.dbbox()
print(f"nr_core: {bounds.width():.1f} x {bounds.height():.1f} um")
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
write_routes(ROUTES_OUT, frames)
