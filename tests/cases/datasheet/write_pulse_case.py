"""Writes write_pulse.toml beside this file from made-up conditions through thoram.pulse.dumps:
both writes need 50 ps everywhere but at sf with VDDC 1.728 V (57 and 61 ps) and at fs with
VDDC 1.944 V (61 and 58 ps), so the worst, 61 ps, is reached at two conditions and the first
of them is sf's. Run from the repository's root: python3 tests/cases/datasheet/write_pulse_case.py
"""
import tempfile
from pathlib import Path

from thoram import pulse

# (least pulse in ps, write time in ps) of the zero and the one write
MADE_UP = {("sf", 1.728): ((57, 51.5), (61, 54.2)), ("fs", 1.944): ((61, 53.8), (58, 52.0))}
ELSEWHERE = ((50, 45.0), (50, 45.0))


def conditions():
    results = []
    for corner, vddc in pulse.conditions():
        sides = []
        for side, (width, time) in zip(pulse.SIDES, MADE_UP.get((corner, vddc), ELSEWHERE)):
            trail = ((width - 1, False), (width, True), (width + 1, True))
            sides.append(pulse.SideResult(side, width, trail, time))
        results.append(pulse.Condition(corner, vddc, tuple(sides)))
    return results


if __name__ == "__main__":
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "cell.spice"
        netlist.write_text("* extracted made-up cell\n")
        out = Path(__file__).with_name("write_pulse.toml")
        out.write_text(pulse.dumps(conditions(), netlist))
        print(f"wrote {out}")
