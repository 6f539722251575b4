import os
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest
from conftest import ROOT, figures

from layout import centroid
from layout.rules import LayoutError

NETLIST = ".subckt core a b\nR1 a b 1k\n.ends core\n"


def limits():
    """The max of each centroid row in the core's configuration, by figure."""
    config = tomllib.loads((ROOT / "signoff/core.toml").read_text())
    return {row["figure"].split(".", 1)[1]: row["max"] for row in config["spec"]
            if row["figure"].startswith("centroid.")}


class Drawing:
    """Fingers of 5 by 0.3 um, each under a role marker, as core.tcl places them."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.markers = {}

    def box(self, layer, left, bottom, right, top, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def marker(self, role):
        if role not in self.markers:
            cell = self.layout.create_cell(centroid.MARKER_PREFIX + role)
            self.box(centroid.BOUNDARY, -2.6, -0.3, 2.6, 0.3, cell)
            self.markers[role] = cell
        return self.markers[role]

    def finger(self, role, x, y, gate=True):
        self.box(centroid.ACTIV, x - 2.69, y - 0.15, x + 2.69, y + 0.15)
        if gate:
            self.box(centroid.GATPOLY, x - 2.5, y - 0.33, x + 2.5, y + 0.33)
        self.top.insert(db.DCellInstArray(self.marker(role).cell_index(), db.DTrans(db.DVector(x, y))))

    def write(self, path):
        self.layout.write(str(path))
        return path


def centred(shift=0.0):
    """Each copy between two fingers of its mirror; shift moves the copies along x."""
    drawing = Drawing()
    for row, (copy, mirror) in enumerate(centroid.PAIRS.values()):
        y = 3.0 * row
        drawing.finger(mirror, -10.76, y)
        drawing.finger(mirror, 10.76, y)
        drawing.finger(copy, shift, y)
    return drawing


def bench(root, environ=None):
    environ = {"SIGNOFF_NETLIST": str(root / "cells.spice")} | (environ or {})
    (root / "cells.spice").write_text(NETLIST)
    done = subprocess.run([sys.executable, str(ROOT / "bench/centroid.py")], cwd=root, capture_output=True,
                          text=True, timeout=120, env=os.environ | environ)
    return done.returncode, done.stdout, done.stderr


def core(root, drawing):
    (root / "build").mkdir(exist_ok=True)
    drawing.write(root / "build/core.gds")


# MEASURE
def test_centred_copies_sit_on_their_mirror():
    drawing = centred()
    offsets = centroid.measure(drawing.top)
    del offsets["aspect"]
    assert offsets == pytest.approx(dict.fromkeys(centroid.PAIRS, 0.0), abs=1e-9)


def test_offset_is_the_distance_of_the_centroids():
    drawing = centred(shift=1.5)
    drawing.finger("a_gain_n", 1.5, 3.0 + 2.0)
    offsets = centroid.measure(drawing.top)
    assert offsets["gain_p_offset_um"] == pytest.approx(1.5)
    assert offsets["gain_n_offset_um"] == pytest.approx((1.5 ** 2 + 1.0 ** 2) ** 0.5)


def test_only_gates_under_a_marker_count():
    drawing = centred()
    drawing.box(centroid.ACTIV, 40, 0, 50, 0.3)
    drawing.box(centroid.GATPOLY, 42, -0.2, 47, 0.5)
    offsets = centroid.measure(drawing.top)
    assert max(offsets[name] for name in centroid.PAIRS) == pytest.approx(0.0, abs=1e-9)


def test_markers_are_read_through_the_hierarchy():
    drawing = centred()
    parent = drawing.layout.create_cell("row")
    drawing.box(centroid.ACTIV, -2.69, -0.15, 2.69, 0.15, parent)
    drawing.box(centroid.GATPOLY, -2.5, -0.33, 2.5, 0.33, parent)
    parent.insert(db.DCellInstArray(drawing.marker("b_copy_p").cell_index(), db.DTrans()))
    drawing.top.insert(db.DCellInstArray(parent.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, 20))))
    # Copies at y = 6 and 20 against mirrors at y = 6.
    assert centroid.measure(drawing.top)["copy_p_offset_um"] == pytest.approx(7.0)


# ASPECT
@pytest.mark.parametrize("width, height", [(300, 100), (100, 300)])
def test_aspect_is_long_side_over_short_side(width, height):
    drawing = centred()
    drawing.box(centroid.ACTIV, -width / 2, -height / 2, width / 2, height / 2)
    assert centroid.measure(drawing.top)["aspect"] == pytest.approx(3.0, abs=1e-6)


def test_aspect_of_an_empty_cell_is_refused():
    drawing = Drawing()
    with pytest.raises(LayoutError):
        centroid.aspect(drawing.top)


@pytest.mark.parametrize("case", ["missing role", "marker without gate"])
def test_layout_it_cannot_judge(case):
    drawing = Drawing()
    for row, (copy, mirror) in enumerate(centroid.PAIRS.values()):
        drawing.finger(mirror, 0, 3.0 * row)
        if copy != "a_gain_p" or case != "missing role":
            drawing.finger(copy, 10, 3.0 * row, gate=not (copy == "b_copy_n" and case == "marker without gate"))
    with pytest.raises(LayoutError):
        centroid.measure(drawing.top)


# BENCH
def test_bench_passes_a_centred_layout(tmp_path):
    core(tmp_path, centred(shift=0.2))
    code, stdout, stderr = bench(tmp_path)
    assert code == 0, stderr
    found = figures(stdout)
    assert set(found) == set(limits())
    assert all(found[name] <= limit for name, limit in limits().items())


@pytest.mark.parametrize("width, height", [(300, 100), (100, 300)])
def test_bench_prints_the_aspect(tmp_path, width, height):
    drawing = centred()
    drawing.box(centroid.ACTIV, -width / 2, -height / 2, width / 2, height / 2)
    core(tmp_path, drawing)
    code, stdout, stderr = bench(tmp_path)
    assert code == 0, stderr
    assert figures(stdout)["aspect"] == pytest.approx(3.0, abs=1e-6)


def test_bench_fails_an_off_centre_layout(tmp_path):
    core(tmp_path, centred(shift=3.0))
    code, stdout, stderr = bench(tmp_path)
    assert code == 0, stderr
    found = figures(stdout)
    assert all(found[name] > limits()[name] for name in centroid.PAIRS)


def test_bench_fails_without_the_core(tmp_path):
    code, stdout, stderr = bench(tmp_path)
    assert code != 0 and stdout == "" and stderr


@pytest.mark.parametrize("case", ["garbled", "text", "other top", "no netlist"])
def test_bench_fails_on_input_it_cannot_read(tmp_path, case):
    path = tmp_path / "build/core.gds"
    core(tmp_path, centred())
    environ = None
    if case == "garbled":
        path.write_bytes(path.read_bytes()[:64] + bytes(range(256)) * 4)
    elif case == "text":
        path.write_text("not a layout\n")
    elif case == "other top":
        drawing = centred()
        drawing.top.name = "other"
        drawing.write(path)
    else:
        environ = {"SIGNOFF_NETLIST": ""}
    code, stdout, stderr = bench(tmp_path, environ)
    assert code != 0 and stdout == "" and stderr
