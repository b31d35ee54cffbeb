import math
import sys

from bidex.base.decks import STEP_CAP, check_blocks, ramp_end
from bidex.base.errors import MeasureError
from bidex.base.pool import Deck
from bidex.timing.arcs import pin_arcs
from bidex.timing.ecsm import CONVERGENCE_REFINEMENT, STOP_OFFSET, ArcDecks, RunPoint, converged, read_runs, run_names
from bidex.timing.model import EDGES

DIVISORS = (20, 40, 80, 160)
STEP_CELL = "sg13g2_inv_1"
SETTLE = 0.5e-9


def step_decks(kit, corner_name, divisor):
    """The inverter's first arc at the smallest grid point of the corner's file, at the divisor and at a step ten
    times finer."""
    cell = kit.cell(STEP_CELL, corner_name)
    arc = pin_arcs(cell)[0].conditional[0]
    decks = ArcDecks(kit, cell, corner_name)
    slew, load = decks.slews[0], decks.loads[0]
    step = min(slew * 1e-9 / divisor, STEP_CAP)
    # The stop lies 0.23 of a step past a whole number of steps, for the reason ArcDecks.stop_time gives.
    end = ramp_end(slew * 1e-9)
    stop = float(f"{end + (math.ceil(SETTLE / step) + STOP_OFFSET) * step:.9g}")
    points = [RunPoint(slew, load, edge, stop) for edge in EDGES]
    return arc, points, [Deck(f"{STEP_CELL}.{corner_name}.step.{divisor}.{refinement}",
                              decks.deck(arc, points, refinement=refinement, step=step),
                              check_blocks("run", run_names(), len(points)))
                         for refinement in (1, CONVERGENCE_REFINEMENT)]


def step_rule(kit, corner_name, pool, divisors=DIVISORS):
    """The smallest divisor of the input slew whose runs agree with runs ten times finer within the convergence
    bound, in delay and slew at both output edges, taken from the corner's own runs and kept by the kit."""
    if corner_name in kit.step_divisors:
        return kit.corner(corner_name)
    vdd = kit.corner(corner_name).vdd
    misses = []
    for divisor in divisors:
        arc, points, decks = step_decks(kit, corner_name, divisor)
        coarse, fine = (read_runs(text, arc, points, vdd) for text in pool.run(decks))
        worst = max((abs(getattr(coarse[key], quantity) / getattr(fine[key], quantity) - 1) * 100, quantity, key)
                    for key in fine for quantity in ("delay", "transition"))
        if all(converged(getattr(coarse[key], quantity), getattr(fine[key], quantity))
               for key in fine for quantity in ("delay", "transition")):
            kit.step_divisors[corner_name] = divisor
            print(f"bidex: corner {corner_name}: step slew / {divisor}, {STEP_CELL} within {worst[0]:.2f} % of a "
                  f"run {CONVERGENCE_REFINEMENT} times finer", file=sys.stderr)
            return kit.corner(corner_name)
        misses.append(f"slew / {divisor}: {worst[1]} {worst[2][2]} {worst[0]:.2f} %")
    raise MeasureError(f"corner {corner_name}: no step divisor brings {STEP_CELL} within the convergence bound of a "
                       f"run {CONVERGENCE_REFINEMENT} times finer ({'; '.join(misses)})")
