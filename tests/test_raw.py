import subprocess

import numpy as np
import pytest

from trim import raw
from trim.raw import RawError

DECK = """* rc low-pass
V1 in 0 dc 1 ac 1 sin(0 1 1k)
R1 in out 1k
C1 out 0 1u
.save v(out) i(v1)
.ac dec 10 10 10k
.tran 10u 2m
.end
"""


@pytest.fixture(params=["binary", "ascii"])
def rc_raw(request, spice_folder):
    if request.param == "ascii":
        (spice_folder / ".spiceinit").write_text("set num_threads=1\nset filetype=ascii\n")
    (spice_folder / "rc.sp").write_text(DECK)
    subprocess.run(["ngspice", "-b", "-r", "rc.raw", "rc.sp"], cwd=spice_folder, check=True, capture_output=True)
    return spice_folder / "rc.raw"


def test_reads_ac_and_transient(rc_raw):
    ac, tran = raw.read(rc_raw)
    assert ac.name == "AC Analysis" and tran.name == "Transient Analysis"
    frequency = ac.scale.real
    corner = 1 / (2 * np.pi * 1e3 * 1e-6)
    expected = 1 / (1 + 1j * frequency / corner)
    assert np.allclose(ac["v(out)"], expected, rtol=1e-6)
    assert np.allclose(ac["I(V1)"], -(1 - expected) / 1e3, rtol=1e-6)
    time = tran.scale.real
    assert time[0] == 0 and time[-1] == pytest.approx(2e-3)
    assert tran["v(out)"][0] == pytest.approx(0, abs=1e-12)


def test_missing_vector_is_named(rc_raw):
    with pytest.raises(RawError, match="no vector v\\(in\\)"):
        raw.read(rc_raw)[0]["v(in)"]


@pytest.mark.parametrize("keep", [0.3, 0.75, 0.999])
def test_truncated_file_fails(rc_raw, keep):
    blob = rc_raw.read_bytes()
    rc_raw.write_bytes(blob[:int(len(blob) * keep)])
    with pytest.raises(RawError, match="truncated|ends inside|garbled"):
        raw.read(rc_raw)


def test_garbled_header_fails(rc_raw):
    blob = rc_raw.read_bytes()
    rc_raw.write_bytes(blob.replace(b"No. Points:", b"No. Pts:", 1))
    with pytest.raises(RawError, match="no. points"):
        raw.read(rc_raw)


def test_empty_and_missing_files_fail(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        raw.read(tmp_path / "empty.raw")
    with pytest.raises(RawError, match="no raw file"):
        raw.read(tmp_path / "none.raw")
