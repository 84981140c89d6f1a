"""Model headers for bench runs: the kit's corner section, or an extract of its two core devices."""
import hashlib
import os
import re
from pathlib import Path

from thoram import ThoramError
from thoram.kit import CORNERS, NFET, PFET, kit_dir

DEVICES = (NFET, PFET)
PASSIVES = ("typ", "low", "high")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
IDENTIFIER = re.compile(r"[A-Za-z_]\w*")
HOLDS_MODELS = re.compile(r"^\.(subckt|model)\b", re.IGNORECASE | re.MULTILINE)


def _combined(kit):
    folder = kit_dir(kit) / "libs.tech" / "combined"
    if not (folder / "sky130.lib.spice").is_file():
        raise ThoramError(f"kit {kit!r} has no ngspice library at {folder}/sky130.lib.spice")
    return folder


def _read(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise ThoramError(f"model file {path} cannot be read ({error})") from None


def _words(line):
    return [word.strip("\"'") for word in line.split()]


def section(kit, process, res="typ", cap="typ"):
    """The cards of the library's section for process, nested sections written out and every
    include given its whole path. Passive corners other than typ replace the nominal files."""
    if process not in CORNERS:
        raise ThoramError(f"process {process!r} is not one of {', '.join(CORNERS)}")
    if res not in PASSIVES or cap not in PASSIVES or (res == "typ") != (cap == "typ"):
        raise ThoramError(f"res = {res!r} and cap = {cap!r}: give both as typ, or each as low or high")
    library = _combined(kit) / "sky130.lib.spice"
    cards = list(_cards(library, process))
    if res != "typ":
        cards = [card.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
                 .replace("res_typical__cap_typical", f"res_{res}__cap_{cap}") for card in cards]
    return cards


def _cards(library, name):
    pattern = rf"^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl"
    found = re.search(pattern, _read(library), re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise ThoramError(f"{library} has no section {name}")
    for line in found[1].splitlines():
        words = _words(line)
        if not words or not line.startswith("."):
            continue
        if words[0].lower() == ".lib":
            yield from _cards(library.parent / words[1], words[2])
        elif words[0].lower() in (".include", ".inc"):
            yield f".include {(library.parent / words[1]).resolve()}"
        else:
            yield line


def _device_blocks(text, source, blocks):
    inside = None
    for line in text.splitlines():
        stripped = line.strip()
        opened = SUBCKT.match(stripped)
        if opened and opened[1].lower() in DEVICES:
            inside = opened[1].lower()
            if inside in blocks:
                raise ThoramError(f"{inside} is defined twice in the kit's section, again in {source}")
            blocks[inside] = []
        if inside is None:
            continue
        if stripped and not stripped.startswith("*"):
            blocks[inside].append(line)
        if ENDS.match(stripped):
            inside = None
    if inside is not None:
        raise ThoramError(f"{source}: {inside} has no .ends")


def extract_text(kit, process, res="typ", cap="typ"):
    """The section's parameters and option cards, and the two devices' subcircuits only."""
    kept, blocks = [], {}

    def walk(path, depth):
        if depth > 8:
            raise ThoramError(f"{path}: includes nest too deep")
        text = _read(path)
        if not HOLDS_MODELS.search(text):
            for line in text.splitlines():
                words = _words(line)
                if words and words[0].lower() in (".include", ".inc"):
                    walk((path.parent / words[1]).resolve(), depth + 1)
                elif line.strip() and not line.lstrip().startswith("*"):
                    kept.append(line)
            return
        _device_blocks(text, path, blocks)
        for line in text.splitlines():
            words = _words(line)
            if words and words[0].lower() in (".include", ".inc"):
                walk((path.parent / words[1]).resolve(), depth + 1)

    for card in section(kit, process, res, cap):
        words = _words(card)
        if words[0].lower() == ".include":
            walk(Path(words[1]), 0)
        else:
            kept.append(card)

    missing = [device for device in DEVICES if device not in blocks]
    if missing:
        raise ThoramError(f"the kit's {process} section defines no {', '.join(missing)}")
    devices = [line for device in DEVICES for line in blocks[device]]
    lines = [f"* {NFET} and {PFET} of kit {kit}, section {process}, res {res}, cap {cap}",
             "* extracted by thoram.models from the kit's library; not for editing",
             *_needed(_statements(kept), devices), *devices]
    return "\n".join(lines) + "\n"


def _statements(lines):
    """Cards with their continuation lines joined on, as lists of lines."""
    cards = []
    for line in lines:
        if line.lstrip().startswith("+") and cards:
            cards[-1].append(line)
        else:
            cards.append([line])
    return cards


def _defined(card):
    text = " ".join(line.lstrip().lstrip("+") for line in card)
    text = re.sub(r"^\s*\.param\b", "", text, flags=re.IGNORECASE)
    return {name.lower() for name in re.findall(r"([A-Za-z_]\w*)\s*=", text)}


def _used(lines):
    return {word.lower() for line in lines for word in IDENTIFIER.findall(line.split("$")[0])}


def _needed(cards, devices):
    """The option cards, and the parameter cards that the devices use, directly or through
    other parameters. The kit's section defines about a thousand parameters for its other
    devices, and under ngbehavior=hsa every one of them slows each run."""
    options = [card for card in cards if card[0].lstrip().lower().startswith(".option")]
    params = [card for card in cards if card[0].lstrip().lower().startswith(".param")]
    stray = [card[0] for card in cards if card not in options and card not in params]
    if stray:
        raise ThoramError(f"the kit's parameter files hold a card that is neither .param nor "
                          f".option: {stray[0].strip()[:60]}")
    needed, kept = _used(devices), set()
    while True:
        more = {index for index, card in enumerate(params)
                if index not in kept and _defined(card) & needed}
        if not more:
            break
        kept |= more
        needed |= _used(line for index in more for line in params[index])
    return [line for card in options for line in card] + \
        [line for index, card in enumerate(params) if index in kept for line in card]


def cache_folder():
    base = os.environ.get("XDG_CACHE_HOME") or Path.home() / ".cache"
    return Path(base) / "thoram" / "models"


_made = {}


def extract(kit, process, res="typ", cap="typ", cache=None):
    """Path of the extract, written to the cache once and named by its content."""
    key = (kit, process, res, cap, str(cache))
    if key in _made and _made[key].is_file():
        return _made[key]
    text = extract_text(kit, process, res, cap)
    digest = hashlib.sha256(text.encode()).hexdigest()[:16]
    folder = Path(cache) if cache else cache_folder()
    path = folder / f"{kit}_{process}_{res}_{cap}_{digest}.spice"
    if not path.is_file():
        folder.mkdir(parents=True, exist_ok=True)
        # write under another name first, so a parallel worker never reads half a file
        partial = path.with_suffix(f".{os.getpid()}.part")
        partial.write_text(text)
        partial.replace(path)
    _made[key] = path
    return path


# The ways a run can load models. "extract" is what trials use; "section" is the kit's whole
# corner section, file by file, as sign-off loads it; "library" is the plain .lib call, which
# makes ngspice read every corner's files.
SOURCES = ("extract", "section", "library")


def header(source, kit, process, res="typ", cap="typ", cache=None):
    if source == "extract":
        return [f".include {extract(kit, process, res, cap, cache)}"]
    if source == "section":
        return section(kit, process, res, cap)
    if source == "library":
        if res != "typ" or cap != "typ":
            raise ThoramError("the plain library call has no passive corners; use section")
        return [f".lib {_combined(kit) / 'sky130.lib.spice'} {process}"]
    raise ThoramError(f"model source {source!r} is not one of {', '.join(SOURCES)}")
