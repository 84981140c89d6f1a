"""The footprint search of `thoram size`: footprints in rising order, each left only on evidence."""
import itertools
import math
from dataclasses import dataclass, field

from thoram import ThoramError, sizes

PARAMS = ("pd_w", "pd_l", "pg_w", "pg_l", "pu_w", "pu_l")

# How each limiting figure moves as a W or L grows: 1 up, -1 down, 0 not at all. Read from
# the bound check (a wider pull-down or a longer pass gate raises the cell ratio, a wider pull-up
# raises the read SNM and lowers the write trip) and held on single trials, see the sizing note.
DIRECTIONS = {
    "read.snm_mv": {"pd_w": 1, "pd_l": -1, "pg_w": -1, "pg_l": 1, "pu_w": 1, "pu_l": -1},
    "write.trip_mv": {"pd_w": -1, "pd_l": 1, "pg_w": 1, "pg_l": -1, "pu_w": -1, "pu_l": 1},
    "column.read_ua": {"pd_w": 1, "pd_l": -1, "pg_w": 1, "pg_l": -1, "pu_w": 0, "pu_l": 0},
}

# lengths move first along a line, pass gate first, since they cost height and not width
LINE_ORDER = ("pg_l", "pu_l", "pd_l", "pg_w", "pd_w", "pu_w")


# candidates are tuples of nm in PARAMS order

def params_of(candidate):
    return {f"{name}_nm": value for name, value in zip(PARAMS, candidate)}


def candidate_of(params):
    return tuple(int(params[f"{name}_nm"]) for name in PARAMS)


def text(candidate):
    return ", ".join(f"{device.upper()} {candidate[2 * index] / 1000:g}/"
                     f"{candidate[2 * index + 1] / 1000:g}"
                     for index, device in enumerate(sizes.DEVICES))


# order of strength for one group of rows

def stronger_or_equal(x, y, sign):
    """True when x is at least as strong as y in every size that moves the figure."""
    return all(s * (a - b) >= 0 for s, a, b in zip(sign, x, y))


def front(members, sign):
    """The strongest members: none other is at least as strong in every size and differs."""
    members = sorted(set(members), key=lambda item: order_key(item, sign))
    kept = []
    for item in members:
        if not any(stronger_or_equal(other, item, sign) and other != item for other in members):
            kept.append(item)
    return kept


def order_key(candidate, sign):
    """Strongest first: by the sum of the signed sizes, then size by size in PARAMS order."""
    signed = [-s * value for s, value in zip(sign, candidate)]
    return (sum(signed), signed)


def ideal(members, sign):
    """The point that takes each size at its strongest over members; it may lie outside them."""
    return tuple((max if s >= 0 else min)(item[index] for item in members)
                 for index, s in enumerate(sign))


def chain(members, start, end, sign, positions=None):
    """A path through members from start to end, each point weaker than the last in sign and
    at least as strong as end. Each step is to a member next below the current one, the one
    that moves the earliest size of LINE_ORDER; a point with no such member jumps to end."""
    if positions is None:
        positions = [PARAMS.index(name) for name in LINE_ORDER]
    between = [item for item in set(members)
               if stronger_or_equal(start, item, sign) and stronger_or_equal(item, end, sign)]
    path, current = [start], start
    while current != end:
        below = [item for item in between
                 if item != current and stronger_or_equal(current, item, sign)]
        next_below = [item for item in below
                      if not any(other != item and stronger_or_equal(other, item, sign)
                                 for other in below)]
        if not next_below:
            break
        current = min(next_below, key=lambda item: (
            tuple(0 if item[index] != current[index] else 1 for index in positions), item))
        path.append(current)
    if path[-1] != end:
        path.append(end)
    return path


# footprints

@dataclass(frozen=True)
class Group:
    """Rows of one figure and sense, which move one way with every size."""
    name: str
    rows: tuple
    sign: tuple


def groups_of(rows):
    """(groups, other rows) from (name, figure, is_min) triples, in the order given."""
    found, other = {}, []
    for name, figure, is_min in rows:
        directions = DIRECTIONS.get(figure)
        if directions is None:
            other.append(name)
            continue
        sense = 1 if is_min else -1
        sign = tuple(sense * directions[param] for param in PARAMS)
        key = (figure, sense)
        if key in found:
            found[key] = Group(found[key].name, found[key].rows + (name,), sign)
        else:
            found[key] = Group(name, (name,), sign)
    return list(found.values()), other


class Footprint:
    """Members of one footprint given as a list."""

    def __init__(self, area, key, members):
        self.area, self.key = area, key
        self.members = sorted(set(members))

    def strongest(self, sign):
        return front(self.members, sign)

    def line(self, start, end, sign):
        return chain(self.members, start, end, sign)


# positions in (PD, PG, PU) of the lengths and of the widths, in LINE_ORDER
LENGTH_ORDER = (1, 2, 0)
WIDTH_ORDER = (1, 0, 2)


# the generator's footprint: width from max(PD W, PG W) + PU W, height from the lengths and
# whether PD and PG differ in width

class CellSpace:
    def __init__(self, space, kit="sky130A"):
        from thoram.layout import bitcell
        self.bitcell = bitcell
        self.kit = kit
        self.values = {name: list(range(low, high + 1, sizes.GRID_NM))
                       for name, (low, high) in ((param, space[f"{param}_nm"]) for param in PARAMS)}
        self._heights = None

    def cell(self, candidate):
        return cell_of(candidate, self.kit)

    def area(self, candidate):
        width, height = self.bitcell.footprint(self.cell(candidate))
        return round(width * height, 6)

    def shape(self, pd_w, pg_w):
        """Which of the generator's height rules the widths bring in: equal widths, a pull-up
        close to the pass gate's wordline contact, or neither."""
        rule = self.bitcell.r
        gap = (max(pd_w, pg_w) - pg_w + round(1000 * (rule.NDIFF_NWELL + rule.NWELL_ENC_PDIFF
                                                      - rule.POLY_ENDCAP - rule.POLY_LICON_DIFF
                                                      - rule.LICON - rule.POLY_ENC_LICON_LONG)))
        return (pd_w == pg_w, gap < round(1000 * rule.POLY_SPACE))

    def _widths(self):
        """{strip + pull-up width: {shape: [(pd_w, pg_w, pu_w)]}} of every width on the grid."""
        table = {}
        for pd_w, pg_w, pu_w in itertools.product(self.values["pd_w"], self.values["pg_w"],
                                                  self.values["pu_w"]):
            total = max(pd_w, pg_w) + pu_w
            table.setdefault(total, {}).setdefault(self.shape(pd_w, pg_w), []).append(
                (pd_w, pg_w, pu_w))
        return table

    def _lengths(self, shapes):
        """{(height, shape): [(pd_l, pg_l, pu_l)]}, each height from the generator."""
        table = {}
        for shape, widths in shapes.items():
            pd_w, pg_w, pu_w = widths
            for lengths in itertools.product(self.values["pd_l"], self.values["pg_l"],
                                             self.values["pu_l"]):
                candidate = (pd_w, lengths[0], pg_w, lengths[1], pu_w, lengths[2])
                height = self.bitcell.footprint(self.cell(candidate))[1]
                table.setdefault((height, shape), []).append(lengths)
        return table

    def footprints(self):
        widths = self._widths()
        shapes = {}
        for by_shape in widths.values():
            for shape, members in by_shape.items():
                shapes.setdefault(shape, members[0])
        lengths = self._lengths(shapes)
        heights = sorted({height for height, _ in lengths})
        width_of = {total: self.bitcell.footprint(self.cell(
            (by_shape[next(iter(by_shape))][0][0], self.values["pd_l"][0],
             by_shape[next(iter(by_shape))][0][1], self.values["pg_l"][0],
             by_shape[next(iter(by_shape))][0][2], self.values["pu_l"][0])))[0]
            for total, by_shape in widths.items()}
        outlines = {}
        for total, width in width_of.items():
            for height in heights:
                area = round(width * height, 6)
                outlines.setdefault(area, []).append((total, height))
        for area in sorted(outlines):
            parts = []
            for total, height in sorted(outlines[area]):
                for shape, members in sorted(widths[total].items()):
                    if (height, shape) in lengths:
                        parts.append((members, lengths[height, shape]))
            if parts:
                yield CellFootprint(area, f"{area:.4f}", parts)


class CellFootprint:
    """A footprint as a union of products of width and length sets, so that its strongest
    members and lines are found without listing every member."""

    def __init__(self, area, key, parts):
        self.area, self.key, self.parts = area, key, parts

    @staticmethod
    def _join(widths, lengths):
        return (widths[0], lengths[0], widths[1], lengths[1], widths[2], lengths[2])

    @staticmethod
    def _split(sign):
        return (sign[0], sign[2], sign[4]), (sign[1], sign[3], sign[5])

    def strongest(self, sign):
        width_sign, length_sign = self._split(sign)
        found = []
        for widths, lengths in self.parts:
            for width in _width_front(widths, width_sign):
                for length in front(lengths, length_sign):
                    found.append(self._join(width, length))
        return front(found, sign)

    def _part_of(self, candidate):
        widths = (candidate[0], candidate[2], candidate[4])
        lengths = (candidate[1], candidate[3], candidate[5])
        for part in self.parts:
            if widths in part[0] and lengths in part[1]:
                return part
        raise ThoramError(f"{text(candidate)} is not a member of the footprint {self.key} um2")

    def line(self, start, end, sign):
        """Lengths first, with the widths of start, then widths with the lengths reached."""
        width_sign, length_sign = self._split(sign)
        widths, lengths = self._part_of(start)
        start_width = (start[0], start[2], start[4])
        end_length = (end[1], end[3], end[5])
        path = []
        low = [item for item in lengths if stronger_or_equal(item, end_length, length_sign)]
        target = min(front(low, tuple(-s for s in length_sign)) or [(start[1], start[3], start[5])],
                     key=lambda item: (sum(abs(a - b) for a, b in zip(item, end_length)), item))
        for length in chain(lengths, (start[1], start[3], start[5]), target, length_sign,
                            LENGTH_ORDER):
            path.append(self._join(start_width, length))
        end_width = (end[0], end[2], end[4])
        candidates = [width for width in _width_lines(widths)
                      if stronger_or_equal(width, end_width, width_sign)]
        if end_width in widths and target == end_length:
            for width in chain(candidates + [start_width, end_width], start_width, end_width,
                               width_sign, WIDTH_ORDER)[1:]:
                path.append(self._join(width, target))
        if path[-1] != end:
            path.append(end)
        return path


def _width_lines(widths):
    """Widths that lie at an end of their line: for each strip width, the other device of the
    strip at its least and greatest."""
    ends = {}
    for pd_w, pg_w, pu_w in widths:
        if pd_w >= pg_w:
            key = ("pd", pd_w, pu_w)
            value = pg_w
        else:
            key = ("pg", pg_w, pu_w)
            value = pd_w
        low, high = ends.get(key, (value, value))
        ends[key] = (min(low, value), max(high, value))
    found = []
    for (kind, width, pu_w), (low, high) in ends.items():
        for value in {low, high}:
            found.append((width, value, pu_w) if kind == "pd" else (value, width, pu_w))
    return found


def _width_front(widths, sign):
    return front(_width_lines(widths), sign)


def cell_of(candidate, kit):
    devices = {device: sizes.Device(candidate[2 * index] / 1000, candidate[2 * index + 1] / 1000)
               for index, device in enumerate(sizes.DEVICES)}
    return sizes.Sizes(kit, **devices)


# the search

@dataclass(frozen=True)
class Check:
    candidate: tuple
    rows: tuple                # rows to judge; () for every row
    purpose: str


@dataclass
class Verdict:
    """What left a footprint, or the candidate picked from it."""
    area: float
    key: str
    result: str                # left, picked, or unsampled (a feasible member past the cap)
    row: str = ""
    candidate: tuple = ()
    note: str = ""


@dataclass
class Knowledge:
    """What the finished checks say about each group, for members never simulated."""
    passes: dict = field(default_factory=dict)     # group name -> [candidate]
    fails: dict = field(default_factory=dict)

    def witness(self, group, candidate):
        """A failed point at least as strong as candidate for the group, or None."""
        return next((known for known in self.fails.get(group.name, ())
                     if stronger_or_equal(known, candidate, group.sign)), None)

    def state(self, group, candidate):
        if self.witness(group, candidate) is not None:
            return "fail"
        if any(stronger_or_equal(candidate, known, group.sign)
               for known in self.passes.get(group.name, ())):
            return "pass"
        return None

    def learn(self, group, candidate, word):
        if word in ("pass", "fail"):
            book = self.passes if word == "pass" else self.fails
            book.setdefault(group.name, []).append(candidate)


def group_word(result, group):
    """pass, fail or None (not judged) of a group from a check's {row: word}. A failed run
    fails the rows it was asked to judge."""
    words = [result.get(row) for row in group.rows]
    if "fail" in words or "error" in words:
        return "fail"
    if all(word == "pass" for word in words):
        return "pass"
    return None


# Footprints visited side by side. Their checks go to the study together, so that every job has
# work; the number is fixed here and not taken from --jobs, so that the same checks are made,
# and the same cell picked, on any number of cores.
WINDOW = 4


def search(space, groups, drawn=(), sampled=False, window=WINDOW):
    """A generator of the search: it yields lists of Check and is sent back a list of
    {row: pass, fail or error} in the same order, one for each. It returns the verdicts of the
    footprints it visited, in rising footprint order; the last is the pick when its result is
    picked.

    The next window footprints are visited side by side: their pending checks go out as one
    list, and what any check shows is known to all of them from then on. A footprint's verdict
    counts only once every smaller footprint has one, so a larger footprint that holds a cell
    waits, and only the smallest open footprint samples a finalist.

    With sampled, a feasible candidate is a finalist: the generator yields ("sample",
    candidate) and is sent True when every mismatch sample holds. Drawn rows depend on the
    footprint alone, so one that fails leaves the footprint."""
    if window < 1:
        raise ThoramError(f"a window of {window} footprints visits none")
    knowledge = Knowledge()
    if not groups:
        raise ThoramError("no row that moves one way with the sizes, so no footprint can be left")
    reference = groups[0].sign
    for group in groups:
        if group.sign not in (reference, tuple(-s for s in reference)):
            raise ThoramError(f"rows {', '.join(group.rows)} don't move with or against "
                              f"{', '.join(groups[0].rows)} in every size")

    def ask(checks):
        return (yield list(checks))

    def find(footprint, group, members):
        """A member that holds the group, or (None, candidates that failed it)."""
        failed = []
        pending = [members]
        while pending:
            kept = []
            for item in pending.pop(0):
                witness = knowledge.witness(group, item)
                if witness is None:
                    kept.append(item)
                elif witness not in failed:
                    # a point already failed that is at least as strong leaves this one
                    failed.append(witness)
            part = kept
            if not part:
                continue
            holding = [item for item in part if knowledge.state(group, item) == "pass"]
            if holding:
                return holding[0], failed
            point = part[0] if len(part) == 1 else ideal(part, group.sign)
            kind = "strongest" if len(part) == 1 else f"bound of {len(part)} strongest"
            result = (yield from ask([Check(point, group.rows,
                                            f"{group.name} {kind} of {footprint.key} um2")]))[0]
            left = [row for row in drawn if result.get(row) == "fail"]
            if left:
                return None, [("drawn", left[0], point)]
            word = group_word(result, group)
            errored = any(result.get(row) == "error" for row in group.rows)
            if word == "fail" and (len(part) == 1 or not errored):
                failed.append(point)
                continue
            if len(part) == 1:
                return part[0], failed
            middle = (len(part) + 1) // 2
            pending[:0] = [part[:middle], part[middle:]]
        return None, failed

    def boundary(footprint, path, group, prefix):
        """Index of the last point of path that holds the group when its holders are a prefix,
        or of the first when they are a suffix; -1 or len(path) when none holds."""
        low, high = 0, len(path) - 1
        found = -1 if prefix else len(path)
        while low <= high:
            middle = (low + high) // 2
            state = knowledge.state(group, path[middle])
            if state is None:
                result = (yield from ask([Check(path[middle], group.rows,
                                                f"{group.name} on the line of "
                                                f"{footprint.key} um2")]))[0]
                state = group_word(result, group)
            if state == "pass":
                found = middle
                low, high = (middle + 1, high) if prefix else (low, middle - 1)
            else:
                low, high = (low, middle - 1) if prefix else (middle + 1, high)
        return found

    def visit_footprint(footprint):
        """The verdicts of one footprint: the last is picked, or it is left."""
        verdict = Verdict(footprint.area, footprint.key, "left")
        holders = {}
        for group in groups:
            members = footprint.strongest(group.sign)
            member, failed = yield from find(footprint, group, members)
            if member is None and failed and failed[0][0] == "drawn":
                verdict.row, verdict.candidate = failed[0][1], failed[0][2]
                verdict.note = "a drawn row, which every member of the footprint fails alike"
                return [verdict]
            if member is None:
                verdict.row = group.name
                verdict.candidate = failed[0] if failed else members[0]
                verdict.note = (f"every strongest member for {', '.join(group.rows)} fails "
                                f"({len(members)} strongest, {len(failed)} failed points at "
                                f"least as strong)")
                return [verdict]
            holders[group.name] = member

        first, last = groups[0], groups[-1]
        path = footprint.line(holders[first.name], holders[last.name], first.sign)
        low, high = 0, len(path) - 1
        for group in groups:
            prefix = group.sign == first.sign
            index = yield from boundary(footprint, path, group, prefix)
            if prefix:
                high = min(high, index)
            else:
                low = max(low, index)
        if low > high:
            # the read holds up to high and the write from low: the first point past high fails
            # the read, or the last point before low fails the write, and a point already
            # failed that is at least as strong shows it
            if high + 1 < len(path):
                group, index, where = first, high + 1, f"from point {high + 2} on"
            else:
                group, index, where = last, low - 1, f"up to point {low}"
            shown = knowledge.witness(group, path[index]) or path[index]
            return [Verdict(footprint.area, footprint.key, "left", group.name, shown,
                            f"no point of a line of {len(path)} holds every row that moves "
                            f"with the sizes: {', '.join(group.rows)} fails {where}")]

        note, found = "", []
        for candidate in path[low:high + 1]:
            result = (yield from ask([Check(candidate, (), f"every row, line of "
                                                          f"{footprint.key} um2")]))[0]
            failing = [row for row, word in result.items() if word in ("fail", "error")]
            if not failing and any(word != "pass" for word in result.values()):
                failing = [row for row, word in result.items() if word != "pass"]
            if failing:
                note = f"{', '.join(sorted(failing))} fails on the line"
                continue
            if not sampled:
                return found + [Verdict(footprint.area, footprint.key, "picked",
                                        candidate=candidate)]
            holds = yield ("sample", candidate)
            if holds:
                return found + [Verdict(footprint.area, footprint.key, "picked",
                                        candidate=candidate, note="every sample holds")]
            found.append(Verdict(footprint.area, footprint.key, "finalist fails",
                                 candidate=candidate, note="a mismatch sample fails"))
            note = "its finalists fail their samples"
        return found + [Verdict(footprint.area, footprint.key, "left", "", path[high],
                                note or "no point of the line holds every row")]

    class Visit:
        def __init__(self, footprint):
            self.engine = visit_footprint(footprint)
            self.item, self.verdicts = None, None
            self.advance(None, first=True)

        def advance(self, value, first=False):
            try:
                self.item = next(self.engine) if first else self.engine.send(value)
            except StopIteration as stop:
                self.item, self.verdicts = None, stop.value

    footprints = iter(space.footprints())
    open_visits, verdicts = [], []
    while True:
        while len(open_visits) < window:
            footprint = next(footprints, None)
            if footprint is None:
                break
            open_visits.append(Visit(footprint))
        if not open_visits:
            return verdicts
        head = open_visits[0]
        if head.verdicts is not None:
            open_visits.pop(0)
            verdicts.extend(head.verdicts)
            if head.verdicts[-1].result == "picked":
                return verdicts
            continue
        if isinstance(head.item, tuple):
            head.advance((yield head.item))
            continue
        asking = [visit for visit in open_visits if isinstance(visit.item, list)]
        checks = [check for visit in asking for check in visit.item]
        results = yield checks
        if results is None or len(results) != len(checks):
            raise ThoramError(f"the search asked {len(checks)} checks and was sent "
                              f"{0 if results is None else len(results)} results")
        for check, result in zip(checks, results):
            for group in groups:
                if not check.rows or set(group.rows) <= set(check.rows):
                    knowledge.learn(group, check.candidate, group_word(result, group))
        position = 0
        for visit in asking:
            count = len(visit.item)
            visit.advance(results[position:position + count])
            position += count
