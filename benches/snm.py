"""Prints snm_mv from the butterfly curves of a read or hold run."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from thoram.measure import snm_from_files  # noqa: E402
from thoram.post import main, millivolts  # noqa: E402

def lines(folder):
    return [f"snm_mv = {millivolts(snm_from_files(folder / 'forced_q.txt', folder / 'forced_qb.txt'))}"]


if __name__ == "__main__":
    sys.exit(main(__file__, lines))
