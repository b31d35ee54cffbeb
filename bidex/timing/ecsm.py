import itertools
import math
import statistics
from dataclasses import dataclass
from string import Template

from bidex.base.decks import T_START, check_blocks, deck_template, parse_blocks, ramp_end, time_step
from bidex.base.errors import MeasureError
from bidex.base.function import cell_truth_table, input_patterns
from bidex.base.kit import refine_loads
from bidex.base.pool import Deck
from bidex.timing.arcs import NEGATIVE, NON_UNATE, POSITIVE, hidden_toggles, pin_arcs
from bidex.timing.heldout import bilinear, compare, held_out_cells, midpoint, refined, within, worst
from bidex.timing.model import EDGES, FRACTIONS, ArcTable, CellModel, Run
from bidex.timing.pinload import (arc_pin_load_deck, arc_points, drive_loads, drive_slews, output_edge, output_matched,
                                  pin_capacitance, pin_matched, read_pin_load, table_delay)
from bidex.timing.pinload import run_names as pin_load_names

CONVERGENCE_BOUND = 0.005
CONVERGENCE_REFINEMENT = 10
PROBE_STEP = 20e-12
PROBE_STOP = 100e-9
STOP_OFFSET = 0.23


def _names():
    return [f"t_{int(round(fraction * 100)):02d}" for fraction in FRACTIONS]


CROSSING_NAMES = _names()


# DECKS

@dataclass(frozen=True)
class RunPoint:
    slew: float
    load: float
    edge: str
    stop: float

    @property
    def key(self):
        return (self.slew, self.load, self.edge)


class ArcDecks:
    def __init__(self, kit, cell, corner):
        self.kit = kit
        self.cell = cell
        self.corner = kit.corner(corner)
        self.head, self.block = deck_template("arc_sweep.sp")
        self.slews = tuple(cell.grid.slews)
        self.loads = refine_loads(cell.grid.loads)

    def _head(self, arc):
        vdd = self.corner.vdd
        side = "\n".join(f"v{name} {name} 0 {vdd if value else 0:g}" for name, value in arc.side)
        return self.head.substitute(
            cell=self.cell.name, pin=arc.pin, when=arc.when(), sense=arc.sense, corner=self.corner.name,
            models=self.kit.models, section=self.corner.section, netlist=self.kit.spice, temp=f"{self.corner.temp:g}",
            vdd=f"{vdd:g}", side_sources=side, ports=" ".join(self.cell.ports), output=self.cell.output,
            runs="${runs}")

    def _block(self, arc, index, point, step):
        vdd = self.corner.vdd
        input_edge = arc.input_edge(point.edge)
        v_start, v_end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
        crossings = []
        for name, fraction in zip(CROSSING_NAMES, FRACTIONS):
            level = fraction if point.edge == "rise" else 1 - fraction
            crossings.append(f"meas tran {name} when v({self.cell.output})={level * vdd:.6g} {point.edge}=1")
        return self.block.substitute(
            index=index, edge=point.edge, load=f"{point.load:.9g}p", v_start=f"{v_start:g}", v_end=f"{v_end:g}",
            t_start=f"{T_START:.9g}", t_end=f"{ramp_end(point.slew * 1e-9):.9g}", step=f"{step:.6g}",
            stop=f"{point.stop:.9g}", pin=arc.pin, v_mid=f"{vdd / 2:.6g}", input_edge=input_edge,
            crossings="\n".join(crossings), crossing_names=" ".join(CROSSING_NAMES), output=self.cell.output)

    def deck(self, arc, points, refinement=1, step=None):
        """One tran per point, with the models loaded once."""
        blocks = []
        for index, point in enumerate(points):
            run_step = (step or time_step(point.slew * 1e-9, self.corner)) / refinement
            blocks.append(self._block(arc, index, point, run_step))
        return Template(self._head(arc)).substitute(runs="\n".join(blocks))

    def probe_points(self):
        return [RunPoint(self.slews[0], self.loads[-1], edge, PROBE_STOP) for edge in EDGES]

    def stop_time(self, settle, slew, load, edge):
        # The probe gives the settling time at the heaviest load; lighter loads get a share of it plus a margin.
        # The stop then moves up to 0.23 of a largest step past a whole number of them after the ramp's end,
        # because ngspice stops with 'timestep too small' where the stop lies a whole or half number of steps
        # after the ramp (an sg13g2_a221oi_1 run at slow, 20638.5 steps). A quarter would put it on a half step
        # of the convergence run, whose step is ten times finer.
        share = load / self.loads[-1]
        end = ramp_end(slew * 1e-9)
        stop = end + 0.3e-9 + settle[edge] * (0.25 + 1.5 * share)
        step = time_step(slew * 1e-9, self.corner)
        return float(f"{end + (math.ceil((stop - end) / step) + STOP_OFFSET) * step:.9g}")

    def points(self, settle, pairs):
        return [RunPoint(slew, load, edge, self.stop_time(settle, slew, load, edge))
                for slew, load in pairs for edge in EDGES]


def run_names():
    return ["t_in"] + CROSSING_NAMES + ["q_supply", "q_ground", "q_input", "q_input_ramp", "i_supply_start",
                                        "i_ground_start", "v_output_start", "v_output_end"]


def settle_times(text, decks):
    settle = {}
    for block in parse_blocks(text, "run", run_names()):
        edge = block["header"][1]
        settle[edge] = block["values"]["t_98"] - ramp_end(decks.slews[0] * 1e-9)
    return settle


def read_runs(text, arc, points, vdd):
    """Runs keyed by (slew, load, output edge); both edges of a point are needed for the leakage share."""
    blocks = parse_blocks(text, "run", run_names())
    if len(blocks) != len(points):
        raise MeasureError(f"{len(blocks)} runs where {len(points)} were written")
    raw = {}
    for index, (block, point) in enumerate(zip(blocks, points)):
        if block["header"] != [str(index), point.edge]:
            raise MeasureError(f"run {' '.join(block['header'])} where run {index} {point.edge} was written")
        raw[point.key] = (block["values"], point)
    runs = {}
    for key, (values, point) in raw.items():
        other = raw.get((point.slew, point.load, "fall" if point.edge == "rise" else "rise"))
        if other is None:
            raise MeasureError(f"arc {arc.label()} at {point.slew:g} ns, {point.load:g} pF has one edge only")
        runs[key] = make_run(values, other[0], point, vdd, arc)
    return runs


def internal_energy(values, other, t_in, stop, vdd, load, swing):
    """Energy of one edge in J. The mean of the VDD and the VSS charge splits the short-circuit and internal
    charge evenly between the edges, where the VDD charge alone put all of it on the rising output. The end
    state's leakage is the start current of the other edge's run, which starts in that state."""
    delivered = -values["q_supply"] - (-values["i_supply_start"] * t_in - other["i_supply_start"] * (stop - t_in))
    received = values["q_ground"] - (values["i_ground_start"] * t_in + other["i_ground_start"] * (stop - t_in))
    return vdd * (delivered + received) / 2 - load * vdd * swing / 2


def make_run(values, other, point, vdd, arc):
    t_in = values["t_in"]
    times = tuple((values[name] - t_in) * 1e9 for name in CROSSING_NAMES)
    level = values["v_output_end"]
    target = vdd if point.edge == "rise" else 0.0
    if abs(level - target) > 0.02 * vdd:
        raise MeasureError(f"arc {arc.label()} {point.edge} at {point.slew:g} ns, {point.load:g} pF settles at {level:.4g} V")
    swing = abs(level - values["v_output_start"])
    energy = internal_energy(values, other, t_in, point.stop, vdd, point.load * 1e-12, swing)
    return Run(point.edge, point.slew, point.load, times, energy * 1e12, abs(values["q_input"]) * 1e12,
               abs(values["q_input_ramp"]) * 1e12, level, arc.when())


def table_from_runs(arc, slews, loads, runs):
    table = ArcTable(arc.pin, arc.sense, arc.when(), arc.sdf_cond(), tuple(slews), tuple(loads))
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            for edge in EDGES:
                table.runs[(i, j, edge)] = runs[(slew, load, edge)]
    return table


# SLOWEST SIDE STATE

TIE_BOUND = CONVERGENCE_BOUND


def dominance(tables):
    """Per output edge, the side states ranked by how many grid points they are slowest at; ties keep table order."""
    ranks = {}
    for edge in EDGES:
        counts = [0] * len(tables)
        for key in tables[0].runs:
            if key[2] != edge:
                continue
            delays = [table.runs[key].delay for table in tables]
            counts[delays.index(max(delays))] += 1
        ranks[edge] = sorted(range(len(tables)), key=lambda k: -counts[k])
    return ranks


def slowest_run(runs, order):
    """The run with the largest delay. States within the convergence bound of it are tied, because ngspice
    cannot tell them apart, and a tie goes to the state that is slowest over most of the table, so that the
    record does not flip between states whose slews differ."""
    largest = max(run.delay for run in runs)

    # Take the band from the magnitude, because a delay below zero would otherwise put the band above the largest.
    tied = [k for k, run in enumerate(runs) if run.delay >= largest - abs(largest) * TIE_BOUND]
    return runs[min(tied, key=order.index)]


def slowest_record(tables, pin, sense):
    """The unconditional arc copies, per grid point and output edge, the whole record of the slowest side state."""
    first = tables[0]
    ranks = dominance(tables)
    merged = ArcTable(pin, sense, "", "", first.slews, first.loads)
    for key in first.runs:
        merged.runs[key] = slowest_run([table.runs[key] for table in tables], ranks[key[2]])
    return merged


def near_ties(tables):
    """Grid points where the tie rule kept a state other than the strictly slowest, and its largest shortfall."""
    ranks = dominance(tables)
    count, shortfall = 0, 0.0
    for key in tables[0].runs:
        runs = [table.runs[key] for table in tables]
        chosen = slowest_run(runs, ranks[key[2]])
        largest = max(run.delay for run in runs)
        if chosen.delay < largest:
            count += 1
            shortfall = max(shortfall, 100 * (largest - chosen.delay) / abs(largest))
    return count, shortfall


def converged(coarse, fine, bound=CONVERGENCE_BOUND):
    return abs(coarse - fine) <= bound * abs(fine)


def check_convergence(coarse_runs, fine_runs, arc):
    for key, fine in fine_runs.items():
        coarse = coarse_runs[key]
        for quantity in ("delay", "transition"):
            a, b = getattr(coarse, quantity), getattr(fine, quantity)
            if not converged(a, b):
                raise MeasureError(
                    f"arc {arc.label()} {key[2]} at {key[0]:g} ns, {key[1]:g} pF: {quantity} {a * 1e3:.4f} ps at the "
                    f"sweep step against {b * 1e3:.4f} ps at a step {CONVERGENCE_REFINEMENT} times finer")


# LEAKAGE

def leakage_deck(kit, cell, corner):
    head, block = deck_template("leakage.sp")
    vdd = corner.vdd
    sources = "\n".join(f"v{name} {name} 0 0" for name in cell.inputs)
    currents = " ".join(f"i_{name}" for name in cell.inputs)
    lets = "\n".join(f"let i_{name} = i(v{name})" for name in cell.inputs)
    patterns = input_patterns(cell.inputs)
    states = []
    for index, pattern in enumerate(patterns):
        lines = [f"alter v{name} dc = {vdd if bit == '1' else 0:g}" for name, bit in zip(cell.inputs, pattern)]
        states.append(block.substitute(index=index, pattern=pattern, alters="\n".join(lines), output=cell.output,
                                       input_currents=lets, input_names=currents))
    text = head.substitute(cell=cell.name, corner=corner.name, models=kit.models, section=corner.section,
                           netlist=kit.spice, temp=f"{corner.temp:g}", vdd=f"{vdd:g}", input_sources=sources,
                           ports=" ".join(cell.ports), states="\n".join(states))
    return text, patterns


def leakage_names(cell):
    return ["i_supply", "v_output"] + [f"i_{name}" for name in cell.inputs]


def read_leakage(text, cell, patterns, vdd):
    """Static power drawn from every source: the supply and each input held high."""
    expected = cell_truth_table(cell)
    blocks = parse_blocks(text, "state", leakage_names(cell))
    if len(blocks) != len(patterns):
        raise MeasureError(f"{len(blocks)} leakage states where {len(patterns)} were written")
    leakage = {}
    for block, pattern in zip(blocks, patterns):
        level = block["values"]["v_output"]
        if abs(level - expected[pattern] * vdd) > 0.1 * vdd:
            raise MeasureError(f"cell {cell.name}: output {level:.3f} V at {pattern}, where the function gives "
                               f"{expected[pattern]}")
        power = -block["values"]["i_supply"] * vdd
        for name, bit in zip(cell.inputs, pattern):
            power -= block["values"][f"i_{name}".lower()] * (vdd if bit == "1" else 0.0)
        leakage[pattern] = power * 1e12
    return leakage


# INPUT-PIN POWER

# Run 10 ns past the ramp, because a hidden toggle of sg13g2_mux2_1 S couples a floating stack node above VDD
# and it relaxes over about 100 ns. A 1.5 ns window read the energy 2 % to 3 % below a 20 ns one, 10 ns reads
# it within 1 %.
INPUT_POWER_SETTLE = 10e-9
STILL_BOUND = 0.1


def input_power_names():
    return ["t_in", "q_supply", "q_ground", "v_output_low", "v_output_high", "i_supply_start", "i_ground_start",
            "v_output_start", "v_output_end"]


def input_power_deck(kit, cell, corner, toggle, slews, load):
    """One deck per hidden toggle: both input edges at every slew, the output loaded but still."""
    head, block = deck_template("input_power.sp")
    vdd = corner.vdd
    runs = []
    for index, (slew, edge) in enumerate(itertools.product(slews, EDGES)):
        v_start, v_end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        end = ramp_end(slew * 1e-9)
        runs.append(block.substitute(
            index=index, edge=edge, v_start=f"{v_start:g}", v_end=f"{v_end:g}", t_start=f"{T_START:.9g}",
            t_end=f"{end:.9g}", step=f"{time_step(slew * 1e-9, corner):.6g}", stop=f"{end + INPUT_POWER_SETTLE:.9g}",
            pin=toggle.pin, v_mid=f"{vdd / 2:.6g}", output=cell.output))
    side = "\n".join(f"v{name} {name} 0 {vdd if value else 0:g}" for name, value in toggle.side)
    return head.substitute(cell=cell.name, pin=toggle.pin, when=toggle.when(), corner=corner.name,
                           models=kit.models, section=corner.section, netlist=kit.spice, temp=f"{corner.temp:g}",
                           vdd=f"{vdd:g}", side_sources=side, ports=" ".join(cell.ports), output=cell.output,
                           load=f"{load:.9g}p", runs="\n".join(runs))


def read_input_power(text, cell, toggle, slews, load, vdd):
    """Energy per input edge in pJ at each slew; the output must stay within STILL_BOUND of the swing."""
    blocks = parse_blocks(text, "run", input_power_names())
    wanted = list(itertools.product(slews, EDGES))
    if len(blocks) != len(wanted):
        raise MeasureError(f"{len(blocks)} input-power runs where {len(wanted)} were written")
    raw = {}
    for index, (block, (slew, edge)) in enumerate(zip(blocks, wanted)):
        if block["header"] != [str(index), edge]:
            raise MeasureError(f"run {' '.join(block['header'])} where run {index} {edge} was written")
        raw[(slew, edge)] = block["values"]
    energy = {edge: [] for edge in EDGES}
    excursion = 0.0
    for slew, edge in wanted:
        values = raw[(slew, edge)]
        other = raw[(slew, "fall" if edge == "rise" else "rise")]
        start = values["v_output_start"]
        moved = max(values["v_output_high"] - start, start - values["v_output_low"], abs(values["v_output_end"] - start))
        if moved > STILL_BOUND * vdd:
            raise MeasureError(f"cell {cell.name} pin {toggle.pin} when {toggle.when()} {edge} at {slew:g} ns: "
                               f"the output moves {moved:.3f} V, so the toggle is not hidden")
        excursion = max(excursion, moved)
        stop = ramp_end(slew * 1e-9) + INPUT_POWER_SETTLE
        swing = abs(values["v_output_end"] - start)
        energy[edge].append(internal_energy(values, other, values["t_in"], stop, vdd, load * 1e-12, swing) * 1e12)
    return {"pin": toggle.pin, "when": toggle.when(), "nets": list(toggle.nets), "slews": list(slews),
            "rise": energy["rise"], "fall": energy["fall"], "excursion": excursion}


# CHARACTERISATION

ROUNDS = 4


class CellPlan:
    """One cell through the probe, the sweep with its held-out points, and grid refinement until every
    conditional arc passes, for at most ROUNDS rounds."""

    def __init__(self, kit, cell, corner):
        self.kit = kit
        self.cell = cell
        self.corner = kit.corner(corner)
        self.decks = ArcDecks(kit, cell, corner)
        self.pins = pin_arcs(cell)
        self.arcs = [arc for pin in self.pins for arc in pin.conditional]
        self.toggles = hidden_toggles(cell)
        self.input_power = []
        self.slews = list(self.decks.slews)
        self.loads = list(self.decks.loads)
        self.runs = [dict() for _ in self.arcs]
        self.round = 0
        self.added = {"slews": [], "loads": []}
        self.heldout = []
        self.done = False

    def name(self, kind, label=""):
        return ".".join(part for part in (self.cell.name, self.corner.name, kind, label) if part)

    def _deck(self, kind, arc, points, **options):
        return Deck(self.name(kind, arc.label()), self.decks.deck(arc, points, **options),
                    check_blocks("run", run_names(), len(points)))

    def probe_decks(self):
        return [self._deck("probe", arc, self.decks.probe_points(), step=PROBE_STEP) for arc in self.arcs]

    def read_probes(self, results):
        self.settle = [settle_times(text, self.decks) for text in results]

    # ROUND

    def round_decks(self):
        grid = [(slew, load) for slew in self.slews for load in self.loads]
        self.cells = held_out_cells(self.slews, self.loads)
        middles = [(midpoint(self.slews, i), midpoint(self.loads, j)) for i, j in self.cells]
        self.wanted = []
        decks = []
        suffix = f"r{self.round}"
        for arc, settle, runs in zip(self.arcs, self.settle, self.runs):
            pairs = [pair for pair in grid + middles if (pair[0], pair[1], "rise") not in runs]
            points = self.decks.points(settle, list(dict.fromkeys(pairs)))
            self.wanted.append(points)
            if points:
                decks.append(self._deck(f"sweep{suffix}", arc, points))
        if self.round == 0:
            leak_text, self.patterns = leakage_deck(self.kit, self.cell, self.corner)
            decks.append(Deck(self.name("leakage"), leak_text,
                              check_blocks("state", leakage_names(self.cell), len(self.patterns))))
            corners = [(self.slews[0], self.loads[0]), (self.slews[-1], self.loads[-1])]
            self.extremes = self.decks.points(self.settle[0], corners)
            decks.append(self._deck("convergence", self.arcs[0], self.extremes, refinement=CONVERGENCE_REFINEMENT))
            for toggle in self.toggles:
                text = input_power_deck(self.kit, self.cell, self.corner, toggle, self.slews, self.loads[0])
                decks.append(Deck(self.name("input_power", toggle.label()), text,
                                  check_blocks("run", input_power_names(), 2 * len(self.slews))))
            slews, loads = drive_slews(self.cell), drive_loads(self.loads)
            self.drive_points = arc_points(slews, loads)
            for arc in self.arcs:
                text = arc_pin_load_deck(self.kit, self.cell, self.corner, arc, slews, loads)
                decks.append(Deck(self.name("pin_load", arc.label()), text,
                                  check_blocks("run", pin_load_names(), len(self.drive_points))))
        return decks

    def read_round(self, results):
        results = iter(results)
        vdd = self.corner.vdd
        for arc, points, runs in zip(self.arcs, self.wanted, self.runs):
            if points:
                runs.update(read_runs(next(results), arc, points, vdd))
        if self.round == 0:
            self.leakage = read_leakage(next(results), self.cell, self.patterns, vdd)
            check_convergence(self.runs[0], read_runs(next(results), self.arcs[0], self.extremes, vdd), self.arcs[0])
            self.input_power = [read_input_power(next(results), self.cell, toggle, self.slews, self.loads[0], vdd)
                                for toggle in self.toggles]
            self.pin_loads = [read_pin_load(next(results), f"cell {self.cell.name} pin load {arc.label()}",
                                            self.drive_points) for arc in self.arcs]

        misses = self.check_held_out()
        self.round += 1
        if not misses:
            self.done = True
            return
        if self.round >= ROUNDS:
            self.done = True
            return
        self.slews, self.loads = refined(self.slews, self.loads, self.added, misses)

    def tables(self):
        return [table_from_runs(arc, self.slews, self.loads, runs) for arc, runs in zip(self.arcs, self.runs)]

    def unconditional(self, tables):
        """Per pin, the side states each unconditional arc takes its records from. A non-unate pin gets one arc
        of each sense, because states of opposite sense cross with slews far apart."""
        groups = []
        for pin in self.pins:
            own = [(table, runs, arc) for table, arc, runs in zip(tables, self.arcs, self.runs) if arc.pin == pin.pin]
            senses = [pin.sense] if pin.sense != NON_UNATE else [POSITIVE, NEGATIVE]
            for sense in senses:
                chosen = [(table, runs) for table, runs, arc in own if pin.sense != NON_UNATE or arc.sense == sense]
                label = f"{pin.pin} (unconditional)" if len(senses) == 1 else f"{pin.pin} (unconditional, {sense})"
                groups.append((label, pin.pin, sense, chosen))
        return groups

    def check_held_out(self):
        """Worst interpolation error per arc at the held-out midpoints; returns the interval pairs where a
        conditional arc misses. An unconditional arc that misses is left out of the library instead, because
        more points cannot mend a record that changes state inside an interval."""
        tables = self.tables()
        entries = []
        for table, arc, runs in zip(tables, self.arcs, self.runs):
            entries.append((arc.label(), table, lambda slew, load, edge, runs=runs: runs[(slew, load, edge)], None, True))
        for label, pin, sense, own in self.unconditional(tables):
            merged = slowest_record([table for table, _ in own], pin, sense)
            ranks = dominance([table for table, _ in own])
            direct = (lambda slew, load, edge, own=own, ranks=ranks:
                      slowest_run([runs[(slew, load, edge)] for _, runs in own], ranks[edge]))
            entries.append((label, merged, direct, near_ties([table for table, _ in own]), False))

        misses = []
        self.heldout = []
        for label, table, direct, ties, conditional in entries:
            results = []
            for i, j in self.cells:
                slew, load = midpoint(self.slews, i), midpoint(self.loads, j)
                for edge in EDGES:
                    run = direct(slew, load, edge)
                    for quantity in ("delay", "transition"):
                        value = bilinear(table.slews, table.loads, table.table(quantity, edge), slew, load)
                        result = compare(value, getattr(run, quantity))
                        results.append(((i, j, edge, quantity, slew, load), result))
                        if not within(result) and conditional:
                            misses.append((i, j, label))
            where, result = worst(results)
            self.heldout.append({"arc": label, "pin": table.pin, "sense": table.sense, "points": len(self.cells),
                                 "worst_pct": result.error_pct,
                                 "worst_ps": result.error_ns * 1e3, "allowed_ps": result.allowed_ns * 1e3,
                                 "edge": where[2], "quantity": where[3], "slew": where[4], "load": where[5],
                                 "pass": within(result), "conditional": conditional, "ties": ties[0] if ties else 0,
                                 "tie_pct": ties[1] if ties else 0.0})
        return misses

    @property
    def passed(self):
        return all(entry["pass"] for entry in self.heldout if entry["conditional"])

    def model(self):
        vdd = self.corner.vdd
        tables = self.tables()
        written, omitted = [], []
        failed = {entry["arc"] for entry in self.heldout if not entry["pass"]}
        for pin in self.pins:
            if all(arc.side for arc in pin.conditional):
                written.extend(table for table, arc in zip(tables, self.arcs) if arc.pin == pin.pin)
        for label, pin, sense, own in self.unconditional(tables):
            if label in failed:
                omitted.append(label)
            else:
                written.append(slowest_record([table for table, _ in own], pin, sense))

        capacitance, matched_capacitance, at_pin_capacitance, ramp_capacitance = {}, {}, {}, {}
        for pin in self.cell.inputs:
            at_output, at_pin = {edge: [] for edge in EDGES}, {edge: [] for edge in EDGES}
            for table, arc, records in zip(tables, self.arcs, self.pin_loads):
                if arc.pin != pin:
                    continue
                for record in records:
                    delay = table_delay(table, output_edge(arc, record["edge"]), record["load"])
                    at_output[record["edge"]].append(output_matched(record, delay))
                    at_pin[record["edge"]].append(pin_matched(record))
            matched_capacitance[pin] = pin_capacitance(at_output)
            at_pin_capacitance[pin] = pin_capacitance(at_pin)
            charges = {(window, edge): [] for window in ("run", "ramp") for edge in EDGES}
            for table, arc in zip(tables, self.arcs):
                if arc.pin == pin:
                    for (i, j, edge), run in table.runs.items():
                        charges[("run", arc.input_edge(edge))].append(run.input_charge / vdd)
                        charges[("ramp", arc.input_edge(edge))].append(run.ramp_charge / vdd)
            capacitance[pin] = tuple(statistics.median(charges[("run", edge)]) for edge in EDGES)
            ramp_capacitance[pin] = tuple(statistics.median(charges[("ramp", edge)]) for edge in EDGES)

        cell = self.cell
        runs = (f"{len(self.arcs)} arc decks over {len(self.slews)} slews and {len(self.loads)} loads "
                f"in {self.round} rounds, a leakage deck, a convergence deck, {len(self.toggles)} input-power decks and "
                f"{len(self.arcs)} pin-load decks")
        heldout = {"cells": [list(pair) for pair in self.cells], "added": self.added, "arcs": self.heldout,
                   "pass": self.passed, "omitted": omitted}
        return CellModel(cell.name, self.corner.name, vdd, self.corner.temp, cell.area, cell.output,
                         list(cell.inputs), cell.function, tuple(self.slews), tuple(self.loads), written,
                         self.leakage, capacitance, at_pin_capacitance, matched_capacitance, ramp_capacitance,
                         self.input_power, runs, heldout)


def characterise_cells(kit, cells, corner, pool):
    """Every cell's decks of one step run together, so the pool stays full."""
    plans = [CellPlan(kit, cell, corner) for cell in cells]
    probes = [plan.probe_decks() for plan in plans]
    results = iter(pool.run([deck for decks in probes for deck in decks]))
    for plan, decks in zip(plans, probes):
        plan.read_probes([next(results) for _ in decks])

    while not all(plan.done for plan in plans):
        active = [plan for plan in plans if not plan.done]
        batches = [plan.round_decks() for plan in active]
        results = iter(pool.run([deck for decks in batches for deck in decks]))
        for plan, decks in zip(active, batches):
            plan.read_round([next(results) for _ in decks])
    return [plan.model() for plan in plans]


def characterise(kit, cell, corner, pool):
    return characterise_cells(kit, [cell], corner, pool)[0]
