import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools" / "range"))

import table  # noqa: E402

CASE = Path(__file__).parent / "cases" / "range_sweep"
POINTS = ["--corner=tt,ff", "--vdd=1.62", "--temp=-40,125"]


def run(folder, output, points=POINTS):
    return table.main([str(folder), str(output), *points, "--command", "make range", "--commit", "abc1234"])


def copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def test_whole_sweep_gives_the_table(tmp_path, capsys):
    output = tmp_path / "range.rst"
    assert run(CASE, output) == 0
    text = output.read_text()
    assert "``make range`` at commit abc1234 (extracted array and column strip, schematic periphery)" in " ".join(text.split())
    rows = [line.split() for line in text.splitlines() if line[:3] in ("tt ", "ff ")]
    assert rows == [["tt", "1.62", "-40", "30.50", "2.100", "0.0700", "0"],
                    ["tt", "1.62", "125", "25.25", "2.300", "0.0650", "0"],
                    ["ff", "1.62", "-40", "28.00", "1.600", "0.0500", "0"],
                    ["ff", "1.62", "125", "12.75", "1.900", "0.0400", "0"]]
    printed = capsys.readouterr().out
    assert "smallest dv_far_pct 12.75 at ff 1.62 V 125 C" in printed
    assert "largest dv_far_pct 30.50 at tt 1.62 V -40 C" in printed


def test_missing_point_fails(tmp_path, capsys):
    output = tmp_path / "range.rst"
    assert run(CASE, output, ["--corner=tt,ff,ss", "--vdd=1.62", "--temp=-40,125"]) == 1
    assert "missing points: ss 1.62 V -40 C; ss 1.62 V 125 C" in capsys.readouterr().err
    assert not output.exists()


def test_point_not_asked_for_fails(tmp_path):
    assert run(CASE, tmp_path / "range.rst", ["--corner", "tt,ff", "--vdd", "1.62", "--temp", "125"]) == 1


def test_unparsed_line_fails(tmp_path, capsys):
    folder = copy(tmp_path)
    post = folder / "spec" / "read_fast" / "tt_temp_125.0_vdd_1.62" / "post.log"
    post.write_text(post.read_text().replace("dv_far_pct = 25.2500", "dv_far_pct = nan"))
    assert run(folder, tmp_path / "range.rst") == 1
    assert "unparsed line: dv_far_pct = nan" in capsys.readouterr().err


def test_missing_figure_fails(tmp_path, capsys):
    folder = copy(tmp_path)
    post = folder / "spec" / "read_fast" / "ff_temp_-40.0_vdd_1.62" / "post.log"
    post.write_text("".join(line + "\n" for line in post.read_text().splitlines() if "errors" not in line))
    assert run(folder, tmp_path / "range.rst") == 1
    assert "no errors" in capsys.readouterr().err


def test_run_without_post_log_fails(tmp_path, capsys):
    folder = copy(tmp_path)
    (folder / "spec" / "read_fast" / "ff_temp_-40.0_vdd_1.62" / "post.log").unlink()
    assert run(folder, tmp_path / "range.rst") == 1
    assert "did not finish" in capsys.readouterr().err


def test_stray_folder_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / "spec" / "read_fast" / "leftover").mkdir()
    assert run(folder, tmp_path / "range.rst") == 1


def test_empty_run_folder_fails(tmp_path):
    assert run(tmp_path, tmp_path / "range.rst") == 1


def test_garbled_number_list_fails(tmp_path):
    assert run(CASE, tmp_path / "range.rst", ["--corner", "tt", "--vdd", "1.62,high", "--temp", "125"]) == 1


@pytest.mark.parametrize("name", ["tt_temp_125.0", "tt_vdd_1.62_temp_125.0"])
def test_run_folder_names_must_parse(tmp_path, name):
    folder = tmp_path / "run" / "spec" / "read_fast" / name
    folder.mkdir(parents=True)
    with pytest.raises(table.RangeError):
        table.read_runs(tmp_path / "run")
