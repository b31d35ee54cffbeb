import math
from dataclasses import dataclass

from bidex.base.decks import T_START, check_blocks, deck_template, exact_number, parse_blocks, ramp_end, time_step
from bidex.base.errors import BidexError, DeckError, MeasureError
from bidex.base.pool import Deck
from bidex.cellaware.defects import defect_list, ohms
from bidex.cellaware.resolve import defective_lines
from bidex.timing.arcs import pin_arcs
from bidex.timing.model import EDGES

SCREENING = ((1, 1), (3, 3), (5, 5))
FINGER_CELLS = ("sg13g2_buf_8",)
DEFECT_CROSSINGS = (("t_50", 0.5),)
SLEW_CROSSINGS = (("t_20", 0.2), ("t_50", 0.5), ("t_80", 0.8), ("t_98", 0.98))

# A defective run stops at this many times the good cell's 98 % time after the input crossing, so that a
# defect may slow the cell by that much and still be measured. An output that has not crossed 50 % by then is
# reported as not crossed by that time, with its level; its delay is at least the window.
STOP_FACTOR = 4
STOP_MARGIN = 0.3e-9


@dataclass(frozen=True)
class Target:
    """One defective netlist to time: a defect at a resistance, or the finger opens of one device."""
    names: tuple
    defect: object
    resistance: float | None

    @property
    def label(self):
        names = self.names[0] if len(self.names) == 1 else f"{self.names[0]} and {len(self.names) - 1} more"
        return names if self.resistance is None else f"{names} at {ohms(self.resistance)}"


@dataclass(frozen=True)
class Point:
    arc: object
    slew: float
    load: float
    edge: str
    stop: float


@dataclass(frozen=True)
class Timing:
    """A run at one point. A defective output that has not crossed 50 % by the stop has no delay, and window is
    the time from the input crossing to the stop, in ns."""
    arc: str
    slew: float
    load: float
    edge: str
    delay: float | None
    level: float
    transition: float | None = None
    settle: float | None = None
    window: float | None = None

    @property
    def crossed(self):
        return self.delay is not None


# TARGETS

def targets(cell, matrix):
    """Defects whose static row is correct ("never wrong") at a resistance, and every finger open of a cell
    whose output devices are timed finger by finger. A defect other than a short is the same at every
    resistance and is timed once."""
    found = []
    defects = {defect.name: defect for defect in defect_list(cell, r_short=matrix.resistances)}
    for name, defect in defects.items():
        wanted = [r for r in matrix.resistances if matrix.defect_class(name, r).cls == "never wrong"]
        if not wanted:
            continue
        if defect.kind == "short":
            found += [Target((name,), defect, resistance) for resistance in wanted]
        else:
            found.append(Target((name,), defect, None))
    if cell.name in FINGER_CELLS:
        devices = {}
        for defect in defect_list(cell, opens=False, shorts=False, fingers=True):
            devices.setdefault(defect.device, []).append(defect)
        for device, fingers in devices.items():
            found.append(Target(tuple(defect.name for defect in fingers), fingers[0], None))
    return found


def screening_points(cell):
    return [(cell.grid.slews[i], cell.grid.loads[j]) for i, j in SCREENING]


# DECKS

def timing_deck(kit, cell, corner, defect, resistance, points, crossings):
    head, block = deck_template("defect_arcs.sp")
    vdd = corner.vdd
    devices = defective_lines(cell, defect)
    if resistance is not None:
        devices = [line.replace("{rshort}", exact_number(resistance)) for line in devices]
    sources = "\n".join(f"v{pin} {pin} 0 pwl(0 0 1n 0)" for pin in cell.inputs)
    names = " ".join(name for name, _ in crossings)
    runs = []
    for index, point in enumerate(points):
        arc = point.arc
        input_edge = arc.input_edge(point.edge)
        start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
        side = dict(arc.side)
        alters = []
        for pin in cell.inputs:
            if pin == arc.pin:
                alters.append(f"alter @v{pin}[pwl] = [ 0 {start:g} {T_START:.9g} {start:g} "
                              f"{ramp_end(point.slew * 1e-9):.9g} {end:g} ]")
            else:
                level = vdd if side[pin] else 0.0
                alters.append(f"alter @v{pin}[pwl] = [ 0 {level:g} 1e-09 {level:g} ]")
        measures = []
        for name, fraction in crossings:
            level = fraction if point.edge == "rise" else 1 - fraction
            measures.append(f"meas tran {name} when v({cell.output})={level * vdd:.6g} {point.edge}=1")
        runs.append(block.substitute(
            index=index, edge=point.edge, load=f"{point.load:.9g}p", alters="\n".join(alters),
            step=f"{time_step(point.slew * 1e-9, corner):.6g}", stop=f"{point.stop:.9g}", pin=arc.pin,
            v_mid=f"{vdd / 2:.6g}", input_edge=input_edge, crossings="\n".join(measures), crossing_names=names,
            output=cell.output, extreme="max" if point.edge == "rise" else "min",
            beyond=">" if point.edge == "rise" else "<"))
    what = "no defect" if defect is None else defect.name + ("" if resistance is None else f" at {resistance:g} Ohm")
    return head.substitute(
        cell=cell.name, defect=what, corner=corner.name, models=kit.models, section=corner.section,
        netlist=kit.spice, temp=f"{corner.temp:g}", ports=" ".join(cell.ports), devices="\n".join(devices),
        vdd=f"{vdd:g}", input_sources=sources, output=cell.output, runs="\n".join(runs))


RESULT_NAMES = ("t_in", "v_reach", "v_output_end")


def read_timing(text, points, crossings, vdd, where, open_runs=False):
    """Timings of the runs of a deck. With open_runs, a run whose output has not crossed 50 % by its stop is kept
    without a delay; otherwise, as for the good cell, it fails."""
    blocks = parse_blocks(text, "run", RESULT_NAMES)
    if len(blocks) != len(points):
        raise MeasureError(f"{where}: {len(blocks)} runs where {len(points)} were written")
    timings = []
    for index, (block, point) in enumerate(zip(blocks, points)):
        if block["header"] != [str(index), point.edge]:
            raise MeasureError(f"{where}: run {' '.join(block['header'])} where run {index} {point.edge} was written")
        values = block["values"]
        t_in = values["t_in"]
        reached = values["v_reach"] > vdd / 2 if point.edge == "rise" else values["v_reach"] < vdd / 2
        found = [name for name, _ in crossings if name in values]
        if reached and len(found) < len(crossings):
            raise MeasureError(f"{where}: run {index} {point.edge} reaches {values['v_reach']:.4f} V past 50 % but "
                               f"has no value for {', '.join(name for name, _ in crossings if name not in values)}")
        if not reached:
            if found:
                raise MeasureError(f"{where}: run {index} {point.edge} gives {', '.join(found)} although its output "
                                   f"stays at {values['v_reach']:.4f} V, short of 50 %")
            if not open_runs:
                raise MeasureError(f"{where}: run {index} {point.edge} at {point.slew:g} ns, {point.load:g} pF: the "
                                   f"output has not crossed 50 % by the stop, reaching {values['v_reach']:.4f} V")
            timings.append(Timing(point.arc.label(), point.slew, point.load, point.edge, None,
                                  values["v_output_end"], window=point.stop * 1e9 - t_in * 1e9))
            continue
        transition = settle = None
        if "t_80" in values:
            transition = abs(values["t_80"] - values["t_20"]) * 1e9
            settle = (values["t_98"] - t_in) * 1e9
        timings.append(Timing(point.arc.label(), point.slew, point.load, point.edge, (values["t_50"] - t_in) * 1e9,
                              values["v_output_end"], transition, settle))
    return timings


# RUNS

# The good runs stop this long after the input ramp, which every first-release cell settles within at the
# screening points; a good run that misses its 98 % crossing fails the deck.
GOOD_WINDOW = 10e-9


def arc_points(cell, labels=None):
    """Screening points of every conditional arc, or of the arcs named, with the good runs' fixed stop."""
    arcs = [arc for pin in pin_arcs(cell) for arc in pin.conditional]
    if labels is not None:
        unknown = set(labels) - {arc.label() for arc in arcs}
        if unknown:
            raise BidexError(f"cell {cell.name}: no conditional arc {', '.join(sorted(unknown))}")
        arcs = [arc for arc in arcs if arc.label() in labels]
    points = []
    for arc in arcs:
        for slew, load in screening_points(cell):
            for edge in EDGES:
                points.append(Point(arc, slew, load, edge, ramp_end(slew * 1e-9) + GOOD_WINDOW))
    return points


def defect_points(points, good):
    """The same points, each stopped STOP_FACTOR times the good cell's 98 % time after the input crossing."""
    return [Point(point.arc, point.slew, point.load, point.edge,
                  (T_START + ramp_end(point.slew * 1e-9)) / 2 + STOP_FACTOR * timing.settle * 1e-9 + STOP_MARGIN)
            for point, timing in zip(points, good)]


def deck_name(cell, corner, target):
    suffix = "" if target.resistance is None else "." + ohms(target.resistance)
    return f"{cell.name}.{corner.name}.timing.{target.names[0].replace(' ', '_').replace('/', '_')}{suffix}"


def crossings_of(target):
    return SLEW_CROSSINGS if target.defect.kind == "finger_open" else DEFECT_CROSSINGS


def time_good(kit, cell, corner, pool, labels=None):
    points = arc_points(cell, labels)
    names = list(RESULT_NAMES) + [name for name, _ in SLEW_CROSSINGS]
    deck = Deck(f"{cell.name}.{corner.name}.timing.good", timing_deck(kit, cell, corner, None, None, points, SLEW_CROSSINGS),
                check_blocks("run", names, len(points)))
    text = pool.run([deck])[0]
    return points, read_timing(text, points, SLEW_CROSSINGS, corner.vdd, f"cell {cell.name}, good cell")


def time_targets(kit, cell, corner, chosen, pool, labels=None):
    """Good and defective timings at the screening points of every conditional arc, per target."""
    points, good = time_good(kit, cell, corner, pool, labels)
    stopped = defect_points(points, good)
    decks = []
    for target in chosen:
        text = timing_deck(kit, cell, corner, target.defect, target.resistance, stopped, crossings_of(target))
        decks.append(Deck(deck_name(cell, corner, target), text, check_blocks("run", RESULT_NAMES, len(stopped))))
    try:
        results = pool.run(decks)
    except DeckError as error:
        raise BidexError(f"cell {cell.name}: defect timing stopped on a failed ngspice run: {error}") from None
    timed = []
    for target, text in zip(chosen, results):
        timed.append((target, read_timing(text, stopped, crossings_of(target), corner.vdd,
                                          f"cell {cell.name}, {target.label}", open_runs=True)))
    return good, timed


# FINDINGS

@dataclass(frozen=True)
class Shift:
    target: Target
    quantity: str
    good: Timing
    defective: Timing

    @property
    def good_value(self):
        return getattr(self.good, self.quantity)

    @property
    def defective_value(self):
        return getattr(self.defective, self.quantity)

    @property
    def crossed(self):
        return self.defective_value is not None

    @property
    def shift_pct(self):
        """The shift in percent, or None for a defective run that has not crossed and so has no value."""
        if not self.crossed:
            return None
        return 100 * (self.defective_value - self.good_value) / self.good_value

    @property
    def size(self):
        """The shift's magnitude for ranking; a run that has not crossed lies past every margin."""
        return math.inf if not self.crossed else abs(self.shift_pct)


def shifts(good, timed, quantities=("delay",)):
    """Every (target, quantity, point) shift against the good cell, in run order."""
    found = []
    for target, timings in timed:
        for quantity in quantities:
            if quantity == "transition" and target.defect.kind != "finger_open":
                continue
            found += [Shift(target, quantity, reference, defective) for reference, defective in zip(good, timings)]
    return found


def past_margin(found, margin_pct):
    """Per target, its largest shift when that lies past the margin; ties keep the first in run order. A run
    that has not crossed 50 % counts as the largest shift."""
    worst = {}
    for shift in found:
        best = worst.get(shift.target)
        if best is None or shift.size > best.size:
            worst[shift.target] = shift
    return [shift for shift in worst.values() if shift.size > margin_pct]


def final_pattern(cell, arc, edge):
    """The input pattern after the arc's input edge, in the cell's pin order."""
    levels = dict(arc.side)
    levels[arc.pin] = 1 if arc.input_edge(edge) == "rise" else 0
    return "".join(str(int(levels[pin])) for pin in cell.inputs)


def dc_entry(cell, matrix, shift):
    """The static entry of the defect at the pattern the timed run ends in, at its resistance."""
    arcs = {arc.label(): arc for pin in pin_arcs(cell) for arc in pin.conditional}
    arc = arcs.get(shift.good.arc)
    if arc is None:
        raise BidexError(f"cell {cell.name}: no conditional arc {shift.good.arc}")
    resistance = matrix.resistances[0] if shift.target.resistance is None else shift.target.resistance
    return matrix.entries[shift.target.names[0]][resistance][final_pattern(cell, arc, shift.good.edge)]
