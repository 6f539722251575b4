import os
import subprocess
import sys

import klayout.db as db
import pytest
from conftest import ROOT, figures

from layout import rules

FIGURES = ["lu_b_violations", "metal1_wide_space_violations", "metal2_5_wide_space_violations",
           "topmetal2_wide_space_violations"]


class Drawing:
    def __init__(self, name="core"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def nplus(self, left, bottom, right, top):
        self.box(rules.ACTIV, left, bottom, right, top)

    def tie(self, left, bottom, right, top, contact=True, cell=None):
        self.box(rules.ACTIV, left, bottom, right, top, cell)
        self.box(rules.PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2, cell)
        if contact:
            self.box(rules.CONT, left + 0.1, bottom + 0.1, left + 0.26, bottom + 0.26, cell)

    def lines(self, layer, width, length, gaps, x=0.0, y=0.0):
        """Vertical lines of one width, side by side with the given gaps."""
        for gap in [0.0, *gaps]:
            x += gap
            self.box(layer, x, y, x + width, y + length)
            x += width

    def write(self, path):
        self.layout.write(str(path))
        return path


def lu_b(drawing):
    return rules.lu_b_violations(drawing.top)


def wide(drawing, name):
    return rules.wide_space_violations(drawing.top, name)


def clean_drawing():
    drawing = Drawing()
    drawing.tie(0, 0, 1, 1)
    drawing.nplus(5, 0, 19, 2)
    drawing.box(rules.NWELL, 30, -5, 40, 5)
    drawing.nplus(32, 0, 34, 1)
    drawing.lines(rules.METAL1, 0.5, 5, [0.22, 0.3], y=10)
    drawing.lines(rules.METAL1, 12, 12, [0.6], y=20)
    drawing.lines(rules.METAL2, 0.5, 5, [0.24], y=10)
    drawing.lines(rules.METAL3, 11, 11, [0.6], y=20)
    drawing.lines(rules.METAL5, 0.2, 5, [0.21], y=10)
    drawing.lines(rules.TOPMETAL2, 6, 60, [5.0], y=40)
    return drawing


# LU.B
@pytest.mark.parametrize("distance, count", [(25, 1), (15, 0), (19.9, 0), (20.2, 1)])
def test_lu_b_distance(distance, count):
    drawing = Drawing()
    drawing.tie(-1, 0, 0, 1)
    drawing.nplus(distance - 1, 0, distance, 1)
    assert lu_b(drawing) == count


def test_lu_b_every_part_of_the_area():
    drawing = Drawing()
    drawing.tie(-1, 0, 0, 1)
    drawing.nplus(15, 0, 25, 1)
    assert lu_b(drawing) == 1


def test_lu_b_counts_each_far_area():
    drawing = Drawing()
    drawing.tie(-1, 0, 0, 1)
    drawing.nplus(25, 0, 26, 1)
    drawing.nplus(-27, 0, -26, 1)
    drawing.nplus(5, 0, 6, 1)
    assert lu_b(drawing) == 2


def test_lu_b_abutting_areas_merge():
    drawing = Drawing()
    drawing.tie(-1, 0, 0, 1)
    drawing.nplus(25, 0, 26, 1)
    drawing.nplus(26, 0, 27, 1)
    assert lu_b(drawing) == 1


def test_lu_b_distance_is_euclidean():
    near, far = Drawing(), Drawing()
    for drawing, corner in ((near, 13), (far, 15)):
        drawing.tie(-1, -1, 0, 0)
        drawing.nplus(corner, corner, corner + 1, corner + 1)
    assert (lu_b(near), lu_b(far)) == (0, 1)


@pytest.mark.parametrize("case", ["no contact", "tie in well", "no tie"])
def test_lu_b_what_is_no_tie(case):
    drawing = Drawing()
    if case != "no tie":
        drawing.tie(-1, 0, 0, 1, contact=case != "no contact")
    if case == "tie in well":
        drawing.box(rules.NWELL, -3, -2, 1, 3)
    drawing.nplus(5, 0, 6, 1)
    assert lu_b(drawing) == 1


@pytest.mark.parametrize("layer", [rules.NWELL, rules.PSD, rules.NSD_BLOCK, rules.PWELL_BLOCK])
def test_lu_b_what_is_no_nplus(layer):
    drawing = Drawing()
    drawing.nplus(5, 0, 6, 1)
    drawing.box(layer, 4, -1, 7, 2)
    assert lu_b(drawing) == 0


def test_lu_b_reads_the_hierarchy():
    drawing = Drawing()
    child = drawing.layout.create_cell("tap")
    drawing.tie(-1, 0, 0, 1, cell=child)
    drawing.nplus(25, 0, 26, 1)
    drawing.nplus(64, 0, 65, 1)
    drawing.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(40, 0))))
    assert lu_b(drawing) == 1


# METAL1
@pytest.mark.parametrize("gaps, count", [([0.20], 1), ([0.23], 0), ([0.22], 0), ([0.20, 0.20], 2),
                                         ([0.19, 0.5, 0.19], 2)])
def test_metal1_wide_pairs(gaps, count):
    drawing = Drawing()
    drawing.lines(rules.METAL1, 0.5, 5, gaps)
    assert wide(drawing, "metal1_wide_space_violations") == count


@pytest.mark.parametrize("width", [0.2, 0.3])
def test_metal1_narrow_pairs_do_not_count(width):
    drawing = Drawing()
    drawing.lines(rules.METAL1, width, 5, [0.20])
    assert wide(drawing, "metal1_wide_space_violations") == 0


def test_metal1_wide_beside_narrow():
    drawing = Drawing()
    drawing.box(rules.METAL1, 0, 0, 0.5, 5)
    drawing.box(rules.METAL1, 0.7, 0, 0.9, 5)
    drawing.box(rules.METAL1, 2, 0, 2.31, 5)
    drawing.box(rules.METAL1, 2.51, 0, 2.71, 5)
    assert wide(drawing, "metal1_wide_space_violations") == 2


@pytest.mark.parametrize("overlap, count", [(1.0, 0), (1.2, 1)])
def test_metal1_run(overlap, count):
    drawing = Drawing()
    drawing.box(rules.METAL1, 0, 0, 0.5, 5)
    drawing.box(rules.METAL1, 0.7, 5 - overlap, 1.2, 10)
    assert wide(drawing, "metal1_wide_space_violations") == count


@pytest.mark.parametrize("second_arm, count", [(0.5, 1), (0.2, 1)])
def test_metal1_notch_counts(second_arm, count):
    drawing = Drawing()
    drawing.box(rules.METAL1, 0, 0, 0.5, 5)
    drawing.box(rules.METAL1, 0.7, 0, 0.7 + second_arm, 5)
    drawing.box(rules.METAL1, 0, -1, 0.7 + second_arm, 0)
    assert wide(drawing, "metal1_wide_space_violations") == count


def test_metal1_narrow_notch_does_not_count():
    drawing = Drawing()
    drawing.box(rules.METAL1, 0, 0, 0.2, 5)
    drawing.box(rules.METAL1, 0.4, 0, 0.6, 5)
    drawing.box(rules.METAL1, 0, -0.2, 0.6, 0)
    assert wide(drawing, "metal1_wide_space_violations") == 0


def test_metal1_partly_wide_line():
    drawing = Drawing()
    drawing.box(rules.METAL1, 0, 0, 0.2, 10)
    drawing.box(rules.METAL1, 0.4, 0, 0.9, 0.9)
    drawing.box(rules.METAL1, 0.4, 0.9, 0.6, 10)
    assert wide(drawing, "metal1_wide_space_violations") == 0
    drawing.box(rules.METAL1, 0.4, 0.9, 0.9, 1.2)
    assert wide(drawing, "metal1_wide_space_violations") == 1


def plates(layer, width, gap, overlap):
    """Two plates 20 um long, the second shifted along the first so that they run side by side for overlap."""
    drawing = Drawing()
    drawing.box(layer, 0, 0, width, 20)
    drawing.box(layer, width + gap, 20 - overlap, 2 * width + gap, 40 - overlap)
    return drawing


@pytest.mark.parametrize("width, gap, overlap, count", [(12, 0.5, 12, 1), (12, 0.6, 12, 0), (12, 0.5, 10, 0),
                                                        (12, 0.5, 10.2, 1), (10, 0.5, 20, 0), (10.02, 0.5, 20, 1),
                                                        (12, 0.2, 12, 1)])
def test_metal1_plates(width, gap, overlap, count):
    drawing = plates(rules.METAL1, width, gap, overlap)
    assert wide(drawing, "metal1_wide_space_violations") == count


def test_metal1_shielded_by_a_line_between():
    drawing = Drawing()
    drawing.box(rules.METAL1, 0, 0, 12, 12)
    drawing.box(rules.METAL1, 12.18, 0, 12.34, 12)
    drawing.box(rules.METAL1, 12.52, 0, 24.52, 12)
    assert wide(drawing, "metal1_wide_space_violations") == 2


# METAL2 TO METAL5
@pytest.mark.parametrize("width, gap, count", [(0.4, 0.23, 1), (0.4, 0.24, 0), (0.39, 0.23, 0), (0.4, 0.22, 1)])
def test_metal2_wide_pairs(width, gap, count):
    drawing = Drawing()
    drawing.lines(rules.METAL2, width, 5, [gap])
    assert wide(drawing, "metal2_5_wide_space_violations") == count


@pytest.mark.parametrize("width, gap, overlap, count", [(11, 0.5, 11, 1), (11, 0.6, 11, 0), (11, 0.5, 10, 0),
                                                        (11, 0.5, 10.2, 1), (10, 0.5, 20, 0)])
def test_metal2_plates(width, gap, overlap, count):
    drawing = plates(rules.METAL2, width, gap, overlap)
    assert wide(drawing, "metal2_5_wide_space_violations") == count


def test_metal2_to_5_add_up():
    drawing = Drawing()
    for layer in (rules.METAL3, rules.METAL4, rules.METAL5):
        drawing.lines(layer, 0.5, 5, [0.22])
    drawing.lines(rules.METAL1, 0.5, 5, [0.23])
    assert wide(drawing, "metal2_5_wide_space_violations") == 3
    assert wide(drawing, "metal1_wide_space_violations") == 0


# TOPMETAL2
@pytest.mark.parametrize("width, length, gap, count", [(6, 60, 4.5, 1), (6, 60, 5.0, 0), (6, 40, 4.5, 0),
                                                       (4.5, 60, 4.5, 0), (6, 60, 2.5, 1)])
def test_topmetal2(width, length, gap, count):
    drawing = Drawing()
    drawing.lines(rules.TOPMETAL2, width, length, [gap])
    assert wide(drawing, "topmetal2_wide_space_violations") == count


def test_topmetal2_inductor_is_not_wide():
    drawing = Drawing()
    drawing.lines(rules.TOPMETAL2, 6, 60, [4.5, 4.5])
    assert wide(drawing, "topmetal2_wide_space_violations") == 2
    drawing.box(rules.IND, -1, -1, 17, 61)
    assert wide(drawing, "topmetal2_wide_space_violations") == 1


# WHOLE LAYOUT
def test_clean_layout_passes_every_rule():
    assert rules.measure(clean_drawing().top) == dict.fromkeys(FIGURES, 0)


def test_every_figure_sees_its_fault():
    drawing = clean_drawing()
    drawing.nplus(60, 0, 61, 1)
    drawing.lines(rules.METAL1, 0.5, 5, [0.2], x=100)
    drawing.lines(rules.METAL4, 0.5, 5, [0.2, 0.2], x=100)
    drawing.lines(rules.TOPMETAL2, 6, 60, [4.0], x=100, y=100)
    assert rules.measure(drawing.top) == dict(zip(FIGURES, [1, 1, 2, 1]))


# COMMAND LINE
def command(*arguments, cwd=ROOT, script="layout/rules.py", environ=None):
    done = subprocess.run([sys.executable, str(ROOT / script), *map(str, arguments)], cwd=cwd,
                          env=os.environ | (environ or {}), capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout, done.stderr


def test_command_prints_the_figures(tmp_path):
    drawing = clean_drawing()
    drawing.nplus(60, 0, 61, 1)
    code, stdout, stderr = command(drawing.write(tmp_path / "core.gds"), "core")
    assert code == 0, stderr
    assert figures(stdout) == dict(zip(FIGURES, [1, 0, 0, 0]))
    assert all(line.split(" = ")[1].isdigit() for line in stdout.splitlines())


def test_command_finds_the_only_top_cell(tmp_path):
    code, stdout, stderr = command(clean_drawing().write(tmp_path / "core.gds"))
    assert code == 0, stderr
    assert list(figures(stdout)) == FIGURES


def test_command_fails_on_a_missing_file(tmp_path):
    code, stdout, _ = command(tmp_path / "none.gds")
    assert code != 0 and stdout == ""


def test_command_fails_on_a_garbled_file(tmp_path):
    good = clean_drawing().write(tmp_path / "core.gds").read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(good[:64] + bytes(range(256)) * 4)
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    for path in (garbled, text):
        code, stdout, _ = command(path, "core")
        assert code != 0 and stdout == "", path.name


@pytest.mark.parametrize("case", ["top name", "two tops", "no layers", "no metal1", "no activ"])
def test_command_fails_on_a_layout_it_cannot_judge(tmp_path, case):
    drawing = Drawing() if case == "no layers" else clean_drawing()
    if case == "two tops":
        drawing.layout.create_cell("spare")
    if case in ("no metal1", "no activ"):
        layer = rules.METAL1 if case == "no metal1" else rules.ACTIV
        drawing.layout.clear_layer(drawing.layout.find_layer(*layer))
    arguments = [drawing.write(tmp_path / "core.gds")]
    if case == "top name":
        arguments.append("nokit")
    code, stdout, stderr = command(*arguments)
    assert code != 0 and stdout == "" and stderr


def test_command_usage():
    code, stdout, _ = command()
    assert code != 0 and stdout == ""


# BENCH
def bench(root, netlist=".subckt core a b\nR1 a b 1k\n.ends core\n"):
    environ = {"SIGNOFF_NETLIST": ""}
    if netlist is not None:
        (root / "cells.spice").write_text(netlist)
        environ["SIGNOFF_NETLIST"] = str(root / "cells.spice")
    return command(cwd=root, script="bench/rules.py", environ=environ)


def core_drawing(root):
    (root / "build").mkdir()
    drawing = clean_drawing()
    drawing.lines(rules.METAL1, 0.5, 5, [0.2, 0.2], x=100)
    drawing.write(root / "build/core.gds")
    return drawing


def test_bench_reads_the_core(tmp_path):
    core_drawing(tmp_path)
    code, stdout, stderr = bench(tmp_path)
    assert code == 0, stderr
    assert figures(stdout) == dict(zip(FIGURES, [0, 2, 0, 0]))


def test_bench_fails_without_the_core(tmp_path):
    code, stdout, _ = bench(tmp_path)
    assert code != 0 and stdout == ""

    drawing = core_drawing(tmp_path)
    drawing.top.name = "other"
    drawing.write(tmp_path / "build/core.gds")
    code, stdout, _ = bench(tmp_path)
    assert code != 0 and stdout == ""


@pytest.mark.parametrize("netlist", [None, ".subckt core_spare a b\n.ends\n", "* empty\n"])
def test_bench_fails_without_the_netlist_of_the_core(tmp_path, netlist):
    core_drawing(tmp_path)
    code, stdout, _ = bench(tmp_path, netlist)
    assert code != 0 and stdout == ""
