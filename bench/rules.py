import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout.rules import LayoutError, measure_file, report  # noqa: E402

CORE = Path("build/core.gds")
TOP = "core"


def check_netlist():
    # The figures come from the GDS alone, so the netlist that signoff hands over is read to tie them to its cell.
    name = os.environ.get("SIGNOFF_NETLIST")
    if not name:
        raise LayoutError("SIGNOFF_NETLIST is not set")
    try:
        text = Path(name).read_text()
    except OSError as error:
        raise LayoutError(f"{name}: unreadable ({error})") from None
    if not re.search(rf"^\s*\.subckt\s+{TOP}\s", text, re.IGNORECASE | re.MULTILINE):
        raise LayoutError(f"{name}: no subcircuit {TOP}")


def command(name, measure, write):
    """A layout bench: the figures that measure reads from the core's GDS, printed by write."""
    try:
        check_netlist()
        figures = measure(CORE, TOP)
    except LayoutError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(write(figures))
    return 0


def main():
    return command("rules", measure_file, report)


if __name__ == "__main__":
    sys.exit(main())
