"""Prints trip_mv from the write sweep of both sides."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from thoram.measure import trip_from_file  # noqa: E402
from thoram.post import main, millivolts  # noqa: E402

def lines(folder):
    return [f"trip_mv = {millivolts(trip_from_file(folder / 'write.txt'))}"]


if __name__ == "__main__":
    sys.exit(main(__file__, lines))
