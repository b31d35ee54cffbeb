import pytest

from tests.constraint_tables import against_direct_search, written_table


# The hold of the flop bends most near the smallest data slew, inside the kit's first interval of both axes, so the
# error of the table there exceeds the error at the interval's midpoint.
def test_the_flop_hold_inside_its_first_interval_against_a_direct_search(kit, tmp_path):
    grid, search, pool = written_table(kit, tmp_path, "sg13g2_dfrbp_2", "typ", "hold", "rise")
    table, direct, allowance = against_direct_search(grid, search, pool, 0.0311, 0.0684)
    print(f"\nsg13g2_dfrbp_2 hold rise at typ, D 0.0311 ns, CLK 0.0684 ns: table {table * 1e3:.2f} ps on "
          f"{grid.constrained} x {grid.related}, direct {direct * 1e3:.2f} ps, allowance {allowance * 1e3:.2f} ps")
    assert table == pytest.approx(direct, abs=allowance)
    assert table != pytest.approx(2 * direct, abs=allowance)
