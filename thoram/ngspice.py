"""Runs a bench deck in ngspice the way signoff assembles it."""
import os
import re
import subprocess
import tempfile
from pathlib import Path

from thoram import ThoramError
from thoram.kit import CORNERS, kit_dir, model_library

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "runs"

# ngspice's own defaults, written out so that every run is bounded by iteration counts
ITERATIONS = {"itl1": 100, "itl2": 50, "itl4": 10}

# a singular matrix leaves ngspice running on with a result that means nothing
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small"
                   r"|singular matrix", re.IGNORECASE | re.MULTILINE)
OWN_MODELS = re.compile(r"^\s*\.(lib|include|inc|subckt)\b", re.IGNORECASE)
TAIL_LINES = 20


def deck_body(deck):
    lines = deck.read_text().splitlines()
    if not lines:
        raise ThoramError(f"bench deck {deck} is empty")

    # The first line of a deck is its title, which ngspice never parses
    body = lines[1:]
    while body and not body[-1].strip():
        body.pop()
    if body and body[-1].strip().lower() == ".end":
        body.pop()
    for number, line in enumerate(body, 2):
        if OWN_MODELS.match(line):
            raise ThoramError(f"{deck}:{number}: benches take models and cells from the "
                              f"runner, not from '{line.strip()}'")
    return body


def _param_lines(params):
    lines = []
    for name, value in params.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, str)):
            raise ThoramError(f"parameter {name} = {value!r} is neither a number nor a string")
        lines.append(f".param {name}={value!r}" if not isinstance(value, str)
                     else f".param {name}={value}")
    return lines


def run_deck(deck, netlist, corner, params, kit="sky130A", temp=27, seed=1):
    """Run deck text, with parameters, models and netlist ahead of the bench's lines."""
    if corner not in CORNERS:
        raise ThoramError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    deck, netlist = Path(deck).resolve(), Path(netlist).resolve()
    if not deck.is_file():
        raise ThoramError(f"bench deck {deck} not found")
    if not netlist.is_file():
        raise ThoramError(f"netlist {netlist} not found")
    library = model_library(kit)
    body = deck_body(deck)

    options = " ".join(f"{name}={value}" for name, value in ITERATIONS.items())
    lines = [f"* {deck.name} at {corner}, {temp} C",
             *_param_lines(params),
             f".lib {library} {corner}",
             f".option seed={seed} {options}",
             f".temp {temp}",
             f".include {netlist}",
             *body,
             # Set again after the body, as signoff does, so a deck can't override them
             *_param_lines(params),
             ".end"]
    return "\n".join(lines) + "\n"


def run(deck, netlist, corner, params, kit="sky130A", temp=27, seed=1, runs=RUNS, timeout=None):
    """Runs the deck in a new folder under runs and returns the folder. A run that takes
    longer than timeout seconds is stopped and fails."""
    text = run_deck(deck, netlist, corner, params, kit, temp, seed)
    spinit = kit_dir(kit) / "libs.tech" / "ngspice" / "spinit"
    if not spinit.is_file():
        raise ThoramError(f"kit {kit!r} has no ngspice spinit at {spinit}")

    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{Path(deck).stem}-{corner}-", dir=runs))
    path = folder / "run.sp"
    path.write_text(text)

    # The kit's spinit selects ngbehavior=hsa, which its models need, so it becomes the
    # run folder's .spiceinit with the thread count added.
    (folder / ".spiceinit").write_text(spinit.read_text().rstrip("\n") + "\nset num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = folder / "run.log"
    with open(log, "w") as output:
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                    stdout=output, stderr=subprocess.STDOUT, timeout=timeout)
        except FileNotFoundError:
            raise ThoramError("ngspice not found on PATH") from None
        except subprocess.TimeoutExpired:
            raise ThoramError(f"ngspice on {path} ran past its time-out of {timeout:g} s") from None

    text = log.read_text(errors="replace")
    if result.returncode != 0 or ERROR.search(text):
        tail = "\n".join(text.splitlines()[-TAIL_LINES:])
        status = f"exit {result.returncode}" if result.returncode else "an error in its log"
        raise ThoramError(f"ngspice failed on {path} ({status}):\n{tail}")
    return folder
