#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# layout/draw_core.py   Core, varactor and band array layouts
# -----------------------------------------------------------------------------
import os
import pathlib
import sys

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db          # noqa: E402
import sg13g2_pycell_lib         # noqa: E402,F401  registers SG13_dev
from layers import LAYER, TEXT   # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "gds"

# ---- Device sizes, as in circuits/*.sp (um)
CORE_EMITTERS = 5                  # vco_core XQ1A, XQ1B, XQ2A, XQ2B  Nx
CORE_CAP      = 13.17              # vco_core XC1P, XC1N, XC2P, XC2N  w
CORE_C1_L     = 19.74              # vco_core XC1P, XC1N  l, 390 fF
CORE_C2_L     = 9.87               # vco_core XC2P, XC2N  l, 195 fF
CORE_BASE_R   = (1.0, 11.0)        # vco_core XRB1, XRB2  w, l
BANK_CAP      = 3.3                # band_unit XCUP, XCUN
BANK_SWITCH   = (10.0, 0.13, 2)    # band_unit XMSW  w, l, ng
BANK_BIAS_R   = (0.5, 9.36, 7)     # band_unit XRSP, XRSN  w, l, b
VAR_HALF      = (26.0, 0.2, 26)    # varactor XMVPA, XMVPB, XMVNA, XMVNB  w, l, ng
SEG_END       = (1.0, 0.9, 1)      # varactor XMCPA, XMCPB, XMCNA, XMCNB, a quarter each row end  w, l, ng
VAR_CAP       = (34.0, 21.0)       # varactor XCCP, XCCN  w, l
VAR_BIAS_R    = (0.5, 6.0)         # varactor XRGP, XRGN  w, l
VAR_BUS_GAP   = 1.54               # diffusion bus beyond the row ends

# ---- Band array plan: bit of each unit, row 0 at the bottom
BANK_PLAN = [
    "33233",
    "21012",
    "33233",
]

layout = db.Layout()
layout.dbu = 0.001
pcells = {}


# ---- Drawing helpers
def layer(name):
    return layout.layer(*LAYER[name])


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        kit_params = {k: (f"{v}u" if isinstance(v, float) else v) for k, v in params.items()}
        pcells[key] = layout.create_cell(name, "SG13_dev", kit_params)
    return pcells[key]


def place(parent, child, x, y, mirror=False):
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, x, y)
    parent.insert(db.DCellInstArray(child.cell_index(), trans))
    return trans


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, bottom, top, x, y, columns=2, rows=2):
    stack = pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
                  vt1_columns=2, vt1_rows=2, vt2_columns=1, vt2_rows=1)
    place(cell, stack, x, y)


def cut(cell, name, x, y, size):
    rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(*TEXT[metal])).insert(db.DText(text, x, y))


def extent(cell, name, trans=db.DTrans()):
    """Boxes of one layer in a placed child, in the parent's um."""
    region = db.Region(cell.begin_shapes_rec(layer(name))).merged()
    return sorted((trans * box.to_dtype(layout.dbu) for box in (p.bbox() for p in region.each())),
                  key=lambda box: (box.left, box.bottom))


def drawn_width(cell, ng):
    """Channel width that the PCell drew: it falls back to the minimum without an error."""
    active = extent(cell, "Activ")
    return round(active[0].height() * ng, 3)


def mos(name, w, l, ng):
    cell = pcell(name, w=w, l=l, ng=str(ng))
    if abs(drawn_width(cell, ng) - w) > 1e-3:
        raise SystemExit(f"{name} w={w} ng={ng}: the PCell drew w={drawn_width(cell, ng)}")
    return cell


def substrate_ring(cell, x1, y1, x2, y2, width=1.0):
    """ptap ring labelled VSS, its sides as four PCells that do not overlap."""
    gap = 0.4
    horizontal = pcell("ptap1", w=x2 - x1, l=width)
    vertical = pcell("ptap1", w=width, l=y2 - y1 - 2 * width - 2 * gap)
    place(cell, horizontal, x1, y1)
    place(cell, horizontal, x1, y2 - width)
    place(cell, vertical, x1, y1 + width + gap)
    place(cell, vertical, x2 - width, y1 + width + gap)
    for x in (x1, x2 - width):
        rect(cell, "Metal1", x + 0.2, y1 + 0.5, x + width - 0.2, y2 - 0.5)
    label(cell, "Metal1", "VSS", x1 + width / 2, y1 + width / 2)


# -----------------------------------------------------------------------------
# Band array
# -----------------------------------------------------------------------------
# A unit is symmetric about x = 0 but for its stubs and tie. From the bottom:
# the row's signal channel, the two folded bias resistors, the switch, the MIM
# pair. The switch's fingers reach up into the gap between the MIMs.
UNIT_PITCH    = 16.0          # TopMetal2 columns on the unit boundaries, 2 um apart from the dummy bar
TRACK_PITCH   = 0.5
TRACK_WIDTH   = 0.24
TRACKS        = ["G0", "G1", "G2", "G3", "S0", "S1", "S2", "S3", "VSS"]
RES_Y         = 6.0
SWITCH_Y      = 18.6
CAP_Y         = 21.6
UNIT_HEIGHT   = 26.2
GATE_STUB_X   = -1.0
GATE_CONTACTS = 4             # one row, as wide as the switch's active
VIA1_PITCH    = 0.41
BIAS_STUB_X   = 1.0
TIE_X         = 4.0
TIE_SIZE      = 1.0
RUN_X         = 6.15          # SWP (left, Metal1) and SWN (right, Metal2) risers
CAP_X         = 2.4           # inner MIM edge, TopMetal1 of the dummy's middle stack 1.64 um clear
COLUMN_WIDTH  = 2.0
BAR_Y         = 8.0           # TP and TN bars over the top dummy row's resistors, clear of its MIMs
FEED          = 3             # boundary of the TP feed, TN on the next one
FEED_PAD_X    = 13.0          # pads at the top edge reach the varactor's through-bars


def track_y(name):
    return 0.4 + TRACK_PITCH * TRACKS.index(name)


def draw_unit(dummy):
    cell = layout.create_cell("band_dummy" if dummy else "band_unit")
    switch_w, switch_l, fingers = BANK_SWITCH
    bias_w, bias_l, bends = BANK_BIAS_R

    # bias resistors, bias ends inside
    resistor = pcell("rppd", w=bias_w, l=bias_l, b=str(bends))
    left = place(cell, resistor, -5.7, RES_Y)
    right = place(cell, resistor, 5.7, RES_Y, mirror=True)
    outer_left, inner_left = extent(resistor, "Metal1", left)
    inner_right, outer_right = extent(resistor, "Metal1", right)
    rect(cell, "Metal1", inner_left.left, RES_Y - 0.43, inner_right.right, RES_Y - 0.17)
    via(cell, "Metal1", "Metal3", BIAS_STUB_X, RES_Y - 0.3)
    rect(cell, "Metal3", BIAS_STUB_X - 0.15, 0.1, BIAS_STUB_X + 0.15, RES_Y - 0.3)

    # switch: even strips SWP on a Metal1 bar below, odd strips SWN strapped on
    # Metal2 over their length. A dummy has none, because its MIMs alone set the
    # array's edge, and idle switches would slow every whole-circuit transient.
    switch = mos("nmos", switch_w, switch_l, fingers)
    active = extent(switch, "Activ")[0]
    half = active.width() / 2
    trans = db.DTrans(db.DTrans.R0, -half, SWITCH_Y)
    if not dummy:
        place(cell, switch, -half, SWITCH_Y)
        strips = extent(switch, "Metal1", trans)
        finger_mid = SWITCH_Y + active.height() / 2
        vias = int((active.height() - 0.5) / VIA1_PITCH) + 1
        for index, strip in enumerate(strips):
            x = strip.center().x
            if index % 2 == 0:
                rect(cell, "Metal1", strip.left, SWITCH_Y - 0.56, strip.right, strip.bottom)
            else:
                rect(cell, "Metal1", x - 0.105, strip.bottom, x + 0.105, strip.top)
                rect(cell, "Metal2", x - 0.105, strip.bottom + 0.1, x + 0.105, strip.top - 0.1)
                for k in range(vias):
                    cut(cell, "Via1", x, finger_mid + (k - (vias - 1) / 2) * VIA1_PITCH, 0.19)
        rect(cell, "Metal1", -RUN_X - 0.15, SWITCH_Y - 0.56, strips[-1].right, SWITCH_Y - 0.30)
        rect(cell, "Metal2", strips[1].center().x - 0.105, finger_mid - 0.15, RUN_X + 0.15, finger_mid + 0.15)

    # substrate tie beside the switch, below the SWN bar to the VSS track
    tie = pcell("ptap1", w=TIE_SIZE, l=TIE_SIZE)
    place(cell, tie, TIE_X - TIE_SIZE / 2, SWITCH_Y)
    rect(cell, "Metal1", TIE_X - 0.15, SWITCH_Y - 0.6, TIE_X + 0.15, SWITCH_Y + 0.5)
    via(cell, "Metal1", "Metal3", TIE_X, SWITCH_Y - 0.6)
    rect(cell, "Metal3", TIE_X - 0.15, 0.1, TIE_X + 0.15, SWITCH_Y - 0.6)

    # gate: poly bar over the finger ends, as wide as the active, one row of contacts
    gates = extent(switch, "GatPoly", trans)
    poly_top = max(box.top for box in gates)
    if not dummy:
        rect(cell, "GatPoly", -half, poly_top, half, poly_top + 0.3)
        via(cell, "GatPoly", "Metal1", 0.0, poly_top + 0.15, columns=GATE_CONTACTS, rows=1)
    rect(cell, "Metal1", GATE_STUB_X - 0.15, poly_top + 0.02, -GATE_STUB_X + 0.15, poly_top + 0.28)
    rect(cell, "Metal1", GATE_STUB_X - 0.15, poly_top + 0.02, GATE_STUB_X + 0.15, poly_top + 0.9)
    via(cell, "Metal1", "Metal3", GATE_STUB_X, poly_top + 0.9)
    rect(cell, "Metal3", GATE_STUB_X - 0.15, 0.1, GATE_STUB_X + 0.15, poly_top + 0.9)

    # risers from the resistors' outer ends to the MIM bottom plates
    cap_mid = CAP_Y + BANK_CAP / 2
    rect(cell, "Metal1", -RUN_X - 0.15, outer_left.bottom, outer_left.right, outer_left.top)
    rect(cell, "Metal1", -RUN_X - 0.15, outer_left.bottom, -RUN_X + 0.15, cap_mid)
    via(cell, "Metal1", "Metal5", -RUN_X, cap_mid)
    rect(cell, "Metal1", outer_right.left, outer_right.bottom, RUN_X + 0.35, outer_right.top)
    via(cell, "Metal1", "Metal2", RUN_X, outer_right.center().y)
    rect(cell, "Metal2", RUN_X - 0.15, outer_right.center().y, RUN_X + 0.15, cap_mid)
    via(cell, "Metal2", "Metal5", RUN_X, cap_mid)

    # MIM pair, top plates up to TopMetal2
    cap = pcell("cmim", w=BANK_CAP, l=BANK_CAP)
    place(cell, cap, -CAP_X - BANK_CAP, CAP_Y)
    place(cell, cap, CAP_X, CAP_Y)
    plate = CAP_X + BANK_CAP / 2
    for x in (-plate, plate):
        cut(cell, "TopVia2", x, cap_mid, 0.9)
    if dummy:
        # top plates tied to the gate, which the array puts on VSS
        rect(cell, "TopMetal2", -plate - 0.95, cap_mid - 1.0, plate + 0.95, cap_mid + 1.0)
        via(cell, "Metal1", "TopMetal2", 0.0, cap_mid)
        rect(cell, "Metal1", -0.15, poly_top + 0.02, 0.15, cap_mid)
    else:
        edge = UNIT_PITCH / 2
        rect(cell, "TopMetal2", -edge, cap_mid - 1.0, -plate + 0.95, cap_mid + 1.0)
        rect(cell, "TopMetal2", plate - 0.95, cap_mid - 1.0, edge, cap_mid + 1.0)
    return cell


def draw_band_array():
    top = layout.create_cell("band_array")
    unit, dummy = draw_unit(False), draw_unit(True)
    rows, columns = len(BANK_PLAN) + 2, len(BANK_PLAN[0]) + 2
    width = columns * UNIT_PITCH

    # units, every other column mirrored so that neighbours share a column bus.
    # Inner nets are labelled with their schematic names, so that benches can
    # probe them on the extracted netlist, where like units are interchangeable.
    counts = {}
    for row in range(rows):
        y = row * UNIT_HEIGHT
        for column in range(columns):
            x = (column + 0.5) * UNIT_PITCH
            inside = 0 < row < rows - 1 and 0 < column < columns - 1
            bit = BANK_PLAN[row - 1][column - 1] if inside else None
            place(top, unit if inside else dummy, x, y, mirror=column % 2 == 0)
            side = -1 if column % 2 == 0 else 1
            stub_x = [x + side * GATE_STUB_X, x + side * BIAS_STUB_X, x + side * TIE_X]
            tracks = (f"G{bit}", f"S{bit}", "VSS") if inside else ("VSS", "VSS", "VSS")
            for stub, track in zip(stub_x, tracks):
                cut(top, "Via2", stub, y + track_y(track), 0.19)
            group = f"U{bit}" if inside else "DM"
            counts[group] = counts.get(group, 0) + 1
            name = f"X{group}{chr(64 + counts[group])}" if inside else f"XDM{counts[group]:02d}"
            label(top, "Metal1", f"{name}/SWP", x - side * RUN_X, y + RES_Y + 3.0)
            label(top, "Metal2", f"{name}/SWN", x + side * RUN_X, y + RES_Y + 3.0)

        # signal channel, spines on the left
        for index, track in enumerate(TRACKS):
            if track != "VSS" and not 0 < row < rows - 1:
                continue
            spine = -1.0 - 0.6 * index
            ty = y + track_y(track)
            rect(top, "Metal2", spine - 0.15, ty - TRACK_WIDTH / 2, width, ty + TRACK_WIDTH / 2)
            cut(top, "Via2", spine, ty, 0.19)
    for index, track in enumerate(TRACKS):
        spine = -1.0 - 0.6 * index
        rect(top, "Metal3", spine - 0.15, -2.0, spine + 0.15, (rows - 1) * UNIT_HEIGHT + track_y("VSS") + 0.2)
        if track == "VSS":
            via(top, "Metal1", "Metal3", spine, -4.3)
            rect(top, "Metal3", spine - 0.15, -4.3, spine + 0.15, -2.0)
        else:
            label(top, "Metal3", track, spine, -1.5)

    # TopMetal2 column buses on the boundaries of the real units, TP and TN
    # alternating, joined by a bar pair in the top dummy row. The TN bar runs on
    # TopMetal1, and each TN column drops to TopMetal1 where it crosses the TP
    # bar. The feed leaves the bars' middle for the top edge, where the
    # varactor's through-bars abut.
    tp_bar = (rows - 1) * UNIT_HEIGHT + BAR_Y
    tn_bar = tp_bar + 4.0
    pad = rows * UNIT_HEIGHT + 1.5
    spur = CAP_Y + BANK_CAP / 2
    low = UNIT_HEIGHT + spur - 1.0
    tp_columns = [boundary * UNIT_PITCH for boundary in range(1, columns) if boundary % 2 == 1]
    tn_columns = [boundary * UNIT_PITCH for boundary in range(1, columns) if boundary % 2 == 0]
    half = COLUMN_WIDTH / 2
    tp_feed, tn_feed = FEED * UNIT_PITCH, (FEED + 1) * UNIT_PITCH
    axis = (tp_feed + tn_feed) / 2
    for x in tp_columns:
        rect(top, "TopMetal2", x - half, low, x + half, tp_bar + 2.0)
    for x in tn_columns:
        rect(top, "TopMetal2", x - half, low, x + half, tp_bar - 2.0)
        rect(top, "TopMetal1", x - half, tp_bar - 3.9, x + half, tn_bar + 2.0)
        cut(top, "TopVia2", x, tp_bar - 2.95, 0.9)
    # the TN bar rises to TopMetal2 only under the TN feed: a TopVia2 elsewhere
    # on the bar would have no TopMetal2 above it
    cut(top, "TopVia2", tn_feed, tn_bar + 1.0, 0.9)
    rect(top, "TopMetal2", tp_columns[0] - half, tp_bar, tp_columns[-1] + half, tp_bar + 2.0)
    rect(top, "TopMetal1", tn_columns[0] - half, tn_bar, tn_columns[-1] + half, tn_bar + 2.0)

    rect(top, "TopMetal2", tp_feed - half, tp_bar, tp_feed + half, pad + 2.0)
    rect(top, "TopMetal2", tn_feed - half, tn_bar, tn_feed + half, pad + 2.0)
    rect(top, "TopMetal2", axis - FEED_PAD_X, pad, tp_feed + half, pad + 2.0)
    rect(top, "TopMetal2", tn_feed - half, pad, axis + FEED_PAD_X, pad + 2.0)
    label(top, "TopMetal2", "TP", tp_feed, pad + 1.0)
    label(top, "TopMetal2", "TN", tn_feed, pad + 1.0)

    substrate_ring(top, -9.0, -5.0, width + 2.0, rows * UNIT_HEIGHT + 1.5)
    return top


# -----------------------------------------------------------------------------
# Core
# -----------------------------------------------------------------------------
# Q1A, Q2A, Q2B, Q1B from the top in one column on the pair's axis. Each half
# takes its collector out to one side and its base to the other, so TP, B2 and
# the caps of the P side sit left, their mirror images right.
CORE_ROWS     = [("Q1A", "TP", "B1"), ("Q2A", "TN", "B2"), ("Q2B", "TN", "B2"), ("Q1B", "TP", "B1")]
ROW_PITCH     = 7.6
TIE_GAP       = 2.0           # substrate strip between the middle rows
BASE_BUS_X    = 8.6
COLLECTOR_X   = 11.75         # TopMetal2 collector buses, 2.5 um wide
CAP_INNER     = 14.6          # MIM edge nearest the axis
CAP_GAP       = 4.9           # junction stack's TopMetal1 1.64 um from both plates
TAIL_HALF     = 3.0
RING          = (31.0, -30.5, 22.5)


def draw_vco_core():
    top = layout.create_cell("vco_core")
    npn = pcell("npn13G2", Nx=CORE_EMITTERS)
    centre = extent(npn, "EmWind")
    centre_x = (centre[0].left + centre[-1].right) / 2

    # transistors, collectors and bases out to their sides
    row_y = [(1.5 - row) * ROW_PITCH + (TIE_GAP / 2 if row < 2 else -TIE_GAP / 2) for row in range(4)]
    for (_, collector, _), y in zip(CORE_ROWS, row_y):
        trans = place(top, npn, -centre_x, y)
        bars = extent(npn, "Metal1", trans)
        base_bar, collector_bar = min(bars, key=lambda box: box.bottom), max(bars, key=lambda box: box.top)
        out = -1 if collector == "TP" else 1
        rect(top, "Metal1", out * (COLLECTOR_X + 0.35), collector_bar.bottom, -out * collector_bar.right, collector_bar.bottom + 0.98)
        via(top, "Metal1", "TopMetal2", out * COLLECTOR_X, collector_bar.bottom + 0.49, columns=3)
        rect(top, "Metal1", -out * (BASE_BUS_X + 0.35), base_bar.top - 0.78, out * base_bar.right, base_bar.top)
        via(top, "Metal1", "Metal3", -out * BASE_BUS_X, base_bar.top - 0.39)
        for x in (-2.4, 0.0, 2.4):
            via(top, "Metal2", "Metal4", x, y)

    # tail down the axis on Metal3 and Metal4
    for metal in ("Metal3", "Metal4"):
        rect(top, metal, -TAIL_HALF, RING[1] - 1.0, TAIL_HALF, row_y[0] + 0.4)
    label(top, "Metal3", "TAIL", 0.0, RING[1] - 0.5)

    # substrate strip between the middle rows, tied out to the ring on Metal2
    strip = pcell("ptap1", w=11.0, l=0.8)
    place(top, strip, -5.5, -0.4)
    for side in (-1, 1):
        via(top, "Metal1", "Metal2", side * 5.0, 0.0)
        via(top, "Metal1", "Metal2", side * (RING[0] - 0.5), 0.0)
        rect(top, "Metal2", side * 5.0, -0.2, side * (RING[0] - 0.5), 0.2)

    # base resistors below the column, VB bar between their lower ends
    base_w, base_l = CORE_BASE_R
    resistor = pcell("rppd", w=base_w, l=base_l, b="0")
    res_y = row_y[3] - 15.3
    for side in (-1, 1):
        trans = place(top, resistor, side * 6.0 - base_w / 2, res_y)
        low, high = extent(resistor, "Metal1", trans)
        rect(top, "Metal1", side * (BASE_BUS_X + 0.35), high.bottom, side * (6.0 - base_w / 2), high.top)
        via(top, "Metal1", "Metal3", side * BASE_BUS_X, high.center().y)
        rect(top, "Metal3", side * BASE_BUS_X - 0.3, high.center().y, side * BASE_BUS_X + 0.3, row_y[0] - 1.0)
        label(top, "Metal3", "B2" if side < 0 else "B1", side * BASE_BUS_X, high.center().y + 1.0)
    rect(top, "Metal1", -6.0 - base_w / 2, low.bottom, 6.0 + base_w / 2, low.top)
    via(top, "Metal1", "Metal2", 4.5, low.center().y)
    rect(top, "Metal2", 4.35, RING[1] - 1.0, 4.65, low.center().y)
    label(top, "Metal2", "VB", 4.5, RING[1] - 0.5)

    # collector buses through the cell: the inductor lands on the top edge and
    # the varactor abuts the bottom edge
    for side, name in ((-1, "TP"), (1, "TN")):
        rect(top, "TopMetal2", side * (COLLECTOR_X - 1.25), RING[1] - 1.0, side * (COLLECTOR_X + 1.25), RING[2] + 1.5)
        label(top, "TopMetal2", name, side * COLLECTOR_X, RING[2] + 1.0)

    # base dividers: C1 above (collector on the top plate), C2 below (VSS on the bottom plate)
    upper_cap = pcell("cmim", w=CORE_CAP, l=CORE_C1_L)
    lower_cap = pcell("cmim", w=CORE_CAP, l=CORE_C2_L)
    for side in (-1, 1):
        left = min(side * CAP_INNER, side * (CAP_INNER + CORE_CAP))
        upper_y, lower_y = CAP_GAP / 2, -CAP_GAP / 2 - CORE_C2_L
        place(top, upper_cap, left, upper_y)
        place(top, lower_cap, left, lower_y)
        middle = left + CORE_CAP / 2
        columns = [middle + 2.0 * k - 5.0 for k in range(6)]
        for x in columns:
            for k in range(int((CORE_C1_L - 2.2) / 2.0)):
                cut(top, "TopVia2", x, upper_y + 1.55 + 2.0 * k, 0.9)
            for k in range(int((CORE_C2_L - 2.2) / 2.0)):
                cut(top, "TopVia2", x, lower_y + CORE_C2_L - 1.55 - 2.0 * k, 0.9)
        reach = side * (abs(middle) + 5.95)
        rect(top, "TopMetal2", side * (COLLECTOR_X - 1.25), upper_y + 0.6, reach, upper_y + CORE_C1_L - 0.6)
        rect(top, "TopMetal2", side * (COLLECTOR_X + 3.25), lower_y + 0.6, reach, 1.05)

        # junction of C1's bottom plate and C2's top plate, out to the base bus
        via(top, "Metal5", "TopMetal2", middle, 0.0, columns=1, rows=1)
        rect(top, "Metal5", middle - 0.35, 0.0, middle + 0.35, upper_y - 0.55)
        rect(top, "Metal5", middle, -0.35, side * BASE_BUS_X, 0.35)
        via(top, "Metal3", "Metal5", side * BASE_BUS_X, 0.0)

        # C2 bottom plates to the ring
        tab = side * (CAP_INNER + CORE_CAP + 0.6 + 0.35)
        via(top, "Metal1", "Metal5", tab, lower_y + CORE_C2_L / 2)
        rect(top, "Metal1", tab, lower_y + CORE_C2_L / 2 - 0.3, side * (RING[0] - 0.5), lower_y + CORE_C2_L / 2 + 0.3)

    substrate_ring(top, -RING[0], RING[1], RING[0], RING[2])
    return top


# -----------------------------------------------------------------------------
# Varactor
# -----------------------------------------------------------------------------
# Rows P, N, N, P from the top in one NWell, diffusions out to their own side.
# Each row holds a tuning half in the middle, gates to VTUNE on the axis, and a
# compensation quarter at each end, gates to VCOMP on a line of its own each
# side, so that both segments share the rows' common centroid. Coupling caps
# and bias resistors outside.
VAR_ROWS      = ["SP", "SN", "SN", "SP"]
VAR_PITCH     = 3.6
SEG_GAP       = 1.0           # active of a compensation quarter to the tuning half
VCOMP_Y       = -7.0          # Metal4 bar joining the two VCOMP lines, below the rows
VAR_BIAS_GAP  = 1.8           # well edge to the bias resistors' axis


def draw_varactor():
    top = layout.create_cell("varactor")
    width, length, fingers = VAR_HALF
    device = mos("pmos", width, length, fingers)
    half = extent(device, "Activ")[0].width() / 2
    segment = mos("pmos", *SEG_END)
    seg_width = extent(segment, "Activ")[0].width()
    outer = half + SEG_GAP + seg_width
    seg_x = half + SEG_GAP + seg_width / 2
    bus_x = outer + VAR_BUS_GAP
    cap_w, cap_l = VAR_CAP
    well_bottom = (1.5 - 3) * VAR_PITCH - 0.5 - 3.0
    resistor_y = well_bottom - VAR_BIAS_GAP
    ring = (bus_x + cap_w + 3.35, min(-cap_l / 2 - 2.4, resistor_y - 2.3), max(13.0, cap_l / 2 + 2.4))

    # rows: diffusion strips joined below, gate fingers joined above
    row_y = [(1.5 - row) * VAR_PITCH - 0.5 for row in range(4)]
    for net, y in zip(VAR_ROWS, row_y):
        placed = [(device, place(top, device, -half, y), 0.0)]
        for side in (-1, 1):
            left = side * seg_x - seg_width / 2
            placed.append((segment, place(top, segment, left, y), side * seg_x))
        strips = sorted((strip for cell, trans, _ in placed for strip in extent(cell, "Metal1", trans)),
                        key=lambda box: box.left)
        for strip in strips:
            rect(top, "Metal1", strip.left, y - 0.56, strip.right, strip.bottom)
        side = -1 if net == "SP" else 1
        rect(top, "Metal1", side * (bus_x + 0.35), y - 0.76, -side * strips[-1].right, y - 0.50)
        via(top, "Metal1", "Metal5", side * bus_x, y - 0.63)
        for cell, trans, x in placed:
            gates = extent(cell, "GatPoly", trans)
            poly_top = max(box.top for box in gates)
            rect(top, "GatPoly", gates[0].left, poly_top, gates[-1].right, poly_top + 0.3)
            contacts = gates[2::4] if cell is device else gates
            for gate in contacts:
                via(top, "GatPoly", "Metal1", gate.center().x, poly_top + 0.15, columns=2 if cell is device else 1, rows=1)
            rect(top, "Metal1", gates[0].left, poly_top + 0.02, gates[-1].right, poly_top + 0.28)
            rect(top, "Metal1", x - 0.35, poly_top + 0.02, x + 0.35, poly_top + 0.7)
            via(top, "Metal1", "Metal3", x, poly_top + 0.7)

    # VTUNE down the axis
    rect(top, "Metal3", -0.3, ring[1] - 1.0, 0.3, row_y[0] + 2.0)
    label(top, "Metal3", "VTUNE", 0.0, ring[1] - 0.5)

    # VCOMP: a Metal3 line over each end, joined on Metal4 below the rows and
    # taken to the bottom edge on Metal2, left of the axis as VVAR is right
    for side in (-1, 1):
        rect(top, "Metal3", side * seg_x - 0.3, VCOMP_Y - 0.3, side * seg_x + 0.3, row_y[0] + 2.0)
        via(top, "Metal3", "Metal4", side * seg_x, VCOMP_Y)
    rect(top, "Metal4", -seg_x - 0.3, VCOMP_Y - 0.3, seg_x + 0.3, VCOMP_Y + 0.3)
    via(top, "Metal2", "Metal4", -2.0, VCOMP_Y)
    rect(top, "Metal2", -2.15, ring[1] - 1.0, -1.85, VCOMP_Y)
    label(top, "Metal2", "VCOMP", -2.0, ring[1] - 0.5)

    # NWell with a tie above and below, joined on Metal2 at both sides
    well_x = outer + 1.2
    well_top, well_bottom = row_y[0] + 4.2, row_y[3] - 3.0
    rect(top, "NWell", -well_x, well_bottom, well_x, well_top)
    tie = pcell("ntap1", w=2 * outer + 1.2, l=1.0)
    for y in (well_top - 1.6, well_bottom + 0.6):
        place(top, tie, -outer - 0.6, y)
        for side in (-1, 1):
            via(top, "Metal1", "Metal2", side * (outer + 0.3), y + 0.5, rows=1)
    for side in (-1, 1):
        rect(top, "Metal2", side * (outer + 0.15), well_bottom + 1.1, side * (outer + 0.45), well_top - 1.1)
    label(top, "Metal1", "VCC", 0.0, well_top - 1.1)

    # Bias resistors lie along the bottom of the well, outer ends under the
    # diffusion buses, so that the cell is no taller than its caps need: the
    # cell's height is a tank wire of the macro.
    bias_w, bias_l = VAR_BIAS_R
    resistor = pcell("rppd", w=bias_w, l=bias_l, b="0")
    head = extent(resistor, "Metal1")[0].center().y
    inner = []
    for side in (-1, 1):
        x = -bus_x - head + bias_l if side < 0 else bus_x + head
        trans = db.DTrans(db.DTrans.R90, x, resistor_y)
        top.insert(db.DCellInstArray(resistor.cell_index(), trans))
        heads = extent(resistor, "Metal1", trans)
        far, near = (heads[0], heads[1]) if side < 0 else (heads[1], heads[0])
        inner.append(near)
        via(top, "Metal1", "Metal5", side * bus_x, far.center().y)
        rect(top, "Metal5", side * bus_x - 0.35, far.center().y, side * bus_x + 0.35, row_y[0] - 0.3)
        label(top, "Metal5", "SP" if side < 0 else "SN", side * bus_x, far.center().y + 1.0)
    bar_y = inner[0].center().y
    rect(top, "Metal1", inner[0].left, bar_y - 0.15, inner[1].right, bar_y + 0.15)
    via(top, "Metal1", "Metal2", 2.0, bar_y, rows=1)
    rect(top, "Metal2", 1.85, ring[1] - 1.0, 2.15, bar_y)
    label(top, "Metal2", "VVAR", 2.0, ring[1] - 0.5)

    # coupling caps: bottom plate on the diffusion bus, top plate up to TP and TN
    cap = pcell("cmim", w=cap_w, l=cap_l)
    for side, name in ((-1, "TP"), (1, "TN")):
        inner = bus_x + 0.35 + 0.6
        left = -inner - cap_w if side < 0 else inner
        place(top, cap, left, -cap_l / 2)
        middle = left + cap_w / 2
        for dx in (-4.0, -2.0, 0.0, 2.0, 4.0):
            for dy in (-4.0, -2.0, 0.0, 2.0, 4.0):
                cut(top, "TopVia2", middle + dx, dy, 0.9)
        rect(top, "TopMetal2", middle - 4.95, -4.95, middle + 4.95, ring[2] + 1.5)
        label(top, "TopMetal2", name, middle, ring[2] + 1.0)

        # through-bar in line with the core's collector bus, which abuts from above
        rect(top, "TopMetal2", side * (COLLECTOR_X - 1.25), ring[1] - 1.0, side * max(COLLECTOR_X + 1.25, abs(middle) - 3.0), ring[2] + 1.5)

    substrate_ring(top, -ring[0], ring[1], ring[0], ring[2])
    return top


# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------
def write(cell):
    OUT.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    layout.write(str(OUT / f"{cell.name}.gds"), options)


if __name__ == "__main__":
    write(draw_band_array())
    write(draw_vco_core())
    write(draw_varactor())
