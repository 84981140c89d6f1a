import os
from pathlib import Path

from thoram import ThoramError

CORNERS = ("tt", "ss", "ff", "sf", "fs")
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir(name):
    """The folder of a process kit under PDK_ROOT, or an error naming what was looked for."""
    if not isinstance(name, str) or not name or "/" in name:
        raise ThoramError(f"kit name {name!r} is not a folder name under PDK_ROOT")
    path = pdk_root() / name
    if not (path / "libs.tech").is_dir():
        raise ThoramError(f"kit {name!r} not found: no {path}/libs.tech (PDK_ROOT={pdk_root()})")
    return path


def model_library(name):
    """The combined ngspice model library of a sky130 kit."""
    lib = kit_dir(name) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise ThoramError(f"kit {name!r} has no ngspice library at {lib}")
    return lib
