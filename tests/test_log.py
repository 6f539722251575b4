import re
import subprocess
import sys
import pytest
from conftest import ROOT, StandIn

from trim import procedure
from trim.__main__ import main
from trim.log import COLUMNS, LogError, format_row, read
from trim.testbench import Codes

HEADER = ",".join(COLUMNS)


class StandInPart:
    """A part on the tester: the stand-in's exact answers, with its f0 scaled to move it out of trim range."""

    def __init__(self, f0_scale=1.0, q_scale=1.0):
        self.standin = StandIn()
        self.f0_scale, self.q_scale = f0_scale, q_scale

    def response(self, codes):
        f0, q, gain = self.standin.peak(codes)
        return procedure.Response(f0 * self.f0_scale, q * self.q_scale, gain)

    def offset(self, codes):
        return self.standin.offset_na(codes)


def reading(part, codes, kind):
    if kind == "ac":
        return format_row(codes, response=part.response(codes))
    return format_row(codes, iout_na=part.offset(codes))


def run_tester(part, path, capsys, store=None, steps=60):
    """The tester's loop: take the reading that the tool asks for, until it stores, rejects or fails."""
    path.write_text(HEADER + "\n")
    for _ in range(steps):
        code = main(["--log", str(path)] + (["--store", str(store)] if store else []))
        out = capsys.readouterr()
        if code != 0 or not out.out.startswith("next "):
            return code, out
        fields = dict(field.split("=") for field in out.out.split()[1:])
        codes = Codes(int(fields["rx"]), int(fields["gain"]), int(fields["offset"]))
        with open(path, "a") as log:
            print(reading(part, codes, fields["measure"]), file=log)
    pytest.fail(f"no decision after {steps} readings")


def test_tester_loop_stores_the_codes_of_the_direct_search(tmp_path, capsys):
    part = StandInPart()
    store = tmp_path / "codes.csv"
    code, out = run_tester(part, tmp_path / "part.csv", capsys, store)
    assert code == 0, out.err
    expected = procedure.trim(part).codes
    assert f"store rx={expected.rx} gain={expected.gain} offset={expected.offset}" in out.out
    assert store.read_text() == f"rx,gain,offset\n{expected.rx},{expected.gain},{expected.offset}\n"
    # the stand-in's own nearest codes, found step by step
    assert expected == StandIn().codes()


def test_first_step_of_an_empty_log(tmp_path, capsys):
    path = tmp_path / "part.csv"
    path.write_text("# a part at insertion\n" + HEADER + "\n")
    assert main(["--log", str(path)]) == 0
    assert capsys.readouterr().out == f"next rx={procedure.START.rx} gain={procedure.START.gain} offset=0 measure=ac\n"


def test_part_out_of_trim_range_fails_with_nothing_stored(tmp_path, capsys):
    store = tmp_path / "codes.csv"
    code, out = run_tester(StandInPart(f0_scale=0.5), tmp_path / "slow.csv", capsys, store)
    assert code == 1
    assert "highest code 63" in out.err and "out of reach" in out.err
    assert not store.exists()


def test_part_outside_a_row_after_trim_is_rejected(tmp_path, capsys):
    store = tmp_path / "codes.csv"
    code, out = run_tester(StandInPart(q_scale=1.3), tmp_path / "high_q.csv", capsys, store)
    assert code == 2
    rejected = re.search(r"reject: q (\S+) outside 1.7 to 2.3", out.out)
    assert rejected and 2.4 < float(rejected[1]) < 2.7
    assert not store.exists()


def good_log(tmp_path, capsys):
    path = tmp_path / "good.csv"
    code, out = run_tester(StandInPart(), path, capsys)
    assert code == 0, out.err
    return path.read_text().splitlines()


@pytest.mark.parametrize("change, message", [
    (lambda lines: ["rx,gain,offset,f0,q,gain_db,iout_na", *lines[1:]], "the header must be"),
    (lambda lines: [lines[0], lines[1].replace(",", ";", 1), *lines[2:]], "fields where 7 are needed"),
    (lambda lines: [lines[0], "22,8,0,fifty,1.98,0.1,", *lines[2:]], "f0_khz 'fifty' is not a number"),
    (lambda lines: [lines[0], "22,8,0,0.0,1.98,0.1,", *lines[2:]], "f0_khz 0 is outside the plausible"),
    (lambda lines: [lines[0], "22,8,0,nan,1.98,0.1,", *lines[2:]], "f0_khz is nan"),
    (lambda lines: [lines[0], "22,8,0,49.9,,0.1,", *lines[2:]], "needs f0_khz, q and gain_db together"),
    (lambda lines: [lines[0], "64,8,0,49.9,1.98,0.1,", *lines[2:]], "rx code 64 is outside"),
    (lambda lines: [lines[0], "22,8,0,,,,", *lines[2:]], "no reading"),
    (lambda lines: [*lines, lines[1]], "second ac reading"),
    (lambda lines: [*lines, "40,3,0,60.0,1.98,0.1,"], "never asked for"),
])
def test_broken_log_fails_with_nothing_stored(tmp_path, capsys, change, message):
    lines = change(good_log(tmp_path, capsys))
    path, store = tmp_path / "broken.csv", tmp_path / "codes.csv"
    path.write_text("\n".join(lines) + "\n")
    assert main(["--log", str(path), "--store", str(store)]) == 1
    assert message in capsys.readouterr().err
    assert not store.exists()


def test_missing_log_fails_from_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "trim", "--log", str(tmp_path / "none.csv"), "--store",
                           str(tmp_path / "codes.csv")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "no tester log" in done.stderr
    assert not (tmp_path / "codes.csv").exists()


def test_reader_keeps_ac_and_dc_readings_apart(tmp_path):
    path = tmp_path / "both.csv"
    path.write_text(f"{HEADER}\n25,6,1,50.2,1.98,0.03,0.9\n25,6,0,,,,-2.87\n")
    rows = read(path)
    assert rows[0].response == procedure.Response(50.2e3, 1.98, 0.03) and rows[0].iout_na == 0.9
    assert rows[1].response is None and rows[1].iout_na == -2.87
    assert rows[1].codes == Codes(25, 6, 0)
    with pytest.raises(LogError, match="no tester log"):
        read(tmp_path / "missing.csv")


LOGS = sorted((ROOT / "tests/cases/logs").glob("*.csv"))


def test_model_logs_are_present():
    assert len(LOGS) >= 8, "tests/cases/logs holds too few logs: run python3 tests/cases/make_logs.py"
    assert any("low_f0" in path.name for path in LOGS)


@pytest.mark.parametrize("path", LOGS, ids=[path.stem for path in LOGS])
def test_model_log_gives_the_direct_search_result(path, tmp_path, capsys):
    expect = re.search(r"(?m)^# expect (.*)$", path.read_text())
    assert expect, f"{path.name} has no expect line"
    store = tmp_path / "codes.csv"
    code = main(["--log", str(path), "--store", str(store)])
    out = capsys.readouterr()
    if expect[1].startswith("store "):
        assert code == 0, out.err
        assert out.out.rstrip().splitlines()[-1] == expect[1]
        assert store.is_file()
    else:
        assert code == 1 and "out of reach" in out.err and expect[1].startswith("out of reach")
        assert not store.exists()
