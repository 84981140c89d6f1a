"""Prints cell_pa, the larger hold current of the two stored values."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from thoram.measure import leakage_from_file  # noqa: E402
from thoram.post import main  # noqa: E402

def lines(folder):
    return [f"cell_pa = {leakage_from_file(folder / 'leakage.txt') * 1e12:.3f}"]


if __name__ == "__main__":
    sys.exit(main(__file__, lines))
