#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# layout/draw_ppf.py   Polyphase filter layout, sized from its schematic
# -----------------------------------------------------------------------------
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import draw_core as core         # noqa: E402  helpers, layers and the kit's PCells
from draw_core import db         # noqa: E402

SCHEMATIC = core.ROOT / "circuits" / "iq_ppf.sp"
PHASES    = 4

# ---- Clearances of the kit's rules (um)
TM1_SPACE = 1.64                 # TM1.b
TM2_SPACE = 2.0                  # TM2.b
TM2_WIDTH = 2.0                  # TM2.a
M5_SPACE  = 0.6                  # wide Metal5 plates, with margin over M5.e
MIM_PLATE = 0.6                  # Metal5 beyond the MIM (MIM.c)
TV2_SIZE  = 0.9
TV2_EDGE  = 0.5                  # TopMetal1 and TopMetal2 around a TopVia2
MARGIN    = 0.1
HEAD_GAP  = 0.5                  # Metal1 between the heads of the two resistors of a phase

# ---- Wires (um)
STRAP     = 0.6                  # Metal5 straps to the bottom plates
FEED      = 1.0                  # Metal3 input feeds
FEED_GAP  = 0.8
STUB      = 1.0                  # Metal5 output stubs
RING      = 1.0                  # substrate ring width
RING_GAP  = 1.5                  # plates to the ring


# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------
def value(text):
    """A length in um from '2u' or '2e-6'."""
    text = text.lower()
    return float(text[:-1]) if text.endswith("u") else float(text) * 1e6


def read_schematic(path=SCHEMATIC):
    """Ports and {name: (nodes, w, l)} of the iq_ppf subcircuit."""
    ports, devices, inside = None, {}, False
    for raw in path.read_text().splitlines():
        line = re.split(r"[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == "iq_ppf":
            ports, inside = words[2:], True
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            break
        name = words[0].upper()
        if not re.fullmatch(r"X[RC][12][0-3]", name):
            raise SystemExit(f"draw_ppf: {path.name}: {name} is not a filter device; only XR10..XR23 and XC10..XC23 are drawn")
        model = "rppd" if name[1] == "R" else "cap_cmim"
        if model not in words:
            raise SystemExit(f"draw_ppf: {path.name}: {name} is not a {model}")
        at = words.index(model)
        nodes = [node.upper() for node in words[1:at]]
        params = dict(word.lower().split("=", 1) for word in words[at + 1:])
        if set(params) != {"w", "l"} or len(nodes) != (3 if model == "rppd" else 2):
            raise SystemExit(f"draw_ppf: {path.name}: {name} needs its nodes and w and l alone: {raw.strip()}")
        devices[name] = (nodes, value(params["w"]), value(params["l"]))
    if ports is None:
        raise SystemExit(f"draw_ppf: {path.name} holds no .subckt iq_ppf")
    missing = [f"X{kind}{stage}{k}" for kind in "RC" for stage in (1, 2) for k in range(PHASES)
               if f"X{kind}{stage}{k}" not in devices]
    if missing:
        raise SystemExit(f"draw_ppf: {path.name} lacks {', '.join(missing)}")
    return [port.upper() for port in ports], devices


def nets_of(ports, devices):
    """Nets of the drawn ring: phase k of a stage takes its resistor from input k
    and its capacitor's top plate from input k-1."""
    inputs = [devices[f"XR1{k}"][0][0] for k in range(PHASES)]
    middle = [devices[f"XR1{k}"][0][1] for k in range(PHASES)]
    outputs = [devices[f"XR2{k}"][0][1] for k in range(PHASES)]
    bulk = devices["XR10"][0][2]
    wanted = {}
    for k in range(PHASES):
        wanted[f"XR1{k}"] = [inputs[k], middle[k], bulk]
        wanted[f"XC1{k}"] = [inputs[k - 1], middle[k]]
        wanted[f"XR2{k}"] = [middle[k], outputs[k], bulk]
        wanted[f"XC2{k}"] = [middle[k - 1], outputs[k]]
    wrong = [name for name, nodes in wanted.items() if devices[name][0] != nodes]
    if wrong:
        raise SystemExit(f"draw_ppf: the drawn ring does not match {', '.join(sorted(wrong))}")
    if inputs[0] != inputs[1] or inputs[2] != inputs[3] or inputs[0] == inputs[2]:
        raise SystemExit("draw_ppf: phases 0 and 1 must share one input, phases 2 and 3 the other")
    if len(set(middle + outputs + [inputs[0], inputs[2], bulk])) != 2 * PHASES + 3:
        raise SystemExit("draw_ppf: the middle and output nodes must be distinct nets")
    if bulk != "VSS":
        raise SystemExit(f"draw_ppf: the resistors' bulk is {bulk}; the substrate ring is VSS")
    outside = [net for net in (inputs[0], inputs[2], *outputs, bulk) if net not in ports]
    if outside:
        raise SystemExit(f"draw_ppf: {', '.join(outside)} must be ports of iq_ppf")
    return {"input": inputs, "output": outputs, "bulk": bulk}


# -----------------------------------------------------------------------------
# Drawing in the frame of one phase
# -----------------------------------------------------------------------------
class Quarter:
    """Draws in the frame of phase k: the frame of phase 0, turned k quarters anticlockwise."""

    def __init__(self, cell, k):
        self.cell = cell
        self.turn = db.DTrans(k % PHASES, False, 0.0, 0.0)

    def rect(self, name, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(core.layer(name)).insert(self.turn * box)

    def square(self, name, x, y, half):
        self.rect(name, x - half, y - half, x + half, y + half)

    def place(self, child, trans):
        self.cell.insert(db.DCellInstArray(child.cell_index(), self.turn * trans))

    def via(self, bottom, top, x, y):
        self.place(via_stack(bottom, top), db.DTrans(db.DTrans.R0, x, y))

    def label(self, metal, text, x, y):
        point = self.turn * db.DPoint(x, y)
        core.label(self.cell, metal, text, point.x, point.y)


def via_stack(bottom, top):
    return core.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=2, vn_rows=2,
                      vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)


def half_size(cell, name):
    boxes = core.extent(cell, name)
    return max(max(box.width(), box.height()) for box in boxes) / 2


def resistor(w, l):
    """The rppd PCell turned to run along x, its turn, and its two heads, inner first."""
    cell = core.pcell("rppd", w=w, l=l, b="0")
    turn = db.DTrans(db.DTrans.R270)
    heads = sorted(core.extent(cell, "Metal1", turn), key=lambda box: box.center().x)
    return cell, turn, heads[0], heads[-1]


# -----------------------------------------------------------------------------
# Filter
# -----------------------------------------------------------------------------
# Phase k lies on the axis turned k quarters from +x, its resistors running out
# from input node A through middle node M to output node O. Its stage 1
# capacitor sits in the inner corner clockwise of the axis and its stage 2
# capacitor in the outer one, so each stage's four resistors and four
# capacitors share the centre as their centroid. The top plates are reached on
# TopMetal2: A runs to the inner corner anticlockwise, M out past O and up to
# the outer corner anticlockwise. Only the input joins break the fourfold
# symmetry: phases 1 and 3 also run to the corner clockwise, where A0 meets A1
# and A2 meets A3.
def draw_iq_ppf():
    ports, devices = read_schematic()
    nets = nets_of(ports, devices)
    top = core.layout.create_cell("iq_ppf")

    def largest(kind, stage):
        return max(max(devices[f"X{kind}{stage}{k}"][1:]) for k in range(PHASES))

    first_cap, second_cap = largest("C", 1), largest("C", 2)
    stack = via_stack("Metal1", "TopMetal2")
    tm1_half = half_size(stack, "TopMetal1")
    tm2_half = max(half_size(stack, "TopMetal2"), TM2_WIDTH / 2)
    landing = TV2_SIZE / 2 + TV2_EDGE

    # radial plan along the axis of phase 0
    inner = tm1_half + TM1_SPACE + MARGIN                      # stage 1 MIMs off the axes
    first_plate = plate_window(devices, 1, landing)
    node_a = max(2 * tm2_half + TM2_SPACE + MARGIN, inner + first_plate[0])
    first_outer = inner + first_cap + MIM_PLATE                # stage 1 plates' outer edge
    heads = {k: resistor(devices[f"XR1{k}"][1], devices[f"XR1{k}"][2]) for k in range(PHASES)}
    first_length = max(outer.center().x - near.center().x for _, _, near, outer in heads.values())
    node_m = max(node_a + 2 * tm2_half + TM2_SPACE + MARGIN, node_a + first_length + HEAD_GAP)
    second = {k: resistor(devices[f"XR2{k}"][1], devices[f"XR2{k}"][2]) for k in range(PHASES)}
    second_length = max(outer.center().x - near.center().x for _, _, near, outer in second.values())
    node_o = max(first_outer + M5_SPACE + MIM_PLATE, node_m + second_length + HEAD_GAP)

    # stage 2 MIMs as far below the axis as node O lies out along it, so that
    # M lands on the diagonal
    second_inner = node_o
    second_plate = plate_window(devices, 2, landing)
    run_m = node_o + (second_plate[0] + second_plate[1]) / 2
    reach = node_o + second_cap + MIM_PLATE
    check_landings(devices, inner, node_a, node_o, second_inner, run_m, landing)
    ring = reach + RING_GAP
    edge = ring + RING + 0.5

    for k in range(PHASES):
        quarter = Quarter(top, k)
        draw_phase(quarter, devices, k, heads[k], second[k], node_a, node_m, node_o,
                   inner, second_inner, run_m, edge, tm2_half)
        quarter.label("Metal5", nets["output"][k], edge - STUB / 2, 0.0)

        # input joins on phases 1 and 3, down to the capacitor clockwise
        if k % 2:
            quarter.rect("TopMetal2", node_a - tm2_half, -node_a - tm2_half, node_a + tm2_half, 0.0)

    # Input feeds to the west edge, a pair on Metal3 under the filter from the
    # nodes A of phases 1 and 2. The lines run side by side past the same plates
    # and straps, so that a differential input couples little into them.
    upper, lower = node_a, node_a - FEED - FEED_GAP
    core.rect(top, "Metal3", -edge, upper - FEED / 2, FEED / 2, upper + FEED / 2)
    core.rect(top, "Metal3", -node_a - FEED / 2, 0.0, -node_a + FEED / 2, lower + FEED / 2)
    core.rect(top, "Metal3", -edge, lower - FEED / 2, -node_a + FEED / 2, lower + FEED / 2)
    core.label(top, "Metal3", nets["input"][1], -edge + FEED / 2, upper)
    core.label(top, "Metal3", nets["input"][2], -edge + FEED / 2, lower)

    core.substrate_ring(top, -ring - RING, -ring - RING, ring + RING, ring + RING, width=RING)
    return top


def plate_window(devices, stage, landing):
    """Offsets from any edge of a MIM at which a TopVia2 sits inside every top plate of a stage."""
    low, high = 0.0, float("inf")
    for k in range(PHASES):
        w, l = devices[f"XC{stage}{k}"][1:]
        plate = core.extent(core.pcell("cmim", w=w, l=l), "TopMetal1")[0]
        inset = max(plate.left, plate.bottom, w - plate.right, l - plate.top)
        low = max(low, inset + landing)
        high = min(high, min(w, l) - inset - landing)
    return low, high


def check_landings(devices, inner, node_a, node_o, second_inner, run_m, landing):
    """Each top plate's TopVia2 must lie inside its TopMetal1 by the enclosure rule."""
    for k in range(PHASES):
        for name, left, top, x, y in ((f"XC1{k}", inner, inner, node_a, node_a),
                                      (f"XC2{k}", node_o, second_inner, run_m, run_m)):
            w, l = devices[name][1:]
            plate = core.extent(core.pcell("cmim", w=w, l=l), "TopMetal1")[0]
            across, down = x - left, l - (y - top)
            if not (plate.left + landing - 1e-6 <= across <= plate.right - landing + 1e-6
                    and plate.bottom + landing - 1e-6 <= down <= plate.top - landing + 1e-6):
                raise SystemExit(f"draw_ppf: {name} ({w} x {l} um) is too small for its TopVia2 at {x:.2f}, {-y:.2f}")


def draw_phase(quarter, devices, k, first, second, node_a, node_m, node_o,
               inner, second_inner, run_m, edge, tm2_half):
    first_cell, first_turn, first_near, first_far = first
    second_cell, second_turn, second_near, second_far = second

    # stage 1 resistor, inner head on node A
    shift = db.DTrans(db.DTrans.R0, node_a - first_near.center().x, -first_near.center().y)
    quarter.place(first_cell, shift * first_turn)
    far_x = first_far.center().x + shift.disp.x
    half = first_far.height() / 2
    quarter.rect("Metal1", far_x, -half, node_m, half)

    # stage 2 resistor, inner head on node M
    shift = db.DTrans(db.DTrans.R0, node_m - second_near.center().x, -second_near.center().y)
    quarter.place(second_cell, shift * second_turn)
    far_x = second_far.center().x + shift.disp.x
    half = second_far.height() / 2
    quarter.rect("Metal1", far_x, -half, node_o, half)

    # node A: up to TopMetal2 and along the axis's anticlockwise side to the next stage 1 top plate
    quarter.via("Metal1", "TopMetal2", node_a, 0.0)
    quarter.rect("TopMetal2", node_a - tm2_half, 0.0, node_a + tm2_half, node_a + tm2_half)

    # node M: Metal5 strap down to its stage 1 bottom plate, TopMetal2 out
    # past node O and up to the next stage 2 top plate
    quarter.via("Metal1", "TopMetal2", node_m, 0.0)
    quarter.rect("Metal5", node_m - STRAP / 2, -inner + MIM_PLATE - STRAP, node_m + STRAP / 2, 0.0)
    quarter.rect("TopMetal2", node_m - tm2_half, -tm2_half, run_m + tm2_half, tm2_half)
    quarter.rect("TopMetal2", run_m - tm2_half, -tm2_half, run_m + tm2_half, run_m + tm2_half)

    # node O: Metal5 strap down to its stage 2 bottom plate, stub out to the edge
    quarter.via("Metal1", "Metal5", node_o, 0.0)
    quarter.rect("Metal5", node_o - STRAP / 2, -second_inner + MIM_PLATE - STRAP, node_o + STRAP / 2, 0.0)
    quarter.rect("Metal5", node_o, -STUB / 2, edge, STUB / 2)

    # capacitors in the corner clockwise of the axis, each with its top plate's landing
    w, l = devices[f"XC1{k}"][1:]
    quarter.place(core.pcell("cmim", w=w, l=l), db.DTrans(db.DTrans.R0, inner, -inner - l))
    land(quarter, node_a, -node_a, tm2_half)
    w, l = devices[f"XC2{k}"][1:]
    quarter.place(core.pcell("cmim", w=w, l=l), db.DTrans(db.DTrans.R0, node_o, -second_inner - l))
    land(quarter, run_m, -run_m, tm2_half)


def land(quarter, x, y, tm2_half):
    quarter.square("TopVia2", x, y, TV2_SIZE / 2)
    quarter.square("TopMetal2", x, y, tm2_half)


if __name__ == "__main__":
    core.write(draw_iq_ppf())
