#!/usr/bin/env python3
"""Draw the precharge and write driver cells of the column strip, one GDS each."""
import sys

import klayout.db as db

from layout_parts import box, contacts, cut, gate_contact, gate_to, label, pad, rail, row, stack, tap, write_cells

WIDTH = 5620
CENTRE = WIDTH // 2
BL = 1120
BLB = WIDTH - BL
TRACK = 115


def mirrored(cell, draw):
    """Shapes that draw puts on the bl side, and their image about the cell's centre line on the blb side."""
    layout = cell.layout()
    half = layout.create_cell(f"{cell.name}_half")
    draw(half)
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M90, WIDTH, 0)))
    cell.flatten(True)


def finish(cell, height, rails):
    """The bitline tracks over the whole height with their labels, and the rails."""
    for x, net in ((BL, "bl"), (BLB, "blb")):
        box(cell, "met1", x - TRACK, 0, x + TRACK, height)
        label(cell, "met1", net, x, height // 2)
    for name, y in rails.items():
        rail(cell, name, y)
    return cell, height, rails


def drop(cell, x, y):
    """li to a met2 rail; the rail itself encloses the via, so no met2 pad sticks out of it."""
    stack(cell, x, y, "met1")
    cut(cell, "via", x, y)
    pad(cell, "met1", x, y, 320, 320)


def draw_precharge(layout):
    """The two pull-ups sit just inside the bitline tracks, with their n tap between them."""
    cell = layout.create_cell("precharge")
    height = 2240
    rails = {"preb": 360, "vdd": 1120}

    box(cell, "nwell", 0, 700, WIDTH, 1540)

    def half(part):
        columns, gates = row(part, "p", BL - 145, 910, 420, [150])
        drain, source = columns
        cut(part, "mcon", drain, 1120)

        gate_contact(part, gates[0], 510)
        gate_to(part, gates[0], 150, 510, 910)
        box(part, "li", gates[0] - 85, rails["preb"] - 85, 1685, 510)
        drop(part, 1600, rails["preb"])

        box(part, "li", source - 85, 1035, 1685, 1205)
        drop(part, 1600, rails["vdd"])

    mirrored(cell, half)

    tap(cell, "n", 2400, 910, 3220, 1330)
    drop(cell, CENTRE, rails["vdd"])

    return finish(cell, height, rails)


def chain(cell, kind, y0, width, columns, gates):
    """A diffusion strip with contact columns and gates at given x, for rows whose regions are not all of one width."""
    x0, x1 = columns[0] - 145, columns[-1] + 145
    box(cell, "diff", x0, y0, x1, y0 + width)
    box(cell, "nsdm" if kind == "n" else "psdm", x0 - 125, y0 - 125, x1 + 125, y0 + width + 125)
    for x in gates:
        box(cell, "poly", x - 75, y0 - 130, x + 75, y0 + width + 130)
    count = contacts(width)
    span = (count - 1) * 340
    first = y0 + width // 2 - span // 2
    for x in columns:
        for k in range(count):
            cut(cell, "licon", x, first + k * 340)
        box(cell, "li", x - 85, first - 165, x + 85, first + span + 165)


def draw_write_driver(layout):
    """From the bottom: the d pad with the gate contacts of d and db, the pull-ups in the n-well, then the
    pull-downs with the two bitline drivers at the sides."""
    cell = layout.create_cell("write_driver")
    p_row, n_row = 970, 2330
    gap = n_row - 340
    height = n_row + 1330
    bar = n_row + 550 + 210
    rails = {"vdd": p_row + 420, "vss": n_row + 210, "wenb": bar + 165}

    box(cell, "nwell", 0, p_row - 180, WIDTH, p_row + 1020)

    # bitline drivers, drain on the track, gate towards the cell edge
    def driver(part):
        (source, drain), (gate,) = row(part, "n", 470, n_row, 1000, [150])
        box(part, "li", drain - 85, n_row, BL + 85, n_row + 1000)
        for y in (n_row + 250, n_row + 750):
            cut(part, "mcon", BL, y)
        drop(part, source, rails["vss"])
        # the contact sits outside the gate, clear of the enable pull-up's diffusion on the blb side
        gate_contact(part, gate - 150, gap)
        gate_to(part, gate, 150, gap, n_row)

        # implant joined to the pull-downs', since a gap would be narrower than the implant spacing
        box(part, "nsdm", 1190, n_row - 125, 1485, n_row + 545)

    mirrored(cell, driver)

    # pull-downs: inverter, then the two nor halves sharing their ground columns
    chain(cell, "n", n_row, 420, [1630, 2060, 2620, 3050, 3480, 3910], [1845, 2405, 2835, 3265, 3695])
    for x in (2060, 3050, 3910):
        drop(cell, x, rails["vss"])

    # pull-ups: inverter, the two data pull-ups on en, and the shared enable pull-up, under one implant
    row(cell, "p", 1485, p_row, 840, [150])
    row(cell, "p", 2475, p_row, 840, [150, 150])
    row(cell, "p", 3895, p_row, 840, [150])
    box(cell, "psdm", 1360, p_row - 125, 4740, p_row + 965)
    drop(cell, 2060, rails["vdd"])

    # n taps on both sides, the right one joined to the enable pull-up's supply column
    tap(cell, "n", 400, p_row, 1200, p_row + 720)
    tap(cell, "n", 4885, p_row, 5225, p_row + 720)
    drop(cell, 600, rails["vdd"])
    drop(cell, 5055, rails["vdd"])
    box(cell, "li", 4385, rails["vdd"] - 85, 4965, rails["vdd"] + 85)

    # gbl and gblb columns and the d, d and db gates cross the well edge
    for x in (2620, 3480):
        box(cell, "li", x - 85, p_row + 740, x + 85, n_row + 100)
    for x in (1845, 2835, 3265):
        gate_to(cell, x, 150, p_row + 840, n_row)

    # en from the data pull-ups to the enable pull-up
    for x in (3050, 4040):
        stack(cell, x, p_row + 500, "met1")
    box(cell, "met1", 3050, p_row + 430, 4040, p_row + 570)

    # gate contacts of d and db below the pull-ups, under one npc; d lands on the pad
    pad_y = 385
    for x in (1845, 2835, 3265):
        gate_to(cell, x, 150, pad_y, p_row)
    for x in (1845, CENTRE, 3400):
        gate_contact(cell, x, pad_y, npc=False)
    box(cell, "poly", 3190, pad_y - 165, 3400, pad_y + 165)
    box(cell, "npc", 1660, pad_y - 185, 3585, pad_y + 185)
    box(cell, "li", 1760, pad_y - 85, 2895, pad_y + 85)
    stack(cell, CENTRE, pad_y, "met2")
    pad(cell, "met2", CENTRE, pad_y, 370, 370)
    label(cell, "met2", "d", CENTRE, pad_y)

    # db from the inverter to the db gates; the inverter's pull-down joins on met1, over the gbl wire
    box(cell, "li", 3315, pad_y, 3485, 800)
    box(cell, "li", 1545, 715, 1715, p_row + 100)
    for x in (1630, 3400):
        stack(cell, x, 800, "met1")
    box(cell, "met1", 1630, 730, 3400, 870)
    cut(cell, "mcon", 1630, rails["vss"])
    box(cell, "met1", 1515, rails["vss"] - 145, 1745, rails["vss"] + 145)
    box(cell, "met1", 1560, 800, 1700, rails["vss"])

    # wenb: the two enable pull-downs and the enable pull-up share one poly bar above the pull-downs
    for x in (2405, 3695):
        gate_to(cell, x, 150, n_row + 420, bar + 150)
    gate_to(cell, 4255, 150, p_row + 840, bar + 150)
    box(cell, "poly", 2330, bar, 4330, bar + 150)
    gate_contact(cell, 3050, rails["wenb"])
    drop(cell, 3050, rails["wenb"])

    # gbl and gblb across the well edge to the driver gates
    box(cell, "li", 595, gap - 85, 2705, gap + 85)
    box(cell, "li", 3395, gap - 85, WIDTH - 595, gap + 85)

    # substrate tie beside the enable pull-down, joined to the inverter's ground column
    tap(cell, "p", 1485, n_row + 690, 2205, n_row + 980)
    box(cell, "li", 1975, n_row + 300, 2145, n_row + 800)

    return finish(cell, height, rails)


def main():
    write_cells(sys.argv[1], [draw_precharge, draw_write_driver])


if __name__ == "__main__":
    main()
