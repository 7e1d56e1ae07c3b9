"""Draw the mixer core with the kit's PCells; run with $PYTHON_EXE."""

import argparse
import os
import re
import struct
import sys
import zlib
from pathlib import Path

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [f"{kit}/python", f"{kit}/python/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005

ACTIV, GATPOLY, CONT, NWELL, PSD, EXTBLOCK = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (111, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
PIN = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

BUS = 0.34          # M2 bus width, under the 0.39 um wide-line rule
BUS_PITCH = 0.64
RFD_SPACE = 0.80    # wider than the bus rule, to keep the two RF drains apart
RFG_GAP = 1.20      # extra space between the RF gate tracks, since their Metal3 straps face each other
LO_SPACE = 1.50     # between the LO and IF buses, so that neither IF side picks up one LO phase
CUT = 0.19          # via cut
PAD = 0.29          # via landing, 0.05 um round the cut
LONE_PAD = 0.40     # a landing with no wire on it still meets the M2 and M3 area rule
STUB = 0.26         # gate contact metal
CONT_PITCH = 0.34
VIA_PITCH = 0.41    # via cut and its space
HOP = 0.60          # half the length of a bus crossover, for 0.285 um of Metal2 space round the jog
RES_GAP = 0.30      # between rppd bodies, so that their salicide blocks merge
MOS_GAP = 0.60
HEAD_GROWTH = 0.11  # degeneration head metal grows outwards, leaving 0.24 um between neighbouring heads
TIE = 0.80
WELL_GAP = 1.80     # the NWell space for different nets, so the bleed wells pass DRC whether or not metal joins them
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def fail(message):
    sys.exit(f"core.py: {message}")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def even(value):
    """Round up to twice the grid, so that half of it is still on the grid."""
    steps = -(-round(value / GRID, 6) // 1)
    return round((steps + steps % 2) * GRID, 3)


def micron(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        fail(f"{where}: cannot read the value {text!r}")
    return round(float(match[1]) * SUFFIX.get(match[2], 1.0) * 1e6, 6)


# schematic sizes

def devices(block):
    path = ROOT / "spice" / f"{block}.spice"
    found, lines = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = re.split(r"[;$]", line, maxsplit=1)[0]
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    for number, line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        where = f"{path.name}:{number}"
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes:
            fail(f"{where}: device line without a model")
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        found[words[0].lower()] = (where, nodes[-1].lower(), params)
    return found


def mos_size(block, name, model):
    table = devices(block)
    if name not in table:
        fail(f"spice/{block}.spice has no device {name}")
    where, found, params = table[name]
    if found != model or not {"w", "l", "ng"} <= params.keys():
        fail(f"{where}: expected {model} with w, l and ng")
    if not params["ng"].isdigit() or int(params["ng"]) < 1:
        fail(f"{where}: ng must be a whole number")
    return micron(params["w"], where), micron(params["l"], where), int(params["ng"])


def rppd_size(block, name):
    table = devices(block)
    if name not in table:
        fail(f"spice/{block}.spice has no device {name}")
    where, found, params = table[name]
    if found != "rppd" or not {"w", "l"} <= params.keys():
        fail(f"{where}: expected rppd with w and l")
    return micron(params["w"], where), micron(params["l"], where)


def matched(first, second, what):
    if first != second:
        fail(f"the {what} halves differ ({first} and {second}), and the layout draws them as a matched pair")
    return first


def crossed(tracks, net, x):
    """The track of a net at x on a bus pair whose two tracks swap over at x = 0."""
    if x < 0:
        return tracks[net]
    other, = set(tracks) - {net}
    return tracks[other]


def via_row(x0, x1):
    """Via centres spread evenly along a strap from x0 to x1, at least a via pitch apart."""
    count = int((x1 - x0 - PAD) // VIA_PITCH)
    return [snap(x0 + PAD / 2 + step * (x1 - x0 - PAD) / count) for step in range(count + 1)]


def two_finger_units(ng, multiple, what):
    if ng % (2 * multiple):
        fail(f"{what}: ng={ng} must be a multiple of {2 * multiple} to split into two-finger units")
    return ng // 2


# drawing

class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("core")
        self.cells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y, pad=PAD):
        self.square(METAL1, x, y, pad)
        self.square(VIA1, x, y, CUT)
        self.square(METAL2, x, y, pad)

    def via2(self, x, y, pad=PAD):
        self.square(METAL2, x, y, pad)
        self.square(VIA2, x, y, CUT)
        self.square(METAL3, x, y, pad)

    def stack(self, x, y):
        self.via1(x, y, LONE_PAD)
        self.via2(x, y, LONE_PAD)

    def crossover(self, x0, x1, jog_y, hop_y, hop, cuts=1):
        """Draw two Metal2 tracks from x0 to x1 that swap over at x = 0.

        The net on jog_y on the left jogs across in Metal2, and the net on hop_y passes
        over or under the jog on the hop layer (Metal1 or Metal3)."""
        via = self.via1 if hop == METAL1 else self.via2
        self.box(METAL2, x0, jog_y - BUS / 2, BUS / 2, jog_y + BUS / 2)
        self.box(METAL2, -BUS / 2, jog_y - BUS / 2, BUS / 2, hop_y + BUS / 2)
        self.box(METAL2, -BUS / 2, hop_y - BUS / 2, x1, hop_y + BUS / 2)
        self.box(METAL2, x0, hop_y - BUS / 2, -HOP + PAD / 2, hop_y + BUS / 2)
        self.box(METAL2, HOP - PAD / 2, jog_y - BUS / 2, x1, jog_y + BUS / 2)
        via(-HOP, hop_y)
        via(HOP, jog_y)
        if cuts == 2:
            # a second cut at each end, as far as the bleed sources beside a Metal1 hop allow
            via(-HOP - VIA_PITCH, hop_y)
            via(HOP + VIA_PITCH, jog_y)
            self.box(hop, -HOP - VIA_PITCH, hop_y - PAD / 2, -HOP, hop_y + PAD / 2)
            self.box(hop, HOP, jog_y - PAD / 2, HOP + VIA_PITCH, jog_y + PAD / 2)
        self.box(hop, -HOP - PAD / 2, jog_y - PAD / 2, -HOP + PAD / 2, hop_y + PAD / 2)
        self.box(hop, -HOP - PAD / 2, jog_y - PAD / 2, HOP + PAD / 2, jog_y + PAD / 2)

    def pin(self, layer, name, x, y):
        text = db.DText(name, db.DTrans(db.DVector(snap(x), snap(y))))
        self.top.shapes(self.layout.layer(*PIN[layer])).insert(text)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            text = {k: str(v) if k in ("ng", "b") else f"{round(v, 4)}u" for k, v in params.items()}
            cell = self.layout.create_cell(name, "SG13_dev", text)
            if cell is None or cell.bbox().empty():
                fail(f"the {name} PCell with {params} came back empty")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))

    def shapes_of(self, cell, layer):
        index = self.layout.find_layer(*layer)
        return [] if index is None else [shape.dbbox() for shape in cell.shapes(index).each() if shape.is_box()]

    def active(self, kind, w, l, ng):
        return max(self.shapes_of(self.pcell(kind, w=w, l=l, ng=ng), ACTIV), key=lambda b: b.area())

    def mos(self, kind, w, l, ng, center, y0):
        """Place a MOS unit centred at x = center with its active from y0; return its geometry."""
        cell = self.pcell(kind, w=w, l=l, ng=ng)
        active = self.active(kind, w, l, ng)
        x = snap(center - active.width() / 2) - active.left
        y = y0 - active.bottom
        self.place(cell, x, y)
        stripes = sorted({round(b.center().x + x, 3) for b in self.shapes_of(cell, METAL1)
                          if abs(b.height() - active.height()) < 1e-6})
        fingers = sorted({(round(b.left + x, 3), round(b.right + x, 3)) for b in self.shapes_of(cell, GATPOLY)})
        if len(stripes) != ng + 1 or len(fingers) != ng:
            fail(f"the {kind} PCell with w={w}u l={l}u ng={ng} has {len(stripes)} stripes and {len(fingers)} gates")
        return {"stripes": stripes, "fingers": fingers, "y0": y0, "y1": y0 + active.height(),
                "x0": active.left + x, "x1": active.right + x}

    def gate_bar(self, unit, top, contacts, rows=1):
        """Join the gate fingers with a poly bar beyond one end of the active; return the first contact y."""
        end = unit["y1"] + 0.18 if top else unit["y0"] - 0.18
        sign = 1 if top else -1
        left = min(unit["fingers"][0][0], min(contacts) - 0.15)
        right = max(unit["fingers"][-1][1], max(contacts) + 0.15)
        reach = (rows - 1) * CONT_PITCH
        self.box(GATPOLY, left, end, right, end + sign * (0.44 + reach))
        for x in contacts:
            for row in range(rows):
                y = end + sign * (0.14 + row * CONT_PITCH)
                self.box(CONT, x - 0.08, y, x + 0.08, y + sign * 0.16)
            self.box(METAL1, x - STUB / 2, end + sign * 0.09, x + STUB / 2, end + sign * (0.35 + reach))
        return end + sign * 0.22

    def stripe(self, x, y0, y1, width=0.16):
        self.box(METAL1, x - width / 2, y0, x + width / 2, y1)

    def rppd(self, w, l, center, y0):
        """Place an rppd body centred at x = center from y0; return the y centres of its two heads."""
        self.place(self.pcell("rppd", w=w, l=l, b=0), snap(center - w / 2), y0)
        return y0 - 0.28, y0 + l + 0.28

    def rppd_across(self, w, l, center, y0, mirror):
        """Place an rppd with its current along x, body centred at x = center from y0.

        Return the x centres of the two heads, the PCell's top head first."""
        cell = self.pcell("rppd", w=w, l=l, b=0)
        if mirror:
            turn, x, heads = db.DTrans.M45, center - l / 2, (center + l / 2 + 0.28, center - l / 2 - 0.28)
        else:
            turn, x, heads = db.DTrans.R90, center + l / 2, (center - l / 2 - 0.28, center + l / 2 + 0.28)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(turn, db.DVector(snap(x), y0))))
        return heads


def draw():
    core = Core()

    # sizes from the schematic
    pair_w, pair_l, pair_ng = matched(mos_size("gm_pair", "xm1", "sg13_lv_nmos"),
                                      mos_size("gm_pair", "xm2", "sg13_lv_nmos"), "RF pair")
    degen_w, degen_l = matched(rppd_size("gm_pair", "xrs1"), rppd_size("gm_pair", "xrs2"), "degeneration")
    tail_w, tail_l, tail_ng = mos_size("gm_pair", "xmt", "sg13_lv_nmos")
    bleed_w, bleed_l, bleed_ng = matched(mos_size("bleed", "xm1", "sg13_lv_pmos"),
                                         mos_size("bleed", "xm2", "sg13_lv_pmos"), "bleed")
    bleed_rw, bleed_rl = matched(rppd_size("bleed", "xr1"), rppd_size("bleed", "xr2"), "bleed resistor")
    quad = [mos_size("quad", f"xm{n}", "sg13_lv_nmos") for n in (1, 2, 3, 4)]
    for other in quad[1:]:
        matched(quad[0], other, "quad")
    quad_w, quad_l, quad_ng = quad[0]
    load_w, load_l = matched(rppd_size("load", "xr1"), rppd_size("load", "xr2"), "load")

    # unit counts
    pair_units = two_finger_units(pair_ng, 2, "RF pair")
    quad_units = two_finger_units(quad_ng, 1, "quad")
    bleed_units = two_finger_units(bleed_ng, 2, "bleed")
    if 2 * quad_units != pair_units:
        fail(f"quad ng={quad_ng} against pair ng={pair_ng}: each pair unit needs one quad unit above it")
    if tail_ng % 2:
        fail(f"tail ng={tail_ng}: an even finger count puts vss on both outer stripes")
    pair_uw, quad_uw, bleed_uw = pair_w / pair_units, quad_w / quad_units, bleed_w / bleed_units
    degen_uw, bleed_ruw, load_uw = snap(degen_w / pair_units), snap(bleed_rw / bleed_units), snap(load_w / 2)
    for width, what in ((degen_uw, "degeneration"), (bleed_ruw, "bleed resistor"), (load_uw, "load")):
        if width < 0.5:
            fail(f"{what} pieces of {width} um are below the rppd minimum width")

    # ABBA along the pair row, each half the mirror of the other
    half = pair_units
    pair_sides = ["p" if i % 4 in (0, 3) else "n" for i in range(half)]
    pair_sides += pair_sides[::-1]
    # the quad's right half takes the partner device of the left half's mirror place, so
    # that its LO and IF nets are swapped mirror images and match the swapped bus tracks
    quad_of = {}
    for side, devices_of_side in (("p", ("xm1", "xm2")), ("n", ("xm3", "xm4"))):
        slots = [i for i in range(half) if pair_sides[i] == side]
        for k, i in enumerate(slots):
            left, right = devices_of_side if k % 4 in (0, 3) else devices_of_side[::-1]
            quad_of[i], quad_of[2 * half - 1 - i] = left, right
    for name in ("xm1", "xm2", "xm3", "xm4"):
        if list(quad_of.values()).count(name) != quad_units:
            fail(f"pair ng={pair_ng}: the quad's {quad_units} units per device do not form a common centroid")
    quad_nets = {"xm1": ("lo_p", "out_p"), "xm2": ("lo_n", "out_n"), "xm3": ("lo_p", "out_n"), "xm4": ("lo_n", "out_p")}
    bleed_sides = ["p" if i % 4 in (0, 3) else "n" for i in range(2 * bleed_units)]

    # pitches and the bleed column
    pair_span = core.active("nmos", pair_uw, pair_l, 2).width()
    quad_span = core.active("nmos", quad_uw, quad_l, 2).width()
    pitch = even(max(pair_span + MOS_GAP, quad_span + MOS_GAP, degen_l + 0.86 + 0.4))
    bleed_span = core.active("pmos", bleed_uw, bleed_l, 2).width()
    if 2 * bleed_units != 4:
        fail(f"bleed ng={bleed_ng}: the bleed is drawn as two wells of two two-finger units each, so ng must be 4")
    # each well holds one p and one n unit as mirror images about its own tie, so both see the
    # same well edges. The two wells mirror each other too, which keeps the ABBA order.
    tie_offset = snap(0.5 + 0.6 + bleed_span / 2)
    well_half = snap(tie_offset + bleed_span / 2 + 0.5)
    well_x = snap(WELL_GAP / 2 + well_half)
    bleed_x = [-well_x - tie_offset, -well_x + tie_offset, well_x - tie_offset, well_x + tie_offset]
    well_edge = snap(well_x + well_half)
    column = snap(well_edge + 1.0)
    pair_x = [snap(-column - pitch / 2 - (half - 1 - i) * pitch) for i in range(half)]
    pair_x += [-x for x in pair_x[::-1]]
    dummy_x = [pair_x[0] - pitch, pair_x[-1] + pitch]

    # heights, from the tail up
    unit_height = {"pair": pair_uw / 2, "quad": quad_uw / 2, "bleed": bleed_uw / 2, "tail": tail_w / tail_ng}
    tail_y0 = 0.0
    tail_y1 = unit_height["tail"]
    tie_y0 = snap(tail_y1 + 0.9)
    tail_bus = (snap(tie_y0 + TIE + 0.4), snap(tie_y0 + TIE + 1.0))
    degen_y0 = snap(tail_bus[1] + 0.6)
    degen_y1 = degen_y0 + degen_uw
    source_bar = snap(degen_y1 + 0.4)
    # the gate buses swap tracks in the middle, so that each gate sees one half of the
    # stubs short and the other half long, and lies beside both source buses alike
    source_bus = {"n": snap(source_bar + 0.15 + 0.3 + BUS / 2)}
    rfg_bus = {"n": snap(source_bus["n"] + BUS_PITCH)}
    rfg_bus["p"] = snap(rfg_bus["n"] + BUS_PITCH + RFG_GAP)
    source_bus["p"] = snap(rfg_bus["p"] + BUS_PITCH)
    pair_y0 = snap(source_bus["p"] + PAD / 2 + 0.35 + 0.18)
    pair_y1 = pair_y0 + unit_height["pair"]
    rfd_bus = {"p": snap(pair_y1 + 0.30)}
    rfd_bus["n"] = snap(rfd_bus["p"] + BUS + RFD_SPACE)
    quad_y0 = snap(rfd_bus["n"] + 0.30)
    quad_y1 = quad_y0 + unit_height["quad"]
    lo_bus = {"lo_p": snap(quad_y1 + 0.18 + 0.35 + PAD / 2)}
    lo_bus["lo_n"] = snap(lo_bus["lo_p"] + BUS_PITCH)
    out_bus = {"out_p": snap(lo_bus["lo_n"] + BUS + LO_SPACE)}
    out_bus["out_n"] = snap(out_bus["out_p"] + BUS_PITCH)
    bleed_line = {"p": snap(out_bus["out_n"] + BUS_PITCH), "n": snap(out_bus["out_n"] + 2 * BUS_PITCH)}
    load_y0 = snap(bleed_line["n"] + 1.0)
    vdd_rail = (snap(load_y0 + load_l + 0.13), snap(load_y0 + load_l + 0.73))
    bleed_y0 = snap((rfd_bus["p"] + rfd_bus["n"]) / 2 - unit_height["bleed"] / 2)
    bleed_y1 = bleed_y0 + unit_height["bleed"]
    if bleed_y1 + 1.24 > load_y0 - 0.8:
        fail("the bleed NWell reaches the resistor row; the bleed fingers are too wide for this floorplan")

    # tail
    tail = core.mos("nmos", tail_w, tail_l, tail_ng, 0.0, tail_y0)
    ends = [tail["x0"] - 0.4, tail["x1"] + 0.4]
    vtail_y = core.gate_bar(tail, False, ends)
    for x in ends:
        core.via1(x, vtail_y, LONE_PAD)
    for x in tail["stripes"][1::2]:
        core.stripe(x, tail_y1 - 0.1, tail_y1 + 0.3)
        core.via1(x, tail_y1 + 0.3)
        core.box(METAL2, x - PAD / 2, tail_y1 + 0.3, x + PAD / 2, sum(tail_bus) / 2)
        core.via1(x, sum(tail_bus) / 2)

    # degeneration, one piece across the current under each pair unit
    core.box(METAL1, pair_x[0] - pitch / 2, tail_bus[0], pair_x[-1] + pitch / 2, tail_bus[1])
    degen_heads = []
    for x in pair_x:
        source, tail_end = core.rppd_across(degen_uw, degen_l, x, degen_y0, x > 0)
        # the heads carry the piece current along their length, so their metal is widened outwards
        for head, y0, y1 in ((source, degen_y0 + 0.02, source_bar), (tail_end, tail_bus[0], degen_y1 - 0.02)):
            out = HEAD_GROWTH if head > x else -HEAD_GROWTH
            core.box(METAL1, head - 0.15 + min(out, 0), y0, head + 0.15 + max(out, 0), y1)
        degen_heads.append(source)
    # one pSD and one EXTBlock over each half, since the gaps between the PCells' own break pSD.b and EXTB.b
    reach = degen_l / 2 + 0.61
    for inner_x, outer_x in ((pair_x[half - 1] + reach, pair_x[0] - reach), (pair_x[half] - reach, pair_x[-1] + reach)):
        for layer in (PSD, EXTBLOCK):
            core.box(layer, inner_x, degen_y0 - 0.2, outer_x, degen_y1 + 0.2)

    # RF pair with its dummies
    for i, x in enumerate(pair_x):
        side = pair_sides[i]
        unit = core.mos("nmos", pair_uw, pair_l, 2, x, pair_y0)
        left, middle, right = unit["stripes"]
        # one contact is 15 ohm and one via 9 ohm in the RC extraction, so each gate takes seven
        # contacts and three vias, two of them on a tab towards the other gate track
        gate_y = core.gate_bar(unit, False, [middle], rows=7)
        gate_bus = crossed(rfg_bus, side, x)
        tab = gate_bus + (2 * VIA_PITCH if gate_bus < rfg_bus["p"] else -2 * VIA_PITCH)
        core.box(METAL1, middle - STUB / 2, min(gate_bus, tab), middle + STUB / 2, gate_y)
        for y in (gate_bus, (gate_bus + tab) / 2, tab):
            core.via1(middle, y)
        for layer in (METAL1, METAL2):
            core.box(layer, middle - PAD / 2, gate_bus, middle + PAD / 2, tab)
        for source in (left, right):
            core.stripe(source, source_bar, pair_y0 + 0.1)
            core.via1(source, source_bus[side])
        core.box(METAL1, min(left - 0.08, degen_heads[i] - 0.15), source_bar - 0.15,
                 max(right + 0.08, degen_heads[i] + 0.15), source_bar + 0.15)
        core.stripe(middle, pair_y1 - 0.1, rfd_bus[side])
        core.via1(middle, rfd_bus[side])
    ring_inner = {}
    for x, outward in ((dummy_x[0], -1), (dummy_x[1], 1)):
        unit = core.mos("nmos", pair_uw, pair_l, 2, x, pair_y0)
        left, middle, right = unit["stripes"]
        outer = left if outward < 0 else right
        gate_y = core.gate_bar(unit, False, [middle])
        core.box(METAL1, middle, gate_y - STUB / 2, outer, gate_y + STUB / 2)
        core.stripe(outer, gate_y - STUB / 2, pair_y0 + 0.1)
        core.box(METAL1, left - 0.08, pair_y1 - 0.1, right + 0.08, pair_y1 + 0.2)
        ring_inner[outward] = snap(unit["x1" if outward > 0 else "x0"] + outward * 1.2)
        core.box(METAL1, outer, pair_y1 - 0.1, ring_inner[outward], pair_y1 + 0.2)

    # quad above the pair, sources on the pair drain lines
    for i, x in enumerate(pair_x):
        side = pair_sides[i]
        gate_net, drain_net = quad_nets[quad_of[i]]
        unit = core.mos("nmos", quad_uw, quad_l, 2, x, quad_y0)
        left, middle, right = unit["stripes"]
        core.stripe(middle, rfd_bus[side], quad_y0 + 0.1)
        gate_y = core.gate_bar(unit, True, [middle])
        lo_y = crossed(lo_bus, gate_net, x)
        core.box(METAL1, middle - STUB / 2, gate_y, middle + STUB / 2, lo_y)
        core.via1(middle, lo_y)
        for drain in (left, right):
            out_y = crossed(out_bus, drain_net, x)
            core.stripe(drain, quad_y1 - 0.1, out_y)
            core.via1(drain, out_y)

    # quad dummies, gate bar below so that nothing of them reaches the LO buses, tied down to the pair dummies
    for x in dummy_x:
        unit = core.mos("nmos", quad_uw, quad_l, 2, x, quad_y0)
        core.gate_bar(unit, False, [unit["stripes"][1]])
        for stripe in unit["stripes"]:
            core.stripe(stripe, pair_y1 - 0.1, quad_y0 + 0.1)

    # bleed column between the two pair halves
    bleed_heads = [core.rppd(bleed_ruw, bleed_rl, x, load_y0) for x in bleed_x]
    bleed_gate = []
    for i, x in enumerate(bleed_x):
        side = bleed_sides[i]
        unit = core.mos("pmos", bleed_uw, bleed_l, 2, x, bleed_y0)
        left, middle, right = unit["stripes"]
        core.via1(middle, rfd_bus[side])
        head = bleed_heads[i][0]
        for source in (left, right):
            core.stripe(source, bleed_y1 - 0.1, head)
            core.via1(source, bleed_line[side])
        core.box(METAL1, left - 0.08, head - 0.15, right + 0.08, head + 0.15)
        core.box(METAL1, x - 0.25, bleed_heads[i][1], x + 0.25, vdd_rail[1])
        bleed_gate.append(unit)
    for side in "pn":
        core.box(METAL2, bleed_x[0] - bleed_span / 2 - 0.1, bleed_line[side] - BUS / 2,
                 bleed_x[-1] + bleed_span / 2 + 0.1, bleed_line[side] + BUS / 2)
    bleed_row = dict(bleed_gate[0], fingers=[f for unit in bleed_gate for f in unit["fingers"]],
                  x1=bleed_gate[-1]["x1"])
    gates = [unit["stripes"][1] for unit in bleed_gate]
    vbleed_y = core.gate_bar(bleed_row, False, gates)
    core.box(METAL1, gates[0], vbleed_y - STUB / 2, gates[-1], vbleed_y + STUB / 2)
    vbleed_stack = snap(degen_y0 + degen_uw / 2)
    core.box(METAL1, -STUB / 2, vbleed_stack, STUB / 2, vbleed_y)
    core.stack(0.0, vbleed_stack)
    ntap_stack = snap(min(max((quad_y0 + quad_y1) / 2, bleed_y0 + 0.4), bleed_y1 - 0.4))
    for x in (-well_x, well_x):
        core.place(core.pcell("ntap1", w=1.0, l=unit_height["bleed"]), x - 0.5, bleed_y0)
        core.stack(x, ntap_stack)
        core.box(METAL3, x - 0.2, ntap_stack, x + 0.2, sum(vdd_rail) / 2)
        core.stack(x, sum(vdd_rail) / 2)
        core.box(NWELL, x - well_half, bleed_y0 - 1.24, x + well_half, bleed_y1 + 1.24)

    # load, ABBA across the bleed column with a dummy at each end of both halves
    load_pitch = snap(load_uw + RES_GAP)
    # the load's salicide block must clear the shorter bleed pieces' contacts
    inner = snap(bleed_x[-1] + bleed_ruw / 2 + 0.9 + load_uw / 2)
    load_x = {"out_p": [-inner - 2 * load_pitch, inner + 2 * load_pitch], "out_n": [-inner - load_pitch, inner + load_pitch]}
    for net, places in load_x.items():
        for x in places:
            bottom, _ = core.rppd(load_uw, load_l, x, load_y0)
            core.stack(x, bottom)
            out_y = crossed(out_bus, net, x)
            core.via2(x, out_y)
            core.box(METAL3, x - 0.2, out_y, x + 0.2, vdd_rail[1] + 2.0)
    # both heads of a dummy go to vdd, so LVS drops it as shorted
    load_dummy_x = [-inner - 3 * load_pitch, -inner, inner, inner + 3 * load_pitch]
    for x in load_dummy_x:
        bottom, _ = core.rppd(load_uw, load_l, x, load_y0)
        core.box(METAL1, x - 0.25, bottom - 0.15, x + 0.25, vdd_rail[1])
    load_reach = inner + 2 * load_pitch
    core.box(METAL1, load_dummy_x[0] - load_uw / 2, vdd_rail[0], load_dummy_x[-1] + load_uw / 2, vdd_rail[1])

    # buses
    first, last = pair_x[0] - pitch / 2 + 0.15, pair_x[-1] + pitch / 2 - 0.15
    for side in "pn":
        core.box(METAL2, first, rfd_bus[side] - BUS / 2, last, rfd_bus[side] + BUS / 2)
        core.box(METAL2, first, source_bus[side] - BUS / 2, last, source_bus[side] + BUS / 2)
    # the IF and LO crossovers hop in Metal1 between the two bleed wells
    inner_source = min(abs(x) for unit in bleed_gate for x in unit["stripes"])
    if inner_source - 0.08 - 0.18 < HOP + VIA_PITCH + PAD / 2 or lo_bus["lo_p"] - PAD / 2 - 0.18 < bleed_y1:
        fail("the bus crossovers do not fit between the bleed units")
    core.crossover(min(first, -load_reach), max(last, load_reach),
                   out_bus["out_p"], out_bus["out_n"], METAL1, cuts=2)
    # Metal3 straps on the lower IF track only, since the upper track's load lines rise through
    # Metal3 from the lower one. Each half stops short of the vdd line of its bleed well.
    lower_out = out_bus["out_p"]
    load_vias = [x for places in load_x.values() for x in places]
    for x0, x1 in ((min(first, -load_reach), -well_x - 0.6), (well_x + 0.6, max(last, load_reach))):
        core.box(METAL3, x0, lower_out - BUS / 2, x1, lower_out + BUS / 2)
        for x in via_row(x0, x1):
            if min(abs(x - load) for load in load_vias) > VIA_PITCH + 0.05:
                core.via2(x, lower_out)
    core.box(METAL2, ends[0], vtail_y - BUS / 2, ends[1], vtail_y + BUS / 2)

    # substrate ties: ring and the row between the tail and the pair
    left_x = min(ring_inner[-1], tail["x0"] - 1.5)
    right_x = max(ring_inner[1], tail["x1"] + 1.5)
    bottom_y = snap(tail_y0 - 0.18 - 0.44 - 0.6)
    top_y = snap(vdd_rail[1] + 0.6)
    ring = [(left_x - TIE, bottom_y - TIE, right_x + TIE, bottom_y),
            (left_x - TIE, top_y, right_x + TIE, top_y + TIE),
            (left_x - TIE, bottom_y + 0.3, left_x, top_y - 0.3),
            (right_x, bottom_y + 0.3, right_x + TIE, top_y - 0.3),
            (left_x + 0.3, tie_y0, right_x - 0.3, tie_y0 + TIE)]
    for x0, y0, x1, y1 in ring:
        core.place(core.pcell("ptap1", w=snap(x1 - x0), l=snap(y1 - y0)), x0, y0)
    for x0, y0, x1, y1 in ring[:4]:
        core.box(METAL1, x0, y0 - 0.3, x1, y1 + 0.3)
        core.box(PSD, x0 - 0.03, y0 - 0.33, x1 + 0.03, y1 + 0.33)
    core.box(PSD, left_x, tie_y0 - 0.03, right_x, tie_y0 + TIE + 0.03)
    core.box(METAL1, left_x - 0.1, tie_y0 + 0.1, right_x + 0.1, tie_y0 + TIE - 0.1)
    for x in tail["stripes"][0::2]:
        core.stripe(x, bottom_y - 0.1, tail_y0 + 0.1)
    core.box(METAL3, -0.2, bottom_y - TIE, 0.2, vbleed_stack)

    # ports: LO from the left, RF from the right, IF at the top
    edge_left, edge_right = left_x - TIE, right_x + TIE
    # the RF gate crossover hops in Metal3 over the vbleed line. Of each pair, out_p, lo_n and rfg_n
    # take the Metal2 jog, since the other way round left a larger mismatch in the extracted netlist.
    core.crossover(edge_left, last, lo_bus["lo_n"], lo_bus["lo_p"], METAL1)
    for net in lo_bus:
        core.pin(METAL2, "log_" + net[-1], edge_left + 0.2, crossed(lo_bus, net, edge_left))
    core.crossover(first, edge_right, rfg_bus["n"], rfg_bus["p"], METAL3)

    # wide Metal3 straps over the RF gate tracks, joined to the hop and run out to the pins.
    # Every ohm in series with the gates costs about 0.04 dB of noise estimate.
    hop_end = HOP + PAD / 2 + 0.25
    reach = snap(pair_y0 - 0.2 - rfg_bus["p"])
    upper = (rfg_bus["p"] - BUS / 2, rfg_bus["p"] + reach)
    lower = (rfg_bus["n"] - reach, rfg_bus["n"] + BUS / 2)
    straps = [(rfg_bus["p"], upper, first, -HOP), (rfg_bus["n"], lower, first, -hop_end),
              (rfg_bus["n"], lower, HOP, edge_right - 0.1), (rfg_bus["p"], upper, hop_end, edge_right - 0.1)]
    for y, (y0, y1), x0, x1 in straps:
        core.box(METAL3, x0, y0, x1, y1)
        for x in via_row(x0, x1):
            if abs(abs(x) - HOP) > PAD:
                core.via2(x, y)
    for side in rfg_bus:
        core.pin(METAL3, f"rfg_{side}", edge_right - 0.3, crossed(rfg_bus, side, edge_right))
    core.box(METAL2, edge_left, vtail_y - BUS / 2, ends[0], vtail_y + BUS / 2)
    core.pin(METAL2, "vtail", edge_left + 0.2, vtail_y)
    core.pin(METAL3, "vbleed", 0.0, bottom_y - TIE + 0.2)
    core.pin(METAL3, "out_p", load_x["out_p"][0], vdd_rail[1] + 1.8)
    core.pin(METAL3, "out_n", load_x["out_n"][1], vdd_rail[1] + 1.8)
    core.pin(METAL1, "vdd", 0.0, sum(vdd_rail) / 2)
    core.pin(METAL1, "vss", 0.0, bottom_y - TIE / 2)
    return core


def png_with_note(path, note):
    data = path.read_bytes()
    body = b"Software\0" + note.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    path.write_bytes(data[:33] + chunk + data[33:])


# layers shown in the picture and its key, in process order
SHOWN = [("NWell", (31, 0)), ("Activ", (1, 0)), ("pSD", (14, 0)), ("GatPoly", (5, 0)), ("PolyRes", (128, 0)),
         ("SalBlock", (28, 0)), ("EXTBlock", (111, 0)), ("Cont", (6, 0)), ("Metal1", (8, 0)), ("Via1", (19, 0)),
         ("Metal2", (10, 0)), ("Via2", (29, 0)), ("Metal3", (30, 0))]
TEXT = (63, 0)
# the kit's Metal2 and Via1 greys barely show on white
DARKER = {(10, 0): 0xff6a6a9a, (19, 0): 0xff5050d0}
LABEL_SPACE = 1.8   # um between label baselines on one side, about 1.5 text heights at the picture's scale
LABEL_CHAR = 0.75   # um a character


def spread(places, least):
    """Sorted positions moved apart to at least `least`, each crowded group centred on its own mean."""
    groups = []
    for place in places:
        groups.append([place])
        while len(groups) > 1:
            low, high = groups[-2], groups[-1]
            low_end = sum(low) / len(low) + (len(low) - 1) * least / 2
            high_start = sum(high) / len(high) - (len(high) - 1) * least / 2
            if high_start - low_end >= least:
                break
            groups[-2:] = [low + high]
    moved = []
    for group in groups:
        middle = sum(group) / len(group)
        moved += [middle + (k - (len(group) - 1) / 2) * least for k in range(len(group))]
    return moved


def pin_labels(layout, top):
    pins = []
    for layer in PIN.values():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                pins.append((shape.text_string, shape.dtext.x, shape.dtext.y))
    return pins


def label(view, lay, point, place, text, align):
    note = lay.Annotation()
    note.style = lay.Annotation.StyleLine
    note.outline = lay.Annotation.OutlineDiag
    note.p1, note.p2 = point, place
    note.fmt = text
    note.main_position = lay.Annotation.PositionP2
    note.main_xalign, note.main_yalign = align
    view.insert_annotation(note)


def render(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.set_config("ruler-color", "#000000")
    view.set_config("text-color", "#000000")
    view.load_layout(str(gds))
    view.load_layer_props(kit + "/tech/sg13g2.lyp")
    view.max_hier()
    layout = view.active_cellview().layout()
    top = layout.top_cell()
    box = top.dbbox()

    # port labels outside the cell, spread so that none overlap
    sides = {"left": [], "right": [], "top": [], "bottom": []}
    for name, x, y in pin_labels(layout, top):
        reach = {"left": x - box.left, "right": box.right - x, "bottom": y - box.bottom, "top": box.top - y}
        sides[min(reach, key=reach.get)].append((name, x, y))
    for side, pins in sides.items():
        across = side in ("left", "right")
        pins.sort(key=lambda pin: pin[2] if across else pin[1])
        if across:
            places = spread([y for _, _, y in pins], LABEL_SPACE)
        else:
            widest = max((len(name) for name, _, _ in pins), default=0)
            places = spread([x for _, x, _ in pins], (widest + 2) * LABEL_CHAR)
        for (name, x, y), place in zip(pins, places):
            if side == "left":
                spot, align = db.DPoint(box.left - 4.0, place), (lay.Annotation.AlignRight, lay.Annotation.AlignCenter)
            elif side == "right":
                spot, align = db.DPoint(box.right + 4.0, place), (lay.Annotation.AlignLeft, lay.Annotation.AlignCenter)
            elif side == "top":
                spot, align = db.DPoint(place, box.top + 3.0), (lay.Annotation.AlignCenter, lay.Annotation.AlignBottom)
            else:
                spot, align = db.DPoint(place, box.bottom - 3.0), (lay.Annotation.AlignCenter, lay.Annotation.AlignTop)
            label(view, lay, db.DPoint(x, y), spot, name, align)

    # layer key to the right, drawn on the layers themselves so each swatch looks like the cell
    key_x = box.right + 12.0
    key_y = box.top - 2.0
    # the key's names are texts, since an annotation without a leader leaves a dot at its point
    text_layer = layout.layer(*TEXT)
    view.add_missing_layers()
    shown = {layer for _, layer in SHOWN}
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        layer = (props.source_layer, props.source_datatype)
        if layer == TEXT:
            # a text's origin mark takes its layer's colour and the text the view's, so only the text shows
            props.visible = True
            props.fill_color = props.frame_color = 0xffffffff
        elif layer not in shown:
            props.visible = False
        elif layer in DARKER:
            props.fill_color = props.frame_color = DARKER[layer]
        view.set_layer_properties(node, props)
        node.next()
    for row, (name, layer) in enumerate(SHOWN):
        y = key_y - row * 2.4
        swatch = db.DBox(key_x, y - 0.7, key_x + 3.0, y + 0.7)
        top.shapes(layout.layer(*layer)).insert(swatch)
        top.shapes(text_layer).insert(db.DText(name, db.DTrans(db.DVector(key_x + 3.8, y))))

    # scale bar and source below the key
    bottom = key_y - len(SHOWN) * 2.4 - 1.0
    ruler = lay.Annotation()
    ruler.style = lay.Annotation.StyleRuler
    ruler.p1, ruler.p2 = db.DPoint(key_x, bottom), db.DPoint(key_x + 10.0, bottom)
    ruler.fmt = "10 um"
    view.insert_annotation(ruler)
    top.shapes(text_layer).insert(db.DText("drawn by layout/core.py", db.DTrans(db.DVector(key_x, bottom - 3.0))))

    frame = db.DBox(box.left - 9.0, box.bottom - 6.0, key_x + 21.0, box.top + 6.0)
    view.zoom_box(frame)
    width = 1000
    height = round(width * frame.height() / frame.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)
    png_with_note(png, "layout/core.py")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--png", type=Path)
    args = parser.parse_args()
    core = draw()
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    core.layout.write(str(args.gds))
    box = core.top.dbbox()
    print(f"core {box.width():.2f} x {box.height():.2f} um, {args.gds}")
    if args.png:
        args.png.parent.mkdir(parents=True, exist_ok=True)
        render(args.gds, args.png)


if __name__ == "__main__":
    main()
