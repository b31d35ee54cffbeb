import pytest

from bidex.base.errors import BidexError
from bidex.bench import Step, bench_text, check_cached, read_summary

LINE = ("build/lib/typ/bidex_typ.lib: 8 of 8 cells in 455 s; 312 decks run and 0 from the cache, ngspice 3367 s "
        "on 8 workers, 312 model loads, 9120 analyses")


def test_the_pool_summary_is_read():
    step = read_summary("progress\n" + LINE + "\n", "library", "fresh", 455.0, 3400.0)
    assert (step.decks, step.cached, step.ngspice, step.workers, step.loads, step.analyses) == (312, 0, 3367, 8, 312, 9120)
    assert step.efficiency == pytest.approx(3367 / (455 * 8))


@pytest.mark.parametrize("stderr", ["", "progress only\n", LINE.replace("model loads", "loads") + "\n",
                                    LINE + "\nbidex: error: a later failure\n"])
def test_a_run_without_its_summary_as_last_line_fails(stderr):
    with pytest.raises(BidexError, match="no pool summary"):
        read_summary(stderr, "library", "fresh", 1.0, 1.0)


def test_the_speed_up_is_fresh_over_cached_wall_time():
    steps = [Step("library", "fresh", 400.0, 3200.0, 300, 0, 3000.0, 8, 300, 9000),
             Step("qa", "fresh", 500.0, 3500.0, 200, 0, 3000.0, 8, 200, 5000),
             Step("library", "cached", 8.0, 8.0, 0, 300, 0.0, 8, 0, 0),
             Step("qa", "cached", 25.0, 25.0, 0, 200, 0.0, 8, 0, 0)]
    text = bench_text(steps, "Written by a test.", 8)
    assert "- bidex library: 50 times" in text and "- bidex qa: 20 times" in text
    assert "| bidex library | fresh | 400 | 3200 | 3000 | 8 | 94 % | 300 | 0 | 1.00 | 30.0 |" in text
    assert "| bidex qa | cached | 25 | 25 | 0 | 8 | 0 % | 0 | 200 | none run | none run |" in text


@pytest.mark.parametrize("decks, cached", [(1, 299), (300, 0), (0, 0)])
def test_a_cached_attempt_in_which_a_deck_ran_fails(decks, cached):
    step = Step("library", "cached", 8.0, 8.0, decks, cached, 0.0, 8, 0, 0)
    with pytest.raises(BidexError, match=rf"ran {decks} decks and took {cached} from the cache"):
        check_cached(step)


def test_a_cached_attempt_wholly_from_the_cache_and_any_fresh_attempt_pass():
    cached = Step("qa", "cached", 25.0, 25.0, 0, 200, 0.0, 8, 0, 0)
    fresh = Step("qa", "fresh", 500.0, 3500.0, 200, 0, 3000.0, 8, 200, 5000)
    assert check_cached(cached) is cached and check_cached(fresh) is fresh
