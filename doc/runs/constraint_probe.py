import argparse
import os
import subprocess
import sys
from pathlib import Path

from bidex.base.kit import Kit
from bidex.base.pool import Pool, run_each
from bidex.timing.clocked import constraint_points, start_voltages
from bidex.timing.constraint_check import ConstraintChecks
from bidex.timing.constraints import ConstraintPoint, ConstraintSearch
from bidex.timing.heldout import compare, within
from bidex.timing.sequential import sequential_cell
from bidex.timing.steps import step_rule

ROOT = Path(__file__).resolve().parents[2]
CELLS = ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2", "sg13g2_dlhq_1")
# Shares of the first interval of each axis, the first two as in the failing case of the hold table, and two nearer
# the smallest slew of one axis
SHARES = ((0.1, 0.4), (0.2, 0.6), (0.4, 0.1), (0.6, 0.2), (0.05, 0.3), (0.3, 0.05))
# The first interval of both axes of the tables that the probe of commit 1a3c449 searched, in ns
EARLIER_PAIR = (0.0186, 0.14304)


def probe_points(grid):
    """The shares of the written table's first interval pair, then those of EARLIER_PAIR, so that the points of the
    earlier probe are searched again where the table has been split since."""
    points = []
    for constrained, related in ((grid.constrained[:2], grid.related[:2]), (EARLIER_PAIR, EARLIER_PAIR)):
        (x0, x1), (y0, y1) = constrained, related
        points += [(round(x0 + fx * (x1 - x0), 6), round(y0 + fy * (y1 - y0), 6)) for fx, fy in SHARES]
    return list(dict.fromkeys(points))


def probe_cell(kit, corner, pool, name):
    """Every two-axis table of the cell searched and checked as a library build does, then searched directly at
    the probe points of its first interval pair."""
    cell = sequential_cell(kit, name)
    axis, points = constraint_points(cell, cell.constraint_slews, True)
    search = ConstraintSearch(kit, cell, corner, points, axis, cell.loads[0])
    search.voltages = start_voltages(kit, cell, corner, pool)
    checks = ConstraintChecks(points)
    while not (checks.finished and search.done):
        search.read(run_each(pool, search.decks()))
        checks.advance(search)
    grids = [grid for grid in checks.grids.values() if not grid.pulse]
    wanted = {}
    for grid in grids:
        for x, y in probe_points(grid):
            for kind in grid.kinds:
                point = ConstraintPoint(kind, grid.edge, x, y)
                if point not in search.values:
                    wanted[point] = grid.interpolate(search.values, x, y, (kind,)) * 1e-9
    search.request(wanted)
    while not search.done:
        search.read(run_each(pool, search.decks()))
    return [(grid.label(), x, y, compare(grid.interpolate(search.values, x, y), grid.value(search.values, x, y)))
            for grid in grids for x, y in probe_points(grid)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--output", type=Path)
    args = parser.parse_args()
    output = args.output or ROOT / "doc" / "runs" / f"constraint_probe_{args.corner}.md"

    kit = Kit()
    pool = Pool(kit, args.build, jobs=args.jobs, quiet=True)
    corner = step_rule(kit, args.corner, pool)
    results = [(name, *row) for name in CELLS for row in probe_cell(kit, corner, pool, name)]

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    misses = [row for row in results if not within(row[4])]
    lines = [f"Written by `python doc/runs/constraint_probe.py --corner {args.corner}` at commit {commit}.", "",
             "Each two-axis constraint table of the sequential cells is searched and checked as `bidex library` does, "
             "and then searched directly at shares "
             + ", ".join(f"({fx:g}, {fy:g})" for fx, fy in SHARES)
             + " of its first interval pair on the constrained and related axes, and at the same shares of "
               f"{EARLIER_PAIR[0]:g} ns to {EARLIER_PAIR[1]:g} ns on both axes, the first interval pair of the "
               "tables that the probe of commit 1a3c449 searched. The written table is read bilinearly there.",
             "",
             f"{len(results) - len(misses)} of {len(results)} points lie within 5 % or 2 ps of the direct search.", "",
             "| cell | table | constrained slew (ns) | related slew (ns) | error (ps) | bound (ps) | share of the bound |",
             "|---|---|---|---|---|---|---|"]
    for name, label, x, y, result in sorted(results, key=lambda row: -abs(row[4].error_ns) / row[4].allowed_ns):
        lines.append(f"| {name} | {label} | {x:g} | {y:g} | {result.error_ns * 1e3:+.2f} | {result.allowed_ns * 1e3:.2f} | "
                     f"{abs(result.error_ns) / result.allowed_ns:.2f} |")
    output.write_text("\n".join(lines) + "\n")
    print(output)


if __name__ == "__main__":
    sys.exit(main())
