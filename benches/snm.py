"""Prints snm_mv from the butterfly curves of a read or hold run."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from thoram import ThoramError  # noqa: E402
from thoram.measure import snm_from_files  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        margin = snm_from_files(folder / "forced_q.txt", folder / "forced_qb.txt")
    except ThoramError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1
    # adding 0.0 turns a negative zero into a plain one
    print(f"snm_mv = {round(margin * 1000, 2) + 0.0:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
