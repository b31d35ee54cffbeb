import pytest

from tests.constraint_tables import against_direct_search, written_table


# The latch's own need for a GATE pulse meets the ramp time at a slew below 0.08 ns, and a table with points on
# either side of that slew runs above the ramp time over the whole interval.
@pytest.mark.parametrize("corner", ["typ", "fast"])
def test_the_latch_gate_pulse_width_at_0_08_ns_against_a_direct_search(kit, tmp_path, corner):
    grid, search, pool = written_table(kit, tmp_path, "sg13g2_dlhq_1", corner, "pulse_high", "rise")
    table, direct, allowance = against_direct_search(grid, search, pool, 0.08, None)
    print(f"\nsg13g2_dlhq_1 GATE pulse at {corner}, 0.08 ns: table {table * 1e3:.1f} ps on {grid.constrained}, direct "
          f"{direct * 1e3:.1f} ps, ramp time {0.08 / 0.6 * 1e3:.1f} ps, allowance {allowance * 1e3:.2f} ps")
    assert table == pytest.approx(direct, abs=allowance)
    assert table != pytest.approx(2 * direct, abs=allowance)
