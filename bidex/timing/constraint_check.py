from dataclasses import dataclass, field

from bidex.base.errors import BidexError
from bidex.timing.constraints import KINDS, ConstraintPoint, ramp_time
from bidex.timing.heldout import BOUND_NS, bilinear, compare, linear, midpoint, within, worst

# The kit grid's check and at most seven refinements, which halve the kit's first slew interval of 0.498 ns down
# to 3.9 ps. The hold and pulse-width tables bend sharply at the smallest slews, where a short ramp meets the
# clock edge or the narrowest pulse starts to pass.
ROUNDS = 8
CONSTRAINED, RELATED = "constrained", "related"
# Bends closer than a thousandth of a picosecond count as equal, far below the searches' resolution.
BEND_TIE = 1e-6
# A pulse that passes at its ramp time is written as the bracket's low end, so its value equals the ramp time to
# a few bits.
RAMP_TIE = 1e-6

# A midpoint past this share of the least bound at its interval pair's corners has the points halfway to its
# interval's sides checked as well. Where the error bends one way along an axis, it is at most twice the midpoint's
# anywhere in the interval, so a midpoint within half the least bound leaves the interval within its bound. The
# least bound is used because the 5 % bound shrinks with the constraint toward one side of the interval.
QUARTER_SHARE = 0.5
# A quarter point past the same share is followed toward the side of the interval it lies on, to the eighth and then
# the sixteenth point, because a table that bends hardest near one end can pass its quarter point and miss beyond it.
# The span between a quarter point and the midpoint is not searched, because both of its ends are.
QUARTER_LEVELS = 3

# The clear pulse is written as the wider of its two clock states, so both searches feed one table.
WRITTEN_KIND = {"clear_pulse_clock": "clear_pulse"}


def written_kind(kind):
    return WRITTEN_KIND.get(kind, kind)


def at_ramp(x, value):
    return abs(value - ramp_time(x)) <= RAMP_TIE


def ramp_meeting(axis, table, k):
    """Where the width of a pulse interval whose lower end lies above its ramp time and whose upper end sits at it
    meets the ramp time. The width runs on from the lower end along the interval before it when both ends of that
    one lie above their ramp times, and level otherwise. None when the ends do not part so."""
    low, high = axis[k], axis[k + 1]
    if at_ramp(low, table[k]) or not at_ramp(high, table[k + 1]):
        return None
    slopes = [0.0]
    if k > 0 and not at_ramp(axis[k - 1], table[k - 1]):
        slopes.insert(0, (table[k] - table[k - 1]) / (low - axis[k - 1]))
    for slope in slopes:
        if slope < ramp_time(1.0):
            meeting = round((table[k] - slope * low) / (ramp_time(1.0) - slope), 9)
            if low < meeting < high:
                return None if meeting == midpoint(axis, k) else meeting
    return None


def quarter(axis, k, side):
    """The point halfway from the middle of interval k to its lower end (side 0) or its upper end (side 1), which
    is the midpoint of that half once the interval is split."""
    return halves(axis[k], axis[k + 1])[side][1]


def halves(low, high):
    """The two halves of a span, each as its ends and its midpoint. The midpoint of a half is the midpoint of the
    same span once the interval that holds it has been split."""
    middle = midpoint([low, high], 0)
    return [((low, middle), midpoint([low, middle], 0)), ((middle, high), midpoint([middle, high], 0))]


def past_share(result, least_ns):
    return abs(result.error_ns) > QUARTER_SHARE * least_ns


def bend(axis, values, k):
    """The error that linear interpolation is expected to make at the middle of interval k, h^2/8 times the larger
    second derivative of the two point triples that hold the interval, each twice its second divided difference;
    None on a two-point axis."""
    seconds = []
    for first in (k - 1, k):
        if first < 0 or first + 2 >= len(axis):
            continue
        (x0, x1, x2), (f0, f1, f2) = axis[first:first + 3], values[first:first + 3]
        seconds.append(abs(2 * ((f2 - f1) / (x2 - x1) - (f1 - f0) / (x1 - x0)) / (x2 - x0)))
    if not seconds:
        return None
    width = axis[k + 1] - axis[k]
    return max(seconds) * width * width / 8


@dataclass
class ConstraintGrid:
    """One written constraint table: its searched kinds, its own axes, and its held-out check."""
    kind: str
    edge: str
    kinds: tuple
    constrained: list
    related: list = None
    rounds: int = 0
    added: dict = field(default_factory=lambda: {CONSTRAINED: [], RELATED: []})
    corners: bool = False
    requested: list = None
    results: list = field(default_factory=list)
    finished: bool = False

    @property
    def pulse(self):
        return self.related is None

    def point(self, kind, x, y):
        return ConstraintPoint(kind, self.edge, x, x if self.pulse else y)

    def pairs(self):
        return [(x, None) for x in self.constrained] if self.pulse else \
            [(x, y) for x in self.constrained for y in self.related]

    def middles(self, values=None):
        """Every interval pair of the table, the last interval of each axis included, with its midpoint; or
        with corners set, the four corner pairs alone. Given the searched values, a pulse interval that leaves
        its ramp time inside holds the point where the width meets the ramp time as well."""
        first = range(len(self.constrained) - 1)
        second = [0] if self.pulse else range(len(self.related) - 1)
        if self.corners:
            first, second = sorted({first[0], first[-1]}), sorted({second[0], second[-1]})
        middles = [(i, j, midpoint(self.constrained, i), None if self.pulse else midpoint(self.related, j))
                   for i in first for j in second]
        if self.pulse and values is not None:
            table = self.table(values)
            meetings = [(i, 0, ramp_meeting(self.constrained, table, i), None) for i in first]
            middles += [meeting for meeting in meetings if meeting[2] is not None]
        return middles

    def quarters(self, values):
        """The points halfway to its interval's sides from each midpoint that lies within its bound but past
        QUARTER_SHARE of its interval pair's least bound, with the axis along which each lies off the midpoint, and
        in turn from each such point that lies so the point halfway to the interval's side it lies on, for
        QUARTER_LEVELS levels. A point that misses gains rows or columns instead, and a table or point not yet
        searched has none."""
        quarters = []
        if not all(point in values for point in self.grid_points()):
            return quarters
        for i, j, x, y in self.middles():
            if not self.looks_closer(values, i, j, x, y):
                continue
            spans = [(CONSTRAINED, self.constrained[i], self.constrained[i + 1])]
            if not self.pulse:
                spans.append((RELATED, self.related[j], self.related[j + 1]))
            for axis, low, high in spans:
                following = [(low, high, 1, (0, 1))]
                while following:
                    start, end, level, sides = following.pop(0)
                    for side in sides:
                        span, slew = halves(start, end)[side]
                        at = (slew, y) if axis == CONSTRAINED else (x, slew)
                        quarters.append((i, j, *at, axis))
                        if level < QUARTER_LEVELS and self.looks_closer(values, i, j, *at):
                            following.append((*span, level + 1, (side,)))
        return quarters

    def looks_closer(self, values, i, j, x, y):
        """Whether a searched held-out point of interval pair i, j lies within its bound but past QUARTER_SHARE of
        the pair's least bound."""
        if not all(self.point(kind, x, y) in values for kind in self.kinds):
            return False
        result = compare(self.interpolate(values, x, y), self.value(values, x, y))
        return within(result) and past_share(result, self.least_bound(values, i, j))

    def least_bound(self, values, i, j):
        """The least bound at the written corners of interval pair i, j, or the 2 ps floor where they differ in
        sign, because the constraint passes through zero between them."""
        ys = [None] if self.pulse else self.related[j:j + 2]
        corners = [self.value(values, x, y) for x in self.constrained[i:i + 2] for y in ys]
        if min(corners) < 0 < max(corners):
            return BOUND_NS
        return min(compare(corner, corner).allowed_ns for corner in corners)

    def grid_points(self):
        return [self.point(kind, x, y) for kind in self.kinds for x, y in self.pairs()]

    def held_out_points(self, values=None):
        points = [(x, y) for _, _, x, y in self.middles(values)]
        if values is not None:
            points += [(x, y) for _, _, x, y, _ in self.quarters(values)]
        return [self.point(kind, x, y) for kind in self.kinds for x, y in points]

    def value(self, values, x, y, kinds=None):
        """The written value: a searched point, or the wider of the clear pulse's two clock states."""
        try:
            return max(values[self.point(kind, x, y)] for kind in kinds or self.kinds)
        except KeyError as missing:
            raise BidexError(f"{self.label()}: no searched value at {missing.args[0].label()}") from None

    def table(self, values, kinds=None):
        if self.pulse:
            return [self.value(values, x, None, kinds) for x in self.constrained]
        return [[self.value(values, x, y, kinds) for y in self.related] for x in self.constrained]

    def interpolate(self, values, x, y, kinds=None):
        table = self.table(values, kinds)
        if self.pulse:
            return linear(self.constrained, table, x)
        return bilinear(self.constrained, self.related, table, x, y)

    def label(self):
        return f"{KINDS[self.kind].timing_type} ({self.kind}) {self.edge}"


def grids_of(points, corners=False):
    """The written tables of a cell's constraint points, each on the kit's axes."""
    grids = {}
    for point in points:
        key = (written_kind(point.kind), point.edge)
        if key not in grids:
            pulse = KINDS[point.kind].pulse
            grids[key] = ConstraintGrid(key[0], point.edge, (), [], None if pulse else [], corners=corners)
        grid = grids[key]
        if point.kind not in grid.kinds:
            grid.kinds += (point.kind,)
        if point.constrained_slew not in grid.constrained:
            grid.constrained.append(point.constrained_slew)
        if not grid.pulse and point.related_slew not in grid.related:
            grid.related.append(point.related_slew)
    for grid in grids.values():
        grid.constrained.sort()
        if not grid.pulse:
            grid.related.sort()
    return grids


# CHECK

def check_grid(grid, values):
    """Each held-out point of the table: the interpolated table against the direct search, within 5 % or 2 ps,
    whichever is larger. Returns every result and the interval pairs that miss, each with the axis that a missed
    point off the midpoint lies along, or None for a midpoint or a ramp-time meeting."""
    results, misses = [], []
    held_out = [(i, j, x, y, None) for i, j, x, y in grid.middles(values)] + grid.quarters(values)
    for i, j, x, y, axis in held_out:
        result = compare(grid.interpolate(values, x, y), grid.value(values, x, y))
        results.append(((i, j, x, y), result))
        if not within(result):
            misses.append((i, j, axis))
    return results, misses


def needed_axes(grid, values, i, j):
    """The axis whose interval the table bends across most, by the bend of the searched values at both ends of the
    other axis's interval. Both axes are split when the bends are equal or one cannot be estimated."""
    if grid.pulse:
        return (CONSTRAINED,)
    table = grid.table(values)
    across = [bend(grid.constrained, [row[column] for row in table], i) for column in (j, j + 1)]
    along = [bend(grid.related, table[row], j) for row in (i, i + 1)]
    if None in across or None in along or abs(max(across) - max(along)) <= BEND_TIE:
        return (CONSTRAINED, RELATED)
    return (CONSTRAINED,) if max(across) > max(along) else (RELATED,)


def refined_axes(grid, values, misses):
    """The axes with a point in each interval pair that missed: the midpoint of the axis that a missed point off the
    midpoint lies along, else of the axis that bends most, or in a pulse interval that leaves its ramp time inside,
    the point where the width meets it."""
    constrained, related = list(grid.constrained), None if grid.pulse else list(grid.related)
    table = grid.table(values) if grid.pulse else None
    added = {CONSTRAINED: [], RELATED: []}
    for i, j, along in sorted(set(misses), key=lambda miss: (miss[0], miss[1], miss[2] or "")):
        for axis in (along,) if along else needed_axes(grid, values, i, j):
            own, k = (constrained, i) if axis == CONSTRAINED else (related, j)
            point = midpoint(grid.constrained if axis == CONSTRAINED else grid.related, k)
            if grid.pulse:
                point = ramp_meeting(grid.constrained, table, k) or point
            if point not in own:
                own.append(point)
                added[axis].append(point)
    return sorted(constrained), None if related is None else sorted(related), added


def result_entry(grid, results):
    if not results:
        raise BidexError(f"{grid.label()}: the table has no held-out result")
    (i, j, x, y), result = worst(results)
    return {"kind": grid.kind, "edge": grid.edge, "timing_type": KINDS[grid.kind].timing_type,
            "points": len(results), "worst_pct": result.error_pct, "worst_ps": result.error_ns * 1e3,
            "allowed_ps": result.allowed_ns * 1e3, "constrained": x, "related": y, "pass": within(result),
            "rounds": grid.rounds, "added": {axis: list(points) for axis, points in grid.added.items()}}


# ROUNDS

class ConstraintChecks:
    """Drives the held-out check of every table through the search: once a table's kit grid is searched, its
    held-out midpoints are searched, and a table that misses gains rows or columns and is checked again, for at
    most ROUNDS checks."""

    def __init__(self, points, held_out="all"):
        if held_out not in ("all", "corners"):
            raise BidexError(f"held-out points '{held_out}': 'all' or 'corners'")
        self.grids = grids_of(points, held_out == "corners")

    @property
    def finished(self):
        return all(grid.finished for grid in self.grids.values())

    def advance(self, search):
        for grid in self.grids.values():
            while not grid.finished and self.step(grid, search):
                pass

    def step(self, grid, search):
        """One move of a table; True when it can move again at once, because every point it asked for had
        already been searched."""
        values = search.values
        if grid.requested is None:
            if not all(point in values for point in grid.grid_points()):
                return False
            return not self.request(grid, search, grid.held_out_points(values), grid)
        if not all(point in values for point in grid.requested):
            return False

        # quarter points, and the points that follow them
        wanted = grid.held_out_points(values)
        if not all(point in values for point in wanted):
            return not self.request(grid, search, wanted, grid)

        results, misses = check_grid(grid, values)
        grid.rounds += 1
        grid.results = results
        if not misses or grid.rounds >= ROUNDS:
            grid.finished = True
            return False
        before = ConstraintGrid(grid.kind, grid.edge, grid.kinds, list(grid.constrained),
                                None if grid.pulse else list(grid.related), corners=grid.corners)
        grid.constrained, grid.related, added = refined_axes(grid, values, misses)
        for axis, points in added.items():
            grid.added[axis] += points
        return not self.request(grid, search, grid.grid_points() + grid.held_out_points(values), before)

    def request(self, grid, search, points, known):
        """Search the points not yet searched, each predicted in seconds from its own kind's table on the axes
        searched whole."""
        wanted = {}
        for point in dict.fromkeys(points):
            if point in search.values:
                continue
            y = None if grid.pulse else point.related_slew
            wanted[point] = known.interpolate(search.values, point.constrained_slew, y, (point.kind,)) * 1e-9
        grid.requested = list(dict.fromkeys(points))
        search.request(wanted)
        return len(wanted)

    def entries(self):
        return [result_entry(grid, grid.results) for grid in self.grids.values()]
