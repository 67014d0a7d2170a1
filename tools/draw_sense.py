#!/usr/bin/env python3
"""Draw the sense latch of the column strip into build/layout/sense_latch.gds."""
import sys

from layout_parts import CUT, box, contacts, cut, gate_contact, label, mcon, rail, via, write_cells

WIDTH = 5620
CENTRE = WIDTH // 2

ENDCAP = 130
IMPLANT = 125
PITCH = 340
END_REGION = 285
INNER_REGION = 280
GATE_TO_CONTACT = 140
# source region between a gate and the tap butted onto it
BUTTED = 300
DUMMY_GAP = 75

# rows from the bottom: output stack and inverter, gate contacts, latch nfets with the foot, the two
# crossing runs, latch pfet with its isolation device
LOWER_WELL = (700, 1540)
P_ROW = 880
N_ROW = LOWER_WELL[1] + 340
GATE_ROW = N_ROW + 840 + 275
PAIR = GATE_ROW + 600
RUN_LOW = PAIR + 1255
RUN_HIGH = RUN_LOW + 340
UPPER = RUN_HIGH + 200
UPPER_LENGTH = 1300
HEIGHT = UPPER + UPPER_LENGTH + 180 + 700

# x on the left side
TRACK = (1005, 1235)
TRACK_CENTRE = 1120
SUPPLY_LINE = (200, 430)
GATE_LINE = 400
NODE_LINE = 1750
UPPER_STRIP = (870, 1370)
PAIR_STRIP = (680, 1680)
FOOT_STRIP = (2310, 3310)
FOOT_DROP = (2030, 2180)
SAE_CONTACT = 2140
LOWER_START = 395

RAILS = {"vdd": P_ROW + 210, "vss": N_ROW + 320, "sae": GATE_ROW, "isolate": UPPER + 1020}


class Side:
    """The left half as drawn, or its mirror image about the centre line."""

    def __init__(self, cell, mirrored):
        self.cell, self.mirrored = cell, mirrored

    def x(self, x):
        return WIDTH - x if self.mirrored else x

    def box(self, layer, x0, y0, x1, y1):
        box(self.cell, layer, self.x(x0), y0, self.x(x1), y1)

    def cut(self, layer, x, y):
        cut(self.cell, layer, self.x(x), y)

    def mcon(self, x, y):
        mcon(self.cell, self.x(x), y)

    def via(self, x, y):
        via(self.cell, self.x(x), y)

    def gate_contact(self, x, y):
        gate_contact(self.cell, self.x(x), y)

    def strip(self, kind, start, across, parts, vertical=False, implant=True):
        """A diffusion strip from start along the current and across (low, high) wide, crossed by gates.

        parts alternates contact regions and gate lengths, beginning and ending with a region. Returns the
        centre of each region's contacts along the strip and the (start, end) of each gate.
        """
        def shape(layer, u0, v0, u1, v1):
            if vertical:
                self.box(layer, v0, u0, v1, u1)
            else:
                self.box(layer, u0, v0, u1, v1)

        low, high = across
        count = contacts(high - low)
        span = (count - 1) * PITCH
        first = (low + high) // 2 - span // 2
        positions, gates, u = [], [], start
        for k, length in enumerate(parts):
            if k % 2:
                gates.append((u, u + length))
                shape("poly", u, low - ENDCAP, u + length, high + ENDCAP)
            elif k == 0:
                positions.append(u + length - GATE_TO_CONTACT)
            elif k == len(parts) - 1:
                positions.append(u + GATE_TO_CONTACT)
            else:
                positions.append(u + length // 2)
            u += length
        shape("diff", start, low, u, high)
        if implant:
            shape("nsdm" if kind == "n" else "psdm", start - IMPLANT, low - IMPLANT, u + IMPLANT, high + IMPLANT)

        half = CUT["licon"] // 2
        for position in positions:
            for k in range(count):
                v = first + k * PITCH
                shape("licon", position - half, v - half, position + half, v + half)
            shape("li", position - 85, first - 165, position + 85, first + span + 165)
        return positions, gates

    def tap(self, x0, y0, x1, y1, spots):
        """Tap diffusion with contacts at spots and li over them; the implant is the caller's."""
        self.box("tap", x0, y0, x1, y1)
        for x, y in spots:
            self.cut("licon", x, y)
        xs, ys = [x for x, _ in spots], [y for _, y in spots]
        self.box("li", min(xs) - 165, min(ys) - 85, max(xs) + 165, max(ys) + 85)


def middle(span):
    return (span[0] + span[1]) // 2


def draw_upper(side):
    """Latch pfet and isolation device in one strip: vdd, latch gate, sense, isolate gate, bl."""
    low, high = UPPER_STRIP
    (supply, sense, bitline), (latch, isolate) = side.strip(
        "p", UPPER, UPPER_STRIP, [END_REGION, 300, INNER_REGION, 150, END_REGION], vertical=True)
    side.box("poly", GATE_LINE, latch[0], low, latch[1])
    side.gate_contact(GATE_LINE, middle(latch))
    side.box("poly", high, isolate[0], CENTRE, isolate[1])
    side.box("poly", low - ENDCAP, UPPER - DUMMY_GAP - 150, high + ENDCAP, UPPER - DUMMY_GAP)

    side.mcon(TRACK_CENTRE, bitline)
    side.box("met1", TRACK[0], bitline - 145, TRACK[1], HEIGHT)
    side.box("li", TRACK_CENTRE, sense - 85, NODE_LINE + 85, sense + 85)

    # supply bar to the n tap in the middle
    side.mcon(TRACK_CENTRE, supply)
    side.box("met1", SUPPLY_LINE[0], supply - 115, TRACK[1], supply + 115)
    side.box("met1", TRACK[0], supply - 115, TRACK[1], UPPER + 665)
    side.box("met1", TRACK[0], UPPER + 435, CENTRE, UPPER + 665)

    # gate line from the latch pfet down to the inverter
    side.box("li", GATE_LINE - 85, GATE_ROW - 85, GATE_LINE + 85, middle(latch) + 165)


def draw_pair(side):
    """Latch nfet, tail below and sense above, with dummy poly off both ends."""
    low, high = PAIR_STRIP
    (tail, sense), (gate,) = side.strip(
        "n", PAIR, PAIR_STRIP, [END_REGION, 300, END_REGION], vertical=True, implant=False)
    side.box("poly", GATE_LINE, gate[0], low, gate[1])
    side.gate_contact(GATE_LINE, middle(gate))
    for y in (PAIR - DUMMY_GAP - 150, PAIR + 870 + DUMMY_GAP):
        side.box("poly", low - ENDCAP, y, high + ENDCAP, y + 150)
    side.box("li", high - 200, sense - 85, NODE_LINE + 85, sense + 85)
    side.box("li", low + 100, tail - 85, CENTRE, tail + 85)
    side.box("nsdm", low - IMPLANT, PAIR - IMPLANT, CENTRE, PAIR + 435 + BUTTED)
    side.box("nsdm", low - IMPLANT, PAIR - IMPLANT, high + IMPLANT, PAIR + 870 + IMPLANT)

    # foot gate down beside the pair to the out stack's sae gate
    side.box("poly", FOOT_DROP[0], GATE_ROW, FOOT_DROP[1], PAIR + 435)
    side.box("poly", FOOT_DROP[0], PAIR + END_REGION, CENTRE, PAIR + 435)
    side.gate_contact(SAE_CONTACT, GATE_ROW)
    side.mcon(SAE_CONTACT, GATE_ROW)
    side.via(SAE_CONTACT, GATE_ROW)


def draw_lower(side):
    """Inverter from the far node to one, and the out stack, nfets above pfets.

    The p row ends in an n tap butted onto its last source, which meets the other side's at the centre.
    """
    inverter = (LOWER_START, LOWER_START + 720)
    stack = (inverter[1] + 270, inverter[1] + 270 + 1150)
    inverter_parts = [END_REGION, 150, END_REGION]
    (one_n, ground_inverter), (inverter_gate,) = side.strip(
        "n", inverter[0], (N_ROW, N_ROW + 840), inverter_parts, implant=False)
    (ground_stack, _, out_n), (one_gate, sae_gate) = side.strip(
        "n", stack[0], (N_ROW, N_ROW + 640), [END_REGION, 150, INNER_REGION, 150, END_REGION], implant=False)
    (_, supply_inverter), _ = side.strip("p", inverter[0], (P_ROW, P_ROW + 420), inverter_parts, implant=False)
    (supply_stack, out_p, supply_end), _ = side.strip(
        "p", stack[0], (P_ROW, P_ROW + 420), [END_REGION, 150, INNER_REGION, 150, BUTTED], implant=False)
    junction = stack[1] + BUTTED - END_REGION
    side.tap(junction, P_ROW, CENTRE, P_ROW + 420, [(CENTRE, P_ROW + 210)])
    side.box("li", supply_end - 85, P_ROW + 45, CENTRE, P_ROW + 375)
    side.box("nsdm", inverter[0] - IMPLANT, N_ROW - IMPLANT, CENTRE, N_ROW + 840 + IMPLANT)
    side.box("psdm", inverter[0] - IMPLANT, P_ROW - IMPLANT, junction, P_ROW + 420 + IMPLANT)
    side.box("nsdm", junction, P_ROW - IMPLANT, CENTRE, N_ROW)
    for gate in (inverter_gate, one_gate, sae_gate):
        side.box("poly", gate[0], P_ROW + 420, gate[1], N_ROW)

    # inverter gate to the gate line, sae gate to the foot's contact
    side.box("poly", inverter_gate[0], N_ROW + 840, inverter_gate[1], GATE_ROW)
    side.gate_contact(middle(inverter_gate), GATE_ROW)
    side.box("li", GATE_LINE - 85, GATE_ROW - 85, middle(inverter_gate), GATE_ROW + 85)
    side.box("poly", sae_gate[0], N_ROW + 640, sae_gate[1], GATE_ROW)

    # one: both inverter drains, under the p row to the stack's one gate
    below = P_ROW - 320
    side.box("li", one_n - 85, below - 85, one_n + 85, N_ROW + 420)
    side.box("li", one_n - 85, below - 85, middle(one_gate), below + 85)
    side.box("poly", one_gate[0], below, one_gate[1], P_ROW)
    side.gate_contact(middle(one_gate), below)

    # out: p drain across the gap to the n drain, and down to the track at the lower edge
    gap = P_ROW + 420 + 125
    side.box("li", out_p - 85, P_ROW + 210, out_p + 85, gap + 170)
    side.box("li", out_p - 85, gap, out_n + 85, gap + 170)
    side.box("li", out_n - 85, gap, out_n + 85, N_ROW + 320)
    # narrow met1 on this mcon, to clear the supply vias on both sides
    side.cut("mcon", out_p, P_ROW + 210)
    side.box("met1", out_p - 115, P_ROW + 65, out_p + 115, P_ROW + 355)
    side.box("met1", out_p - 115, 300, out_p + 115, P_ROW + 210)
    side.box("met1", TRACK[0], 300, out_p + 115, 530)
    side.box("met1", TRACK[0], 0, TRACK[1], 530)

    # supplies, and the supply line up to the upper well
    for x in (supply_inverter, supply_stack, CENTRE):
        side.mcon(x, RAILS["vdd"])
        side.via(x, RAILS["vdd"])
    for x in (ground_inverter, ground_stack):
        side.mcon(x, RAILS["vss"])
        side.via(x, RAILS["vss"])
    side.via(360, RAILS["vdd"])
    side.box("met1", SUPPLY_LINE[0], RAILS["vdd"], SUPPLY_LINE[1], UPPER + 145 + 115)


def draw_centre(cell):
    """The foot with its p tap, the upper well's n tap and the isolate contact."""
    centre = Side(cell, False)
    low, high = FOOT_STRIP
    (_, ground), _ = centre.strip("n", PAIR, FOOT_STRIP, [END_REGION, 150, BUTTED], vertical=True, implant=False)
    junction = PAIR + 435 + BUTTED
    tap_row = ground + 340
    centre.tap(low, junction, high, tap_row + 145, [(low + 205, tap_row), (high - 205, tap_row)])
    box(cell, "li", low + 75, ground - 85, high - 75, tap_row)
    box(cell, "psdm", low - IMPLANT, junction, high + IMPLANT, tap_row + 145 + IMPLANT)
    mcon(cell, CENTRE, ground)
    box(cell, "met1", CENTRE - 115, RAILS["vss"], CENTRE + 115, ground)
    via(cell, CENTRE, RAILS["vss"])

    # upper n tap; the supply bar is its mcon's met1
    tap_row = UPPER + 550
    centre.tap(2410, tap_row - 145, 3210, tap_row + 145, [(2640, tap_row), (2980, tap_row)])
    box(cell, "nsdm", 2410 - IMPLANT, tap_row - 145 - IMPLANT, 3210 + IMPLANT, tap_row + 145 + IMPLANT)
    cut(cell, "mcon", CENTRE, tap_row)

    gate_contact(cell, CENTRE, RAILS["isolate"])
    mcon(cell, CENTRE, RAILS["isolate"])
    via(cell, CENTRE, RAILS["isolate"])


def draw_crossing(cell):
    """sense to the right side's gate line on the lower run, senseb to the left side's on the upper run.

    Both runs are li of one length. Each node line crosses the other run on a met1 bridge, and the two
    bridges are of one length, so each node has the same li, met1 and mcons.
    """
    for mirrored, run, other in ((False, RUN_LOW, RUN_HIGH), (True, RUN_HIGH, RUN_LOW)):
        side = Side(cell, mirrored)
        ends = sorted((side.x(NODE_LINE), side.x(WIDTH - GATE_LINE)))
        box(cell, "li", ends[0] - 85, run - 85, ends[1] + 85, run + 85)

        top, bottom = (other + 340, run) if other > run else (run, other - 340)
        side.mcon(NODE_LINE, top)
        side.mcon(NODE_LINE, bottom)
        side.box("met1", NODE_LINE - 145, bottom - 145, NODE_LINE + 145, top + 145)
        side.box("li", NODE_LINE - 85, top - 85, NODE_LINE + 85, UPPER + 725 + 85)
        side.box("li", NODE_LINE - 85, PAIR + 725 - 85, NODE_LINE + 85, bottom + 85)


def draw_sense_latch(layout):
    cell = layout.create_cell("sense_latch")
    for mirrored in (False, True):
        side = Side(cell, mirrored)
        draw_upper(side)
        draw_pair(side)
        draw_lower(side)
    draw_centre(cell)
    draw_crossing(cell)
    box(cell, "nwell", 0, LOWER_WELL[0], WIDTH, LOWER_WELL[1])
    box(cell, "nwell", 0, UPPER - 180, WIDTH, UPPER + UPPER_LENGTH + 180)

    for net, y in RAILS.items():
        rail(cell, net, y)
    for net, x, y in (("bl", TRACK_CENTRE, HEIGHT - 100), ("blb", WIDTH - TRACK_CENTRE, HEIGHT - 100),
                      ("out", TRACK_CENTRE, 100), ("outb", WIDTH - TRACK_CENTRE, 100)):
        label(cell, "met1", net, x, y)
    return cell, HEIGHT, dict(RAILS)


def main():
    write_cells(sys.argv[1], [draw_sense_latch])


if __name__ == "__main__":
    main()
