# ARCLO replica load bias layout
#
# cells/arclo_replica.spice drawn with the core's own helpers (layout/arclo_core.py). The tail,
# pair, quad and load fingers are drawn by core.finger_block with the core's W, L, strips, finger
# pitch and end dummies: the tails are one of the core's two tail blocks, the loads one of its
# two load rows. The DAC share is the DAC's own unit, 1.05/20 um, one finger each. XA1 and XA2
# are four fingers each of 2.165 um in AABBBBAA with end dummies (LVS merges them into w=8.66).
#
# Floor plan: the NMOS in a p+ ring at the lower left, the loads, XA3/XA4 and XA5 in an n-well
# above it, the VDD point on that well's top side, and the long PMOS units in an n-well of their
# own across the whole block above; the LO common mode left of the p+ ring, the load resistor,
# XSR, XCSR, XRZ and XCC right of it. Every end dummy is a device in the extracted netlist, one
# for each diffusion row that its poly crosses, so the long units stand in few rows, up to 224 um:
# the DAC share in four (24 units in three rows of eight, then seven and the half), the level
# shift in two of 17; XAT shares XA6's row, and XSD/XSI and XA3/XA4 one row each
# (doc/failures/layout_replica_rows.rst). The DAC share's rows end on VDD at both ends.
#
# Rails, by hand from the drawn widths (sheet resistances from the kit's Magic tech file,
# $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech: met1 and met2 0.125 ohm/sq, met3 and met4
# 0.047 ohm/sq; via 4.5 ohm, via2 and via3 3.41 ohm a cut; li 12.8 ohm/sq is not in any strap):
#   tail sources to the VSS point, 167 uA: a met2 plate 53.88 um wide over both tail rows
#   (sources spread over 18.6 um: 167 uA x 0.125 x 9.3 / 53.88 = 3.6 uV), 2.2 um on down to
#   the point (0.9 uV), 58 vias on each source strip (24 uA a strip: 1.9 uV), 536 via2 and 536
#   via3 into the point's met3 and met4 (2.1 uV) and the spread within it (0.4 uV): 8.8 uV.
#   The point is the plate's lowest 1.8 um with met3 and met4 over it, 53.88 x 1.8 um.
#   VDD point to the load sources, 97 uA (the load PMOS at tt, operating point of
#   benches/replica.sp; the rest of the branch is the load resistor's): a met2 plate 20.58 um
#   wide over the row (15 um: 97 uA x 0.125 x 7.5 / 20.58 = 4.4 uV), 1.49 um on up across the
#   n+ ring to the point (0.9 uV), 46 vias on each source strip (49 uA on the middle one:
#   4.7 uV), 408 via2 and 408 via3 into the point (1.6 uV) and the spread within it (1.0 uV):
#   12.6 uV in all, 22 uV if all 167 uA flowed in the loads. The point is 20.58 x 3.5 um of
#   the plate 0.3 um above the ring, with met3 and met4 over it; the plate goes on up 0.85 um
#   to tie the long rows' ring.
#   The amplifier (XA6 and XAT, 56 uA, and the mirror's 5 uA) returns on a met3 strap of its
#   own that meets the VSS point at its centre. XA5, XA3/XA4, the long rows and the load
#   resistor reach the VDD point on a met4 strap 3.5 um wide beside it. Neither the p+ ring nor
#   the n+ rings carry branch current: each is tied at its point.
#   The load resistor's 67 uA: 0.7 ohm of cut arrays, 0.15 ohm of met4 up into the strap and
#   1.04 ohm along it (77.6 um), and the strap's last 24.7 um shared with XA5's 50 uA
#   (17 uV): 0.15 mV in series with 10.9 kohm. Its rnode end: 0.7 ohm of cut arrays, 2.5 ohm
#   of met4 2 um wide (30 um up, 75.4 um across) and 25 via3 into the trunk: 0.22 mV.
#   The long rows' sources (about 0.16 uA a unit): 0.1 mV at most, at the far ends.
import datetime
import os
import subprocess
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import arclo_core as core  # noqa: E402
from arclo_core import (BLOCK_GAP, GRID, LICON, LICON_SPACE, MCON, MCON_SPACE, RES_HEAD,  # noqa: E402
                        RES_SPACE, RING_CLEAR, STRAP, TAP, TRUNK, VIA, VIA2, below, down,
                        finger_block, ring, tap_strip, trunk, um)

# copies of the core's fingers (layout/arclo_core.py): the same W, L and neighbours
TAIL_ROWS = 2            # one of the core's two tail blocks: 2 rows of 14, 28 fingers
PAIR_FINGERS = 16        # XBP1 .. XBP4, four fingers each
QUAD_ROW = 8             # fingers a row, two rows: 8 on LOP (XBQP), 8 on LON (XBQN)
LOAD_ROWS = 1            # XBL1 .. XBL4: one of the core's two rows of four load fingers

# the replica's own devices, as in cells/arclo_replica.spice
UNIT_W, UNIT_L = 1.05, 20.0          # the DAC's unit source: XU1 .. XU4, XUH1, XUH2
UNIT_ROWS, UNIT_ROW = 3, 8           # three rows of eight units between VDD strips: 24 units; the
                                     # other seven, then XUH1 and XUH2 in series, in a row above
SHIFT_W, SHIFT_L = 0.6, 11.4         # XR1 .. XR17 and XS1 .. XS17, each its own finger
SHIFT_UNITS = 17                     # a row of the 17 XR over a row of the 17 XS
MIRROR_W, MIRROR_L = 2.0, 8.0        # XSD and XSI, each two fingers of 2 um (w=4)
INPUT_W, INPUT_L = 2.165, 2.0        # XA1 and XA2, each four fingers of 2.165 um (w=8.66)
AMP_TAIL_W, AMP_TAIL_L = 9.0, 3.0    # XAT, and each of XA6's 8 fingers (w=72)
AMP_LOAD_W, AMP_LOAD_L = 2.0, 2.0    # XA3 and XA4, each two fingers of 2 um (w=4)
OUT_W, OUT_L = 8.0, 2.0              # XA5's 8 fingers (w=64)
OUT_FINGERS = 8
LO_RES_W, LO_RES_L = 0.35, 107.0     # XRCP, XRCN
SHIFT_RES_L = 26.5                   # XSR, 0.35 um
ZERO_RES_L = 3.0                     # XRZ, 0.35 um
CC, CLO, CSH = 54.0, 22.0, 22.0      # MIM sides of XCC, XCCM, XCSR

LAYER = dict(core.LAYER, via3=(70, 44), met4=(71, 20), capm=(89, 44))
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["met1", "met2", "met3", "met4"]
PAD = {"met1": 320, "met2": 370, "met3": 500, "met4": 500}
CUT = {"met1": ("via", VIA), "met2": ("via2", VIA2), "met3": ("via3", 200)}
CUT_SPACE = {"via": 170, "via2": 200, "via3": 200}


class Drawing(core.Drawing):
    """The core's drawing, with the MIM layers added."""

    def rect(self, layer, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise ValueError(f"{layer} edge {value} nm is off grid")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{layer} rectangle {x0},{y0} {x1},{y1} is empty")
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def text(self, layer, name, box):
        x, y = down((box[0] + box[2]) // 2), down((box[1] + box[3]) // 2)
        self.cell.add(gdstk.Label(name, (x / 1000, y / 1000), layer=TEXT[layer][0],
                                  texttype=TEXT[layer][1]))


# reading back what a helper drew

def drawn_since(d, count):
    names = {v: k for k, v in LAYER.items()}
    shapes = []
    for polygon in d.cell.polygons[count:]:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        shapes.append((names[(polygon.layer, polygon.datatype)],
                       (round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))))
    return shapes


def block(d, name, centre_x, bottom_y, l, w, rows, sides, combs, bars, lvt, pmos, side):
    """core.finger_block, with the strip columns and diffusion rows read from what it drew."""
    count = len(d.cell.polygons)
    info = finger_block(d, name, centre_x, bottom_y, um(l), um(w), rows, sides, combs, bars,
                        lvt=lvt, pmos=pmos, dummy_side=side)
    shapes = drawn_since(d, count)
    diff = sorted((b for layer, b in shapes if layer == "diff"), key=lambda b: -b[1])
    columns = sorted({(b[0], b[2]) for layer, b in shapes if layer == "met1" and b[2] - b[0] == STRAP})
    if len(columns) != len(sides) + 3:
        raise AssertionError(f"{name}: {len(columns)} strip columns for {len(sides)} fingers")
    info.update(columns=[(a + b) // 2 for a, b in columns], rows=[(b[1], b[3]) for b in diff],
                left=diff[0][0], right=diff[0][2], top=diff[0][3], bottom=diff[-1][1],
                nets=[[row[0]] + list(row) + [row[-1]] for row in rows])
    return info


# wiring

def stack(d, x, y, low, high):
    """Pads and cuts from metal low to metal high, centred on x, y."""
    first, last = METALS.index(low), METALS.index(high)
    boxes = {}
    for k in range(first, last + 1):
        half = PAD[METALS[k]] // 2
        boxes[METALS[k]] = d.rect(METALS[k], x - half, y - half, x + half, y + half)
    for k in range(first, last):
        cut, size = CUT[METALS[k]]
        d.rect(cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
    return boxes


def head_stack(d, box, high):
    """Cut arrays over a whole resistor head's met1, up to metal high: the head's current crosses
    about 24 vias and 15 via2 (0.4 ohm) where one cut a level would add 8 to 11 ohm."""
    x0, y0, x1, y1 = box
    for k, cut in enumerate(("via", "via2", "via3")[:METALS.index(high)]):
        inset = 90 if cut == "via" else 100          # met1 0.085 around a via, met2/3 0.085 a via2/3
        cuts(d, cut, (x0 + inset, y0 + inset, x1 - inset, y1 - inset))
        d.rect(METALS[k + 1], *box)


def hline(d, layer, x0, x1, y, width):
    return d.rect(layer, min(x0, x1), y - width // 2, max(x0, x1), y + width // 2)


def vline(d, layer, x, y0, y1, width):
    return d.rect(layer, x - width // 2, min(y0, y1), x + width // 2, max(y0, y1))


def cuts(d, cut, box):
    size = {"via": VIA, "via2": VIA2, "via3": 200}[cut]
    d.cuts(cut, box, size, CUT_SPACE[cut])


def strip_vias(d, info, column, y0, y1):
    """A column of met1-met2 cuts along one strip's met1, between y0 and y1."""
    x = info["columns"][column]
    cuts(d, "via", (x - VIA // 2, y0, x + VIA // 2, y1))


def extend(d, info, column, y0, y1):
    """Lengthen a strip's met1 from the diffusion edge to y0..y1."""
    x = info["columns"][column]
    return d.rect("met1", x - STRAP // 2, min(y0, y1), x + STRAP // 2, max(y0, y1))


# resistors, taps and capacitors

def res_strip(d, sx, y0, w, body):
    """One straight res_high_po strip with the core's heads; returns the met1 of each head."""
    length = body + 2 * RES_HEAD
    d.rect("poly", sx, y0, sx + w, y0 + length)
    body0 = y0 + RES_HEAD
    body1 = body0 + body
    d.rect("poly_res", sx, body0, sx + w, body1)
    heads = {}
    for end, (h0, h1) in (("bottom", (y0, body0)), ("top", (body1, y0 + length))):
        heads[end] = core.resistor_head(d, sx, w, end, h0, h1)
    return heads


def res_implants(d, x0, y0, x1, y1):
    """npc, psdm and rpm around resistor poly x0..x1, y0..y1."""
    d.rect("npc", x0 - 95, y0 - 95, x1 + 95, y1 + 95)
    d.rect("psdm", x0 - 110, y0 - 110, x1 + 110, y1 + 110)
    side = max(200, -(-(1270 - (x1 - x0)) // 10) * 5)     # rpm.1a: at least 1.27 um wide
    d.rect("rpm", x0 - side, y0 - 200, x1 + side, y1 + 200)


def mim(d, x, y, side):
    """cap_mim_m3_1 of side x side: met3 bottom plate, capm, via3 array, met4 top plate."""
    bottom = d.rect("met3", x - 140, y - 140, x + side + 140, y + side + 140)
    d.rect("capm", x, y, x + side, y + side)
    cuts(d, "via3", (x + 200, y + 200, x + side - 200, y + side - 200))
    top = d.rect("met4", x + 135, y + 135, x + side - 135, y + side - 135)
    return {"bottom": bottom, "top": top}


# placement

SEP = 180 + BLOCK_GAP + 180      # diffusion to diffusion between neighbouring finger blocks


def width_of(l, fingers):
    """Diffusion width of a finger_block row, as core.finger_block draws it."""
    l = um(l)
    head = max(l, core.HEAD)
    strip_dummy = max(core.STRIP, head + 250 - l)
    return 2 * core.STRIP_END + 2 * l + 2 * strip_dummy + fingers * l + (fingers - 1) * core.STRIP


def at_left(d, name, left, bottom_y, l, w, rows, sides, combs, bars, lvt, pmos, side):
    info = block(d, name, left + width_of(l, len(sides)) // 2, bottom_y, l, w, rows, sides, combs,
                 bars, lvt, pmos, side)
    if info["left"] != left:
        raise AssertionError(f"{name}: left edge {info['left']}, meant {left}")
    return info


def renamed(rows, names):
    return [[names.get(net, net) for net in row] for row in rows]


# where the resistors and capacitors stand, from the rings: the LO common mode left of the p+ ring,
# the load resistor, the level shift's RC and the Miller RC right of it

def lo_group_x(p_box):
    """Left edges of the four LO common-mode strips and of XCCM's capm."""
    x0 = p_box[0] - 2000 - (4 * um(LO_RES_W) + 3 * RES_SPACE)
    return [x0 + k * (um(LO_RES_W) + RES_SPACE) for k in range(4)], x0 - 1600 - um(CLO)


def rc_group_x(p_box):
    """Left edges of XBR's strip and its two dummies, XSR, XCSR's capm, XRZ and XCC's capm."""
    x0 = p_box[2] + 2000
    pitch = um(core.RES_W) + RES_SPACE
    x_sr = x0 + 3 * pitch
    x_csr = x_sr + um(LO_RES_W) + 1735
    x_rz = x_csr + um(CSH) + 2925
    return {"load": [x0, x0 + pitch, x0 + 2 * pitch], "shift": x_sr, "csr": x_csr, "zero": x_rz,
            "cc": x_rz + 2175}


def draw():
    d = Drawing("arclo_replica")
    print("arclo_replica: drawing")

    # ---- NMOS inside the p+ ring: bottom row tails, then XAT and XA6; a tap strip; upper row pair
    # and quad (on the centre line, as in the core), input pair, level-shift mirror
    y = below({"bottom"})
    tail_rows, tail_sides = core.tail_pattern()
    tails = block(d, "tails", 0, y, core.TAIL_L, core.TAIL_FINGER_W,
                  renamed(tail_rows[:TAIL_ROWS], {"src": "rs"}), tail_sides, {"bottom": "VBN"},
                  [[]] * TAIL_ROWS, lvt=False, pmos=False, side="bottom")
    # XAT is one more finger of XA6's size on the same comb, at the row's left end: its drain ends
    # the row, so that dummy sits on atail, as it did in a row of XAT's own
    amp = at_left(d, "XAT/XA6", tails["right"] + SEP, y, AMP_TAIL_L, AMP_TAIL_W,
                  [["atail", "VSS"] + ["AMPO", "VSS"] * 4], ["bottom"] * 9, {"bottom": "VBN"}, [[]],
                  lvt=False, pmos=False, side="bottom")
    strip_y = tails["top"] + 780
    upper = strip_y + TAP + RING_CLEAR
    # the pair's fingers in two-finger units around each drain, their combs above and below in
    # the core's order (its ABBA units); both combs are VG here
    units_ab = ["A" if k % 4 in (0, 3) else "B" for k in range(PAIR_FINGERS // 2)]
    pair = block(d, "pair", 0, upper + below({"top", "bottom"}), core.PAIR_L, core.PAIR_FINGER_W,
                 [["rs"] + ["rd", "rs"] * (PAIR_FINGERS // 2)],
                 [("top" if unit == "A" else "bottom") for unit in units_ab for _ in (0, 1)],
                 {"top": "VG", "bottom": "VG"}, [["rd", "rs"]], lvt=True, pmos=False, side="top")
    half = ["bottom", "top"] * (QUAD_ROW // 4)
    quad = block(d, "quad", 0, pair["bbox"][3] + BLOCK_GAP + below({"top", "bottom"}), core.QUAD_L,
                 core.QUAD_FINGER_W, [["rnode", "rd"] * (QUAD_ROW // 2) + ["rnode"]] * 2,
                 half + half[::-1], {"top": "LOP", "bottom": "LON"},
                 [["rnode", "rd"], ["rd", "rnode"]], lvt=True, pmos=False, side="top")
    input_sides = ["top"] * 2 + ["bottom"] * 4 + ["top"] * 2
    inputs = at_left(d, "XA1/XA2", pair["right"] + SEP, upper + below({"top", "bottom"}), INPUT_L,
                     INPUT_W, [["atail", "a1", "atail", "a2", "atail", "a2", "atail", "a1", "atail"]],
                     input_sides, {"top": "locm", "bottom": "rsh"}, [["a1", "atail", "a2"]],
                     lvt=False, pmos=False, side="top")
    # XA1 (drains a1) and XA2 (drains a2) in AABBBBAA, two-finger units around each drain; the
    # routes below take the top comb to locm and the bottom comb to rsh
    mirror = at_left(d, "XSD/XSI", inputs["right"] + SEP, upper + 180, MIRROR_L, MIRROR_W,
                     [["VSS", "sg", "VSS", "rsh", "VSS"]], ["top"] * 4, {"top": "sg"},
                     [["sg", "VSS", "rsh"]], lvt=False, pmos=False, side="top")
    inner = [b["bbox"] for b in (tails, amp, pair, quad, inputs, mirror)]
    p_box = (min(b[0] for b in inner) - RING_CLEAR - TAP, min(b[1] for b in inner) - RING_CLEAR - TAP,
             max(b[2] for b in inner) + RING_CLEAR + TAP, max(b[3] for b in inner) + RING_CLEAR + TAP)
    p_ring = ring(d, p_box, "p")
    tap_strip(d, p_box[0], p_box[2], strip_y)

    # ---- PMOS of the branch and of the amplifier in an n-well above: loads, XA3/XA4, XA5
    n_bottom = p_box[3] + BLOCK_GAP + 180
    y = n_bottom + TAP + RING_CLEAR
    load_rows, load_sides = core.load_pattern()
    loads = block(d, "loads", 0, y + below({"bottom"}), core.LOAD_L, core.LOAD_W,
                  renamed(load_rows[:LOAD_ROWS], {"IFP": "rnode", "IFN": "rnode"}), load_sides,
                  {"bottom": "VLG"}, [[]], lvt=True, pmos=True, side="bottom")
    amp_load = at_left(d, "XA3/XA4", 14500, y + below({"bottom"}), AMP_LOAD_L, AMP_LOAD_W,
                       [["VDD", "a1", "VDD", "a2", "VDD"]], ["bottom"] * 4, {"bottom": "a1"},
                       [["a1", "VDD", "a2"]], lvt=True, pmos=True, side="bottom")
    out = at_left(d, "XA5", amp_load["right"] + SEP, y + below({"bottom"}), OUT_L, OUT_W,
                  [["VDD"] + ["AMPO", "VDD"] * (OUT_FINGERS // 2)], ["bottom"] * OUT_FINGERS,
                  {"bottom": "a2"}, [["AMPO", "VDD"]], lvt=True, pmos=True, side="bottom")
    inner = [b["bbox"] for b in (loads, amp_load, out)]
    n_box = (min(b[0] for b in inner) - RING_CLEAR - TAP, n_bottom,
             max(b[2] for b in inner) + RING_CLEAR + TAP, max(b[3] for b in inner) + RING_CLEAR + TAP)
    n_ring = ring(d, n_box, "n")

    # ---- the long PMOS units in rows across the whole block, in an n-well of their own above the
    # VDD point. Each dummy is a device in the extracted netlist, one for each row that it crosses:
    # few long rows keep the benches' device count down (doc/failures/layout_replica_rows.rst).
    # The DAC share's rows end on VDD, so those dummies are tied to VDD: a dummy at the end of a
    # row on rnode puts its whole gate on rnode, and the share's once gave 12 deg less margin at tt
    # (doc/failures/layout_replica_dummies.rst).
    lo_x, ccm_x = lo_group_x(p_box)
    rc = rc_group_x(p_box)
    x_min, x_max = ccm_x - 140, rc["cc"] + um(CC) + 140
    row_w = max(width_of(UNIT_L, UNIT_ROW + 1), width_of(SHIFT_L, SHIFT_UNITS))
    span = row_w + 2 * (180 + RING_CLEAR + TAP)
    l_x0 = down((x_min + x_max - span) // 2)
    left = l_x0 + TAP + RING_CLEAR + 180
    l_bottom = n_box[3] + 4300
    # 24 units, comb below: their drain strips run straight up into the row above, whose rnode bus
    # serves both (a bus of their own put 13 fF more on rnode and took 0.3 deg of margin at tt,
    # signoff sim signoff/arclo_replica.toml replica --corner tt)
    units = at_left(d, "DAC share", left, l_bottom + TAP + RING_CLEAR + below({"bottom"}), UNIT_L,
                    UNIT_W, [["VDD", "rnode"] * (UNIT_ROW // 2) + ["VDD"]] * UNIT_ROWS,
                    ["bottom"] * UNIT_ROW, {"bottom": "VBP"}, [[], ["VDD"]] + [[]] * (UNIT_ROWS - 2),
                    lvt=True, pmos=True, side="bottom")
    # the other seven units, then XUH1 and XUH2 in series on uhalf; the strips up to the eighth
    # stand over the 24 units' strips
    last = at_left(d, "DAC share 31.5", left, units["bbox"][3] + RING_CLEAR + 180, UNIT_L, UNIT_W,
                   [["VDD", "rnode"] * 4 + ["uhalf", "VDD"]], ["top"] * 9, {"top": "VBP"},
                   [["rnode", "VDD"]], lvt=True, pmos=True, side="top")
    # level shift: the 17 returning units (XR) over the 17 feeding ones (XS), two units around
    # each drain; 17 is odd, so each row starts on a drain, and its dummy there holds 0.6 x 11.4 um
    # of gate on rnode or shift_gate, as the row of XR17 and XS17 did before. VDD ends both rows.
    shift = at_left(d, "level shift", left, last["bbox"][3] + BLOCK_GAP + below({"top", "bottom"}),
                    SHIFT_L, SHIFT_W, [["rnode", "VDD"] * 9, ["sg", "VDD"] * 9],
                    ["top"] * SHIFT_UNITS, {"top": "VBP"}, [["rnode"], ["sg"]],
                    lvt=True, pmos=True, side="top")
    l_box = (l_x0, l_bottom, l_x0 + span, shift["bbox"][3] + RING_CLEAR + TAP)
    l_ring = ring(d, l_box, "n")

    routes(d, dict(tails=tails, amp=amp, pair=pair, quad=quad, inputs=inputs, mirror=mirror,
                   units=units, last=last, loads=loads, amp_load=amp_load, out=out, shift=shift,
                   p_box=p_box, n_box=n_box, p_ring=p_ring, n_ring=n_ring, l_ring=l_ring,
                   lo_x=lo_x, ccm_x=ccm_x, rc=rc))
    return d


def bus(info, net):
    """The met2 buses of one net in a block, lowest first."""
    return sorted(info["buses"][net], key=lambda b: b[1])


def run(d, x, buses, ends=()):
    """core.trunk over the whole span of its buses and of the stacks at ends."""
    trunk(d, x, min([b[1] for b in buses] + list(ends)), max([b[3] for b in buses] + list(ends)), buses)


def net_columns(info, net):
    return [c for c in range(len(info["columns"])) if info["nets"][0][c] == net]


def mid(box):
    return down((box[0] + box[2]) // 2), down((box[1] + box[3]) // 2)


def routes(d, v):
    tails, amp, pair, quad = v["tails"], v["amp"], v["pair"], v["quad"]
    inputs, mirror, units, last = v["inputs"], v["mirror"], v["units"], v["last"]
    loads, amp_load, out, shift = v["loads"], v["amp_load"], v["out"], v["shift"]
    p_box, n_box, p_ring, n_ring, l_ring = v["p_box"], v["n_box"], v["p_ring"], v["n_ring"], v["l_ring"]

    # ---- VSS: the tails' sources on their own met2 plate down to the VSS point below the p+ ring;
    # XAT, XA6 and the mirror return on a met3 strap of their own that meets it only there
    pad_lo, pad_hi = p_box[1] - 2300, p_box[1] - 500
    x_lo = tails["columns"][0] - 300
    x_hi = tails["columns"][-1] + 300
    d.rect("met2", x_lo, pad_lo, x_hi, tails["top"])
    for c in net_columns(tails, "VSS"):
        strip_vias(d, tails, c, tails["bottom"] + 100, tails["top"] - 100)
    vss_point = (x_lo, pad_lo, x_hi, pad_hi)
    for layer in ("met3", "met4"):
        d.rect(layer, *vss_point)
    cuts(d, "via2", (x_lo + 100, pad_lo + 100, x_hi - 100, pad_hi - 100))
    cuts(d, "via3", (x_lo + 100, pad_lo + 100, x_hi - 100, pad_hi - 100))
    ring_side = p_ring["bottom"]
    cuts(d, "via", (-1000, ring_side[1] + 70, 1000, ring_side[3] - 70))   # the p+ ring, tied here alone
    d.text("met2", "VSS", vss_point)

    aux_lo, aux_hi = pad_lo - 2000, pad_lo - 1000
    plate = d.rect("met2", amp["columns"][0] - 300, aux_lo, amp["columns"][-1] + 300, amp["top"])
    for c in net_columns(amp, "VSS"):
        strip_vias(d, amp, c, amp["bottom"] + 100, amp["top"] - 100)
    cuts(d, "via2", (plate[0] + 100, aux_lo + 100, plate[2] - 100, aux_hi - 100))
    d.rect("met3", -1000, aux_lo, plate[2], aux_hi)
    d.rect("met3", -1000, aux_hi, 1000, pad_lo)
    run(d, 62000, mirror["buses"]["VSS"], [aux_lo + 500])

    # VBN: the tail and amplifier combs in one met1 line
    combs = [tails["combs"]["bottom"], amp["combs"]["bottom"]]
    d.rect("met1", combs[0][0], combs[0][1], combs[-1][2], combs[0][3])
    d.label("VBN", combs[0])

    # ---- the branch: rs from the tails to the pair, rd from the pair to the quad, rnode from the
    # quad to the loads, the DAC share, the level shift and the load resistor
    def bar_above(info, columns, x_end):
        """Drain strips lengthened above the diffusion and joined by a met1 bar out to x_end."""
        top = info["top"]
        xs = [info["columns"][c] for c in columns] + [x_end]
        for c in columns:
            extend(d, info, c, top, top + 640)
        return d.rect("met1", min(xs) - 130, top + 320, max(xs) + 130, top + 640)

    rs_bar = bar_above(tails, net_columns(tails, "rs"), 0)
    stack(d, 0, tails["top"] + 480, "met1", "met3")
    run(d, 0, pair["buses"]["rs"], [tails["top"] + 480])
    rd = bus(pair, "rd") + bus(quad, "rd")
    run(d, 2500, rd)
    low, high = pair["combs"]["bottom"], pair["combs"]["top"]     # VG: the pair's two combs
    x = max(low[0], high[0]) + 250
    stack(d, x, mid(low)[1], "met1", "met3")
    stack(d, x, mid(high)[1], "met1", "met3")
    vline(d, "met3", x, mid(low)[1], mid(high)[1], TRUNK)

    y_rn = 30000                       # rnode's met4 to the load resistor, above the mirror
    rnode_bar = bar_above(loads, net_columns(loads, "rnode"), 12750)
    stack(d, 12500, loads["top"] + 480, "met1", "met3")
    rnode = bus(quad, "rnode") + bus(last, "rnode") + bus(shift, "rnode")
    for c in net_columns(units, "rnode"):            # the units' drains straight up into the row above
        extend(d, units, c, units["top"], last["bottom"])
    run(d, 12500, rnode, [loads["top"] + 480, y_rn])
    for layer in ("met3", "met4"):                    # the load resistor's 67 uA: 25 via3, not one
        d.rect(layer, 11500, y_rn - 1000, 13500, y_rn + 1000)
    cuts(d, "via3", (11600, y_rn - 900, 13400, y_rn + 900))
    d.label("rnode", rnode_bar)

    # loads' sources: a met2 plate over the row, on up across the n+ ring to the VDD point and on
    # to the long rows' ring, which it ties
    vdd_lo, vdd_hi = n_box[3] + 300, n_box[3] + 3800
    x_lo = loads["columns"][0] - 300
    x_hi = loads["columns"][-1] + 300
    d.rect("met2", x_lo, loads["bottom"], x_hi, l_ring["bottom"][3])
    for c in net_columns(loads, "VDD"):
        strip_vias(d, loads, c, loads["bottom"] + 100, loads["top"] - 100)
    vdd_point = (x_lo, vdd_lo, x_hi, vdd_hi)
    for layer in ("met3", "met4"):
        d.rect(layer, *vdd_point)
    cuts(d, "via2", (x_lo + 100, vdd_lo + 100, x_hi - 100, vdd_hi - 100))
    cuts(d, "via3", (x_lo + 100, vdd_lo + 100, x_hi - 100, vdd_hi - 100))
    for ring_side in (n_ring["top"], l_ring["bottom"]):           # each n+ ring, tied here alone
        cuts(d, "via", (-1000, ring_side[1] + 70, 1000, ring_side[3] - 70))
    d.text("met2", "VDD", vdd_point)
    d.label("VLG", loads["combs"]["bottom"])

    # the other PMOS sources and the load resistor reach the VDD point on a met4 strap beside it
    rc = v["rc"]
    x_rl = rc["load"][1] + um(core.RES_W) // 2                  # XBR's centre line
    d.rect("met4", x_hi - 100, vdd_lo, x_rl + 1500, vdd_hi)
    for x, y in ((23000, bus(amp_load, "VDD")[0]), (35000, bus(out, "VDD")[0])):
        stack(d, x, mid(y)[1], "met2", "met4")
        vline(d, "met4", x, mid(y)[1], vdd_lo + 100, 500)
    # the long rows' sources: the units' buses and the level shift's strips, joined below its rows,
    # down one met4 line
    x_v = 30000
    low = shift["bottom"]
    vdd_columns = net_columns(shift, "VDD")
    for c in vdd_columns:
        extend(d, shift, c, low - 640, low)
    vdd_bar = d.rect("met1", shift["columns"][vdd_columns[0]] - 130, low - 640,
                     shift["columns"][vdd_columns[-1]] + 130, low - 320)
    for info in (units, last):
        stack(d, x_v, mid(bus(info, "VDD")[0])[1], "met2", "met4")
    stack(d, x_v, mid(vdd_bar)[1], "met1", "met4")
    vline(d, "met4", x_v, vdd_lo + 100, mid(vdd_bar)[1], 500)

    # VBP: the units' and the level shift's combs on one met3 line
    x_b = 45000
    combs = [units["combs"]["bottom"], last["combs"]["top"], shift["combs"]["top"]]
    for comb in combs:
        stack(d, x_b, mid(comb)[1], "met1", "met3")
    vline(d, "met3", x_b, mid(combs[0])[1], mid(combs[-1])[1], TRUNK)
    d.label("VBP", combs[0])

    # ---- the amplifier: atail, a1, a2, AMPO; rsh and sg of the level shift
    bar_above(amp, net_columns(amp, "atail"), 29500)
    stack(d, 29500, amp["top"] + 480, "met1", "met3")
    run(d, 29500, inputs["buses"]["atail"], [amp["top"] + 480])

    y_a2, y_ampo = 15000, 17000        # a2 and AMPO on met2 to the Miller RC, below the mirror
    ampo_bar = bar_above(amp, net_columns(amp, "AMPO"), 47000)
    stack(d, 47000, amp["top"] + 480, "met1", "met3")
    run(d, 47000, out["buses"]["AMPO"], [amp["top"] + 480, y_ampo])
    stack(d, 47000, y_ampo, "met2", "met3")
    d.label("AMPO", ampo_bar)

    comb = amp_load["combs"]["bottom"]
    d.rect("met1", 16250, comb[1], comb[2], comb[3])
    stack(d, 16500, mid(comb)[1], "met1", "met3")
    run(d, 16500, inputs["buses"]["a1"] + amp_load["buses"]["a1"], [mid(comb)[1]])
    a2 = bus(amp_load, "a2")[0]
    run(d, 18500, inputs["buses"]["a2"] + [a2])
    d.rect("met2", a2[0], a2[1], 43185, a2[3])
    comb = out["combs"]["bottom"]
    stack(d, 43000, mid(comb)[1], "met1", "met3")
    vline(d, "met2", 43000, mid(comb)[1], a2[3], 370)
    vline(d, "met3", 43000, y_a2, mid(comb)[1], TRUNK)
    stack(d, 43000, y_a2, "met2", "met3")

    comb = inputs["combs"]["bottom"]                      # rsh: XA2's gates to XSI's drain
    rsh = bus(mirror, "rsh")[0]
    y_rsh = mid(comb)[1]
    stack(d, comb[2] - 200, y_rsh, "met1", "met2")
    d.rect("met2", comb[2] - 360, y_rsh - 150, 31150, y_rsh + 150)
    d.rect("met2", 30850, y_rsh - 150, 31150, rsh[3])
    d.rect("met2", 30850, rsh[1], rsh[2], rsh[3])

    comb = mirror["combs"]["top"]                         # sg: XSD's diode, XSI's gate, the XS units
    stack(d, 66500, mid(comb)[1], "met1", "met3")
    run(d, 66500, mirror["buses"]["sg"] + shift["buses"]["sg"], [mid(comb)[1]])

    # ---- LO common mode, left of the p+ ring: XRCP and XRCN each two strips in series, all four
    # heads at the bottom; XCCM beyond them, locm over VSS
    top0 = p_box[1]
    head_y = top0 + 1080
    xs = v["lo_x"]
    body = um(LO_RES_L) // 2
    heads = [res_strip(d, x, top0, um(LO_RES_W), body) for x in xs]
    res_implants(d, xs[0], top0, xs[-1] + um(LO_RES_W), top0 + body + 2 * RES_HEAD)
    for a, b in ((0, 1), (2, 3)):
        d.rect("met1", heads[a]["top"][0], heads[a]["top"][1], heads[b]["top"][2], heads[a]["top"][3])
    d.rect("met1", heads[1]["bottom"][0], heads[1]["bottom"][1], heads[2]["bottom"][2],
           heads[1]["bottom"][3])
    x_lop, x_lon = mid(heads[0]["bottom"])[0], mid(heads[3]["bottom"])[0]
    x_locm = down((mid(heads[1]["bottom"])[0] + mid(heads[2]["bottom"])[0]) // 2)
    for x, net, comb in ((x_lop, "LOP", quad["combs"]["top"]), (x_lon, "LON", quad["combs"]["bottom"])):
        stack(d, x, head_y, "met1", "met3")
        y = mid(comb)[1]
        stack(d, comb[0] + 200, y, "met1", "met2")
        d.rect("met2", x - 185, y - 150, comb[0] + 360, y + 150)
        stack(d, x, y, "met2", "met3")
        vline(d, "met3", x, y, head_y, TRUNK)
        d.label(net, comb)
    stack(d, x_locm, head_y, "met1", "met4")
    comb = inputs["combs"]["top"]
    y = mid(comb)[1]
    stack(d, x_locm, y, "met3", "met4")
    vline(d, "met3", x_locm, y, head_y, TRUNK)
    hline(d, "met4", x_locm, comb[0] + 800, y, 500)
    stack(d, comb[0] + 800, y, "met1", "met4")
    d.label("VG", pair["combs"]["top"])

    ccm = mim(d, v["ccm_x"], pad_lo + 300, um(CLO))
    hline(d, "met4", x_locm, ccm["top"][2] - 200, head_y, 500)
    d.rect("met3", ccm["bottom"][2] - 500, pad_lo, vss_point[0] + 500, pad_hi)   # below the strips

    # ---- right of the p+ ring: the load resistor between two dummies, XSR and XCSR, XRZ and XCC
    xs = rc["load"]
    for x in (xs[0], xs[2]):
        d.rect("poly", x, top0, x + um(core.RES_W), top0 + um(core.RES_L) + 2 * RES_HEAD)
    r_load = res_strip(d, xs[1], top0, um(core.RES_W), um(core.RES_L))
    x_sr = rc["shift"]
    r_shift = res_strip(d, x_sr, top0, um(LO_RES_W), um(SHIFT_RES_L))
    res_implants(d, xs[0], top0, x_sr + um(LO_RES_W), top0 + um(core.RES_L) + 2 * RES_HEAD)
    # rnode: from the trunk on met4 above the mirror, down onto XBR's lower head
    head_stack(d, r_load["bottom"], "met4")
    hline(d, "met4", 12500, x_rl, y_rn, 2000)
    vline(d, "met4", x_rl, mid(r_load["bottom"])[1], y_rn, 2000)
    # VDD: XBR's upper head into the strap
    y = mid(r_load["top"])[1]
    head_stack(d, r_load["top"], "met4")
    vline(d, "met4", x_rl, y, vdd_lo + 100, 3000)

    # XCSR across XSR: rsh over rnode
    csr = mim(d, rc["csr"], top0, um(CSH))
    x = mid(r_shift["bottom"])[0]
    stack(d, x, head_y, "met1", "met3")
    hline(d, "met3", x_rl, csr["bottom"][0] + 100, head_y, 500)
    y = mid(r_shift["top"])[1]
    stack(d, x, y, "met1", "met4")
    x_c = csr["top"][0] + 600
    hline(d, "met4", x, x_c + 250, y, 500)
    vline(d, "met4", x_c, y, csr["top"][3] - 500, 500)
    d.rect("met2", rsh[0], rsh[1], x + 185, rsh[3])       # rsh from the mirror
    vline(d, "met2", x, mid(rsh)[1], y, 370)

    # XRZ from a2 to the Miller capacitor's plate; XCC: AMPO over cz
    x_rz = rc["zero"]
    r_zero = res_strip(d, x_rz, top0, um(LO_RES_W), um(ZERO_RES_L))
    res_implants(d, x_rz, top0, x_rz + um(LO_RES_W), top0 + um(ZERO_RES_L) + 2 * RES_HEAD)
    cc = mim(d, rc["cc"], top0, um(CC))
    x = mid(r_zero["top"])[0]
    y = mid(r_zero["top"])[1]
    stack(d, x, y, "met1", "met2")
    vline(d, "met2", x, y, y_a2, 370)
    hline(d, "met2", 43000, x, y_a2, 300)
    stack(d, x, head_y, "met1", "met3")
    hline(d, "met3", x, cc["bottom"][0] + 100, head_y, 500)
    x = x_rz - 700                     # 1.34 um or more from either MIM's met3 (capm.11)
    hline(d, "met2", 47000, x, y_ampo, 300)
    stack(d, x, y_ampo, "met2", "met4")
    hline(d, "met4", x, cc["top"][0] + 500, y_ampo, 500)


def write(d, path):
    """Origin at the lower left; a fixed timestamp, so the same sources give the same GDS."""
    x0, y0 = d.cell.bounding_box()[0]
    cell = d.cell.copy("arclo_replica", translation=(-x0, -y0))
    (x0, y0), (x1, y1) = cell.bounding_box()
    library = gdstk.Library("arclo_replica", unit=1e-6, precision=1e-9)
    library.add(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))
    print(f"arclo_replica: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um^2, wrote {path}")


PICTURE = """import sys
sys.path.insert(0, sys.argv[1])
import arclo_core_picture as picture
picture.CAPTION = ["arclo_replica: drawn by layout/arclo_replica.py", "picture: layout/arclo_core_picture.py"]
picture.SHOWN = picture.SHOWN | {(71, 20), (70, 44), (89, 44)}
sys.exit(picture.main(sys.argv[2:]))
"""


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 layout/arclo_replica.py OUT.gds [PICTURE.png]", file=sys.stderr)
        return 2
    gds = Path(argv[0])
    write(draw(), gds)
    if len(argv) == 2:
        python = os.environ.get("PYTHON_EXE")
        if not python:
            print("arclo_replica: PYTHON_EXE (a Python with the klayout module) is not set", file=sys.stderr)
            return 1
        # the core's picture script, with this block's caption and its met4 and MIM layers shown
        here = str(Path(__file__).resolve().parent)
        return subprocess.call([python, "-c", PICTURE, here, str(gds), argv[1]])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
