import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
STANDIN = CASES / "standin.spice"
sys.path.insert(0, str(ROOT))

from trim.testbench import Codes, Setup, run_folder  # noqa: E402

BOLTZMANN = 1.380649e-23
SUFFIXES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|k|m|u|n|p|f)?", text.lower())
    return float(match[1]) * SUFFIXES.get(match[2], 1)


def standin_parameters(text=None):
    text = text or STANDIN.read_text()
    return {name: spice_number(value) for name, value in re.findall(r"\b(standin_\w+)=(\S+)", text)
            if not value.startswith("{")}


class StandIn:
    """The stand-in's exact answers, from its own parameters and the bench's source (10 MOhm parallel 1 pF)."""

    source_siemens, source_farads = 1e-7, 1e-12

    def __init__(self, text=None):
        self.p = standin_parameters(text)

    def gm(self, codes):
        p = self.p
        return (2 * math.pi * math.sqrt(p["standin_c1"] * p["standin_c2"]) * p["standin_f0"]
                * ((20 + codes.rx) / 42) ** p["standin_alpha"] * (1 + p["standin_fg"] * (codes.gain - 8)))

    def k(self, codes):
        return (69 + codes.gain) / 81 * (1 + self.p["standin_kr"] * (codes.rx - 22))

    def band_pass(self, frequency, codes):
        """Current in Rx of A over the input current."""
        s, g = 2j * np.pi * np.asarray(frequency, dtype=float), self.gm(codes)
        admittance = s * (self.p["standin_c1"] + self.source_farads) + g + self.source_siemens + g * g / (s * self.p["standin_c2"])
        return g / admittance

    def response(self, frequency, codes):
        return -self.k(codes) * self.band_pass(frequency, codes)

    def peak(self, codes):
        """f0 (Hz), Q and gain (dB) by golden-section search and bisection."""
        def level(u):
            return abs(self.response(math.exp(u), codes))

        low, high = math.log(1e3), math.log(1e6)
        ratio = (math.sqrt(5) - 1) / 2
        for _ in range(200):
            a, b = high - ratio * (high - low), low + ratio * (high - low)
            if level(a) > level(b):
                high = b
            else:
                low = a
        centre = (low + high) / 2
        top = level(centre)

        def edge(start, stop):
            for _ in range(200):
                middle = (start + stop) / 2
                if (level(middle) > top / math.sqrt(2)) == (level(start) > top / math.sqrt(2)):
                    start = middle
                else:
                    stop = middle
            return math.exp((start + stop) / 2)

        f0 = math.exp(centre)
        return f0, f0 / (edge(centre, math.log(1e7)) - edge(centre, math.log(10))), 20 * math.log10(top)

    def offset_na(self, codes):
        return (self.p["standin_ofs"] + 2e-9 * codes.offset) * 1e9

    def codes(self):
        """The codes that the procedure must find: the nearest at each step, in its order."""
        rx = min(range(64), key=lambda code: abs(self.peak(Codes(code, 8, 0))[0] - 50e3))
        gain = min(range(16), key=lambda code: abs(self.peak(Codes(rx, code, 0))[2]))
        offset = min(range(-31, 32), key=lambda code: abs(self.offset_na(Codes(rx, gain, code))))
        return Codes(rx, gain, offset)

    def step_response(self, time, codes, amplitude, step_time):
        """Output current after an input current step, from the state equations (linear part)."""
        g = self.gm(codes)
        c1, c2 = self.p["standin_c1"] + self.source_farads, self.p["standin_c2"]
        matrix = np.array([[-(g + self.source_siemens) / c1, -g / c1], [g / c2, 0.0]])
        drive = np.array([amplitude / c1, 0.0])
        values, vectors = np.linalg.eig(matrix)
        inverse = np.linalg.inv(vectors)
        after = np.clip(np.asarray(time) - step_time, 0, None)
        # x(t) = V diag((exp(l t) - 1)/l) V^-1 b
        weights = (np.exp(np.outer(after, values)) - 1) / values
        states = (weights * (inverse @ drive)) @ vectors.T
        return -self.k(codes) * g * states[:, 0].real


@pytest.fixture
def standin():
    return StandIn()


@pytest.fixture
def spice_folder(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    return run_folder(tmp_path / "run")


def write_header(folder, temp=27, vdd=3.3, seed=1):
    header = Path(folder) / "header.spice"
    header.write_text(f".option seed={seed}\n.temp {temp}\n.param vdd={vdd}\n")
    return header


@pytest.fixture
def standin_setup(spice_folder):
    return Setup(write_header(spice_folder), [STANDIN], spice_folder)


class Project:
    """A project root whose netlist folder holds the stand-in, with the signoff tool's variables, for the benches."""

    def __init__(self, base, text=None, temp=27, vdd=3.3):
        self.root = base / "root"
        (self.root / "netlist").mkdir(parents=True)
        (self.root / "netlist/core.spice").write_text("* core is inside the stand-in\n")
        (self.root / "netlist/medtrimfilter.spice").write_text(text or STANDIN.read_text())
        self.folder = run_folder(base / "signoff")
        (self.folder / "cells.spice").write_text("* no leaf cells in the stand-in\n")
        write_header(self.folder, temp, vdd)
        self.environ = os.environ | {"SIGNOFF_HEADER": str(self.folder / "header.spice"),
                                     "SIGNOFF_NETLIST": str(self.folder / "cells.spice"),
                                     "SIGNOFF_DIR": str(self.folder), "SIGNOFF_CORNER": "tt",
                                     "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp), "SIGNOFF_SEED": ""}
        self.environ.pop("SPICE_USERINIT_DIR", None)

    def bench(self, name, environ=None):
        done = subprocess.run([sys.executable, str(ROOT / f"bench/{name}.py")], cwd=self.root, env=self.environ | (environ or {}),
                              capture_output=True, text=True, timeout=300)
        return done.returncode, done.stdout, done.stderr


def figures(stdout):
    """The bench's figures; every stdout line must be one 'name = number', each name once."""
    found = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"([a-z_0-9]+) = (\S+)", line)
        assert match, f"stray stdout line {line!r}"
        assert match[1] not in found, f"figure {match[1]} printed twice"
        found[match[1]] = float(match[2])
    return found


@pytest.fixture
def project(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    return Project(tmp_path)


FAKE_NGSPICE = r'''#!{python}
import os, subprocess, sys
from pathlib import Path
raw, deck = Path(sys.argv[sys.argv.index("-r") + 1]), sys.argv[-1]
mode = os.environ["FAKE_MODE"]
if not Path(deck).name.startswith(os.environ.get("FAKE_ONLY", "")):
    mode = "plain"
if mode == "error-log":
    print("Error: no such vector i(vout)")
    sys.exit(0)
if mode == "no-raw":
    print("Circuit: * a run that wrote nothing")
    sys.exit(0)
if mode == "exit-code":
    sys.exit(3)
done = subprocess.run(["{ngspice}", *sys.argv[1:]])
blob = raw.read_bytes()
if mode == "truncated":
    raw.write_bytes(blob[:len(blob) * 2 // 3])
elif mode == "nan":
    start = blob.index(b"Binary:\n") + len(b"Binary:\n")
    raw.write_bytes(blob[:start] + b"\xff" * (len(blob) - start))
elif mode == "no-vector":
    raw.write_bytes(blob.replace(b"i(vout)", b"i(vxxx)").replace(b"i(vdd)", b"i(vxx)").replace(b"onoise_spectrum", b"xnoise_spectrum"))
sys.exit(done.returncode)
'''


def fake_ngspice(folder, mode, only=""):
    """Variables that put first on PATH an ngspice that garbles its output in the given way, for decks named only*."""
    folder = Path(folder) / f"fake_{mode}_{only}"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE_NGSPICE.replace("{python}", sys.executable).replace("{ngspice}", shutil.which("ngspice")))
    script.chmod(0o755)
    return {"PATH": f"{folder}{os.pathsep}{os.environ['PATH']}", "FAKE_MODE": mode, "FAKE_ONLY": only}
