import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench.rules import CORE, TOP, check_netlist  # noqa: E402
from layout.centroid import measure_file, report  # noqa: E402
from layout.rules import LayoutError  # noqa: E402


def main():
    try:
        check_netlist()
        figures = measure_file(CORE, TOP)
    except LayoutError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
