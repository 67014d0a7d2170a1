"""Shapes shared by the drawing scripts: layers, boxes, cuts with their landing pads, transistor rows and taps.

Coordinates are in nm (database unit 0.001 um). Logic design rules.
"""
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

CUT = {"licon": 170, "mcon": 170, "via": 150, "via2": 200}

# source and drain regions: contact, its spacing to the gate on each side, and the end enclosure
CONTACT_TO_GATE = 55
END_ENCLOSURE = 60
SIDE_ENCLOSURE = 40
CONTACT_PITCH = 340
ENDCAP = 130
IMPLANT_ENCLOSURE = 125
# a gate contact sits this far outside its diffusion, clear of the source and drain interconnect
GATE_CONTACT_REACH = 400


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cut(cell, layer, x, y):
    half = CUT[layer] // 2
    box(cell, layer, x - half, y - half, x + half, y + half)


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*LABELS[layer])).insert(db.Text(text, x, y))


def rail_height(net):
    """Supply rails are 330 nm tall, enables 280 nm."""
    return 330 if net in ("vdd", "vss") else 280


def rail(cell, net, y, width=5620):
    """A horizontal met2 rail across a column cell, labelled at its centre."""
    half = rail_height(net) // 2
    box(cell, "met2", 0, y - half, width, y + half)
    label(cell, "met2", net, width // 2, y)


def write_gds(folder, cell):
    """folder/CELL.gds holding the cell and everything under it."""
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    cell.layout().write(str(Path(folder) / f"{cell.name}.gds"), options)


def write_cells(folder, draws):
    """Draw each cell into one layout and write it to folder/CELL.gds; each draw returns (cell, height, rails)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    for draw in draws:
        cell, height, rails = draw(layout)
        print(f"{cell.name}: {cell.dbbox().width():.3f} x {height / 1000:.3f} um, rails "
              + ", ".join(f"{net} at {y / 1000:.3f}" for net, y in rails.items()))
        write_gds(folder, cell)


def pad(cell, layer, x, y, width, height):
    box(cell, layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def mcon(cell, x, y):
    """li to met1, with a met1 pad large enough for the minimum area."""
    cut(cell, "mcon", x, y)
    pad(cell, "li", x, y, 170, 170)
    pad(cell, "met1", x, y, 290, 290)


def via(cell, x, y):
    """met1 to met2."""
    cut(cell, "via", x, y)
    pad(cell, "met1", x, y, 320, 320)
    pad(cell, "met2", x, y, 320, 320)


def via2(cell, x, y):
    """met2 to met3; the met3 pad meets the minimum area alone."""
    cut(cell, "via2", x, y)
    pad(cell, "met2", x, y, 370, 370)
    pad(cell, "met3", x, y, 490, 490)


def stack(cell, x, y, top):
    """Cuts from li up to top (met1, met2 or met3) at one point."""
    mcon(cell, x, y)
    if top in ("met2", "met3"):
        via(cell, x, y)
    if top == "met3":
        via2(cell, x, y)


def contacts(width):
    """Number of diffusion contacts across a device width."""
    return max(1, (width - 2 * SIDE_ENCLOSURE - CUT["licon"]) // CONTACT_PITCH + 1)


def row(cell, kind, x0, y0, width, gates):
    """A horizontal diffusion strip of height width, lower left at (x0, y0), crossed by vertical gates.

    gates lists the gate lengths from left to right; a source or drain region with a contact column lies
    before, between and after them. Returns the x of every contact column and of every gate centre. The
    implant encloses the diffusion; wells and gate contacts are the caller's.
    """
    region = CUT["licon"] + 2 * CONTACT_TO_GATE
    end = CUT["licon"] + CONTACT_TO_GATE + END_ENCLOSURE
    x = x0 + end
    columns, centres = [x0 + END_ENCLOSURE + CUT["licon"] // 2], []
    for length in gates:
        centres.append(x + length // 2)
        box(cell, "poly", x, y0 - ENDCAP, x + length, y0 + width + ENDCAP)
        x += length
        x += region
        columns.append(x - region + CONTACT_TO_GATE + CUT["licon"] // 2)
    x1 = x - region + end
    columns[-1] = x1 - END_ENCLOSURE - CUT["licon"] // 2
    box(cell, "diff", x0, y0, x1, y0 + width)
    implant = "nsdm" if kind == "n" else "psdm"
    box(cell, implant, x0 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE, x1 + IMPLANT_ENCLOSURE, y0 + width + IMPLANT_ENCLOSURE)

    count = contacts(width)
    span = (count - 1) * CONTACT_PITCH
    first = y0 + width // 2 - span // 2
    for cx in columns:
        for k in range(count):
            cut(cell, "licon", cx, first + k * CONTACT_PITCH)
        box(cell, "li", cx - 85, first - 85 - 80, cx + 85, first + span + 85 + 80)
    return columns, centres


def gate_contact(cell, x, y, npc=True):
    """A poly contact at (x, y) with its li pad; the caller runs the gate's poly to it."""
    cut(cell, "licon", x, y)
    box(cell, "poly", x - 135, y - 165, x + 135, y + 165)
    if npc:
        pad(cell, "npc", x, y, 370, 370)
    box(cell, "li", x - 85, y - 165, x + 85, y + 165)


def gate_contacts(cell, xs, y):
    """Poly contacts in a line at one y, under one npc band, since separate npc pads closer than 270 nm fail."""
    for x in xs:
        gate_contact(cell, x, y, npc=False)
    box(cell, "npc", min(xs) - 185, y - 185, max(xs) + 185, y + 185)


def gate_to(cell, x, length, y_from, y_to):
    """Poly of one gate's length from the end of its gate to a gate contact."""
    box(cell, "poly", x - length // 2, y_from, x + length // 2, y_to)


def merged(cell, layer):
    """Every shape of one layer in the cell and below it, as one merged region."""
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[layer]))).merged()


def implant_shortfalls(cell):
    """Diffusion and tap edges that their implant encloses by less than the kit's 0.125 um (psd.5a, nsd.5a).

    An edge where the implant butts the other implant needs no enclosure. Returns (implant, edge) pairs.
    """
    active = merged(cell, "diff") | merged(cell, "tap")
    found = []
    for implant, other in (("psdm", "nsdm"), ("nsdm", "psdm")):
        own = merged(cell, implant)
        inner = active & own
        butting = inner.edges() & merged(cell, other).edges()
        for pair in own.enclosing_check(inner, IMPLANT_ENCLOSURE).each():
            if pair.distance() == 0 and (db.Edges([pair.second]) - butting).is_empty():
                continue
            found.append((implant, pair.second))
    return found


def check_implants(cells):
    """Stop the drawing if any cell's implant falls short of a diffusion or tap."""
    for cell in cells:
        found = implant_shortfalls(cell)
        if found:
            sys.exit(f"{cell.name}: {len(found)} edges closer than {IMPLANT_ENCLOSURE} nm to their implant's edge, "
                     f"first {found[0][0]} at {found[0][1]}")


def tap(cell, kind, x0, y0, x1, y1):
    """A well or substrate tie: tap diffusion with its implant, contacts along its length and li over them.

    A p tap ties the substrate to vss; an n tap must lie 180 nm inside its n-well.
    """
    box(cell, "tap", x0, y0, x1, y1)
    implant = "psdm" if kind == "p" else "nsdm"
    box(cell, implant, x0 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE, x1 + IMPLANT_ENCLOSURE, y1 + IMPLANT_ENCLOSURE)
    horizontal = x1 - x0 >= y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, (length - 240 - CUT["licon"]) // CONTACT_PITCH + 1)
    span = (count - 1) * CONTACT_PITCH
    for k in range(count):
        offset = k * CONTACT_PITCH - span // 2
        cx, cy = ((x0 + x1) // 2 + offset, (y0 + y1) // 2) if horizontal else ((x0 + x1) // 2, (y0 + y1) // 2 + offset)
        cut(cell, "licon", cx, cy)
    box(cell, "li", x0 + 40, y0 + 40, x1 - 40, y1 - 40)
