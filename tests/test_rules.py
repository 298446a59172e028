"""Tests of the layout rule script on small drawn cases"""

import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "rules.py")

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def um(value):
    return int(round(value * 1000))


def draw(path, shapes, name="probe"):
    """Write one top cell of boxes, given as (layer, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for spec, x0, y0, x1, y1 in shapes:
        top.shapes(layout.layer(*spec)).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
    layout.write(str(path))
    return str(path)


def tie(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)]


def run(*paths):
    result = subprocess.run([sys.executable, SCRIPT] + [str(path) for path in paths],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result.returncode, result.stdout


def latchup_figures(output, cell="probe"):
    block = output.split(f"rules: cell {cell}\n", 1)[1]
    match = re.search(r"LU\.b\s+N\+ outside wells ([\d.]+) um2, beyond 20 um ([\d.]+) um2, "
                      r"farthest ([\d.]+) um", block)
    assert match, block
    return tuple(float(value) for value in match.groups())


def smallest_space(output, rule, cell="probe"):
    block = output.split(f"rules: cell {cell}\n", 1)[1]
    match = re.search(re.escape(rule) + r"\s+least space .*?: ([\d.]+) um \(rule", block)
    assert match, block
    return float(match.group(1))


def violated(output):
    return set(re.findall(r"^rules: violation \S+ (\S+):", output, re.M))


# Latch-up reach

def test_nplus_30um_from_the_only_tie_fails(tmp_path):
    shapes = tie(-1, 0, 0, 5) + [(ACTIV, 30, 0, 35, 5)]
    status, output = run(draw(tmp_path / "far.gds", shapes))
    assert status != 0
    assert violated(output) == {"LU.b"}
    area, beyond, farthest = latchup_figures(output)
    assert area == pytest.approx(25.0, abs=0.01)
    assert beyond == pytest.approx(25.0, abs=0.05)
    assert farthest == pytest.approx(35.0, abs=0.02)


def test_nplus_partly_beyond_reach_gives_the_part_beyond(tmp_path):
    shapes = tie(-1, -20, 0, 25) + [(ACTIV, 10, 0, 30, 5)]
    status, output = run(draw(tmp_path / "part.gds", shapes))
    assert status != 0
    assert violated(output) == {"LU.b"}
    area, beyond, farthest = latchup_figures(output)
    assert area == pytest.approx(100.0, abs=0.01)
    assert beyond == pytest.approx(50.0, abs=0.1)
    assert farthest == pytest.approx(30.0, abs=0.02)


def test_reach_is_a_true_distance_at_a_corner(tmp_path):
    # 15 um right and 15 um up from the tie's corner lies 21.2 um away
    shapes = tie(-1, -1, 0, 0) + [(ACTIV, 15, 15, 15.5, 15.5)]
    status, output = run(draw(tmp_path / "corner.gds", shapes))
    assert status != 0
    assert violated(output) == {"LU.b"}
    assert latchup_figures(output)[2] == pytest.approx((15.5 ** 2 * 2) ** 0.5, abs=0.02)


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_farthest_of_two_nplus_areas_either_way(tmp_path, order):
    near = (ACTIV, 8, 0, 12, 5)
    far = (ACTIV, -17, 0, -13, 5)
    areas = [near, far] if order == "near_first" else [far, near]
    shapes = tie(-1, -1, 0, 6) + areas
    status, output = run(draw(tmp_path / f"{order}.gds", shapes))
    assert status == 0
    area, beyond, farthest = latchup_figures(output)
    assert area == pytest.approx(40.0, abs=0.01)
    assert beyond == 0.0
    assert farthest == pytest.approx(16.0, abs=0.02)


def test_nplus_in_a_well_and_pplus_are_not_nplus(tmp_path):
    shapes = tie(-1, 0, 0, 5) + [(ACTIV, 40, 0, 45, 5), (NWELL, 39, -1, 46, 6),
                                 (ACTIV, 60, 0, 65, 5), (PSD, 59.9, -0.1, 65.1, 5.1)]
    status, output = run(draw(tmp_path / "well.gds", shapes))
    assert status == 0
    assert "LU.b    no N+ outside wells" in output


def test_nplus_without_any_tie_fails(tmp_path):
    status, output = run(draw(tmp_path / "untied.gds", [(ACTIV, 0, 0, 5, 5)]))
    assert status != 0
    assert violated(output) == {"LU.b"}


# Wide-line spacing

def test_metal2_beside_a_wide_line_fails(tmp_path):
    shapes = [(METAL2, 0, 0, 5, 1), (METAL2, 0, 1.2, 5, 1.4)]
    status, output = run(draw(tmp_path / "metal2.gds", shapes))
    assert status != 0
    assert violated(output) == {"M2.e"}
    assert smallest_space(output, "M2.e") == pytest.approx(0.2, abs=0.001)


def test_metal1_beside_a_wide_line_fails(tmp_path):
    shapes = [(METAL1, 0, 0, 3, 0.5), (METAL1, 0, 0.7, 3, 0.9)]
    status, output = run(draw(tmp_path / "metal1.gds", shapes))
    assert status != 0
    assert violated(output) == {"M1.e"}
    assert smallest_space(output, "M1.e") == pytest.approx(0.2, abs=0.001)


def test_very_wide_metal3_needs_0_6um(tmp_path):
    shapes = [(METAL3, 0, 0, 20, 12), (METAL3, 0, 12.5, 20, 24.5)]
    status, output = run(draw(tmp_path / "metal3.gds", shapes))
    assert status != 0
    assert violated(output) == {"M3.f"}
    assert smallest_space(output, "M3.f") == pytest.approx(0.5, abs=0.001)
    assert smallest_space(output, "M3.e") == pytest.approx(0.5, abs=0.001)


def test_wide_topmetal2_needs_5um(tmp_path):
    shapes = [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 0, 10, 60, 16)]
    status, output = run(draw(tmp_path / "topmetal2.gds", shapes))
    assert status != 0
    assert violated(output) == {"TM2.bR"}
    assert smallest_space(output, "TM2.bR") == pytest.approx(4.0, abs=0.001)


@pytest.mark.parametrize("shapes", [
    [(METAL2, 0, 0, 5, 0.39), (METAL2, 0, 0.6, 5, 0.99)],      # neither line wider than 0.39 um
    [(METAL2, 0, 0, 1, 1), (METAL2, 0, 1.2, 1, 1.4)],          # run of exactly 1 um
    [(METAL3, 0, 0, 20, 12), (METAL3, 0, 12.7, 20, 24.7)],     # 0.7 um beside very wide lines
    [(TOPMETAL2, 0, 0, 50, 6), (TOPMETAL2, 0, 10, 50, 16)],    # run of exactly 50 um
], ids=["narrow", "short_run", "very_wide_spaced", "topmetal2_short_run"])
def test_spaces_outside_the_rules_pass(tmp_path, shapes):
    status, output = run(draw(tmp_path / "outside.gds", shapes))
    assert status == 0
    assert not violated(output)


@pytest.mark.parametrize("order", ["narrow_first", "wide_first"])
def test_smallest_of_two_spaces_either_way(tmp_path, order):
    close = [(METAL2, 0, 0, 5, 1), (METAL2, 0, 1.3, 5, 1.5)]
    apart = [(METAL2, 10, 0, 15, 1), (METAL2, 10, 1.5, 15, 1.7)]
    shapes = close + apart if order == "narrow_first" else apart + close
    status, output = run(draw(tmp_path / f"{order}.gds", shapes))
    assert status == 0
    assert smallest_space(output, "M2.e") == pytest.approx(0.3, abs=0.001)


# A clean cell and the files

def clean_shapes():
    return tie(-1, 0, 0, 5) + [(ACTIV, 5, 0, 15, 5), (METAL2, 0, 0, 5, 1), (METAL2, 0, 1.3, 5, 1.5)]


def test_clean_layout_passes(tmp_path):
    status, output = run(draw(tmp_path / "clean.gds", clean_shapes()))
    assert status == 0
    assert not violated(output)
    area, beyond, farthest = latchup_figures(output)
    assert (area, beyond) == (50.0, 0.0)
    assert farthest == pytest.approx(15.0, abs=0.02)
    assert smallest_space(output, "M2.e") == pytest.approx(0.3, abs=0.001)
    assert "rules: pass, 1 files" in output


@pytest.mark.parametrize("order", ["clean_first", "faulty_first"])
def test_one_faulty_file_fails_the_folder_either_way(tmp_path, order):
    clean = draw(tmp_path / "clean.gds", clean_shapes(), name="clean")
    faulty = draw(tmp_path / "faulty.gds", tie(-1, 0, 0, 5) + [(ACTIV, 30, 0, 35, 5)], name="faulty")
    files = [clean, faulty] if order == "clean_first" else [faulty, clean]
    status, output = run(*files)
    assert status != 0
    assert re.search(r"^rules: violation faulty LU\.b:", output, re.M)
    assert not re.search(r"^rules: violation clean ", output, re.M)


def test_folder_is_read_whole(tmp_path):
    draw(tmp_path / "clean.gds", clean_shapes(), name="clean")
    draw(tmp_path / "faulty.gds", [(METAL2, 0, 0, 5, 1), (METAL2, 0, 1.2, 5, 1.4)], name="faulty")
    status, output = run(tmp_path)
    assert status != 0
    assert violated(output) == {"M2.e"}


def test_missing_file_fails(tmp_path):
    status, output = run(tmp_path / "absent.gds")
    assert status != 0
    assert "no such file" in output


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    status, output = run(path)
    assert status != 0
    assert "unreadable GDS" in output


def test_truncated_file_fails(tmp_path):
    path = draw(tmp_path / "whole.gds", clean_shapes())
    with open(path, "rb") as handle:
        data = handle.read()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(data[:len(data) // 2])
    status, output = run(truncated)
    assert status != 0
    assert "unreadable GDS" in output


def test_empty_folder_fails(tmp_path):
    status, output = run(tmp_path)
    assert status != 0
    assert "no GDS found" in output
