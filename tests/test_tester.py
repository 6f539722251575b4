import os
import re
import subprocess
import sys

import pytest
from conftest import ROOT, STANDIN, StandIn, fake_ngspice, write_header

from trim.measure import MeasureError
from trim.raw import RawError
from trim.testbench import Codes, DeadError, Setup, SimulationError, check_operating_point
from trim.tester import SpiceTester


@pytest.mark.parametrize("codes", [Codes(22, 8, 0), Codes(0, 0, 0), Codes(63, 15, 0), Codes(16, 14, -7)])
def test_response_known_answer(standin_setup, standin, codes):
    found = SpiceTester(standin_setup).response(codes)
    f0, q, gain = standin.peak(codes)
    assert found.f0 == pytest.approx(f0, rel=1e-4)
    assert found.q == pytest.approx(q, rel=1e-3)
    assert found.gain_db == pytest.approx(gain, abs=3e-3)


@pytest.mark.parametrize("offset", [0, 5, -7, 31, -31])
def test_offset_known_answer(standin_setup, standin, offset):
    codes = Codes(30, 4, offset)
    assert SpiceTester(standin_setup).offset(codes) == pytest.approx(standin.offset_na(codes), abs=1e-3)


@pytest.mark.parametrize("mode, message", [("error-log", "ngspice failed .*Error: no such vector"),
                                           ("no-raw", "no raw file"), ("exit-code", "exit code 3"),
                                           ("truncated", "truncated"), ("nan", "not numbers"),
                                           ("no-vector", "no vector i\\(vout\\)")])
@pytest.mark.parametrize("measurement", ["response", "offset"])
def test_garbled_simulation_fails(standin_setup, tmp_path, mode, message, measurement):
    standin_setup.environ = fake_ngspice(tmp_path, mode, {"response": "ac_", "offset": "idle_"}[measurement])
    with pytest.raises((SimulationError, MeasureError, RawError), match=message):
        getattr(SpiceTester(standin_setup), measurement)(Codes(22, 8, 0))


@pytest.mark.parametrize("mode", ["error-log", "no-raw", "exit-code", "truncated", "nan", "no-vector"])
def test_garbled_operating_point_fails(standin_setup, tmp_path, mode):
    standin_setup.environ = fake_ngspice(tmp_path, mode, "op_")
    with pytest.raises((SimulationError, MeasureError, RawError)):
        SpiceTester(standin_setup).response(Codes(22, 8, 0))


def test_transient_op_fallback_is_refused(standin_setup, tmp_path):
    # a run that logs ngspice's fallback is refused even though its raw file reads well
    text = STANDIN.read_text() + "\n.control\necho Note: Transient op started\n.endc\n"
    netlist = tmp_path / "standin_fallback.spice"
    netlist.write_text(text)
    setup = Setup(standin_setup.header, [netlist], standin_setup.folder)
    with pytest.raises(SimulationError, match="transient-op fallback"):
        SpiceTester(setup).response(Codes(22, 8, 0))


# A bias that latches on only when vdd ramps up, so Newton from the nodeset finds it dead
LATCH = """Ron on vss 1meg
Con on vss 1n
Ckick vdd on 1n
Bon vss on I = 2u*(0.5+0.5*tanh(20*(v(on,vss)-0.5)))
Bag vag vss V = 0.45*v(vdd,vss)*(0.5+0.5*tanh(20*(v(on,vss)-0.5)))
Bagq vagq vss V = 0.45*v(vdd,vss)*(0.5+0.5*tanh(20*(v(on,vss)-0.5)))"""


def latching_setup(standin_setup, tmp_path, kick=True):
    text = STANDIN.read_text().replace("Eag vag vss vdd vss 0.45\nEagq vagq vss vdd vss 0.45", LATCH)
    assert "Ckick" in text
    netlist = tmp_path / "standin_latch.spice"
    netlist.write_text(text if kick else text.replace("Ckick vdd on 1n", "Ckick vdd on 1f"))
    return Setup(standin_setup.header, [netlist], standin_setup.folder)


def test_warm_start_finds_the_live_point_that_newton_misses(standin_setup, tmp_path):
    setup = latching_setup(standin_setup, tmp_path)
    point = check_operating_point(setup, Codes(22, 8, 0))
    assert point["v(xdut.vag)"][0].real / point["v(vdd)"][0].real == pytest.approx(0.45, abs=1e-3)
    assert (setup.folder / "warm_r22_g8_sp0.raw").is_file()
    latch = re.search(r"(?m)^\.nodeset v\(xdut\.on\)=(\S+)$", setup.warm)
    assert latch and 1.5 < float(latch[1]) < 2.0
    # later code sets start from the warm nodeset and need no second power-up
    SpiceTester(setup).response(Codes(40, 3, 0))
    assert not (setup.folder / "warm_r40_g3_sp0.raw").exists()


def test_filter_that_never_starts_stays_dead(standin_setup, tmp_path):
    setup = latching_setup(standin_setup, tmp_path, kick=False)
    with pytest.raises(DeadError, match="op_r22_g8_sp0_warm settled on a dead operating point"):
        check_operating_point(setup, Codes(22, 8, 0))


def command_line(tmp_path, text=None, environ=None):
    netlist = tmp_path / "standin.spice"
    netlist.write_text(text or STANDIN.read_text())
    header = write_header(tmp_path)
    done = subprocess.run([sys.executable, "-m", "trim", "--header", str(header), "--netlist", str(netlist),
                           "--folder", str(tmp_path / "run")], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | (environ or {}), timeout=120)
    return done.returncode, done.stdout, done.stderr


def test_command_line_on_the_standin(tmp_path, standin):
    code, stdout, stderr = command_line(tmp_path)
    assert code == 0, stderr
    rows = {" ".join(line.split()[:-1]): line.split()[-1] for line in stdout.splitlines() if "code" in line and "sign" not in line}
    codes = standin.codes()
    assert rows["rx code"] == str(codes.rx) and rows["gain code"] == str(codes.gain)


def test_command_line_out_of_range(tmp_path):
    text = STANDIN.read_text().replace("standin_f0=55k", "standin_f0=120k")
    code, stdout, stderr = command_line(tmp_path, text)
    assert code == 1
    end = StandIn(text).peak(Codes(0, 8, 0))[0]
    reported = re.search(r"the lowest code 0 gives f0 (\S+) kHz, above 50 kHz", stderr)
    assert reported and float(reported[1]) == pytest.approx(end / 1e3, rel=2e-4)


@pytest.mark.parametrize("mode", ["error-log", "no-raw", "truncated", "nan", "no-vector"])
def test_command_line_garbled(tmp_path, mode):
    code, stdout, stderr = command_line(tmp_path, environ=fake_ngspice(tmp_path, mode))
    assert code == 1 and stdout == ""
    assert stderr.startswith("trim: ") and "r22 g8 s+0" in stderr


def test_command_line_with_a_relative_folder(tmp_path):
    netlist = tmp_path / "standin.spice"
    netlist.write_text(STANDIN.read_text())
    header = write_header(tmp_path)
    environ = os.environ | {"PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, "-m", "trim", "--header", str(header), "--netlist", str(netlist),
                           "--folder", "build/x"], cwd=tmp_path, capture_output=True, text=True, env=environ, timeout=120)
    assert done.returncode == 0, done.stderr
    assert list((tmp_path / "build/x").glob("ac_*.raw"))
