import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from thoram import ThoramError
from thoram.kit import kit_dir

DEVICES = ("pd", "pg", "pu")
NAMES = {"pd": "pull-down", "pg": "pass gate", "pu": "pull-up"}
GRID_NM = 5
MIN_W = 0.42
MIN_L = 0.15
DEFAULT = Path("design/thoram_bitcell.toml")

# The box the layout generator draws clean and `thoram size` searches, (least, greatest)
# in um. The least W is the smallest bin of the kit's models.
RANGE = {
    "pd": {"w": (MIN_W, 1.20), "l": (MIN_L, 0.30)},
    "pg": {"w": (MIN_W, 0.80), "l": (MIN_L, 0.30)},
    "pu": {"w": (MIN_W, 0.70), "l": (MIN_L, 0.40)},
}


@dataclass(frozen=True)
class Device:
    w: float
    l: float


@dataclass(frozen=True)
class Sizes:
    kit: str
    pd: Device
    pg: Device
    pu: Device

    @property
    def cell_ratio(self):
        return (self.pd.w / self.pd.l) / (self.pg.w / self.pg.l)

    @property
    def pullup_ratio(self):
        return (self.pu.w / self.pu.l) / (self.pg.w / self.pg.l)


def _on_grid(value):
    nm = value * 1000.0
    return abs(nm - round(nm / GRID_NM) * GRID_NM) < 1e-6


def outside_range(device, key, value):
    """Why value is outside the size range of the device's W or L, or None."""
    least, greatest = RANGE[device][key]
    if value < least - 1e-9:
        reason = "the least the kit's models cover" if key == "w" and least == MIN_W else \
            "the least of the size range"
        return f"{key} = {value:g} um is under {least:g} um, {reason}"
    if value > greatest + 1e-9:
        return f"{key} = {value:g} um is over {greatest:g} um, the greatest of the size range"
    return None


def require_range(cell, source="sizes"):
    """Stop with an error when a device of cell lies outside RANGE."""
    for device in DEVICES:
        for key in ("w", "l"):
            reason = outside_range(device, key, getattr(getattr(cell, device), key))
            if reason:
                raise ThoramError(f"{source}: [{device}] {reason}")


def _dimension(source, device, key, table):
    if key not in table:
        raise ThoramError(f"{source}: [{device}] has no key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ThoramError(f"{source}: [{device}] {key} = {value!r} is not a number in um")
    value = float(value)
    if not math.isfinite(value):
        raise ThoramError(f"{source}: [{device}] {key} = {value} is not a size in um")
    reason = outside_range(device, key, value)
    if reason:
        raise ThoramError(f"{source}: [{device}] {reason}")
    if not _on_grid(value):
        raise ThoramError(f"{source}: [{device}] {key} = {value} um is off the {GRID_NM} nm grid")
    return round(value, 3)


def parse(text, source="sizes", check_kit=True):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ThoramError(f"{source}: not a readable TOML file ({error})") from None
    if "kit" not in data:
        raise ThoramError(f"{source}: no key 'kit'")
    if check_kit:
        kit_dir(data["kit"])
    devices = {}
    for device in DEVICES:
        table = data.get(device)
        if not isinstance(table, dict):
            raise ThoramError(f"{source}: no table [{device}] for the {NAMES[device]}")
        unknown = set(table) - {"w", "l"}
        if unknown:
            raise ThoramError(f"{source}: [{device}] has unknown keys {sorted(unknown)}")
        devices[device] = Device(_dimension(source, device, "w", table),
                                 _dimension(source, device, "l", table))
    unknown = set(data) - {"kit", *DEVICES}
    if unknown:
        raise ThoramError(f"{source}: unknown keys {sorted(unknown)}")
    return Sizes(kit=data["kit"], **devices)


def text(cell, comment):
    """A sizes file of cell, with comment as its first line."""
    lines = [f"# {line}".rstrip() for line in comment.splitlines()] + [f'kit = "{cell.kit}"']
    for device in DEVICES:
        value = getattr(cell, device)
        lines += ["", f"[{device}]", f"w = {value.w:g}", f"l = {value.l:g}"]
    return "\n".join(lines) + "\n"


def load(path=DEFAULT, check_kit=True):
    path = Path(path)
    if not path.is_file():
        raise ThoramError(f"sizes file {path} not found")
    return parse(path.read_text(), str(path), check_kit)
