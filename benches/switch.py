"""Prints level_error_mv, settle_ns and rail_leak_pa of a switch bench run, and the figures
the settle time's hand check takes."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from thoram import ThoramError  # noqa: E402
from thoram.colswitch import RAILS  # noqa: E402
from thoram.post import main  # noqa: E402
from thoram.switchbench import (level_error, rail_leakage, read_point, read_transient,  # noqa: E402
                                require_held, settling, read_end)


def levels():
    values = []
    for rail in RAILS:
        text = os.environ.get(f"SIGNOFF_{rail}")
        if text is None:
            raise ThoramError(f"SIGNOFF_{rail} is not set, so the level of {rail} is unknown")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise ThoramError(f"SIGNOFF_{rail} = {text!r} is not a voltage")
        values.append(value)
    return values


def lines(folder):
    rails = levels()
    points = []
    for index, rail in enumerate(RAILS, 1):
        point = read_point(folder / f"dc{index}.txt")
        require_held(point.storage, point.vddc, f"{rail} selected")
        points.append(point)
    error, at = level_error(points, rails)
    leak, rail, selected = rail_leakage(points)
    run = read_transient(folder / "transient.txt")
    read_end(folder / "end.txt")
    settled = settling(run, points[0].vddc, points[-1].vddc, rails[-1])
    return [f"level_error_mv = {error:.3f}",
            f"settle_ns = {settled.slower_ns:.3f}",
            f"rail_leak_pa = {leak:.3f}",
            f"settle_up_ns = {settled.up_ns:.3f}",
            f"settle_down_ns = {settled.down_ns:.3f}",
            f"step_mv = {(points[-1].vddc - points[0].vddc) * 1000:.3f}",
            f"step_charge_fc = {settled.up_charge_fc:.3f}",
            f"step_back_charge_fc = {-settled.down_charge_fc:.3f}"]


if __name__ == "__main__":
    sys.exit(main(__file__, lines))
