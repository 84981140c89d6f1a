"""The datasheet's template, and the Markdown that its sections share."""

import re
from importlib import resources
from string import Template

from thoram.limits import _number, _unit

TEMPLATE = "template.md"
PART = re.compile(r"^<!-- part (\w+) -->\n", re.MULTILINE)

# names of the figures, in the order of the per-corner table
MAIN = {"read.snm_mv": "Read SNM", "write.trip_mv": "Write trip", "hold.snm_mv": "Hold SNM",
        "leakage.cell_pa": "Leakage"}


def _with_unit(value, unit):
    return f"{_number(value)} {_unit(unit)}".rstrip()


def _spoken(items):
    items = list(items)
    if len(items) < 3:
        return " and ".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def _temperature(value):
    return f"{_number(value)} C"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def _template():
    """The sheet and its optional parts, each a string.Template."""
    text = resources.files("thoram.datasheet").joinpath(TEMPLATE).read_text(encoding="utf-8")
    pieces = PART.split(text)
    bodies = {"sheet": pieces[0]} | dict(zip(pieces[1::2], pieces[2::2]))
    return {name: Template(body.strip("\n")) for name, body in bodies.items()}
