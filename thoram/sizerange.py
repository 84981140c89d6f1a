"""thoram range: sign off the layout of many sizes files, each drawn in its own folder."""

import itertools
import json
import random
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from thoram import ThoramError, netlist, sizes
from thoram.layout import bitcell, tile

CONFIG = "signoff/bitcell.toml"
BUILD = Path("build/range")
MISSES = Path("tests/misses.txt")
CHECKS = ("drc", "lvs")
# a case's name goes into the signoff run's name and a -D value
NAME_CHARACTERS = set("abcdefghijklmnopqrstuvwxyz0123456789_")


@dataclass(frozen=True)
class Case:
    name: str
    source: str
    sizes: sizes.Sizes


@dataclass(frozen=True)
class Result:
    case: Case
    status: str     # clean, fail or error
    detail: str     # failing rules, or what stopped the run


def load_cases(paths):
    cases = []
    for path in map(Path, paths):
        name = path.stem
        if not name or set(name) - NAME_CHARACTERS:
            raise ThoramError(f"{path}: a case name may hold only a-z, 0-9 and _")
        cases.append(Case(name, str(path), sizes.load(path)))
    names = [case.name for case in cases]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ThoramError(f"cases named twice: {', '.join(twice)}")
    if not cases:
        raise ThoramError("no sizes files to run")
    return cases


def draw_cases(seed, count):
    """count sizes on the grid inside the size range; a score, never a gate"""
    generator = random.Random(seed)
    kit = sizes.load().kit
    step = sizes.GRID_NM
    cases = []
    for index in range(count):
        devices = {}
        for device in sizes.DEVICES:
            picked = []
            for key in ("w", "l"):
                least, greatest = (round(value * 1000) for value in sizes.RANGE[device][key])
                picked.append(generator.randrange(least, greatest + 1, step) / 1000)
            devices[device] = sizes.Device(*picked)
        cell = sizes.Sizes(kit, **devices)
        cases.append(Case(f"seed{seed}_{index}", f"draw {index} of seed {seed}", cell))
    return cases


def corner_cases():
    """Every corner of the size range: each W and L at its least (0) or greatest (1)."""
    kit = sizes.load().kit
    keys = [(device, key) for device in sizes.DEVICES for key in ("w", "l")]
    cases = []
    for picks in itertools.product((0, 1), repeat=len(keys)):
        values = {pair: sizes.RANGE[pair[0]][pair[1]][pick] for pair, pick in zip(keys, picks)}
        devices = {device: sizes.Device(values[device, "w"], values[device, "l"])
                   for device in sizes.DEVICES}
        name = "corner_" + "".join(map(str, picks))
        cases.append(Case(name, f"corner {name[7:]} of the size range (PD W, L, PG W, L, PU W, L)",
                          sizes.Sizes(kit, **devices)))
    return cases


def sizes_text(cell, comment):
    return sizes.text(cell, comment)


def listed_misses(path=MISSES):
    """Cases that fail today and stay listed, as {name: reason}, from lines 'range:NAME reason'."""
    path = Path(path)
    if not path.is_file():
        raise ThoramError(f"list of misses {path} not found")
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("range:"):
            continue
        key, _, reason = line.partition(" ")
        name = key.removeprefix("range:")
        if not name or not reason.strip():
            raise ThoramError(f"{path}:{number}: a range miss needs a case name and a reason")
        misses[name] = reason.strip()
    return misses


def judge(case, returncode, output, report_path):
    """The case's result from signoff's verdict line and its report of the drc and lvs checks."""
    lines = [line for line in output.splitlines() if line.strip()]
    verdict = lines[-1] if lines else ""
    if not verdict.startswith("SIGNOFF "):
        return Result(case, "error", f"signoff ended without a verdict line (exit {returncode})")
    report_path = Path(report_path)
    if not report_path.is_file():
        return Result(case, "error", f"no report {report_path} ({verdict})")
    try:
        checks = json.loads(report_path.read_text())["checks"]
        statuses = {check: checks[check]["status"] for check in CHECKS}
        # drc items are CELL/RULE, so the rule is what a failure names; lvs items name the cell
        failed = sorted({item["name"].split("/", 1)[-1] if check == "drc" else f"lvs {item['name']}"
                         for check in CHECKS for item in checks[check]["items"]
                         if item["status"] != "pass"})
    except (ValueError, KeyError, TypeError) as error:
        return Result(case, "error", f"report {report_path} can't be read ({error!r})")

    word = verdict.split()[1]
    if word in ("PARTIAL", "PASS") and returncode == 0 and set(statuses.values()) == {"pass"}:
        return Result(case, "clean", "")
    if word in ("FAIL", "OPEN") and "fail" in statuses.values():
        rules = ", ".join(failed) or "no failing item named"
        return Result(case, "fail", f"{rules}")
    return Result(case, "error", f"{verdict} (exit {returncode}, drc {statuses['drc']}, "
                                 f"lvs {statuses['lvs']})")


def run_case(case, root=BUILD):
    folder = root / case.name
    try:
        (folder / "sizes.toml").parent.mkdir(parents=True, exist_ok=True)
        (folder / "sizes.toml").write_text(sizes_text(case.sizes, case.source))
        for path, text in netlist.views(case.sizes, folder / "netlist", case.source).items():
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
        tile.draw_views(case.sizes, folder / "gds")
    except Exception as error:
        # a generator that fails on one case must not hide the results of the others
        return Result(case, "error", f"views not built ({error!r})")

    report = Path("build/signoff") / f"bitcell-{case.name}" / "report.json"
    report.unlink(missing_ok=True)
    command = ["signoff", "run", CONFIG, "--only", ",".join(CHECKS), "-D", f"case=-{case.name}",
               "-D", f"gds={folder}/gds", "-D", f"netlists={folder}/netlist"]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        return Result(case, "error", f"signoff can't be started ({error})")
    output = done.stdout + done.stderr
    (folder / "signoff.txt").write_text(output)
    return judge(case, done.returncode, output, report)


def _sizes_cell(cell):
    return "  ".join(f"{getattr(cell, device).w:g}/{getattr(cell, device).l:g}"
                     for device in sizes.DEVICES)


def summary(results, misses, gate=True):
    """The table and the exit status: 1 for an error, an unlisted failure or a listed case
    that is clean now; failures never count in a draw, which is only a score."""
    status = 0
    rows = []
    for result in results:
        name = result.case.name
        width, height = bitcell.footprint(result.case.sizes)
        word = result.status
        if result.status == "error":
            status = 1
        elif gate and result.status == "fail" and name not in misses:
            status = 1
        elif gate and result.status == "fail":
            word = "listed miss"
        elif gate and name in misses:
            status = 1
            word = "clean, but listed as a miss: remove its line"
        rows.append(f"{name:<18}{_sizes_cell(result.case.sizes):<36}{width:>7.3f}{height:>7.3f}"
                    f"  {word}{': ' + result.detail if result.detail else ''}")
    clean = sum(result.status == "clean" for result in results)
    head = f"{'case':<18}{'PD, PG, PU W/L (um)':<36}{'W um':>7}{'H um':>7}  result"
    stale = sorted(set(misses) - {result.case.name for result in results}) if gate else []
    tail = [f"{clean} clean of {len(results)}"]
    if stale:
        tail.append(f"listed misses with no case: {', '.join(stale)}")
        status = 1
    return "\n".join([head] + rows + tail), status


def run(args):
    if sum((bool(args.files), args.draw is not None, args.corners)) != 1:
        raise ThoramError("give sizes files, --draw or --corners, one of them")
    if args.draw is not None:
        if args.count < 1:
            raise ThoramError("--count must be at least 1")
        cases, misses, gate = draw_cases(args.draw, args.count), {}, False
    elif args.corners:
        cases, misses, gate = corner_cases(), {}, False
    else:
        cases, misses, gate = load_cases(args.files), listed_misses(args.misses), True
    if args.jobs < 1:
        raise ThoramError("--jobs must be at least 1")

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run_case, cases))
    text, status = summary(results, misses, gate)
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "summary.txt").write_text(text + "\n")
    print(text)
    return status


def _arguments(parser):
    parser.add_argument("files", nargs="*", help="sizes files, one case each, named by the file")
    parser.add_argument("--draw", type=int, metavar="SEED",
                        help="draw --count sizes inside the size range from SEED instead, as a score")
    parser.add_argument("--count", type=int, default=6, help="sizes to draw (default 6)")
    parser.add_argument("--corners", action="store_true",
                        help="run all 64 corners of the size range instead, as a score")
    parser.add_argument("--jobs", type=int, default=2, help="cases signed off at once (default 2)")
    parser.add_argument("--misses", default=str(MISSES),
                        help=f"listed misses, lines 'range:NAME reason' (default {MISSES})")


def register(commands):
    command = commands.add_parser("range", help="draw and sign off (drc, lvs) each sizes file "
                                                "in its own folder")
    _arguments(command)
    command.set_defaults(run=run)
    return command
