"""Prints trip_mv from the write sweep of both sides."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from thoram import ThoramError  # noqa: E402
from thoram.measure import trip_from_file  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("trip.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        trip = trip_from_file(Path(folder) / "write.txt")
    except ThoramError as error:
        print(f"trip.py: {error}", file=sys.stderr)
        return 1
    print(f"trip_mv = {round(trip * 1000, 2) + 0.0:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
