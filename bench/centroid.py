import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench.rules import command  # noqa: E402
from layout.centroid import measure_file, report  # noqa: E402


def main():
    return command("centroid", measure_file, report)


if __name__ == "__main__":
    sys.exit(main())
