import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from layout import rules

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}


def write(folder, shapes, name="nicaf_bq1"):
    library = gdstk.Library()
    cell = library.new_cell(name)
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    path = folder / "block.gds"
    library.write_gds(path)
    return path


def judge(path, capsys):
    results = {result.rule: result for result in rules.check(path)}
    status = rules.main([str(path)])
    output = capsys.readouterr().out.splitlines()
    return results, status, output


def farthest(result):
    return float(re.search(r"farthest N\+ ([0-9.]+) um", result.detail).group(1))


def tie(x, y, contacted=True):
    shapes = [(ACTIV, (x, y, x + 1, y + 2)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 2.1))]
    if contacted:
        shapes.append((CONT, (x + 0.42, y + 0.92, x + 0.58, y + 1.08)))
    return shapes


def lines(layer, width, length, space, run=None, vertical=False):
    # two lines of one width, the second shifted so that they run side by side over `run`
    run = length if run is None else run
    boxes = [(0, 0, length, width), (length - run, width + space, 2 * length - run, 2 * width + space)]
    if vertical:
        boxes = [(y0, x0, y1, x1) for x0, y0, x1, y1 in boxes]
    return [(METAL[layer], box) for box in boxes]


# latch-up

@pytest.mark.parametrize("near, far, breaches", [
    (14, 16, 0),
    (24, 26, 1),
    (5, 35, 1),
])
def test_nplus_reach_along_a_row(tmp_path, capsys, near, far, breaches):
    path = write(tmp_path, tie(0, 0) + [(ACTIV, (near, 0, far, 2))])
    results, status, output = judge(path, capsys)
    assert results["lu_b"].breaches == breaches
    assert farthest(results["lu_b"]) == pytest.approx(far - 1, abs=0.01)
    assert status == (1 if breaches else 0)
    assert output[-1] == ("rules: FAIL" if breaches else "rules: PASS")


def test_nplus_off_the_diagonal_is_measured_as_a_circle(tmp_path, capsys):
    # 15 um along each axis from the tie's corner is 21.2 um away
    path = write(tmp_path, tie(0, 0) + [(ACTIV, (15, 16, 16, 17))])
    results, status, _ = judge(path, capsys)
    assert results["lu_b"].breaches == 1
    assert farthest(results["lu_b"]) == pytest.approx(450 ** 0.5, abs=0.01)
    assert status == 1


def test_nplus_in_nwell_is_not_counted(tmp_path, capsys):
    shapes = tie(0, 0) + [(ACTIV, (14, 0, 16, 2)), (ACTIV, (40, 0, 42, 2)), (NWELL, (39, -1, 43, 3))]
    results, status, _ = judge(write(tmp_path, shapes), capsys)
    assert results["lu_b"].breaches == 0
    assert farthest(results["lu_b"]) == pytest.approx(15, abs=0.01)
    assert status == 0


def test_two_far_nplus_areas_are_two_breaches(tmp_path, capsys):
    shapes = tie(0, 0) + [(ACTIV, (30, 0, 32, 2)), (ACTIV, (0, 30, 2, 32))]
    results, status, _ = judge(write(tmp_path, shapes), capsys)
    assert results["lu_b"].breaches == 2
    assert status == 1


def test_uncontacted_pplus_is_no_tie(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0, contacted=False) + [(ACTIV, (4, 0, 6, 2))])
    results, status, _ = judge(path, capsys)
    assert results["lu_b"].breaches == 1
    assert "no substrate tie" in results["lu_b"].detail
    assert status == 1


def test_contacted_pplus_in_nwell_is_no_tie(tmp_path, capsys):
    shapes = tie(0, 0) + [(NWELL, (-1, -1, 2, 3)), (ACTIV, (4, 0, 6, 2))]
    results, status, _ = judge(write(tmp_path, shapes), capsys)
    assert results["lu_b"].breaches == 1
    assert status == 1


def test_nmos_gate_counts_as_nplus(tmp_path, capsys):
    shapes = tie(0, 0) + [(ACTIV, (24, 0, 26, 2)), (GATPOLY, (24.8, -0.2, 25.3, 2.2))]
    results, status, _ = judge(write(tmp_path, shapes), capsys)
    assert results["lu_b"].breaches == 1
    assert status == 1


# wide-line spacing

@pytest.mark.parametrize("vertical", [False, True])
@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, breaches", [(0.20, 1), (0.30, 0)])
def test_wide_lines_on_metal2_to_metal5(tmp_path, capsys, layer, vertical, space, breaches):
    path = write(tmp_path, lines(layer, 1.0, 5, space, vertical=vertical))
    results, status, _ = judge(path, capsys)
    assert results[f"wide_space {layer}"].breaches == breaches
    assert sum(result.breaches for result in results.values()) == breaches
    assert status == (1 if breaches else 0)


@pytest.mark.parametrize("space, breaches", [(0.20, 1), (0.22, 0)])
def test_wide_lines_on_metal1(tmp_path, capsys, space, breaches):
    results, status, _ = judge(write(tmp_path, lines("Metal1", 0.5, 5, space)), capsys)
    assert results["wide_space Metal1"].breaches == breaches
    assert status == (1 if breaches else 0)


@pytest.mark.parametrize("width, breaches", [(0.39, 0), (0.40, 1)])
def test_narrow_line_beside_a_widening_line(tmp_path, capsys, width, breaches):
    # the line is 0.39 um wide over x 0..5 and `width` over x 5..10, the narrow one 0.2 um below
    shapes = [(METAL["Metal2"], (0, 0, 5, 0.39)), (METAL["Metal2"], (5, 0, 10, width)),
              (METAL["Metal2"], (0, -0.5, 10, -0.2))]
    results, status, _ = judge(write(tmp_path, shapes), capsys)
    result = results["wide_space Metal2"]
    assert result.breaches == breaches
    assert status == (1 if breaches else 0)
    if breaches:
        assert "0.200 um" in result.detail
        assert "5.00 um run" in result.detail
        assert "at (7.500, -0.100)" in result.detail


def test_two_narrow_lines_are_not_judged(tmp_path, capsys):
    results, status, _ = judge(write(tmp_path, lines("Metal2", 0.3, 5, 0.2)), capsys)
    assert results["wide_space Metal2"].breaches == 0
    assert status == 0


@pytest.mark.parametrize("space, run, breaches", [
    (0.30, 0.8, 0),
    (0.22, 0.8, 0),
    (0.22, 1.0, 0),
    (0.22, 1.2, 1),
])
def test_parallel_run(tmp_path, capsys, space, run, breaches):
    results, status, _ = judge(write(tmp_path, lines("Metal2", 1.0, 5, space, run=run)), capsys)
    assert results["wide_space Metal2"].breaches == breaches
    assert status == (1 if breaches else 0)


@pytest.mark.parametrize("layer", ["Metal1", "Metal3"])
@pytest.mark.parametrize("space, breaches", [(0.5, 1), (0.7, 0)])
def test_very_wide_lines(tmp_path, capsys, layer, space, breaches):
    results, status, _ = judge(write(tmp_path, lines(layer, 10.5, 12, space)), capsys)
    result = results[f"wide_space {layer}"]
    assert result.breaches == breaches
    assert status == (1 if breaches else 0)
    if breaches:
        assert "needs 0.6 um" in result.detail


def test_very_wide_lines_with_a_short_run(tmp_path, capsys):
    results, status, _ = judge(write(tmp_path, lines("Metal2", 10.5, 12, 0.5, run=9)), capsys)
    assert results["wide_space Metal2"].breaches == 0
    assert status == 0


def test_gap_breaching_both_tiers_counts_once(tmp_path, capsys):
    results, status, _ = judge(write(tmp_path, lines("Metal2", 10.5, 12, 0.2)), capsys)
    assert results["wide_space Metal2"].breaches == 1
    assert "needs 0.6 um" in results["wide_space Metal2"].detail
    assert status == 1


@pytest.mark.parametrize("run, breaches", [(60, 1), (40, 0)])
def test_topmetal2(tmp_path, capsys, run, breaches):
    results, status, _ = judge(write(tmp_path, lines("TopMetal2", 6, run, 4)), capsys)
    assert results["wide_space TopMetal2"].breaches == breaches
    assert status == (1 if breaches else 0)


# cannot judge

def test_missing_file(tmp_path, capsys):
    assert rules.main([str(tmp_path / "none.gds")]) == 2
    assert capsys.readouterr().out.splitlines()[-1] == "rules: FAIL"


def test_unreadable_file(tmp_path, capsys):
    path = tmp_path / "block.gds"
    path.write_text("not a layout\n")
    assert rules.main([str(path)]) == 2


def test_empty_top_cell(tmp_path, capsys):
    assert rules.main([str(write(tmp_path, []))]) == 2


def test_no_such_top_cell(tmp_path, capsys):
    path = write(tmp_path, lines("Metal2", 1.0, 5, 0.3))
    assert rules.main([str(path), "--top", "nicaf_bq2"]) == 2
    assert rules.main([str(path), "--top", "nicaf_bq1"]) == 0


def test_nothing_to_judge(tmp_path, capsys):
    assert rules.main([str(write(tmp_path, [(GATPOLY, (0, 0, 5, 1))]))]) == 2


def test_command_line(tmp_path):
    path = write(tmp_path, tie(0, 0) + [(ACTIV, (24, 0, 26, 2))] + lines("Metal2", 1.0, 5, 0.3))
    run = subprocess.run([sys.executable, str(SCRIPT), str(path), "--top", "nicaf_bq1"],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout.splitlines()[0].startswith("lu_b: 1 breach, farthest N+ 25.00 um")
    assert "wide_space Metal2: 0 breaches" in run.stdout
    assert run.stdout.splitlines()[-1] == "rules: FAIL"

    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds")],
                             capture_output=True, text=True)
    assert missing.returncode == 2
