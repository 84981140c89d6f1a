"""Prints pattern_errors, pattern_checks and least_split_mv of an array run; the argument is
the array's column count."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from thoram import ThoramError  # noqa: E402
from thoram.array import ARRAYS, DATA, figures  # noqa: E402
from thoram.post import main, millivolts  # noqa: E402


def columns():
    counts = sorted({count for _, count in ARRAYS.values()})
    if len(sys.argv) != 2 or not sys.argv[1].isdigit() or int(sys.argv[1]) not in counts:
        raise ThoramError(f"give the array's column count, one of {', '.join(map(str, counts))}")
    return int(sys.argv[1])


def lines(folder):
    result = figures(folder / DATA, columns())
    return [f"pattern_errors = {result.errors}",
            f"pattern_checks = {result.checks}",
            f"least_split_mv = {millivolts(result.least_split)}"]


if __name__ == "__main__":
    sys.exit(main(__file__, lines))
