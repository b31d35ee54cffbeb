import pytest

from bidex.base.decks import time_step
from bidex.base.errors import BidexError, MeasureError
from bidex.base.kit import Kit
from bidex.base.pool import Pool
from bidex.timing.steps import step_rule


def test_each_corner_takes_its_divisor_from_its_own_runs(kit):
    assert {name: kit.corner(name).step_divisor for name in ("typ", "fast", "slow")} == {"typ": 20, "fast": 40,
                                                                                        "slow": 20}
    assert time_step(0.0186e-9, kit.corner("fast")) == pytest.approx(0.0186e-9 / 40)


def test_the_fast_inverter_misses_at_slew_over_twenty_and_no_divisor_left_fails(tmp_path):
    fresh = Kit()
    with pytest.raises(MeasureError, match=r"corner fast: no step divisor .*slew / 20: transition fall 0\.7\d %"):
        step_rule(fresh, "fast", Pool(fresh, tmp_path / "build", jobs=2, quiet=True), divisors=(20,))
    assert "fast" not in fresh.step_divisors


def test_a_timing_deck_at_a_corner_whose_runs_have_not_run_fails():
    with pytest.raises(BidexError, match="corner slow: no step divisor, because its convergence runs have not run"):
        time_step(0.0186e-9, Kit().corner("slow"))
