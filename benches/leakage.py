"""Prints cell_pa, the larger hold current of the two stored values."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from thoram import ThoramError  # noqa: E402
from thoram.measure import leakage_from_file  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("leakage.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        current = leakage_from_file(Path(folder) / "leakage.txt")
    except ThoramError as error:
        print(f"leakage.py: {error}", file=sys.stderr)
        return 1
    print(f"cell_pa = {current * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
