import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))

import draw_core  # noqa: E402
from layout_parts import box, check_implants, implant_shortfalls  # noqa: E402


@pytest.fixture
def cell():
    layout = db.Layout()
    layout.dbu = 0.001
    yield layout.create_cell("probe")


def test_tap_inside_its_implant_passes(cell):
    box(cell, "tap", 0, 0, 250, 1000)
    box(cell, "psdm", -125, -125, 375, 1125)
    assert implant_shortfalls(cell) == []


def test_tap_end_short_of_its_implant_is_found(cell):
    box(cell, "tap", 0, 0, 250, 1000)
    box(cell, "psdm", -125, -65, 375, 1125)
    found = implant_shortfalls(cell)
    assert [implant for implant, _ in found] == ["psdm"]
    assert found[0][1].y1 == found[0][1].y2 == 0


def test_butted_tap_needs_no_enclosure(cell):
    box(cell, "diff", 0, 0, 600, 500)
    box(cell, "tap", 600, 0, 900, 500)
    box(cell, "psdm", -125, -125, 600, 625)
    box(cell, "nsdm", 600, -125, 1025, 625)
    assert implant_shortfalls(cell) == []


def test_diffusion_ending_on_its_implant_edge_is_found(cell):
    box(cell, "diff", 0, 0, 600, 500)
    box(cell, "nsdm", -125, -125, 600, 625)
    assert [implant for implant, _ in implant_shortfalls(cell)] == ["nsdm"]


def test_check_stops_on_a_shortfall(cell):
    box(cell, "tap", 0, 0, 250, 1000)
    box(cell, "psdm", -125, -65, 375, 1125)
    with pytest.raises(SystemExit):
        check_implants([cell])


def test_core_cells_and_array_enclose_their_taps():
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [draw_core.draw_bitcell(layout), draw_core.draw_replica(layout), draw_core.draw_edge(layout),
             draw_core.draw_tap(layout)]
    array = draw_core.draw_array(layout, cells)
    for cell in cells[:3] + [array]:
        assert implant_shortfalls(cell) == [], cell.name
