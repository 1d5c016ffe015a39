# ARCLO mixer core layout
import datetime
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# sizes, as in cells/arclo_core.spice (LVS compares total width and length within 1%)
PAIR_FINGERS = 16        # each of XPP and XPN
PAIR_FINGER_W = 4.0
PAIR_L = 0.25
QUAD_FINGERS = 8         # each of XQ1 .. XQ4; a multiple of 4
QUAD_FINGER_W = 3.0
QUAD_L = 0.15
TAIL_FINGERS = 28        # each of XTA and XTB
TAIL_FINGER_W = 9.0
TAIL_L = 3.0
TAIL_ROWS = 4
LOAD_UNITS = 4           # a side: XLP1 .. XLP4, XLN1 .. XLN4
LOAD_W = 15.0
LOAD_L = 3.0
RES_W = 1.41             # a kit width of res_high_po
RES_L = 46.0             # each of XRP and XRN
RES_SEGMENTS = 1         # strips a resistor: each more adds a head (2% of R) that the replica's copy lacks

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "poly_res": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "lvtn": (125, 44), "via3": (70, 44), "met4": (71, 20),
}
MET1_LABEL = (68, 5)
MET4_LABEL = (71, 5)

# rules and drawn widths, in nm
GRID = 5
LICON, LICON_SPACE = 170, 170
MCON, MCON_SPACE = 170, 190
VIA = 150
VIA2 = 200
STRIP = 330              # inner source/drain strip: licon with 80 to each gate
STRIP_END = 310          # outer strip: 60 diffusion beyond the licon
HEAD = 330               # poly around a licon
ENDCAP = 130
COMB_OFFSET = 340        # comb bar from the diffusion: endcap and poly spacing
GUARD_GAP = 300          # npc to npc between a comb and a guard line (npc spacing 270)
GUARD = HEAD + 40        # a guard line's npc: its poly and 20 each side
ROW_GAP = 600
STRAP = 260              # met1 over a source/drain strip
BAR = 300                # met2 bus over a row
TRUNK = 400              # met3 between rows
TAP = 410
RING_LI = 250
RING_MET1 = 290
RING_CLEAR = 600
BLOCK_GAP = 1000
RES_SPACE = 600
RES_HEAD = 2080          # poly beyond the resistor body: 2.0 licon slot and 80
SIDE_TRUNK = 2500        # dp and dn trunks from the centre line
VIA3 = 200
WIDE_SPACE = 280         # met2 beside met2 wider than 3 um (m2.3ab)
STACK_PAD = 600          # met3 under a supply stack


def um(value):
    """Microns to nm on the 5 nm grid."""
    nm = round(value * 1000)
    if nm % GRID:
        raise ValueError(f"{value} um is off the {GRID} nm grid")
    return nm


def down(value):
    return int(value) // GRID * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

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

    def cuts(self, layer, box, size, space):
        """As many square cuts as fit in box, centred."""
        x0, y0, x1, y1 = box
        if x1 - x0 < size or y1 - y0 < size:
            raise ValueError(f"no room for {layer} in {box}")
        nx = (x1 - x0 - size) // (size + space) + 1
        ny = (y1 - y0 - size) // (size + space) + 1
        ox = x0 + down((x1 - x0 - nx * size - (nx - 1) * space) // 2)
        oy = y0 + down((y1 - y0 - ny * size - (ny - 1) * space) // 2)
        for i in range(nx):
            for j in range(ny):
                x = ox + i * (size + space)
                y = oy + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def via(self, x, y):
        """met1 to met2 cut centred on x, y."""
        self.rect("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def via2(self, x, y):
        """met2 to met3 cut centred on x, y."""
        self.rect("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)

    def label(self, text, box):
        x0, y0, x1, y1 = box
        x, y = down((x0 + x1) // 2), down((y0 + y1) // 2)
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000),
                                  layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))


# finger rows

def mirrored(sequence):
    return sequence + sequence[::-1]


def finger_block(d, name, centre_x, bottom_y, l, w, rows, sides, combs, bars,
                 lvt, pmos, dummy_side):
    """Fingers of one length over stacked diffusion rows, a dummy at each end.

    rows: strip nets of each row, top row first (fingers + 1 each).
    sides: comb side of each finger's gate ("top" or "bottom"); polys run through every row.
    combs: gate net of each comb side. bars: met2 bus nets of each row, top first.
    A dummy's gate, drain and source share the net of the strip beside it, so LVS drops it.
    Returns the box, the met2 buses and met1 combs by net, and the met1 strip straps by net.
    """
    fingers = len(sides)
    nrows = len(rows)
    head = max(l, HEAD)
    strip_dummy = max(STRIP, head + 250 - l)     # room between a dummy head and the comb
    width = 2 * STRIP_END + 2 * l + 2 * strip_dummy + fingers * l + (fingers - 1) * STRIP
    x0 = down(centre_x - width // 2)

    # strips and gates along x
    strip_x = [(x0, x0 + STRIP_END)]
    gate_x = []
    x = x0 + STRIP_END
    widths = [strip_dummy] + [STRIP] * (fingers - 1) + [strip_dummy, STRIP_END]
    for strip in widths:
        gate_x.append((x, x + l))
        x += l
        strip_x.append((x, x + strip))
        x += strip
    dummy_left, dummy_right = gate_x[0], gate_x[-1]
    active = gate_x[1:-1]
    nets = [[row[0]] + list(row) + [row[-1]] for row in rows]

    # rows along y, top row first
    row_y = []
    for index in range(nrows):
        y = bottom_y + (nrows - 1 - index) * (w + ROW_GAP)
        row_y.append((y, y + w))
    top = row_y[0][1]
    bottom = row_y[-1][0]
    same_ends = all(n[0] == nets[0][0] for n in nets) and all(n[-1] == nets[0][-1] for n in nets)
    used = set(sides) | ({dummy_side} if same_ends else {"top", "bottom"})
    npc_bands = set()
    band = {"top": (top + COMB_OFFSET, top + COMB_OFFSET + HEAD),
            "bottom": (bottom - COMB_OFFSET - HEAD, bottom - COMB_OFFSET)}

    for y0, y1 in row_y:
        d.rect("diff", x0, y0, x0 + width, y1)

    # gates
    for (g0, g1), side in zip(active, sides):
        y_low = band["bottom"][0] if side == "bottom" else bottom - ENDCAP
        y_high = band["top"][1] if side == "top" else top + ENDCAP
        d.rect("poly", g0, y_low, g1, y_high)
    comb_met1 = {}
    for side, net in combs.items():
        chosen = [active[i] for i in range(fingers) if sides[i] == side]
        if not chosen:
            continue
        centre_first = (chosen[0][0] + chosen[0][1]) // 2
        centre_last = (chosen[-1][0] + chosen[-1][1]) // 2
        bar_x0 = down(centre_first - head // 2)
        bar_x1 = bar_x0 + (centre_last - centre_first) + head
        b0, b1 = band[side]
        d.rect("poly", bar_x0, b0, bar_x1, b1)
        contact = (b0 + 80, b0 + 80 + LICON)
        d.cuts("licon", (bar_x0 + 80, contact[0], bar_x1 - 80, contact[1]), LICON, LICON_SPACE)
        li = d.rect("li", bar_x0, contact[0], bar_x1, contact[1])
        d.cuts("mcon", (li[0] + 60, li[1], li[2] - 60, li[3]), MCON, MCON_SPACE)
        comb_met1[side] = d.rect("met1", li[0], li[1] - 30, li[2], li[3] + 30)

    def npc(side):
        if side not in npc_bands:
            b0, b1 = band[side]
            d.rect("npc", x0 - 100, b0 - 20, x0 + width + 100, b1 + 20)
            npc_bands.add(side)

    for side in combs:
        if side in sides:
            npc(side)

    # dummies: one poly through all rows when the end nets agree, else one a row
    def dummy(gate, outer, net_rows, side):
        g0, g1 = gate
        span = [row_y[i] for i in net_rows]
        b0, b1 = band[side]
        y_low = b0 if side == "bottom" else span[-1][0] - ENDCAP
        y_high = b1 if side == "top" else span[0][1] + ENDCAP
        d.rect("poly", g0, y_low, g1, y_high)
        centre = (g0 + g1) // 2
        hx0 = down(centre - head // 2)
        d.rect("poly", hx0, b0, hx0 + head, b1)
        contact = (b0 + 80, b0 + 80 + LICON)
        cx0 = down(centre - LICON // 2)
        d.rect("licon", cx0, contact[0], cx0 + LICON, contact[1])
        # li from the head to the outer strip's li column
        ox0, ox1 = outer
        column = (ox0 + 60, ox0 + 60 + LICON) if ox0 == x0 else (ox1 - 60 - LICON, ox1 - 60)
        lo = min(column[0], cx0 - 80)
        hi = max(column[1], cx0 + LICON + 80)
        d.rect("li", lo, contact[0], hi, contact[1])
        if side == "top":
            d.rect("li", column[0], span[0][1], column[1], contact[1])
        else:
            d.rect("li", column[0], contact[0], column[1], span[-1][0])
        npc(side)

    if same_ends:
        for gate, outer in ((dummy_left, strip_x[0]), (dummy_right, strip_x[-1])):
            dummy(gate, outer, list(range(nrows)), dummy_side)
    else:
        if nrows != 2:
            raise ValueError(f"{name}: split dummies need two rows")
        for gate, outer in ((dummy_left, strip_x[0]), (dummy_right, strip_x[-1])):
            dummy(gate, outer, [0], "top")
            dummy(gate, outer, [1], "bottom")

    # source/drain strips: li and met1, one piece over rows that share the net
    strap_x = []
    straps = {}
    for column, (s0, s1) in enumerate(strip_x):
        if column == 0:
            cx0 = s0 + 60
        elif column == len(strip_x) - 1:
            cx0 = s1 - 60 - LICON
        else:
            cx0 = s0 + down((s1 - s0 - LICON) // 2)
        m0 = down(cx0 + LICON // 2 - STRAP // 2)
        strap_x.append((m0, m0 + STRAP))
        index = 0
        while index < nrows:
            last = index
            while last + 1 < nrows and nets[last + 1][column] == nets[index][column]:
                last += 1
            for r in range(index, last + 1):
                y0, y1 = row_y[r]
                d.cuts("licon", (cx0, y0 + 60, cx0 + LICON, y1 - 60), LICON, LICON_SPACE)
                d.cuts("mcon", (cx0, y0 + 60, cx0 + LICON, y1 - 60), MCON, MCON_SPACE)
            span_top = row_y[index][1]
            span_bottom = row_y[last][0]
            d.rect("li", cx0, span_bottom - 20, cx0 + LICON, span_top + 20)
            strap = d.rect("met1", m0, span_bottom, m0 + STRAP, span_top)
            straps.setdefault(nets[index][column], []).append(strap)
            index = last + 1

    # met2 buses, one a net a row, with a via on each strip of that net
    buses = {}
    for r, row_bars in enumerate(bars):
        y0, y1 = row_y[r]
        count = len(row_bars)
        for k, net in enumerate(row_bars):
            centre_y = down(y1 - (k + 0.5) * w / count)
            columns = [c for c in range(len(strip_x)) if nets[r][c] == net]
            if not columns:
                raise ValueError(f"{name}: row {r} has no strip on {net}")
            xs = [(strap_x[c][0] + strap_x[c][1]) // 2 for c in columns]
            box = d.rect("met2", min(xs) - 160, centre_y - BAR // 2, max(xs) + 160, centre_y + BAR // 2)
            for x in xs:
                d.via(x, centre_y)
            buses.setdefault(net, []).append(box)

    # implants
    d.rect("psdm" if pmos else "nsdm", x0 - 125, bottom - 125, x0 + width + 125, top + 125)
    if lvt:
        d.rect("lvtn", x0 - 180, bottom - 180, x0 + width + 180, top + 180)

    low = band["bottom"][0] - 20 if "bottom" in used else bottom - 180
    high = band["top"][1] + 20 if "top" in used else top + 180
    bbox = (x0 - 180, low, x0 + width + 180, high)
    print(f"  {name}: {fingers} fingers x {nrows} row(s), l {l} nm, w {w} nm, "
          f"{width / 1000:.2f} x {(bbox[3] - bbox[1]) / 1000:.2f} um")
    return {"bbox": bbox, "buses": buses, "combs": comb_met1, "straps": straps}


def below(sides_used):
    """A finger block's box below its lowest diffusion edge."""
    return COMB_OFFSET + HEAD + 20 if "bottom" in sides_used else 180


def comb_span(d, comb, x0, x1):
    """Widen a finger block's comb bar, given by its met1 box, to x0..x1 on poly, li and met1
    (no more contacts), so that it faces the same strips as the block's other comb."""
    c0, c1 = comb[1] + 30, comb[3] - 30       # the contact row, as finger_block draws it
    b0 = c0 - 80
    d.rect("poly", x0, b0, x1, b0 + HEAD)
    d.rect("li", x0, c0, x1, c1)
    return d.rect("met1", x0, comb[1], x1, comb[3])


# rings

def ring(d, box, kind):
    """Tap ring inside box: p+ in p-substrate (VSS) or n+ in n-well (VDD)."""
    x0, y0, x1, y1 = box
    sides = [(x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1),
             (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)]
    for side in sides:
        d.rect("tap", *side)
    implant = "psdm" if kind == "p" else "nsdm"
    d.rect(implant, x0 - 125, y0 - 125, x1 + 125, y0 + TAP + 125)
    d.rect(implant, x0 - 125, y1 - TAP - 125, x1 + 125, y1 + 125)
    d.rect(implant, x0 - 125, y0 - 125, x0 + TAP + 125, y1 + 125)
    d.rect(implant, x1 - TAP - 125, y0 - 125, x1 + 125, y1 + 125)
    inset_li = (TAP - RING_LI) // 2
    inset_m1 = (TAP - RING_MET1) // 2
    centre = (TAP - LICON) // 2
    # contacts: along the horizontal sides, then the vertical sides between them
    d.cuts("licon", (x0 + 120, y0 + centre, x1 - 120, y0 + centre + LICON), LICON, LICON_SPACE)
    d.cuts("licon", (x0 + 120, y1 - centre - LICON, x1 - 120, y1 - centre), LICON, LICON_SPACE)
    d.cuts("licon", (x0 + centre, y0 + TAP + 170, x0 + centre + LICON, y1 - TAP - 170), LICON, LICON_SPACE)
    d.cuts("licon", (x1 - centre - LICON, y0 + TAP + 170, x1 - centre, y1 - TAP - 170), LICON, LICON_SPACE)
    d.cuts("mcon", (x0 + 120, y0 + centre, x1 - 120, y0 + centre + MCON), MCON, MCON_SPACE)
    d.cuts("mcon", (x0 + 120, y1 - centre - MCON, x1 - 120, y1 - centre), MCON, MCON_SPACE)
    d.cuts("mcon", (x0 + centre, y0 + TAP + 190, x0 + centre + MCON, y1 - TAP - 190), MCON, MCON_SPACE)
    d.cuts("mcon", (x1 - centre - MCON, y0 + TAP + 190, x1 - centre, y1 - TAP - 190), MCON, MCON_SPACE)
    met1 = []
    for layer, inset, store in (("li", inset_li, None), ("met1", inset_m1, met1)):
        for side in ((x0, y0 + inset, x1, y0 + TAP - inset), (x0, y1 - TAP + inset, x1, y1 - inset),
                     (x0 + inset, y0, x0 + TAP - inset, y1), (x1 - TAP + inset, y0, x1 - inset, y1)):
            box_drawn = d.rect(layer, *side)
            if store is not None:
                store.append(box_drawn)
    if kind == "n":
        d.rect("nwell", x0 - 180, y0 - 180, x1 + 180, y1 + 180)
    return {"bottom": met1[0], "top": met1[1], "left": met1[2], "right": met1[3]}


def tap_strip(d, x0, x1, y0):
    """p+ tap across a ring from side to side, with its contacts clear of the sides' own."""
    y1 = y0 + TAP
    d.rect("tap", x0, y0, x1, y1)
    d.rect("psdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    centre = (TAP - LICON) // 2
    d.cuts("licon", (x0 + TAP + 170, y0 + centre, x1 - TAP - 170, y0 + centre + LICON), LICON, LICON_SPACE)
    d.cuts("mcon", (x0 + TAP + 190, y0 + centre, x1 - TAP - 190, y0 + centre + MCON), MCON, MCON_SPACE)
    inset_li = (TAP - RING_LI) // 2
    inset_m1 = (TAP - RING_MET1) // 2
    d.rect("li", x0, y0 + inset_li, x1, y1 - inset_li)
    d.rect("met1", x0, y0 + inset_m1, x1, y1 - inset_m1)


def bus_to_ring(d, bus, ring_met1):
    """Stretch a met2 bus sideways to a ring's met1 side and drop a via there."""
    x0, y0, x1, y1 = bus
    side_x = (ring_met1[0] + ring_met1[2]) // 2
    if side_x < x0:
        d.rect("met2", side_x - 160, y0, x1, y1)
    else:
        d.rect("met2", x0, y0, side_x + 160, y1)
    d.via(side_x, (y0 + y1) // 2)


def trunk(d, x, y0, y1, buses):
    """met3 line at x from y0 to y1, with a via2 on every bus that it crosses."""
    d.rect("met3", x - TRUNK // 2, y0 - 100, x + TRUNK // 2, y1 + 100)
    for bx0, by0, bx1, by1 in buses:
        centre_y = (by0 + by1) // 2
        if not y0 <= centre_y <= y1:
            continue
        if bx0 > x - 185 or bx1 < x + 185:
            d.rect("met2", min(bx0, x - 185), by0, max(bx1, x + 185), by1)
        d.via2(x, centre_y)


# supplies: wide straps from the branch sources to one point on each rail

def label_on(d, text, box, layer):
    """A label at the centre of box on the given label layer (a pin on met4)."""
    x0, y0, x1, y1 = box
    x, y = down((x0 + x1) // 2), down((y0 + y1) // 2)
    d.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=layer[1]))


def supply_bands(d, x0, x1, y0, y1, buses):
    """met2 over x0..x1 from y0 to y1, in bands WIDE_SPACE clear of each bus that crosses it."""
    crossing = sorted((b[1], b[3]) for b in buses
                      if b[0] < x1 and b[2] > x0 and b[1] < y1 + WIDE_SPACE and b[3] > y0 - WIDE_SPACE)
    bands, y = [], y0
    for b0, b1 in crossing:
        if b0 - WIDE_SPACE - y >= 600:
            bands.append(d.rect("met2", x0, y, x1, b0 - WIDE_SPACE))
        y = max(y, b1 + WIDE_SPACE)
    if y1 - y >= 600:
        bands.append(d.rect("met2", x0, y, x1, y1))
    return bands


def supply_stacks(d, straps, bands, keep_out):
    """Cuts from each met1 strap through each met2 band it crosses up to met4.

    At each crossing: a column of vias on the strap, a met3 pad STACK_PAD wide over it, and
    columns of via2 and via3 on the pad. keep_out: met3 boxes (trunks) that a pad must clear by
    300 nm. Returns the cut counts of each crossing, (vias, via2s, via3s), in drawing order.
    """
    counts = []
    for sx0, sy0, sx1, sy1 in straps:
        x = (sx0 + sx1) // 2
        found = len(counts)
        for bx0, by0, bx1, by1 in bands:
            y0, y1 = max(sy0, by0) + 85, min(sy1, by1) - 85
            if y1 - y0 < 600 or sx0 < bx0 or sx1 > bx1:
                continue
            pad = (x - STACK_PAD // 2, y0, x + STACK_PAD // 2, y1)
            for k in keep_out:
                gap = max(k[0] - pad[2], pad[0] - k[2], k[1] - pad[3], pad[1] - k[3])
                if gap < 300:
                    raise ValueError(f"supply pad {pad} is {gap} nm from met3 {k}")
            before = len(d.cell.polygons)
            d.cuts("via", (x - VIA // 2, y0, x + VIA // 2, y1), VIA, 170)
            vias = len(d.cell.polygons) - before
            d.rect("met3", *pad)
            before = len(d.cell.polygons)
            d.cuts("via2", (x - VIA2 // 2, y0 + 100, x + VIA2 // 2, y1 - 100), VIA2, 200)
            via2s = len(d.cell.polygons) - before
            d.cuts("via3", (x - VIA3 // 2, y0 + 100, x + VIA3 // 2, y1 - 100), VIA3, 200)
            counts.append((vias, via2s, len(d.cell.polygons) - before - via2s))
        if len(counts) == found:
            raise ValueError(f"strap {sx0},{sy0} {sx1},{sy1} crosses no supply band")
    return counts


def plate_stack(d, box):
    """A met1 box joined to met4 over its whole area: vias, met2, via2s, met3, via3s."""
    x0, y0, x1, y1 = box
    d.cuts("via", (x0 + 85, y0 + 85, x1 - 85, y1 - 85), VIA, 170)
    d.rect("met2", x0, y0, x1, y1)
    d.cuts("via2", (x0 + 100, y0 + 100, x1 - 100, y1 - 100), VIA2, 200)
    d.rect("met3", x0, y0, x1, y1)
    d.cuts("via3", (x0 + 100, y0 + 100, x1 - 100, y1 - 100), VIA3, 200)


def guard_line(d, x0, x1, y, ring_box):
    """A VSS poly line from x0 to x1 with its npc from y up, contacted along its length through
    li and met1 like a comb bar, its li and met1 run out to the sides of the tap ring ring_box.
    Between two comb bars a tap strip left them 0.07 fF of poly side coupling in the extraction;
    this line, a poly edge facing each, leaves none. Returns its box (npc)."""
    b0, b1 = y + 20, y + 20 + HEAD
    d.rect("poly", x0, b0, x1, b1)
    contact = (b0 + 80, b0 + 80 + LICON)
    d.cuts("licon", (x0 + 80, contact[0], x1 - 80, contact[1]), LICON, LICON_SPACE)
    d.rect("li", ring_box[0], contact[0], ring_box[2], contact[1])
    d.cuts("mcon", (x0 + 60, contact[0], x1 - 60, contact[1]), MCON, MCON_SPACE)
    d.rect("met1", ring_box[0], contact[0] - 30, ring_box[2], contact[1] + 30)
    return d.rect("npc", x0 - 100, y, x1 + 100, b1 + 20)


def ring_tie(d, x, side):
    """One stack from a tap ring's horizontal met1 side at x up to met4. The ring carries no
    branch current, so one tie sets its potential; returns the met3 pad."""
    y = (side[1] + side[3]) // 2
    d.rect("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
    d.rect("met2", x - 250, y - 250, x + 250, y + 250)
    d.via2(x, y)
    pad = d.rect("met3", x - 250, y - 250, x + 250, y + 250)
    d.rect("via3", x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)
    return pad


# resistors

def resistor_head(d, sx, w, end, h0, h1):
    """Contacts of one res_high_po head (a 2.0 um licon slot, li, mcon); returns its met1."""
    slot0, slot1 = (h1 - 2000, h1) if end == "bottom" else (h0, h0 + 2000)
    if w >= 1410:
        for sx0 in (sx + 255, sx + w - 255 - 190):
            d.rect("licon", sx0, slot0, sx0 + 190, slot1)
    else:
        sx0 = sx + down((w - 190) // 2)
        d.rect("licon", sx0, slot0, sx0 + 190, slot1)
    li0, li1 = (h0, h1 + 80) if end == "bottom" else (h0 - 80, h1)
    d.rect("li", sx, li0, sx + w, li1)
    m0, m1 = (h0 + 30, h1 + 55) if end == "bottom" else (h0 - 55, h1 - 30)
    d.cuts("mcon", (sx + 80, m0 + 60, sx + w - 80, m1 - 60), MCON, MCON_SPACE)
    return d.rect("met1", sx + 50, m0, sx + w - 50, m1)


def resistor_array(d, centre_x, bottom_y, w, segment, vdd):
    """Dummy, RP segments, RN segments, dummy, mirrored about the centre line.

    Each resistor is RES_SEGMENTS straight strips joined in met1; LVS merges series
    segments, so the chain equals the schematic's single res_high_po of length RES_L.
    The IF ends are at the bottom, next to the loads; the VDD ends are strapped down to
    the met1 box vdd (the n+ ring's top side). Returns the met1 of each IF end.
    """
    count = 2 * RES_SEGMENTS + 2
    pitch = w + RES_SPACE
    x0 = down(centre_x - (count * w + (count - 1) * RES_SPACE) // 2)
    x1 = x0 + count * pitch - RES_SPACE
    length = segment + 2 * RES_HEAD
    heads = {}
    for k in range(count):
        sx = x0 + k * pitch
        d.rect("poly", sx, bottom_y, sx + w, bottom_y + length)
        if k in (0, count - 1):
            continue   # dummy strip: floating poly; without the 66/13 marker it is no device
        body0 = bottom_y + RES_HEAD
        body1 = body0 + segment
        d.rect("poly_res", sx, body0, sx + w, body1)
        for end, (h0, h1) in (("bottom", (bottom_y, body0)), ("top", (body1, bottom_y + length))):
            heads[(k, end)] = resistor_head(d, sx, w, end, h0, h1)
    d.rect("npc", x0 - 95, bottom_y - 95, x1 + 95, bottom_y + length + 95)
    d.rect("psdm", x0 - 110, bottom_y - 110, x1 + 110, bottom_y + length + 110)
    d.rect("rpm", x0 - 200, bottom_y - 200, x1 + 200, bottom_y + length + 200)

    # series chains, each from its outer segment (VDD) inward to the IF end at the bottom
    def join(a, b, end):
        left, right = heads[(min(a, b), end)], heads[(max(a, b), end)]
        d.rect("met1", left[0], left[1], right[2], left[3])

    rp = list(range(1, RES_SEGMENTS + 1))
    rn = list(range(2 * RES_SEGMENTS, RES_SEGMENTS, -1))
    first_end = "bottom" if RES_SEGMENTS % 2 == 0 else "top"
    for chain in (rp, rn):
        end = "bottom" if first_end == "top" else "top"
        for a, b in zip(chain, chain[1:]):
            join(a, b, end)
            end = "bottom" if end == "top" else "top"
    # VDD: straight down from a bottom end, or from a top end over the dummy and down outside
    for chain, outside in ((rp, -1), (rn, 1)):
        head = heads[(chain[0], first_end)]
        if first_end == "bottom":
            strap = d.rect("met1", head[0], vdd[1], head[2], head[1] + 10)
        elif outside < 0:
            d.rect("met1", x0 - 1500, head[1], head[2], head[3])
            strap = d.rect("met1", x0 - 1500, vdd[1], x0 - 500, head[3])
        else:
            d.rect("met1", head[0], head[1], x1 + 1500, head[3])
            strap = d.rect("met1", x1 + 500, vdd[1], x1 + 1500, head[3])
        d.rect("met1", min(strap[0], vdd[0]), vdd[1], max(strap[2], vdd[2]), vdd[3])
    box = (x0 - 1500, bottom_y - 200, x1 + 1500, bottom_y + length + 200)
    print(f"  resistors: {RES_SEGMENTS} segment(s) of {segment / 1000:.3f} um a side, "
          f"{(box[2] - box[0]) / 1000:.2f} x {(box[3] - box[1]) / 1000:.2f} um")
    return {"bbox": box, "IFP": heads[(rp[-1], "bottom")], "IFN": heads[(rn[-1], "bottom")]}


def resistor_vdd_bar(centre_x, bottom_y, w, segment):
    """The met1 box over the top heads of resistor_array's strips, which are the VDD ends when
    RES_SEGMENTS is odd; passed to resistor_array as its vdd box, it joins them in one bar."""
    if RES_SEGMENTS % 2 == 0:
        raise ValueError("RES_SEGMENTS must be odd: the VDD ends are then the top heads")
    count = 2 * RES_SEGMENTS + 2
    x0 = down(centre_x - (count * w + (count - 1) * RES_SPACE) // 2)
    x1 = x0 + count * (w + RES_SPACE) - RES_SPACE
    top = bottom_y + segment + 2 * RES_HEAD
    return (x0 - 1500, top - RES_HEAD - 55, x1 + 1500, top - 30)


# patterns

def pair_pattern():
    """ABBA units of two fingers around a drain; src strips between units."""
    units = PAIR_FINGERS // 2
    if PAIR_FINGERS % 2:
        raise ValueError("PAIR_FINGERS must be even: fingers come in pairs around a drain")
    half = ["A" if (k % 4) in (0, 3) else "B" for k in range(units)]
    sequence = mirrored(half)
    if sequence.count("A") != units:
        # odd unit count: the closest interleave; centroids differ by a part of a unit
        sequence = ["A" if (k % 4) in (0, 3) else "B" for k in range(2 * units)]
    strips = ["src"]
    sides = []
    for unit in sequence:
        strips += ["dp" if unit == "A" else "dn", "src"]
        sides += ["top" if unit == "A" else "bottom"] * 2
    return strips, sides


def quad_pattern():
    """Two rows; each half row cycles the four devices, the second half mirrors the first.

    Row A strips cycle IFP dn IFN dp, row B IFN dp IFP dn, so the fingers above each other
    share an LO phase and one poly serves both rows. Each device is centred in each row,
    and the two rows swap IFP/IFN and dp/dn, so each of those nets has as many strips and
    end dummies as its partner.
    """
    if QUAD_FINGERS % 4:
        raise ValueError("QUAD_FINGERS must be a multiple of 4")
    half = QUAD_FINGERS   # fingers in a half row: all four devices, QUAD_FINGERS / 4 each
    rows = []
    for cycle in (["IFP", "dn", "IFN", "dp"], ["IFN", "dp", "IFP", "dn"]):
        first = [cycle[i % 4] for i in range(half + 1)]
        rows.append(first + first[-2::-1])
    phase = {frozenset(("dp", "IFP")): "top", frozenset(("dn", "IFN")): "top",
             frozenset(("dp", "IFN")): "bottom", frozenset(("dn", "IFP")): "bottom"}
    sides = [phase[frozenset(rows[0][i:i + 2])] for i in range(len(rows[0]) - 1)]
    check = [phase[frozenset(rows[1][i:i + 2])] for i in range(len(rows[1]) - 1)]
    if sides != check:
        raise AssertionError("quad rows disagree on LO phase")
    return rows, sides


def tail_pattern():
    """XTA and XTB share all their nets, so LVS sees one device of both widths and any
    finger may belong to either: read as alternating two-finger units, they interdigitate."""
    total = 2 * TAIL_FINGERS
    if total % TAIL_ROWS or (total // TAIL_ROWS) % 2:
        raise ValueError("2 * TAIL_FINGERS / TAIL_ROWS must be an even whole number")
    per_row = total // TAIL_ROWS
    strips = ["VSS"] + ["src", "VSS"] * (per_row // 2)
    return [strips] * TAIL_ROWS, ["bottom"] * per_row


def load_pattern():
    """Two rows of two-finger units around a drain, P N ... over N P ...: a cross-coupled
    common centroid in which both sides have the same neighbours."""
    if LOAD_UNITS % 2:
        raise ValueError("LOAD_UNITS must be even: units are two fingers around a drain")
    units = LOAD_UNITS // 2
    rows = []
    for first in ("IFP", "IFN"):
        other = "IFN" if first == "IFP" else "IFP"
        strips = ["VDD"]
        for k in range(units):
            strips += [first if k % 2 == 0 else other, "VDD"]
        rows.append(strips)
    return rows, ["bottom"] * LOAD_UNITS


# the core

# Supply drops, by hand from the drawn widths, at tt: tail current 340 uA (6 uA a finger), load
# PMOS 97 uA a side (24 uA a finger), load resistors 72 uA a side (doc/operating.txt, pmos_ua and
# pair_ua). Sheet resistances typical (kit's Magic tech file): li 12.8 ohm/sq, met1 and met2
# 0.125, met3 and met4 0.047; cuts: via 4.5 ohm, via2 and via3 3.41 ohm. A strip's own licon and
# mcon cuts are part of its finger and left out (the replica's fingers have the same).
#
# Before (tails' met2 buses, 0.3 um, one via on each strip, to the 0.29 um met1 of the p+ ring
# sides, VSS labelled mid bottom side; loads the same to the n+ ring, VDD labelled mid top side):
#   tail sources above VSS: bottom side 168 uA x 0.427 ohm/um (met1 and li) x 27.8 um = 1.99 mV,
#   ring side up to the row's bus 0.27 to 1.37 mV, the bus's end via 42 uA x 4.5 = 0.19 mV, the
#   bus 0.08 to 0.28 mV, a strip's via 0.03 to 0.05 mV: 2.6 to 3.9 mV (0.6 to 1.9 mV from the
#   ring's lower corners), 3.4 mV current-weighted.
#   load sources below VDD: top side 0.61 mV to the corners, ring side 0.35 and 0.68 mV to the
#   two rows, end via 49 uA x 4.5 = 0.22 mV, bus 0.09 to 0.16 mV, a strip's via 0.11 to 0.22 mV:
#   1.4 to 1.9 mV. Resistor VDD ends: 0.34 mV along the top side and 6.3 ohm of 1 um met1 strap,
#   0.45 mV: 0.81 mV.
# After (every tail source strap and load source strap through met2 bands and stacked cuts to one
# met4 sheet; one VSS point, one VDD point; the rings carry no branch current):
#   tail sources above VSS: a stack of 12 vias, 9 via2 and 9 via3 carries 6 uA (27, 21 and 21
#   carry 12 uA): 7 uV; the sheet 55.95 um wide, 340 uA x 0.047 x 40 um / (2 x 56 um) = 6 uV
#   down, and (0.047 / pi) x ln(28 um / 2 um) x 340 uA = 13 uV into a 4 um landing at the
#   point: 0.01 to 0.03 mV.
#   load sources below VDD: a stack of 10 vias, 7 via2 and 7 via3 carries 12 uA (20, 16 and 16
#   carry 22 uA; 22, 17 and 17 carry 29 uA): 18 uV at most; the sheet 22.65 um wide carries
#   195 uA over 51.6 um from the loads to the point, 21 uV, and 6 uV across the loads:
#   0.03 to 0.05 mV. Resistor VDD ends: the cuts over one head alone (24 vias, 15 via2,
#   15 via3) at 72 uA give 46 uV, an upper bound (the whole bar's 192, 130 and 130 cuts
#   share it): 0.05 mV at most.
# A block drawn the same way whose drops are also 0 to 0.05 mV differs from these by 0.05 mV at
# most.


def draw(path):
    d = Drawing("arclo_core")
    print("arclo_core: drawing")
    quad_rows, quad_sides = quad_pattern()
    pair_strips, pair_sides = pair_pattern()
    tail_rows, tail_sides = tail_pattern()
    load_rows, load_sides = load_pattern()

    # stack from the bottom: tails, pair, quad inside the p+ ring; loads in the n-well; resistors
    # tails in two blocks, each with a tap strip above it: no diffusion 15 um from a tap (LU.2);
    # one src bus a row, the rest of each row's met2 is the VSS strap (below)
    half = TAIL_ROWS // 2
    tail_blocks, strips = [], []
    y = below({"bottom"})
    for part in range(2):
        block = finger_block(d, f"tails {part + 1}", 0, y, um(TAIL_L), um(TAIL_FINGER_W),
                             tail_rows[part * half:(part + 1) * half], tail_sides, {"bottom": "VBN"},
                             [["src"]] * half, lvt=False, pmos=False, dummy_side="bottom")
        tail_blocks.append(block)
        strip_y = block["bbox"][3] + RING_CLEAR
        strips.append(strip_y)
        y = strip_y + TAP + RING_CLEAR + below({"bottom"})
    # the pair between two VSS guard lines at equal distance from its combs: the upper one
    # shields the pair's top comb (RFGP) from the quad's bottom comb (LON), which without it
    # reached RFGP alone (0.52 fF) so that LO on one gate mixed down to an IF offset; the lower
    # one gives the bottom comb (RFGN) the same neighbour and shields it from the tails' gates
    guards = [strips[-1] + TAP + GUARD_GAP]
    y = guards[0] + GUARD + GUARD_GAP + below({"top", "bottom"})
    pair = finger_block(d, "pair", 0, y, um(PAIR_L), um(PAIR_FINGER_W), [pair_strips], pair_sides,
                        {"top": "RFGP", "bottom": "RFGN"}, [["dp", "src", "dn"]],
                        lvt=True, pmos=False, dummy_side="top")
    guards.append(pair["bbox"][3] + GUARD_GAP)
    y = guards[1] + GUARD + GUARD_GAP + below({"top", "bottom"})
    quad = finger_block(d, "quad", 0, y, um(QUAD_L), um(QUAD_FINGER_W), quad_rows, quad_sides,
                        {"top": "LOP", "bottom": "LON"},
                        [["IFP", "IFN", "dp", "dn"], ["dp", "dn", "IFP", "IFN"]],
                        lvt=True, pmos=False, dummy_side="top")
    # each comb bar of the quad and of the pair spans the same strips as its partner: the LOP bar
    # ends one finger short of the LON bar on each side, and so faced the dp straps fully and
    # two of the dn straps only at its ends (LOP to dp 0.54 fF, to dn 0.48 fF); LO reaching dp
    # and dn unequally mixes down to an IF offset
    for block, short, full in ((quad, "top", "bottom"), (pair, "bottom", "top")):
        block["combs"][short] = comb_span(d, block["combs"][short], block["combs"][full][0],
                                          block["combs"][full][2])
    inner = [b["bbox"] for b in tail_blocks + [pair, quad]]
    p_box = (min(b[0] for b in inner) - RING_CLEAR - TAP, min(b[1] for b in inner) - RING_CLEAR - TAP,
             max(b[2] for b in inner) + RING_CLEAR + TAP, max(b[3] for b in inner) + RING_CLEAR + TAP)
    p_ring = ring(d, p_box, "p")
    for strip_y in strips:
        tap_strip(d, p_box[0], p_box[2], strip_y)
    for guard_y in guards:
        guard_line(d, p_box[0] + TAP + 300, p_box[2] - TAP - 300, guard_y, p_box)
    print(f"  p+ ring around the NMOS devices, {len(strips)} tap strips across the tails, "
          f"VSS guard lines below and above the pair")

    # loads in the n-well ring, 1 um of substrate between the well and the p+ ring; the IF buses
    # only, the rest of each row's met2 is the VDD strap (below)
    n_bottom = p_box[3] + BLOCK_GAP + 180
    load_y = n_bottom + TAP + RING_CLEAR + below({"bottom"})
    loads = finger_block(d, "loads", 0, load_y, um(LOAD_L), um(LOAD_W), load_rows, load_sides,
                         {"bottom": "VLG"}, [["IFP", "IFN"], ["IFN", "IFP"]],
                         lvt=True, pmos=True, dummy_side="bottom")
    lb = loads["bbox"]
    n_box = (lb[0] - RING_CLEAR - TAP, n_bottom, lb[2] + RING_CLEAR + TAP, lb[3] + RING_CLEAR + TAP)
    n_ring = ring(d, n_box, "n")
    print("  n-well with n+ ring around the loads")

    # resistors above the n-well, their VDD ends (top heads) joined in one met1 bar
    segment = um(RES_L / RES_SEGMENTS)
    res_y = n_box[3] + 180 + BLOCK_GAP + 200
    vdd_bar = resistor_vdd_bar(0, res_y, um(RES_W), segment)
    resistors = resistor_array(d, 0, res_y, um(RES_W), segment, vdd_bar)

    # the two tail combs joined on met3 beside the src trunk
    pads = []
    for block in tail_blocks:
        comb = block["combs"]["bottom"]
        centre_y = down((comb[1] + comb[3]) // 2)
        d.rect("met1", -SIDE_TRUNK - 160, centre_y - 160, -SIDE_TRUNK + 160, centre_y + 160)
        d.via(-SIDE_TRUNK, centre_y)
        pads.append(d.rect("met2", -SIDE_TRUNK - 160, centre_y - 160, -SIDE_TRUNK + 160, centre_y + 160))
    trunk(d, -SIDE_TRUNK, pads[0][1] + 60, pads[-1][3] - 60, pads)
    vbn_trunk = (-SIDE_TRUNK - TRUNK // 2, pads[0][1] - 40, -SIDE_TRUNK + TRUNK // 2, pads[-1][3] + 40)

    # trunks, mirrored about the centre line: IF from the resistor ends through the loads to
    # the quad's lower row, dp and dn from the quad to the pair, src from the pair to the tails.
    # Each pair of trunks spans the same rows, so IFP and IFN, dp and dn see the same wiring.
    if_trunks = []
    if_low = min(b[1] for net in ("IFP", "IFN") for b in quad["buses"][net])
    for net in ("IFP", "IFN"):
        head = resistors[net]
        x = down((head[0] + head[2]) // 2)
        pad = d.rect("met2", x - 320, head[1] + 100, x + 320, head[1] + 900)
        d.via(x - 160, head[1] + 300)
        d.via(x + 160, head[1] + 300)
        trunk(d, x, if_low, pad[3], quad["buses"][net] + loads["buses"][net] + [pad])
        if_trunks.append((x - TRUNK // 2, if_low - 100, x + TRUNK // 2, pad[3] + 100))
        d.label(net, head)
    d_high = max(b[3] for net in ("dp", "dn") for b in quad["buses"][net])
    d_low = min(b[1] for net in ("dp", "dn") for b in pair["buses"][net])
    for net, x in (("dp", -SIDE_TRUNK), ("dn", SIDE_TRUNK)):
        trunk(d, x, d_low, d_high, quad["buses"][net] + pair["buses"][net])
    tail_src = [b for block in tail_blocks for b in block["buses"]["src"]]
    low = min(b[1] for b in tail_src)
    high = max(b[3] for b in pair["buses"]["src"])
    trunk(d, 0, low, high, tail_src + pair["buses"]["src"])
    src_trunk = (-TRUNK // 2, low - 100, TRUNK // 2, high + 100)

    # VSS: the tail sources' straps, through met2 bands and stacks on every VSS strip, to one
    # met4 sheet over the tails, which meets the VSS pin at the middle of its lower edge; the
    # p+ ring and tap strips reach it through one tie there and carry no tail current
    stacks = {}
    for block in tail_blocks:
        vss = block["straps"]["VSS"]
        bands = supply_bands(d, min(s[0] for s in vss) - 200, max(s[2] for s in vss) + 200,
                             min(s[1] for s in vss), max(s[3] for s in vss),
                             [b for buses in block["buses"].values() for b in buses] + pads)
        stacks.setdefault("VSS", []).extend(supply_stacks(d, vss, bands, [src_trunk, vbn_trunk]))
    vss_point = ring_tie(d, 0, p_ring["bottom"])
    vss_sheet = d.rect("met4", p_box[0], p_box[1], p_box[2], strips[-1] + TAP)
    label_on(d, "VSS", vss_point, MET4_LABEL)

    # VDD: the load sources' straps the same way to one met4 sheet over the loads and the
    # resistors, which meets the VDD pin over the resistors' VDD bar; the n+ ring ties to it once
    vdd = loads["straps"]["VDD"]
    bands = supply_bands(d, min(s[0] for s in vdd) - 200, max(s[2] for s in vdd) + 200,
                         min(s[1] for s in vdd), max(s[3] for s in vdd),
                         [b for buses in loads["buses"].values() for b in buses])
    stacks["VDD"] = supply_stacks(d, vdd, bands, if_trunks)
    ring_tie(d, 0, n_ring["top"])
    plate_stack(d, vdd_bar)
    vdd_sheet = d.rect("met4", n_box[0], n_box[1], n_box[2], vdd_bar[3])
    label_on(d, "VDD", vdd_bar, MET4_LABEL)
    for net, sheet in (("VSS", vss_sheet), ("VDD", vdd_sheet)):
        cuts = stacks[net]
        print(f"  {net}: {len(cuts)} stacks, {min(c[0] for c in cuts)} to {max(c[0] for c in cuts)} vias each, "
              f"met4 sheet {(sheet[2] - sheet[0]) / 1000:.2f} x {(sheet[3] - sheet[1]) / 1000:.2f} um")

    # ports
    d.label("VBN", tail_blocks[0]["combs"]["bottom"])
    d.label("RFGP", pair["combs"]["top"])
    d.label("RFGN", pair["combs"]["bottom"])
    d.label("LOP", quad["combs"]["top"])
    d.label("LON", quad["combs"]["bottom"])
    d.label("VLG", loads["combs"]["bottom"])

    # origin at the lower left
    x0, y0 = d.cell.bounding_box()[0]
    d.cell = d.cell.copy("arclo_core", translation=(-x0, -y0))
    (x0, y0), (x1, y1) = d.cell.bounding_box()
    library = gdstk.Library("arclo_core", unit=1e-6, precision=1e-9)
    library.add(d.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))   # fixed: same sources, same GDS
    print(f"arclo_core: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um^2, wrote {path}")


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 layout/arclo_core.py OUT.gds [PICTURE.png]", file=sys.stderr)
        return 2
    gds = Path(argv[0])
    draw(gds)
    if len(argv) == 2:
        python = os.environ.get("PYTHON_EXE")
        if not python:
            print("arclo_core: PYTHON_EXE (a Python with the klayout module) is not set", file=sys.stderr)
            return 1
        picture = Path(__file__).with_name("arclo_core_picture.py")
        return subprocess.call([python, str(picture), str(gds), argv[1]])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
