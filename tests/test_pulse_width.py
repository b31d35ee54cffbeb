import os

import pytest

from bidex.base.pool import Pool, run_each
from bidex.timing.clocked import constraint_points, start_voltages
from bidex.timing.constraint_check import ConstraintChecks
from bidex.timing.constraints import ConstraintPoint, ConstraintSearch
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


# The latch's own need for a GATE pulse meets the ramp time at a slew below 0.08 ns, and a table with points on
# either side of that slew runs above the ramp time over the whole interval.
@pytest.mark.parametrize("corner", ["typ", "fast"])
def test_the_latch_gate_pulse_width_at_0_08_ns_against_a_direct_search(kit, tmp_path, corner):
    grid, search, pool = written_table(kit, tmp_path, "sg13g2_dlhq_1", corner, "pulse_high", "rise")
    table = grid.interpolate(search.values, 0.08, None)
    point = ConstraintPoint("pulse_high", "rise", 0.08, 0.08)
    search.request({point: table * 1e-9})
    searched(search, pool)
    direct = search.values[point]
    allowance = max(0.05 * abs(direct), 0.002)
    print(f"\nsg13g2_dlhq_1 GATE pulse at {corner}, 0.08 ns: table {table * 1e3:.1f} ps on {grid.constrained}, direct "
          f"{direct * 1e3:.1f} ps, ramp time {0.08 / 0.6 * 1e3:.1f} ps, allowance {allowance * 1e3:.2f} ps")
    assert table == pytest.approx(direct, abs=allowance)
    assert table != pytest.approx(2 * direct, abs=allowance)
