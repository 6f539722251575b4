import math
import tomllib

from .testbench import ROOT, SimulationError

LIMITS = ROOT / "signoff/medtrimfilter.limits.toml"
BINDING = ("f0", "q", "gain", "offset")  # rows that a trimmed part must meet


class LimitsError(SimulationError):
    pass


def _table():
    try:
        return tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LimitsError(f"cannot read {LIMITS}: {error}") from None


def corners():
    """The corners of the locked limits by name, each as its table (process, vdd, temp and passives)."""
    found = {corner["name"]: corner for corner in _table().get("corner", [])}
    if not found:
        raise LimitsError(f"{LIMITS} names no corner")
    return found


def binding_rows():
    """(least, greatest) of each binding row after trim, from the locked limits."""
    rows = {row.get("name"): row for row in _table().get("spec", [])}
    missing = [name for name in BINDING if name not in rows]
    if missing:
        raise LimitsError(f"{LIMITS} has no row {', '.join(missing)}")
    return {name: (rows[name].get("min", -math.inf), rows[name].get("max", math.inf)) for name in BINDING}
