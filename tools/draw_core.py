#!/usr/bin/env python3
"""Draw the core of Obeline-Bank: bitcell, replica_cell, edge_cell, tap_cell and the array, one GDS each."""
import math
import sys
from pathlib import Path

import klayout.db as db

from layout_parts import box, check_implants, cut, label, merged, write_gds

# cell pitch in nm; rows are mirrored, so every shape that crosses y = 0 or y = HEIGHT is shared
WIDTH = 5620
HEIGHT = 1340
CENTRE = WIDTH // 2
TAP_HEIGHT = 1240

ROWS = 16
COLUMNS = 16
TAP_AFTER_ROW = 7
TAP_REACH = 15.0

# margin left of the array for the wordline feeds and port labels
MARGIN = 4850
# x of the met1 feed that joins each replica wordline's two rows in the margin
REPLICA_FEED = -MARGIN + 250


def turned(x0, y0, x1, y1):
    return WIDTH - x1, HEIGHT - y1, WIDTH - x0, HEIGHT - y0


def both(cell, layer, *shape):
    """A shape of the left half and its image turned by 180 degrees about the cell's centre."""
    box(cell, layer, *shape)
    if turned(*shape) != shape:
        box(cell, layer, *turned(*shape))


def both_cut(cell, layer, x, y):
    cut(cell, layer, x, y)
    if (WIDTH - x, HEIGHT - y) != (x, y):
        cut(cell, layer, WIDTH - x, HEIGHT - y)


def draw_devices(cell):
    """The six transistors, their ties, local wiring and ground rails, common to every variant."""
    # wells and implants; the n tap sits on the row edge between the pull-ups
    box(cell, "nwell", 1735, -360, WIDTH - 1735, HEIGHT + 360)
    both(cell, "psdm", 1735, -270, CENTRE - 330, HEIGHT + 270)
    box(cell, "psdm", CENTRE - 330, 280, CENTRE + 330, HEIGHT - 280)
    # the p tap ends 205 nm past the row edge in the outer rows, so its implant reaches 330 nm past it
    both(cell, "psdm", -250, -330, 250, HEIGHT + 330)
    both(cell, "nsdm", 250, -270, 1735, HEIGHT + 270)
    both(cell, "nsdm", CENTRE - 330, HEIGHT - 280, CENTRE + 330, HEIGHT + 280)

    # pull-down and access share one diffusion, pull-up its own; p taps run along the column edges
    both(cell, "diff", 845, -145, 1395, 585)
    both(cell, "diff", 395, 585, 1395, HEIGHT + 145)
    both(cell, "diff", 1915, 285, 2335, HEIGHT + 145)
    both(cell, "tap", -125, -205, 125, HEIGHT + 205)
    both(cell, "tap", CENTRE - 205, HEIGHT - 155, CENTRE + 205, HEIGHT + 155)

    # gates: the inverter gate runs to a contact at the centre, the access gate to one beside the cell
    both(cell, "poly", 265, 835, CENTRE + 165, 985)
    both(cell, "poly", CENTRE - 165, 775, CENTRE + 165, 1045)
    both(cell, "poly", 425, 140, 1525, 290)
    both(cell, "poly", 425, 115, 695, 445)
    box(cell, "npc", CENTRE - 185, 245, CENTRE + 185, HEIGHT - 245)
    both(cell, "npc", 375, 0, 745, 465)

    # contacts: bitline, storage node, ground, supply, access gate, inverter gate, taps
    for x, y in ((1120, 0), (1120, 430), (560, HEIGHT), (2125, 430), (2125, HEIGHT), (560, 280), (CENTRE, HEIGHT - 430),
                 (0, 0), (0, HEIGHT), (CENTRE, HEIGHT)):
        both_cut(cell, "licon", x, y)

    # local interconnect: the storage node crosses to the other inverter's gate
    both(cell, "li", 1035, -165, 1205, 165)
    both(cell, "li", 955, 345, CENTRE + 165, 515)
    both(cell, "li", 475, HEIGHT - 165, 645, HEIGHT + 165)
    both(cell, "li", 1960, HEIGHT - 85, CENTRE + 165, HEIGHT + 85)
    both(cell, "li", 475, 115, 645, 755)
    both(cell, "li", -85, -165, 85, HEIGHT + 165)
    both(cell, "li", -85, HEIGHT - 85, 645, HEIGHT + 85)

    for x, y in ((1120, 0), (560, HEIGHT), (CENTRE, HEIGHT), (560, 670), (0, 0)):
        both_cut(cell, "mcon", x, y)

    # bitlines, supply line, ground and wordline landing pads
    both(cell, "met1", 1005, -145, 1235, HEIGHT + 145)
    box(cell, "met1", CENTRE - 115, -145, CENTRE + 115, HEIGHT + 145)
    both(cell, "met1", 400, HEIGHT - 160, 720, HEIGHT + 160)
    both(cell, "met1", 400, 510, 720, 830)
    both(cell, "met1", -160, -160, 160, 160)

    # ground rails on both row edges, joined through the tap strip's interconnect
    for x, y in ((560, HEIGHT), (0, 0)):
        both_cut(cell, "via", x, y)
    both(cell, "met2", -160, HEIGHT - 160, WIDTH + 160, HEIGHT + 160)
    label(cell, "met1", "vdd", CENTRE, HEIGHT // 2)
    label(cell, "met2", "vss", CENTRE, HEIGHT)


def wordline(cell, left, right):
    both_cut(cell, "via", 560, 670)
    box(cell, "met2", left, 510, right, 830)


def draw_bitcell(layout):
    cell = layout.create_cell("bitcell")
    draw_devices(cell)
    wordline(cell, 0, WIDTH)
    label(cell, "met1", "bl", 1120, HEIGHT // 2)
    label(cell, "met1", "blb", WIDTH - 1120, HEIGHT // 2)
    label(cell, "met2", "wl", CENTRE, 670)
    label(cell, "li", "q", 1600, 430)
    label(cell, "li", "qb", WIDTH - 1600, HEIGHT - 430)
    return cell


def draw_replica(layout):
    """qb and the second bitline are tied to vdd, and the wordline stops short of both neighbours."""
    cell = layout.create_cell("replica_cell")
    draw_devices(cell)
    wordline(cell, 240, WIDTH - 240)
    cut(cell, "mcon", CENTRE, HEIGHT - 430)
    box(cell, "met1", CENTRE, 600, WIDTH - 1005, 740)
    label(cell, "met1", "rbl", 1120, HEIGHT // 2)
    label(cell, "met2", "wl", CENTRE, 670)
    return cell


def draw_edge(layout):
    """Both access gates are tied to the ground pad above or below them, qb is tied to vdd as in the replica,
    and no wordline crosses the cell."""
    cell = layout.create_cell("edge_cell")
    draw_devices(cell)
    both(cell, "met1", 400, 510, 720, HEIGHT + 160)
    cut(cell, "mcon", CENTRE, HEIGHT - 430)
    label(cell, "met1", "bl", 1120, HEIGHT // 2)
    label(cell, "met1", "blb", WIDTH - 1120, HEIGHT // 2)
    return cell


def draw_tap(layout):
    """The n tap and p tap strips of the columns, with the supply band that joins every column's supply line."""
    cell = layout.create_cell("tap_cell")
    middle = TAP_HEIGHT // 2
    box(cell, "nwell", 1735, -360, WIDTH - 1735, TAP_HEIGHT + 360)
    box(cell, "nsdm", CENTRE - 330, 0, CENTRE + 330, TAP_HEIGHT)
    for x in (0, CENTRE, WIDTH):
        if x != CENTRE:
            box(cell, "psdm", x - 250, 0, x + 250, TAP_HEIGHT)
        half = 205 if x == CENTRE else 125
        box(cell, "tap", x - half, 0, x + half, TAP_HEIGHT)
        cut(cell, "licon", x, middle)
        box(cell, "li", x - 85, 0, x + 85, TAP_HEIGHT)
    for x in (0, CENTRE):
        cut(cell, "mcon", x, middle)
        box(cell, "met1", x - 160, middle - 160, x + 160, middle + 160)

    # bitlines and supply line pass through
    for x in (1120, WIDTH - 1120, CENTRE):
        box(cell, "met1", x - 115, 0, x + 115, TAP_HEIGHT)
    cut(cell, "via", CENTRE, middle)
    box(cell, "met2", 0, 310, WIDTH, TAP_HEIGHT - 310)
    label(cell, "met2", "vdd", CENTRE, middle)
    label(cell, "met1", "vss", 0, middle)
    return cell


def place(top, cell, x, y, mirrored):
    """A cell whose lower edge lies at y; a mirrored one is flipped about its own middle."""
    trans = db.Trans(db.Trans.M0, x, y + cell_height(cell)) if mirrored else db.Trans(x, y)
    top.insert(db.CellInstArray(cell.cell_index(), trans))


def cell_height(cell):
    return TAP_HEIGHT if cell.name == "tap_cell" else HEIGHT


def draw_array(layout, cells):
    top = layout.create_cell("array")
    bitcell, replica, edge, tap = cells
    columns = ["left", "rep"] + [f"c{c}" for c in range(COLUMNS)] + ["right"]
    x_of = {name: WIDTH * k for k, name in enumerate(columns)}

    # rows from the bottom: edge row, rows 0 to 7, tap row, rows 8 to 15, edge row
    stack = ["bot"] + [r for r in range(ROWS) if r <= TAP_AFTER_ROW] + ["tap"] + [r for r in range(ROWS) if r > TAP_AFTER_ROW] + ["top"]
    y_of, mirrored, y = {}, {}, 0
    for k, row in enumerate(stack):
        y_of[row] = y
        # the edge row below row 0 faces it, and every row after the tap row starts upright again
        mirrored[row] = row != "tap" and (k - (k > stack.index("tap"))) % 2 == 0
        y += TAP_HEIGHT if row == "tap" else HEIGHT

    for row in stack:
        for name in columns:
            if row == "tap":
                kind = tap
            elif row in ("bot", "top") or name in ("left", "right"):
                kind = edge
            else:
                kind = replica if name == "rep" else bitcell
            place(top, kind, x_of[name], y_of[row], mirrored[row])

    # edge columns: bitlines held at vdd through the tap row's supply band
    band = y_of["tap"] + TAP_HEIGHT // 2
    for name in ("left", "right"):
        for x in (1120, WIDTH - 1120):
            cut(top, "via", x_of[name] + x, band)
            box(top, "met1", x_of[name] + x - 160, band - 160, x_of[name] + x + 160, band + 160)

    # data wordlines: met3 over the edge and replica columns, down to the first data cell
    wordline_y = {r: y_of[r] + HEIGHT // 2 for r in range(ROWS)}
    for r in range(ROWS):
        y = wordline_y[r]
        cut(top, "via2", x_of["c0"] + CENTRE, y)
        box(top, "met3", -MARGIN, y - 165, x_of["c0"] + CENTRE + 165, y + 165)
        label(top, "met3", f"wl{r}", -MARGIN + 165, y)

    # replica wordlines: rwla on rows 0 and 1, rwlb on rows 2 and 3, the others on the ground rail;
    # each carries only its two replica cells and a short feed, since its driver is scaled to that load
    feeds = {"rwla": (0, 1), "rwlb": (2, 3)}
    for name, rows in feeds.items():
        x = REPLICA_FEED
        ends = [wordline_y[r] for r in rows]
        box(top, "met1", x - 160, min(ends) - 160, x + 160, max(ends) + 160)
        for r in rows:
            cut(top, "via", x, wordline_y[r])
            box(top, "met2", -MARGIN, wordline_y[r] - 160, x_of["rep"] + 400, wordline_y[r] + 160)
        label(top, "met2", name, -MARGIN + 100, wordline_y[rows[0]])
    for r in range(4, ROWS):
        rail = HEIGHT if not mirrored[r] else 0
        low, high = sorted((y_of[r] + (830 if not mirrored[r] else HEIGHT - 830), y_of[r] + rail))
        box(top, "met2", x_of["rep"] + 1000, low, x_of["rep"] + 1400, high)

    # port labels: bitlines at the lower edge, supplies on the tap row
    for c in range(COLUMNS):
        label(top, "met1", f"bl{c}", x_of[f"c{c}"] + 1120, 0)
        label(top, "met1", f"blb{c}", x_of[f"c{c}"] + WIDTH - 1120, 0)
    label(top, "met1", "rbl", x_of["rep"] + 1120, 0)
    label(top, "met2", "vdd", 100, band)
    label(top, "met2", "vss", 100, y_of["tap"])
    return top


def tap_reach(array):
    """The farthest that any transistor lies from a tap of its own well, in um."""
    nwell, gates, taps = merged(array, "nwell"), merged(array, "poly") & merged(array, "diff"), merged(array, "tap")
    worst = 0.0
    for gates_here, taps_here in ((gates & nwell, taps & nwell), (gates - nwell, taps - nwell)):
        spots = [(t.left, t.bottom, t.right, t.top) for t in (p.bbox() for p in taps_here.each())]
        for gate in gates_here.each():
            b = gate.bbox()
            for x, y in ((b.left, b.bottom), (b.left, b.top), (b.right, b.bottom), (b.right, b.top)):
                nearest = min(math.hypot(max(x0 - x, 0, x - x1), max(y0 - y, 0, y - y1)) for x0, y0, x1, y1 in spots)
                worst = max(worst, nearest / 1000)
    return worst


def main():
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [draw_bitcell(layout), draw_replica(layout), draw_edge(layout), draw_tap(layout)]
    array = draw_array(layout, cells)

    reach = tap_reach(array)
    print(f"cell {WIDTH / 1000:.3f} x {HEIGHT / 1000:.3f} um, array {array.dbbox().width():.3f} x {array.dbbox().height():.3f} um, "
          f"farthest transistor {reach:.2f} um from a tap")
    if reach > TAP_REACH:
        sys.exit(f"a transistor lies {reach:.2f} um from a tap, over {TAP_REACH} um")

    # the tap cell ends its strips at its own edges, so it is checked within the array
    check_implants([cell for cell in cells if cell.name != "tap_cell"] + [array])
    for cell in [*cells, array]:
        write_gds(folder, cell)


if __name__ == "__main__":
    main()
