import bisect
from dataclasses import dataclass

from bidex.base.errors import BidexError

BOUND_PCT = 5.0
BOUND_NS = 0.002


def interval(axis, x):
    """Index k of the interval [axis[k], axis[k+1]] that holds x; the last interval serves its right end."""
    if len(axis) < 2:
        raise BidexError(f"an axis of {len(axis)} points cannot be interpolated")
    if not axis[0] <= x <= axis[-1]:
        raise BidexError(f"{x:g} lies outside the axis {axis[0]:g} to {axis[-1]:g}")
    return min(bisect.bisect_right(axis, x) - 1, len(axis) - 2)


def bilinear(slews, loads, values, slew, load):
    i = interval(slews, slew)
    j = interval(loads, load)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def linear(axis, values, x):
    k = interval(axis, x)
    share = (x - axis[k]) / (axis[k + 1] - axis[k])
    return (1 - share) * values[k] + share * values[k + 1]


def midpoint(axis, k):
    return round((axis[k] + axis[k + 1]) / 2, 9)


def held_out_cells(slews, loads):
    """Interval pairs (slew interval, load interval) whose midpoints are run directly.

    Every load interval is paired with the first and the last slew interval, and every slew interval with the
    first and the last load interval, so the fast and slow edges at light and heavy load are all tested.
    """
    last_slew, last_load = len(slews) - 2, len(loads) - 2
    cells = set()
    for j in range(last_load + 1):
        cells.add((0, j))
        cells.add((last_slew, j))
    for i in range(last_slew + 1):
        cells.add((i, 0))
        cells.add((i, last_load))
    return sorted(cells)


def refined(slews, loads, added, misses):
    """The axes with the midpoints of every interval pair where an arc missed; added keeps the points in order."""
    for i, j in sorted({(i, j) for i, j, _ in misses}):
        slew, load = midpoint(slews, i), midpoint(loads, j)
        if slew not in slews and slew not in added["slews"]:
            added["slews"].append(slew)
        if load not in loads and load not in added["loads"]:
            added["loads"].append(load)
    return sorted(set(slews) | set(added["slews"])), sorted(set(loads) | set(added["loads"]))


@dataclass(frozen=True)
class Miss:
    error_ns: float
    error_pct: float
    allowed_ns: float

    @property
    def excess(self):
        return abs(self.error_ns) - self.allowed_ns


def compare(table_ns, direct_ns):
    """Error of an interpolated entry against a direct run; the bound is 5 % or 2 ps, whichever is larger."""
    error = table_ns - direct_ns
    allowed = max(BOUND_PCT / 100 * abs(direct_ns), BOUND_NS)
    return Miss(error, 100 * error / direct_ns if direct_ns else float("inf"), allowed)


def within(result):
    return abs(result.error_ns) <= result.allowed_ns


def worst(results):
    """The result furthest past (or least inside) its bound; ties keep the first."""
    best = None
    for result in results:
        if best is None or result[1].excess > best[1].excess:
            best = result
    return best
