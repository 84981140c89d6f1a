"""Prints split_mv, pattern_errors and pattern_checks from the column pattern run."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from thoram import ThoramError  # noqa: E402
from thoram.column import DATA, figures  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("column.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = figures(Path(folder) / DATA)
    except ThoramError as error:
        print(f"column.py: {error}", file=sys.stderr)
        return 1
    print(f"split_mv = {round(result.split * 1000, 2) + 0.0:.2f}")
    print(f"pattern_errors = {result.errors}")
    print(f"pattern_checks = {result.checks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
