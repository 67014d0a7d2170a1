import importlib.util
import shutil
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("results_table", "tools/results_table.py")
results_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results_table)

CASES = Path("tests/cases/results")
MACRO = "extracted array and column strip, schematic periphery"
COLUMN = "extracted array cells and column cells, schematic periphery"


@pytest.fixture(scope="module")
def config():
    return results_table.load_config(results_table.CONFIG)


@pytest.mark.parametrize("bench, mark", [
    ("pattern_fast", MACRO),
    ("read_fast", MACRO),
    ("read_lv", MACRO),
    ("power_up", MACRO),
    ("far_cell_fast", COLUMN),
    ("far_cell_lv", COLUMN),
    ("rnm", "extracted bitcell"),
    ("hold", "extracted bitcell"),
    ("write_margin", "extracted bitcell"),
    ("sa_offset", "extracted precharge and sense latch, schematic periphery"),
    ("model", "model"),
    ("bist_bench", "RTL"),
    ("bist_flow", "routed layout"),
])
def test_bench_marks(config, bench, mark):
    assert results_table.netlist_mark(config, bench) == mark


def test_every_row_is_marked(config):
    marks = results_table.row_marks(config, config["spec"])
    assert set(marks) == set(config["spec"])
    assert "configured" not in marks.values()


def test_new_column_bench_is_marked_from_its_deck(config, tmp_path):
    deck = tmp_path / "far_cell_weak_fast.sp"
    deck.write_text("far column with a weak cell\n.include ip/column.sp\n.include benches/far_cell_column.sp\n"
                    ".tran 10p 75n\n.end\n")
    config = dict(config, bench=dict(config["bench"], far_cell_weak_fast={"name": "far_cell_weak_fast",
                                                                          "deck": str(deck)}))
    assert results_table.netlist_mark(config, "far_cell_weak_fast") == COLUMN


def test_control_block_and_inline_comments_are_not_instances(config, tmp_path):
    deck = tmp_path / "cell.sp"
    deck.write_text("xtitle is not read\nxcell bl blb wl vdd 0 bitcell $ the drawn cell\n"
                    ".control\nxsomething else\n.endc\n.end\n")
    config = dict(config, bench=dict(config["bench"], cell={"name": "cell", "deck": str(deck)}))
    assert results_table.netlist_mark(config, "cell") == "extracted bitcell"


def test_undefined_subcircuit_fails(config, tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nxone a b no_such_cell\n.end\n")
    config = dict(config, bench=dict(config["bench"], broken={"name": "broken", "deck": str(deck)}))
    with pytest.raises(SystemExit):
        results_table.netlist_mark(config, "broken")


def test_command_bench_without_a_mark_fails(config):
    config = dict(config, bench=dict(config["bench"], trim={"name": "trim", "command": "true"}))
    with pytest.raises(SystemExit):
        results_table.netlist_mark(config, "trim")


def test_tables_carry_the_marks(tmp_path):
    (tmp_path / "spec").mkdir()
    values = tmp_path / "spec" / "values.csv"
    shutil.copy(CASES / "values.csv", values)
    shutil.copy(CASES / "report.json", tmp_path / "report.json")
    readme, datasheet = tmp_path / "README.md", tmp_path / "datasheet.rst"
    shutil.copy("README.md", readme)
    shutil.copy("doc/datasheet.rst", datasheet)
    results_table.main(["results_table.py", str(values), "a made-up run", str(readme), str(datasheet)])

    rows = {}
    for line in readme.read_text().splitlines():
        if line.startswith("| ") and not line.startswith("| Row"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            rows[cells[0]] = cells
    assert rows["access_fast"][6] == MACRO and rows["access_fast"][3] == "2.5"
    assert rows["rnm"][6] == "extracted bitcell"
    assert rows["sa_offset"][6] == "extracted precharge and sense latch, schematic periphery"
    assert rows["far_cell_mismatch_fast"][6] == COLUMN
    assert rows["model_access"][6] == "model"
    assert rows["logic_bench"][6] == "RTL"
    assert rows["logic_setup"][6] == "routed layout"
    assert rows["pattern_lv"][3] == "no value" and rows["pattern_lv"][6] == MACRO
    assert rows["idd"][3] == "not run" and rows["idd"][7] == "open"
    assert "configured" not in readme.read_text().split("<!-- end of results -->")[0]

    text = datasheet.read_text()
    assert "     - Netlist" in text
    rnm = text.index("   * - rnm\n")
    assert text[rnm:].splitlines()[5] == "     - extracted bitcell"
