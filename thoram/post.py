"""Shared body of the benches' post scripts, which signoff runs after each bench run."""
import os
import sys
from pathlib import Path

from thoram import ThoramError


def main(script, measure):
    """Prints the lines measure(folder) returns for the run folder in $SIGNOFF_DIR.

    A missing folder is exit 2; a missing, garbled or undecided result is exit 1 with the
    reason on stderr, so signoff never reads a figure from a broken run.
    """
    name = Path(script).name
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        lines = measure(Path(folder))
    except ThoramError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


def millivolts(value):
    """A voltage in V as mV with two decimals; adding 0.0 turns -0.00 into 0.00."""
    return f"{round(value * 1000, 2) + 0.0:.2f}"
