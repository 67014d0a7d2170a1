#!/usr/bin/env python3
"""Draw the output cells of the column strip: dout_latch and done_gate, one GDS each."""
import sys

from layout_parts import box, cut, gate_contact, gate_to, label, rail, row, stack, tap, write_cells

WIDTH = 5620
TRACK_HALF = 115
GATE = 150

# through tracks of the strip, and the pins that leave dout_latch for done_gate
OUT_X = 1120
OUTB_X = 4500
SET_X = 690
HOLD_X = 4930
Q_X = 2810

# a poly contact lies this far from an n diffusion and a p diffusion at least (Magic's licon.14 and licon.9)
PC_TO_NDIFF = 190
PC_TO_PDIFF = 235
NWELL_MARGIN = 700
EDGE_MARGIN = 200


def track(cell, x, y0, y1):
    box(cell, "met1", x - TRACK_HALF, y0, x + TRACK_HALF, y1)


def lane_contact(cell, x, y):
    """A poly contact inside a horizontal li lane 170 tall; the poly pad is wide rather than tall."""
    cut(cell, "licon", x, y)
    box(cell, "poly", x - 165, y - 135, x + 165, y + 135)
    box(cell, "npc", x - 185, y - 185, x + 185, y + 185)
    box(cell, "li", x - 165, y - 85, x + 165, y + 85)


def drop(cell, x, y):
    """An mcon from li onto a met1 track, which encloses it without a pad of its own."""
    cut(cell, "mcon", x, y)
    box(cell, "li", x - 85, y - 85, x + 85, y + 85)


def turn(cell, track_x, contact_x, y, top):
    """A pin track from the top edge that turns at y and runs to the gate contact at contact_x."""
    track(cell, track_x, y - 115, top)
    if contact_x > track_x:
        box(cell, "met1", track_x - TRACK_HALF, y - 115, contact_x + 145, y + 115)
    else:
        box(cell, "met1", contact_x - 145, y - 115, track_x + TRACK_HALF, y + 115)
    drop(cell, contact_x, y)


def ceiling(value):
    return -(-value // 10) * 10


def draw_dout_latch(layout):
    cell = layout.create_cell("dout_latch")

    # n rows share their top edge and p rows their lower edge, with two li lanes between them:
    # hold on the lower lane, set on the upper one
    n_top = 1170
    hold_lane = n_top + PC_TO_NDIFF + 85
    set_lane = hold_lane + 340
    p_bottom = set_lane + 85 + PC_TO_PDIFF

    # set = nand(out, hold) on the left, hold = nand(outb, set) on the right, the q driver between
    set_n, set_gates = row(cell, "n", 545, n_top - 640, 640, [GATE, GATE])
    set_p, _ = row(cell, "p", 545, p_bottom, 640, [GATE, GATE])
    q_n, q_gates = row(cell, "n", 2665, n_top - 500, 500, [GATE])
    q_p, _ = row(cell, "p", 2665, p_bottom, 1000, [GATE])
    hold_n, hold_gates = row(cell, "n", 3925, n_top - 840, 840, [GATE, GATE])
    hold_p, _ = row(cell, "p", 3925, p_bottom, 840, [GATE, GATE])
    out_gate, set_hold_gate = set_gates
    hold_set_gate, outb_gate = hold_gates
    q_gate = q_gates[0]
    for x in (*set_gates, q_gate, *hold_gates):
        gate_to(cell, x, GATE, n_top, p_bottom)

    # the q driver's implants join the hold nand's, which lie closer than implants may be spaced
    box(cell, "nsdm", 3385, n_top - 500 - 125, 3925, n_top + 125)
    box(cell, "psdm", 3385, p_bottom - 125, 3925, p_bottom + 840 + 125)

    # wells and ties
    nwell_top = p_bottom + 1000 + 180
    box(cell, "nwell", 0, n_top + 500, WIDTH, nwell_top)
    tap(cell, "p", 2030, n_top - 460, 2330, n_top - 40)
    tap(cell, "n", 2030, p_bottom + 40, 2330, p_bottom + 460)

    # lane contacts sit beside their gates where a neighbouring gate or li column comes too close
    hold_contact = set_hold_gate + 30
    set_contact = hold_set_gate - 205

    # hold lane: from the hold nand's drains to the set nand's hold input and the q driver
    box(cell, "li", hold_contact - 165, hold_lane - 85, hold_n[2] + 85, hold_lane + 85)
    lane_contact(cell, hold_contact, hold_lane)
    lane_contact(cell, q_gate, hold_lane)
    box(cell, "li", hold_p[1] - 85, hold_lane, hold_p[1] + 85, p_bottom + 300)
    box(cell, "li", hold_n[2] - 85, n_top - 300, hold_n[2] + 85, hold_lane)

    # set lane: from the set nand's drains, over its out gate, to the hold nand's set input
    box(cell, "li", set_n[0] - 85, set_lane - 85, set_contact + 165, set_lane + 85)
    lane_contact(cell, set_contact, set_lane)
    box(cell, "li", set_p[1] - 85, set_lane, set_p[1] + 85, p_bottom + 300)
    box(cell, "li", set_n[0] - 85, n_top - 300, set_n[0] + 85, set_lane)

    # out and outb gates are contacted above their p rows, under their tracks
    out_y = p_bottom + 640 + 400
    gate_to(cell, out_gate, GATE, p_bottom + 640, out_y)
    gate_contact(cell, out_gate, out_y)
    box(cell, "li", out_gate - 85, out_y - 85, OUT_X + 85, out_y + 85)
    drop(cell, OUT_X, out_y)
    outb_y = p_bottom + 840 + 400
    gate_to(cell, outb_gate, GATE, p_bottom + 840, outb_y)
    gate_contact(cell, outb_gate, outb_y)
    box(cell, "li", OUTB_X - 85, outb_y - 85, outb_gate + 85, outb_y + 85)
    drop(cell, OUTB_X, outb_y)

    # supplies; stacks sit off their contact columns to keep 200 nm clear of the tracks
    vss_y = n_top - 250
    vdd_y = p_bottom + 250
    for x in (set_n[2] + 45, 2180, q_n[1] + 45, hold_n[0] - 45):
        stack(cell, x, vss_y, "met2")
    for x in (set_p[0] - 45, set_p[2] + 45, 2180, q_p[1] + 45, hold_p[0] - 45, hold_p[2] + 45):
        stack(cell, x, vdd_y, "met2")
    rail(cell, "vss", vss_y)
    rail(cell, "vdd", vdd_y)

    # tracks and pins
    height = ceiling(max(nwell_top + NWELL_MARGIN, outb_y + 185 + EDGE_MARGIN))
    track(cell, OUT_X, 0, height)
    track(cell, OUTB_X, 0, height)
    track(cell, SET_X, 0, vss_y + 145)
    drop(cell, SET_X, vss_y)
    track(cell, HOLD_X, 0, vss_y + 145)
    drop(cell, HOLD_X, vss_y)
    track(cell, Q_X, 0, vdd_y + 145)
    drop(cell, Q_X, vss_y)
    drop(cell, Q_X, vdd_y)
    for net, x, y in (("out", OUT_X, height // 2), ("outb", OUTB_X, height // 2), ("set", SET_X, 100),
                      ("hold", HOLD_X, 100), ("q", Q_X, 100)):
        label(cell, "met1", net, x, y)
    return cell, height, {"vss": vss_y, "vdd": vdd_y}


def draw_done_gate(layout):
    cell = layout.create_cell("done_gate")

    # one n row and one p row with shared gates, in the order set, outb, out, hold:
    # n is mid | set | vss | outb | mid | out | done | hold | mid
    # p is vdd | set | done_zero | outb | done | out | done_one | hold | vdd
    n_bottom = 495
    n_top = n_bottom + 420
    lane = n_top + PC_TO_NDIFF + 85
    p_bottom = lane + 85 + PC_TO_PDIFF
    p_top = p_bottom + 420
    columns, gates = row(cell, "n", 1805, n_bottom, 420, [GATE] * 4)
    row(cell, "p", 1805, p_bottom, 420, [GATE] * 4)
    set_gate, outb_gate, out_gate, hold_gate = gates

    # wells and ties
    nwell_top = p_top + 180
    box(cell, "nwell", 0, n_top + 340, WIDTH, nwell_top)
    tap(cell, "p", 1035, n_bottom, 1535, n_top - 40)
    tap(cell, "n", 1035, p_bottom + 40, 1535, p_top)

    # mid joins three n contacts below the row
    strap = n_bottom + 45 - 170 - 85
    box(cell, "li", columns[0] - 85, strap - 85, columns[4] + 85, strap + 85)
    for x in (columns[0], columns[2], columns[4]):
        box(cell, "li", x - 85, strap, x + 85, n_bottom + 45)

    # done: the n drain crosses to the p drain on the lane between the rows, where it drops to its rail
    box(cell, "li", columns[2] - 85, lane - 85, columns[3] + 85, lane + 85)
    box(cell, "li", columns[3] - 85, n_top - 45, columns[3] + 85, lane)
    box(cell, "li", columns[2] - 85, lane, columns[2] + 85, p_bottom + 45)
    stack(cell, (columns[2] + columns[3]) // 2, lane, "met2")

    # set and hold gates are contacted on the lane, outb and out above the p row
    for x in (set_gate, hold_gate):
        gate_to(cell, x, GATE, n_top, p_bottom)
    set_contact = set_gate - 20
    hold_contact = hold_gate + 205
    lane_contact(cell, set_contact, lane)
    lane_contact(cell, hold_contact, lane)
    outb_y = p_top + 85 + PC_TO_PDIFF
    out_y = outb_y + 370
    outb_contact = outb_gate
    out_contact = out_gate + 100
    gate_to(cell, outb_gate, GATE, n_top, outb_y)
    gate_to(cell, out_gate, GATE, n_top, out_y)
    gate_contact(cell, outb_contact, outb_y, npc=False)
    gate_contact(cell, out_contact, out_y, npc=False)
    # the two contacts sit closer than npc may be spaced, so one npc covers both
    box(cell, "npc", outb_contact - 185, outb_y - 185, out_contact + 185, out_y + 185)

    # rails
    vss_y = n_bottom + 210
    vdd_y = p_bottom + 210
    for x in (columns[1], 1285):
        stack(cell, x, vss_y, "met2")
    for x in (columns[0], columns[4], 1285):
        stack(cell, x, vdd_y, "met2")
    rail(cell, "vss", vss_y)
    rail(cell, "done", lane)
    rail(cell, "vdd", vdd_y)

    # inputs come down from the top edge and turn along their gate contacts' rows
    height = ceiling(max(nwell_top + NWELL_MARGIN, out_y + 185 + EDGE_MARGIN))
    for track_x, contact_x, y in ((SET_X, set_contact, lane), (HOLD_X, hold_contact, lane),
                                  (OUTB_X, outb_contact, outb_y), (OUT_X, out_contact, out_y)):
        turn(cell, track_x, contact_x, y, height)
    for net, x in (("out", OUT_X), ("outb", OUTB_X), ("set", SET_X), ("hold", HOLD_X)):
        label(cell, "met1", net, x, height - 100)
    return cell, height, {"vss": vss_y, "done": lane, "vdd": vdd_y}


def main():
    write_cells(sys.argv[1], [draw_dout_latch, draw_done_gate])


if __name__ == "__main__":
    main()
