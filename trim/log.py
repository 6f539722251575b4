import csv
import math
from dataclasses import dataclass
from pathlib import Path

from .procedure import Response
from .testbench import Codes

COLUMNS = ("rx", "gain", "offset", "f0_khz", "q", "gain_db", "iout_na")
CODE_COLUMNS = COLUMNS[:3]
AC_COLUMNS = ("f0_khz", "q", "gain_db")

# PLAUSIBLE READINGS
# A reading outside these is a tester or contact fault, never a part to trim.
RANGES = {"f0_khz": (1.0, 1000.0), "q": (0.1, 20.0), "gain_db": (-20.0, 20.0), "iout_na": (-1000.0, 1000.0)}


class LogError(Exception):
    pass


class NextMeasurement(Exception):
    """The procedure needs a reading that the log does not hold yet."""

    def __init__(self, codes, kind):
        super().__init__(f"{kind} at {codes}")
        self.codes, self.kind = codes, kind


@dataclass
class Row:
    line: int
    codes: Codes
    response: Response = None
    iout_na: float = None


def format_row(codes, response=None, iout_na=None):
    """One log line: an AC reading, a DC reading, or both at the same codes."""
    ac = f"{response.f0 / 1e3:.6f},{response.q:.6f},{response.gain_db:.6f}" if response else ",,"
    dc = f"{iout_na:.6f}" if iout_na is not None else ""
    return f"{codes.rx},{codes.gain},{codes.offset},{ac},{dc}"


def _number(text, column, line):
    try:
        value = float(text)
    except ValueError:
        raise LogError(f"line {line}: {column} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise LogError(f"line {line}: {column} is {text}")
    low, high = RANGES[column]
    if not low <= value <= high:
        raise LogError(f"line {line}: {column} {value:g} is outside the plausible {low:g} to {high:g}")
    return value


def _code(text, column, line):
    try:
        return int(text)
    except ValueError:
        raise LogError(f"line {line}: {column} code '{text}' is not an integer") from None


def read(path):
    """The rows of a tester's log: the codes applied and what was measured there (# lines are comments)."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"no tester log {path}")
    lines = [(number, text) for number, text in enumerate(path.read_text().splitlines(), 1)
             if text.strip() and not text.lstrip().startswith("#")]
    if not lines:
        raise LogError(f"{path} holds no header line")
    reader = csv.reader(text for _, text in lines)
    header = [name.strip() for name in next(reader)]
    if tuple(header) != COLUMNS:
        raise LogError(f"{path} line {lines[0][0]}: the header must be {','.join(COLUMNS)}, not {','.join(header)}")

    rows, seen = [], {}
    for (line, _), fields in zip(lines[1:], reader):
        if len(fields) != len(COLUMNS):
            raise LogError(f"line {line}: {len(fields)} fields where {len(COLUMNS)} are needed")
        fields = dict(zip(COLUMNS, (field.strip() for field in fields)))
        try:
            codes = Codes(*(_code(fields[column], column, line) for column in CODE_COLUMNS))
        except ValueError as error:
            raise LogError(f"line {line}: {error}") from None
        row = Row(line, codes)
        ac = [fields[column] for column in AC_COLUMNS]
        if any(ac):
            if not all(ac):
                raise LogError(f"line {line}: an AC reading needs f0_khz, q and gain_db together")
            f0, q, gain = (_number(fields[column], column, line) for column in AC_COLUMNS)
            row.response = Response(f0 * 1e3, q, gain)
        if fields["iout_na"]:
            row.iout_na = _number(fields["iout_na"], "iout_na", line)
        if row.response is None and row.iout_na is None:
            raise LogError(f"line {line}: no reading at {codes}")
        for kind, value in (("ac", row.response), ("dc", row.iout_na)):
            if value is not None:
                if (codes, kind) in seen:
                    raise LogError(f"line {line}: {codes} has a second {kind} reading (first on line {seen[codes, kind]})")
                seen[codes, kind] = line
        rows.append(row)
    return rows


class LogTester:
    """Answers the procedure from the log, and stops it at the first reading that the log lacks."""

    def __init__(self, rows):
        self.rows = rows
        self.used = set()

    def _find(self, codes, kind):
        for row in self.rows:
            if row.codes == codes and (row.response if kind == "ac" else row.iout_na) is not None:
                self.used.add((row.line, kind))
                return row
        raise NextMeasurement(codes, kind)

    def response(self, codes):
        return self._find(codes, "ac").response

    def offset(self, codes):
        return self._find(codes, "dc").iout_na

    def unused(self):
        """Readings that the procedure never asked for, which means a log of another part or procedure."""
        found = []
        for row in self.rows:
            for kind, value in (("ac", row.response), ("dc", row.iout_na)):
                if value is not None and (row.line, kind) not in self.used:
                    found.append(f"line {row.line} ({kind} at {row.codes})")
        return found
