"""Prints split_mv, pattern_errors and pattern_checks from the column pattern run."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from thoram.column import DATA, figures  # noqa: E402
from thoram.post import main, millivolts  # noqa: E402


def lines(folder):
    result = figures(folder / DATA)
    return [f"split_mv = {millivolts(result.split)}",
            f"pattern_errors = {result.errors}",
            f"pattern_checks = {result.checks}"]


if __name__ == "__main__":
    sys.exit(main(__file__, lines))
