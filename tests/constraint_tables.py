import os

from bidex.base.pool import Pool, run_each
from bidex.timing.clocked import constraint_points, start_voltages
from bidex.timing.constraint_check import ConstraintChecks
from bidex.timing.constraints import ConstraintSearch
from bidex.timing.sequential import sequential_cell


def searched(search, pool):
    while not search.done:
        decks = search.decks()
        assert decks, "the search waits on no deck"
        search.read(run_each(pool, decks))


def written_table(kit, tmp_path, name, corner, kind, edge):
    """One constraint table searched on the kit's index and refined by its held-out check, as a library build runs
    it, with the search that stands ready for further points."""
    cell = sequential_cell(kit, name)
    corner = kit.corner(corner)
    pool = Pool(kit, tmp_path / "build", jobs=os.cpu_count() or 1, quiet=True)
    axis, points = constraint_points(cell, cell.constraint_slews, True)
    points = [point for point in points if (point.kind, point.edge) == (kind, edge)]
    search = ConstraintSearch(kit, cell, corner, points, axis, cell.loads[0])
    search.voltages = start_voltages(kit, cell, corner, pool)
    checks = ConstraintChecks(points)
    while not (checks.finished and search.done):
        decks = search.decks()
        assert decks, f"{name} {kind}: the check waits on no deck"
        search.read(run_each(pool, decks))
        checks.advance(search)
    return checks.grids[(kind, edge)], search, pool


def against_direct_search(grid, search, pool, x, y):
    """The written table at one point off its index, the direct search there, and the allowance of 5 % or 2 ps."""
    table = grid.interpolate(search.values, x, y)
    search.request({grid.point(kind, x, y): table * 1e-9 for kind in grid.kinds})
    searched(search, pool)
    direct = grid.value(search.values, x, y)
    return table, direct, max(0.05 * abs(direct), 0.002)
