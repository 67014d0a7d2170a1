#!/usr/bin/env python3
"""Draw the column periphery of Obeline-Bank below the array: the leaf cells, one data column, the timing
column and the column strip, one GDS each, and the array with its strip for the pictures."""
import sys
from pathlib import Path

import klayout.db as db

import draw_core
from draw_drive import draw_precharge, draw_write_driver
from draw_output import draw_done_gate, draw_dout_latch
from draw_sense import draw_sense_latch
from layout_parts import LABELS, box, check_implants, cut, label, rail_height, via2, write_gds

WIDTH = draw_core.WIDTH
COLUMNS = draw_core.COLUMNS
CENTRE = WIDTH // 2
BL, BLB = 1120, WIDTH - 1120

# the d track on met3, from the strip's lower edge up to the write driver's pad
D_TRACK = (2660, 2960)
# supply spines on met3 at the feed end, which join each net's rails
SPINES = {"vdd": 3400, "vss": 1200}
SPINE_WIDTH = 340
# the strip's top edge lies this far below the array's lower edge, clear of the array's n-well
GAP = 1000


def place(top, cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))


def pins(cell):
    """Labels of a cell by net name: a list of (layer, x, y) each."""
    found = {}
    layout = cell.layout()
    for layer, spec in LABELS.items():
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                found.setdefault(text.string, []).append((layer, text.x, text.y))
    return found


def pin(cell, name, layer):
    """The one label of name on layer."""
    spots = [(x, y) for kind, x, y in pins(cell).get(name, []) if kind == layer]
    if len(spots) != 1:
        sys.exit(f"{cell.name}: expected one {layer} label {name}, found {len(spots)}")
    return spots[0]


class Leaf:
    """A drawn leaf cell with its height and its rails' y."""

    def __init__(self, drawn):
        self.cell, self.height, self.rails = drawn


def draw_leaves(layout):
    return {name: Leaf(draw(layout)) for name, draw in (
        ("precharge", draw_precharge), ("write_driver", draw_write_driver), ("sense_latch", draw_sense_latch),
        ("dout_latch", draw_dout_latch), ("done_gate", draw_done_gate))}


def stack(leaves, names):
    """y of each named leaf's lower edge, stacked upwards from y = 0 in the order given."""
    y, place_at = 0, {}
    for name in names:
        place_at[name] = y
        y += leaves[name].height
    return place_at, y


def rails_at(leaves, place_at):
    """Every rail of the stacked leaves as (net, y)."""
    return [(net, place_at[name] + y) for name in place_at for net, y in leaves[name].rails.items()]


def draw_data_column(layout, leaves):
    cell = layout.create_cell("column")
    place_at, height = stack(leaves, ["dout_latch", "sense_latch", "write_driver", "precharge"])
    for name, y in place_at.items():
        place(cell, leaves[name].cell, 0, y)

    # d runs up on met3 over the write driver's pad; the strip drops it there
    _, pad_y = pin(leaves["write_driver"].cell, "d", "met2")
    pad_y += place_at["write_driver"]
    box(cell, "met3", D_TRACK[0], 0, D_TRACK[1], pad_y + 245)

    q_x, _ = pin(leaves["dout_latch"].cell, "q", "met1")
    label(cell, "met3", "d", CENTRE, 0)
    label(cell, "met1", "q", q_x, 0)
    label(cell, "met1", "bl", BL, height)
    label(cell, "met1", "blb", BLB, height)
    for net, y in rails_at(leaves, place_at):
        label(cell, "met2", net, 100, y)
    return cell, place_at, height, pad_y


def draw_timing_column(layout, leaves, column_place, column_height):
    """The sense latch, output latch and done gate at the data column's heights, on rbl, with blb on vdd.

    The precharge and write driver places stay empty and rbl runs through them; the strip continues
    their rails over this column."""
    cell = layout.create_cell("timing_column")
    done_height = leaves["done_gate"].height
    place_at = {name: y + done_height for name, y in column_place.items()}
    place_at["done_gate"] = 0
    for name in ("done_gate", "dout_latch", "sense_latch"):
        place(cell, leaves[name].cell, 0, place_at[name])

    top = column_height + done_height
    sense_top = place_at["sense_latch"] + leaves["sense_latch"].height
    box(cell, "met1", BL - 115, sense_top, BL + 115, top)

    # blb of the sense latch is held at the supply: up into the empty write driver place, clear of the
    # rails that the strip continues there, and over to the vdd spine on met3
    driver = leaves["write_driver"]
    y = next(y for y in range(sense_top + 400, sense_top + driver.height - 400, 10)
             if all(abs(y - place_at["write_driver"] - rail) >= 500 for rail in driver.rails.values()))
    box(cell, "met1", BLB - 115, sense_top, BLB + 115, y + 160)
    cut(cell, "via", BLB, y)
    box(cell, "met1", BLB - 160, y - 160, BLB + 160, y + 160)
    via2(cell, BLB, y)
    box(cell, "met3", SPINES["vdd"], y - 170, BLB, y + 170)

    spots = [(name, net, place_at[name] + y) for name in ("done_gate", "dout_latch", "sense_latch")
             for net, y in leaves[name].rails.items()]
    join_supplies(cell, [(net, y) for _, net, y in spots], 0, top)
    label(cell, "met1", "rbl", BL, top)
    for net in ("vdd", "vss", "isolate", "sae", "done"):
        y = next(y for _, n, y in spots if n == net)
        label(cell, "met2", net, 100, y)
    return cell, place_at, top


def join_supplies(cell, rails, bottom, top):
    """met3 spines over the cell's height with a via2 on every rail of their net; the rails enclose the cuts."""
    for net, x in SPINES.items():
        box(cell, "met3", x - SPINE_WIDTH // 2, bottom, x + SPINE_WIDTH // 2, top)
        for name, y in rails:
            if name == net:
                cut(cell, "via2", x, y)


def draw_strip(layout, leaves):
    """The timing column under the replica column and the 16 data columns, in the array's x; rails fed from
    the left, where the control block sits."""
    column, column_place, column_height, pad_y = draw_data_column(layout, leaves)
    timing, timing_place, timing_height = draw_timing_column(layout, leaves, column_place, column_height)
    strip = layout.create_cell("column_strip")
    # the data columns' lower edge lines up with the timing column's output latch
    done_height = timing_place["dout_latch"]

    # from the left: feed under the left edge column, timing column, data columns
    place(strip, timing, WIDTH, 0)
    for c in range(COLUMNS):
        place(strip, column, WIDTH * (2 + c), done_height)

    # rails continue over the feed to the strip's left edge, and over the timing column's empty places
    rails = [(net, timing_place[name] + y) for name in timing_place for net, y in leaves[name].rails.items()]
    for name in timing_place:
        right = 2 * WIDTH if name in ("write_driver", "precharge") else WIDTH
        for net, y in leaves[name].rails.items():
            y += timing_place[name]
            half = rail_height(net) // 2
            box(strip, "met2", 0, y - half, right, y + half)
            label(strip, "met2", net, 100, y)
    join_supplies(strip, rails, 0, timing_height)

    # each column's d drops from its met3 track to the write driver's pad
    for c in range(COLUMNS):
        via2(strip, WIDTH * (2 + c) + CENTRE, done_height + pad_y)

    # ports: bitlines at the top, d and q at the lower edge of each data column
    q_x, _ = pin(leaves["dout_latch"].cell, "q", "met1")
    for c in range(COLUMNS):
        x = WIDTH * (2 + c)
        label(strip, "met1", f"bl{c}", x + BL, timing_height)
        label(strip, "met1", f"blb{c}", x + BLB, timing_height)
        label(strip, "met3", f"d{c}", x + CENTRE, done_height)
        label(strip, "met1", f"q{c}", x + q_x, done_height)
    label(strip, "met1", "rbl", WIDTH + BL, timing_height)
    return column, timing, strip


def draw_bank_core(layout, array, strip):
    """The array with its strip below, bitlines joined across the gap; for the pictures only."""
    top = layout.create_cell("bank_core")
    height = strip.bbox().height()
    place(top, array, 0, 0)
    place(top, strip, 0, -GAP - strip.bbox().top)
    for c in range(COLUMNS):
        for x in (BL, BLB):
            box(top, "met1", WIDTH * (2 + c) + x - 115, -GAP - 10, WIDTH * (2 + c) + x + 115, 0)
    box(top, "met1", WIDTH + BL - 115, -GAP - 10, WIDTH + BL + 115, 0)
    return top, height


def main():
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    leaves = draw_leaves(layout)
    column, timing, strip = draw_strip(layout, leaves)

    core_cells = [draw_core.draw_bitcell(layout), draw_core.draw_replica(layout), draw_core.draw_edge(layout),
                  draw_core.draw_tap(layout)]
    array = draw_core.draw_array(layout, core_cells)
    bank_core, _ = draw_bank_core(layout, array, strip)

    for name, leaf in leaves.items():
        print(f"{name} {WIDTH / 1000:.3f} x {leaf.height / 1000:.3f} um")
    outline = strip.dbbox()
    reach = draw_core.tap_reach(strip)
    print(f"column strip {outline.width():.3f} x {outline.height():.3f} um, farthest transistor {reach:.2f} um from a tap")
    if reach > draw_core.TAP_REACH:
        sys.exit(f"a transistor of the strip lies {reach:.2f} um from a tap, over {draw_core.TAP_REACH} um")

    drawn = [leaf.cell for leaf in leaves.values()] + [column, timing, strip, bank_core]
    check_implants(drawn)
    for cell in drawn:
        write_gds(folder, cell)


if __name__ == "__main__":
    main()
