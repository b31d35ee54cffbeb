import itertools
import statistics
from dataclasses import dataclass, field, replace
from string import Template

from bidex.base.decks import check_blocks, deck_template, exact_number, offset_step, parse_blocks, whole_deck
from bidex.base.errors import BidexError, DeckError, LibertyError, MeasureError
from bidex.base.pool import Deck, run_each
from bidex.timing.constraint_check import ConstraintChecks
from bidex.timing.constraints import (HOLD_SHARE, LOAD_EDGE, ConstraintPoint, ConstraintSearch, Waveforms,
                                      check_outputs, node_name, ramp_time)
from bidex.timing.ecsm import CROSSING_NAMES, ROUNDS, dominance, internal_energy, slowest_record, slowest_run
from bidex.timing.heldout import bilinear, compare, held_out_cells, midpoint, refined, within, worst
from bidex.timing.model import EDGES, FRACTIONS, ArcTable, Run
from bidex.timing.pinload import (DRIVE_SETTLE, arc_points, drive_slews, inverted, pin_capacitance, pin_load_block,
                                  pin_load_deck, pin_matched, read_pin_load)
from bidex.timing.pinload import run_names as pin_load_names

EVENT_START = 1.5e-9
SETTLE_PER_PF = 12e-9
HIDDEN_SETTLE = 3e-9
ARC_START = 0.1e-9
ARC_BOUND = 20e-9
ARC_BOUND_PER_PF = 60e-9
WINDOW_SHARE = 0.5
WINDOW_FLOOR = 0.3e-9
LEAKAGE_STOP = 4e-9
LEAKAGE_WINDOW = 1e-9
LEAKAGE_STEP = 5e-12
OUTPUT_TYPES = {"rising_edge": "clock", "falling_edge": "clock", "clear": "reset", "preset": "reset",
                "combinational": "data"}
CONSTRAINT_TYPES = {"ff": (("setup", "setup_rising"), ("hold", "hold_rising"), ("recovery", "recovery_rising"),
                           ("removal", "removal_rising")),
                    "latch": (("latch_setup", "setup_falling"), ("latch_hold", "hold_falling"))}


@dataclass(frozen=True)
class ClockedArc:
    output: str
    pin: str
    timing_type: str
    sense: str
    edges: tuple
    side: tuple = ()

    def label(self):
        state = "".join(f".{name}{level}" for name, level in self.side)
        return f"{self.pin}-{self.output}.{self.timing_type}{state}"

    def when(self):
        return "&".join(name if level else f"!{name}" for name, level in self.side)

    def sdf_cond(self):
        return " && ".join(f"{name} == 1'b{level}" for name, level in self.side)

    @property
    def written(self):
        """The arc of the Liberty that this run feeds, without its side state."""
        return f"{self.pin}-{self.output}.{self.timing_type}"


@dataclass(frozen=True)
class HiddenToggle:
    pin: str
    stored: int
    levels: tuple

    def when(self, cell):
        terms = [name if value else f"!{name}" for name, value in self.levels]
        for output in cell.outputs:
            terms.append(output if cell.output_value(output, self.stored) else f"!{output}")
        return "&".join(terms)

    def label(self):
        return f"{self.pin}.{''.join(str(value) for _, value in self.levels)}q{self.stored}"


# ARCS OF THE SHIPPED CELL

def shipped_arcs(kit, cell, corner):
    """The output arcs the kit describes, with their timing type, sense and output edges."""
    group = kit.shipped_cell(cell.name, corner)
    arcs = []
    for pin in group.get_groups("pin"):
        output = str(pin.args[0])
        if output not in cell.outputs:
            continue
        for timing in pin.get_groups("timing"):
            kind = str(timing.get("timing_type")).strip('"')
            related = str(timing.get("related_pin")).strip('"')
            if kind not in OUTPUT_TYPES:
                raise LibertyError(f"cell {cell.name}: output {output} has a {kind} arc from {related}, "
                                   f"which bidex does not model for sequential cells")
            edges = tuple(edge for edge, table in (("rise", "cell_rise"), ("fall", "cell_fall"))
                          if timing.get_groups(table))
            expected = {"clock": cell.clock, "data": cell.data}.get(OUTPUT_TYPES[kind]) or reset_pin(cell, kind)
            if related != expected or not edges:
                raise LibertyError(f"cell {cell.name}: {kind} arc of {output} from {related} with edges {edges}")
            sense = str(timing.get("timing_sense")).strip('"')
            if OUTPUT_TYPES[kind] == "clock":
                arcs.append(ClockedArc(output, related, kind, sense, edges))
                continue
            # The data reach a latch's output only while it is open, so that arc is written with that when.
            if OUTPUT_TYPES[kind] == "data":
                if cell.state.kind != "latch":
                    raise LibertyError(f"cell {cell.name}: a combinational arc from {related} to {output} of a flip-flop")
                arcs.append(ClockedArc(output, related, kind, sense, edges,
                                       ((cell.clock, cell.state.clock.level(True)),)))
                continue
            # A clear or preset has no when, so its record must be that of the slowest state of the clock and
            # the data, and each state is run.
            for levels in itertools.product((0, 1), repeat=2):
                arcs.append(ClockedArc(output, related, kind, sense, edges, tuple(zip((cell.clock, cell.data), levels))))
    if not arcs:
        raise LibertyError(f"cell {cell.name}: no output arc in the shipped Liberty")
    return arcs


def reset_pin(cell, kind):
    for literal in (cell.state.clear, cell.state.preset):
        if literal is not None:
            return literal.pin
    raise LibertyError(f"cell {cell.name}: a {kind} arc, but its {cell.state.kind} group has no clear or preset")


# STIMULUS

def event_start(load):
    """The state is loaded 0.2 ns in, and the output needs time to settle at a heavy load before the event."""
    return EVENT_START + SETTLE_PER_PF * load


def idle_levels(cell):
    """Inputs at rest: the clock inactive, a clear or preset released, data low."""
    levels = {pin: 0 for pin in cell.inputs}
    levels[cell.clock] = cell.state.clock.level(False)
    for literal in (cell.state.clear, cell.state.preset):
        if literal is not None:
            levels[literal.pin] = literal.level(False)
    return levels


def loaded(cell, vdd, stored, clock_high=False):
    """Waveforms that store a value with a fast clock pulse, data moved only after the clock has closed."""
    waves = Waveforms(vdd)
    for pin, level in idle_levels(cell).items():
        waves.start(pin, level)
    waves.start(cell.data, cell.state.data.level(stored))
    clock = cell.state.clock
    waves.edge(cell.clock, repr(0.2e-9), ramp_time(LOAD_EDGE), clock.level(True))
    if not clock_high:
        waves.edge(cell.clock, repr(0.6e-9), ramp_time(LOAD_EDGE), clock.level(False))
    return waves


def arc_event(cell, arc, edge, slew, load, vdd):
    """The waveforms of one output edge: the opposite value stored, then the related pin's edge at the slew."""
    value = 1 if edge == "rise" else 0
    after = cell.output_value(arc.output, value)
    middle = event_start(load) + ramp_time(slew * 1e-9) / 2
    if OUTPUT_TYPES[arc.timing_type] == "clock":
        waves = loaded(cell, vdd, 1 - after)
        waves.edge(cell.data, repr(0.8e-9), ramp_time(LOAD_EDGE), cell.state.data.level(after))
        waves.edge(cell.clock, repr(middle), ramp_time(slew * 1e-9), cell.state.clock.level(True))
        return waves, "rise" if cell.state.clock.active else "fall"
    if OUTPUT_TYPES[arc.timing_type] == "data":
        waves = loaded(cell, vdd, 1 - after, clock_high=True)
        level = cell.state.data.level(after)
        waves.edge(cell.data, repr(middle), ramp_time(slew * 1e-9), level)
        return waves, "rise" if level else "fall"
    literal = cell.state.clear if cell.state.clear and cell.state.clear.pin == arc.pin else cell.state.preset
    forced = 0 if literal is cell.state.clear else 1
    if after != forced:
        raise BidexError(f"cell {cell.name}: {arc.label()} {edge} needs the stored value {after}, "
                         f"which {arc.pin} does not force")
    side = dict(arc.side) or {cell.clock: cell.state.clock.level(False), cell.data: cell.state.data.level(1 - forced)}
    waves = loaded(cell, vdd, 1 - forced, clock_high=side[cell.clock] == cell.state.clock.level(True))
    waves.edge(cell.data, repr(0.8e-9), ramp_time(LOAD_EDGE), side[cell.data])
    waves.edge(arc.pin, repr(middle), ramp_time(slew * 1e-9), literal.level(True))
    return waves, "rise" if literal.level(True) else "fall"


def arc_start_state(cell, arc, edge):
    """Inputs and stored value just before an output edge's related edge, the state its run starts in."""
    value = 1 if edge == "rise" else 0
    after = cell.output_value(arc.output, value)
    inputs = idle_levels(cell)
    if OUTPUT_TYPES[arc.timing_type] == "clock":
        inputs[cell.data] = cell.state.data.level(after)
        return inputs, 1 - after
    if OUTPUT_TYPES[arc.timing_type] == "data":
        inputs[cell.clock] = cell.state.clock.level(True)
        inputs[cell.data] = cell.state.data.level(1 - after)
        return inputs, 1 - after
    literal = cell.state.clear if cell.state.clear and cell.state.clear.pin == arc.pin else cell.state.preset
    forced = 0 if literal is cell.state.clear else 1
    if after != forced:
        raise BidexError(f"cell {cell.name}: {arc.label()} {edge} needs the stored value {after}, "
                         f"which {arc.pin} does not force")
    inputs.update(dict(arc.side) or {cell.clock: cell.state.clock.level(False),
                                     cell.data: cell.state.data.level(1 - forced)})
    return inputs, 1 - forced


def started_event(cell, arc, edge, slew, vdd):
    """The waveforms of one output edge from its start state, which the deck's .nodeset holds at the operating
    point: every input at its level from time zero and the related pin's edge at once."""
    inputs, _ = arc_start_state(cell, arc, edge)
    waves = Waveforms(vdd)
    for pin, level in inputs.items():
        waves.start(pin, level)
    if OUTPUT_TYPES[arc.timing_type] == "clock":
        level, toward = cell.state.clock.level(True), cell.clock
    elif OUTPUT_TYPES[arc.timing_type] == "data":
        level, toward = 1 - inputs[cell.data], cell.data
    else:
        literal = cell.state.clear if cell.state.clear and cell.state.clear.pin == arc.pin else cell.state.preset
        level, toward = literal.level(True), arc.pin
    waves.edge(toward, repr(ARC_START + ramp_time(slew * 1e-9) / 2), ramp_time(slew * 1e-9), level)
    return waves, "rise" if level else "fall"


def hidden_toggles(cell):
    """Input edges that leave the stored value alone: the clock with the data equal to the state, the data with
    the clock still, and a clear or preset that finds the state it forces."""
    toggles = []
    clock, data = cell.clock, cell.data
    released = {literal.pin: literal.level(False) for literal in (cell.state.clear, cell.state.preset) if literal}
    for stored in (1, 0):
        levels = {data: cell.state.data.level(stored), **released}
        toggles.append(HiddenToggle(clock, stored, tuple(sorted(levels.items(), key=lambda item: cell.inputs.index(item[0])))))
    # An open latch passes the data to the output, so its data edges are hidden only while it is closed.
    closed = [cell.state.clock.level(False)] if cell.state.kind == "latch" else [0, 1]
    for clock_level in closed:
        levels = {clock: clock_level, **released}
        toggles.append(HiddenToggle(data, 0, tuple(sorted(levels.items(), key=lambda item: cell.inputs.index(item[0])))))
    for literal in (cell.state.clear, cell.state.preset):
        if literal is not None:
            forced = 0 if literal is cell.state.clear else 1
            levels = {clock: cell.state.clock.level(False), data: cell.state.data.level(forced)}
            toggles.append(HiddenToggle(literal.pin, forced,
                                        tuple(sorted(levels.items(), key=lambda item: cell.inputs.index(item[0])))))
    return toggles


def arc_end_state(cell, arc, edge):
    """Inputs and stored value once an output edge is over, which name its leakage state."""
    inputs = idle_levels(cell)
    value = 1 if edge == "rise" else 0
    stored = cell.output_value(arc.output, value)
    if OUTPUT_TYPES[arc.timing_type] in ("clock", "data"):
        inputs[cell.clock] = cell.state.clock.level(True)
        inputs[cell.data] = cell.state.data.level(stored)
    else:
        literal = cell.state.clear if cell.state.clear and cell.state.clear.pin == arc.pin else cell.state.preset
        inputs[literal.pin] = literal.level(True)
        inputs.update(dict(arc.side) or {cell.data: cell.state.data.level(1 - stored)})
    return inputs, stored


def edge_key(cell, arc, edge):
    """The input edge that an arc's output edge follows, by its pin and its start and end states."""
    return (arc.pin, leakage_when(cell, *arc_start_state(cell, arc, edge)),
            leakage_when(cell, *arc_end_state(cell, arc, edge)))


def shared_edges(cell, arcs):
    """The arcs and output edges of each input edge that switches more than one output with an arc."""
    events = {}
    for arc in arcs:
        for edge in arc.edges:
            events.setdefault(edge_key(cell, arc, edge), []).append((arc, edge))
    return {key: sharers for key, sharers in events.items() if len(sharers) > 1}


def toggle_end_state(cell, toggle, edge):
    inputs = idle_levels(cell)
    inputs.update(dict(toggle.levels))
    inputs[toggle.pin] = 1 if edge == "rise" else 0
    return inputs, toggle.stored


def hidden_event(cell, toggle, edge, slew, load, vdd):
    """One edge of a hidden toggle, after the state is loaded and the other inputs are set."""
    start = 0 if edge == "rise" else 1
    levels = dict(toggle.levels)
    clock_high = toggle.pin == cell.clock and start == cell.state.clock.level(True) or \
        levels.get(cell.clock) == cell.state.clock.level(True)
    waves = loaded(cell, vdd, toggle.stored, clock_high=clock_high)
    for pin, level in levels.items():
        if pin not in (cell.clock,):
            waves.edge(pin, repr(0.8e-9), ramp_time(LOAD_EDGE), level)
    if toggle.pin != cell.clock:
        waves.edge(toggle.pin, repr(0.9e-9), ramp_time(LOAD_EDGE), start)
    middle = event_start(load) + ramp_time(slew * 1e-9) / 2
    waves.edge(toggle.pin, repr(middle), ramp_time(slew * 1e-9), 1 - start)
    return waves


# DECKS

def run_names(timed=True):
    crossings = CROSSING_NAMES if timed else []
    return (["t_in"] + crossings + ["q_supply", "q_ground", "q_input", "q_input_ramp", "i_supply_start",
                                    "i_ground_start", "v_output_start", "i_supply_end", "i_ground_end",
                                    "v_output_end", "t_end"])


def hidden_stop(slew, load):
    """The end of a hidden edge's run, a whole number of time steps long, a fixed time after its ramp."""
    return float(f"{event_start(load) + ramp_time(slew * 1e-9) + HIDDEN_SETTLE:.12g}")


def arc_bound(slew, load):
    """The latest end of an output edge's run, reached only by an output that never comes within 2 % of its
    rail, which the reader then refuses."""
    return float(f"{ARC_START + ramp_time(slew * 1e-9) + ARC_BOUND + ARC_BOUND_PER_PF * load:.12g}")


def window_lines(output, edge, vdd, start, middle, ramp_end, bound, step):
    """The run pauses once the output has come within 2 % of its rail. It resumes for half the time from the
    input's 50 % point to that pause, and at least 0.3 ns, which ends the window of the delay, slew and energy.
    The window never ends before 0.3 ns after the input's ramp, because a slow input still draws current through
    the cell after a fast output has settled."""
    level = exact_number(round((0.98 if edge == "rise" else 0.02) * vdd, 9))
    # One condition only, because ngspice drops the time term of a two-condition breakpoint once a former run
    # has passed that time; the output starts at the other rail.
    stop = f"stop when v({output}) {'gt' if edge == 'rise' else 'lt'} {level}"
    window = ["let t_end = time[length(time) - 1]",
              "delete all",
              f"if t_end lt {bound - step / 2!r}",
              f"  let margin = {WINDOW_SHARE!r} * (t_end - {middle!r})",
              f"  if margin lt {WINDOW_FLOOR!r}",
              f"    let margin = {WINDOW_FLOOR!r}",
              "  end",
              "  let t_end = t_end + margin",
              f"  if t_end lt {ramp_end + WINDOW_FLOOR!r}",
              f"    let t_end = {ramp_end + WINDOW_FLOOR!r}",
              "  end",
              "  stop when time gt $&t_end",
              "  resume",
              "  delete all",
              "end",
              "let t_end = time[length(time) - 1]"]
    return stop, window


class ClockedDecks:
    def __init__(self, kit, cell, corner):
        self.kit = kit
        self.cell = cell
        self.corner = corner
        self.head, self.block = deck_template("sequential_arc.sp")

    def _head(self, what, load_elements, nodesets=""):
        vdd = self.corner.vdd
        sources = "\n".join(f"v{pin.lower()} {pin} 0 pwl(0 0 1 0)" for pin in self.cell.inputs)
        loads = "\n".join(f"{element} {output} 0 1f" for output, element in load_elements.items())
        return self.head.substitute(
            cell=self.cell.name, what=what, corner=self.corner.name, models=self.kit.models,
            section=self.corner.section, netlist=self.kit.spice, temp=f"{self.corner.temp:g}", vdd=exact_number(vdd),
            sources=sources, ports=" ".join(self.cell.ports), loads=loads, nodesets=nodesets, runs="${runs}")

    def _block(self, index, edge, output, pin, input_edge, waves, slew, load, loaded_output, timed):
        vdd = self.corner.vdd
        ramp = ramp_time(slew * 1e-9)
        step = offset_step(slew * 1e-9, self.corner)
        crossings = []
        if timed:
            start, stop = ARC_START, arc_bound(slew, load)
            window_stop, window = window_lines(output, edge, vdd, start, start + ramp / 2, start + ramp, stop, step)
            for name, fraction in zip(CROSSING_NAMES, FRACTIONS):
                level = fraction if edge == "rise" else 1 - fraction
                crossings.append(f"meas tran {name} when v({output})={exact_number(round(level * vdd, 9))} {edge}=1 "
                                 f"from={start!r}")
        else:
            start, stop = event_start(load), hidden_stop(slew, load)
            window_stop, window = "", ["let t_end = time[length(time) - 1]"]
        return self.block.substitute(
            index=index, edge=edge, load_element=f"cload_{loaded_output.lower()}", load=f"{exact_number(load)}p",
            alters="\n".join(line.strip() for line in waves.lines()), step=repr(step), window_stop=window_stop,
            window="\n".join(window), stop=f"{stop:.12g}", pin=pin, v_mid=exact_number(vdd / 2),
            input_edge=input_edge, t_window=repr(start), crossings="\n".join(crossings), source=pin.lower(),
            t_start=repr(start), t_ramp_end=repr(start + ramp), output=output,
            crossing_names=" ".join(CROSSING_NAMES if timed else []))

    def arc_deck(self, arc, edge, points, voltages):
        """One deck per arc and output edge: every (slew, load) run in turn from the start state that the
        .nodeset holds, the other output unloaded."""
        blocks = []
        for index, (slew, load) in enumerate(points):
            waves, input_edge = started_event(self.cell, arc, edge, slew, self.corner.vdd)
            blocks.append(self._block(index, edge, arc.output, arc.pin, input_edge, waves, slew, load, arc.output, True))
        nodesets = ".nodeset " + " ".join(f"v({node_name(self.cell, net)})={value:.6g}"
                                          for net, value in voltages.items())
        text = Template(self._head(f"{arc.pin} to {arc.output} ({arc.timing_type}), output {edge}",
                                   {arc.output: f"cload_{arc.output.lower()}"}, nodesets))
        return text.substitute(runs="\n".join(blocks))

    def unloaded_deck(self, arc, edge, slews, voltages):
        """An arc's runs at each slew with every output unloaded."""
        return self.arc_deck(arc, edge, [(slew, 0.0) for slew in slews], voltages)

    def pin_load_deck(self, toggle, slews, load):
        """A hidden toggle's state, with the toggled pin driven through the kit inverter."""
        vdd = self.corner.vdd
        sources = "\n".join(f"v{pin.lower()} {'driver_in' if pin == toggle.pin else pin} 0 pwl(0 0 1 0)"
                            for pin in self.cell.inputs)
        loads = "\n".join(f"cload_{output.lower()} {output} 0 {exact_number(load)}p" for output in self.cell.outputs)
        runs = []
        for index, (slew, _, edge) in enumerate(arc_points(slews, (load,))):
            waves = inverted(hidden_event(self.cell, toggle, edge, slew, load, vdd), toggle.pin)
            start = event_start(load)
            runs.append(pin_load_block(self.corner, index, toggle.pin, edge,
                                       "\n".join(line.strip() for line in waves.lines()),
                                       offset_step(slew * 1e-9, self.corner),
                                       start + ramp_time(slew * 1e-9) + DRIVE_SETTLE, start))
        return pin_load_deck(self.kit, self.corner, self.cell, toggle.pin, f"when {toggle.when(self.cell)}", sources,
                             loads, runs)

    def hidden_deck(self, toggle, slews, load):
        elements = {output: f"cload_{output.lower()}" for output in self.cell.outputs}
        watched = next(iter(self.cell.outputs))
        blocks = []
        for index, (slew, edge) in enumerate(itertools.product(slews, EDGES)):
            waves = hidden_event(self.cell, toggle, edge, slew, load, self.corner.vdd)
            blocks.append(self._block(index, edge, watched, toggle.pin, edge, waves, slew, load, watched, False))
        text = self._head(f"hidden {toggle.pin} when {toggle.when(self.cell)}", elements)
        return Template(text).substitute(runs="\n".join(blocks))


def read_arc_runs(text, cell, arc, edge, points, vdd):
    blocks = parse_blocks(text, "run", run_names())
    if len(blocks) != len(points):
        raise MeasureError(f"cell {cell.name} {arc.label()} {edge}: {len(blocks)} runs where {len(points)} were "
                           f"written")
    runs = {}
    start = 0.0 if edge == "rise" else vdd
    for index, (block, (slew, load)) in enumerate(zip(blocks, points)):
        if block["header"] != [str(index), edge]:
            raise MeasureError(f"run {' '.join(block['header'])} where run {index} {edge} was written")
        values = block["values"]
        where = f"cell {cell.name} {arc.label()} {edge} at {slew:g} ns, {load:g} pF"
        if abs(values["v_output_start"] - start) > HOLD_SHARE * vdd:
            raise MeasureError(f"{where}: {arc.output} starts at {values['v_output_start']:.4g} V, so the operating "
                               f"point did not hold the start state that the .nodeset gave")
        level = values["v_output_end"]
        if abs(level - (vdd if edge == "rise" else 0.0)) > 0.02 * vdd:
            raise MeasureError(f"{where} settles at {level:.4g} V")
        runs[(slew, load, edge)] = (make_run(values, slew, load, edge), values)
    return runs


def make_run(values, slew, load, edge, timed=True):
    """A run with crossing times from the input's 50 % point; its energy waits for the leakage of its end state."""
    t_in = values["t_in"]
    times = tuple((values[name] - t_in) * 1e9 for name in CROSSING_NAMES) if timed else ()
    return Run(edge, slew, load, times, None, abs(values["q_input"]) * 1e12, abs(values["q_input_ramp"]) * 1e12,
               values["v_output_end"])


def window_energy(values, load, vdd, end_power, start, timed=True):
    """Energy in pJ of the window from its start to the run's end, less the current drawn at its start before the
    edge and the end state's leakage after it, and less the load's share where it charges."""
    current = end_power * 1e-12 / vdd
    end_state = {"i_supply_start": -current, "i_ground_start": current}
    swing = abs(values["v_output_end"] - values["v_output_start"]) if timed else 0.0
    energy = internal_energy(values, end_state, values["t_in"] - start, values["t_end"] - start, vdd,
                             load * 1e-12, swing)
    return energy * 1e12


def arc_energies(cell, arcs, runs, unloaded, leakage, vdd):
    """Each arc run's internal energy, less the end state's leakage after its edge. Where one input edge switches
    n outputs with arcs, each output's run holds the whole edge, so each group gives up (n - 1) / n of the edge's
    energy with every output unloaded, and the groups add up to the edge."""
    shared = shared_edges(cell, arcs)
    shares = {}
    for arc, own in zip(arcs, runs):
        for (slew, load, edge), (run, values) in own.items():
            when = leakage_when(cell, *arc_end_state(cell, arc, edge))
            run.energy = window_energy(values, load, vdd, leakage[when], ARC_START)
            key = edge_key(cell, arc, edge)
            if key not in shared:
                continue
            if (key, slew) not in unloaded:
                raise BidexError(f"cell {cell.name} {arc.label()} {edge} at {slew:g} ns: no unloaded run of the edge "
                                 f"that it shares with {len(shared[key]) - 1} other outputs")
            base = window_energy(unloaded[(key, slew)], 0.0, vdd, leakage[when], ARC_START)
            shares[id(run)] = base * (len(shared[key]) - 1) / len(shared[key])
            run.energy -= shares[id(run)]
    return shares


def whole_edge(table, shares):
    """A copy of a record whose runs hold the whole energy of their edges again."""
    copy = ArcTable(table.pin, table.sense, table.when, table.sdf_cond, table.slews, table.loads)
    for key, run in table.runs.items():
        copy.runs[key] = replace(run, energy=run.energy + shares.get(id(run), 0.0))
    return copy


def written_records(entries, omitted, shares):
    """The records that the Liberty holds. A merged clear or preset record whose partners on the other outputs
    are all left out holds the whole edge, because no other group without when is left to add its share."""
    merged = {label: arc for label, arc, table, _ in entries if arc.side and not table.when}
    records = []
    for label, arc, table, _ in entries:
        if label in omitted:
            continue
        partners = [other for other, partner in merged.items() if partner.pin == arc.pin and other != label]
        if label in merged and partners and all(other in omitted for other in partners):
            table = whole_edge(table, shares)
        records.append((arc.output, arc.timing_type, arc.edges, table))
    return records


def read_unloaded(text, cell, arc, edge, slews, vdd):
    """The measured values of an unloaded deck by slew."""
    points = [(slew, 0.0) for slew in slews]
    runs = read_arc_runs(text, cell, arc, edge, points, vdd)
    return {slew: runs[(slew, 0.0, edge)][1] for slew in slews}


def read_hidden(text, cell, toggle, slews, load, vdd, end_power):
    blocks = parse_blocks(text, "run", run_names(timed=False))
    wanted = list(itertools.product(slews, EDGES))
    if len(blocks) != len(wanted):
        raise MeasureError(f"cell {cell.name} hidden {toggle.label()}: {len(blocks)} runs where {len(wanted)} were written")
    energy = {edge: [] for edge in EDGES}
    charge = {edge: [] for edge in EDGES}
    ramp = {edge: [] for edge in EDGES}
    for index, (block, (slew, edge)) in enumerate(zip(blocks, wanted)):
        if block["header"] != [str(index), edge]:
            raise MeasureError(f"run {' '.join(block['header'])} where run {index} {edge} was written")
        values = block["values"]
        expected = vdd * cell.output_value(next(iter(cell.outputs)), toggle.stored)
        for name in ("v_output_start", "v_output_end"):
            if abs(values[name] - expected) > 0.1 * vdd:
                raise MeasureError(f"cell {cell.name} pin {toggle.pin} when {toggle.when(cell)} {edge} at {slew:g} ns: "
                                   f"the output reads {values[name]:.3f} V, so the toggle is not hidden")
        run = make_run(values, slew, load, edge, timed=False)
        energy[edge].append(window_energy(values, load, vdd, end_power[edge], event_start(load), timed=False))
        charge[edge].append(run.input_charge / vdd)
        ramp[edge].append(run.ramp_charge / vdd)
    return {"pin": toggle.pin, "when": toggle.when(cell), "slews": list(slews), "rise": energy["rise"],
            "fall": energy["fall"], "capacitance": [statistics.median(charge[edge]) for edge in EDGES],
            "ramp_capacitance": [statistics.median(ramp[edge]) for edge in EDGES]}


# LEAKAGE

def leakage_states(cell):
    """Every input state with each stored value, less the states a clear or preset rules out."""
    states = []
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        inputs = dict(zip(cell.inputs, levels))
        for stored in (0, 1):
            forced = [0 if literal is cell.state.clear else 1 for literal in (cell.state.clear, cell.state.preset)
                      if literal is not None and inputs[literal.pin] == literal.level(True)]
            if cell.state.kind == "latch" and inputs[cell.clock] == cell.state.clock.level(True):
                forced.append(inputs[cell.data] if cell.state.data.active else 1 - inputs[cell.data])
            if forced and stored != forced[0]:
                continue
            states.append((inputs, stored))
    return states


def state_nets(cell):
    """Nets of the cell other than the rails and inputs, whose voltages select a stored state."""
    nets = []
    for device in cell.devices:
        for net in (device.drain, device.gate, device.source):
            if net not in nets and net not in cell.inputs and net not in ("VDD", "VSS"):
                nets.append(net)
    return nets


def state_deck(kit, cell, corner):
    """A transient per state that loads it, whose end voltages start the operating points of the leakage deck."""
    head, block = deck_template("sequential_leakage.sp")
    vdd = corner.vdd
    states = leakage_states(cell)
    nets = state_nets(cell)
    texts = []
    for index, (inputs, stored) in enumerate(states):
        clock_high = inputs[cell.clock] == cell.state.clock.level(True)
        waves = loaded(cell, vdd, stored, clock_high=clock_high)
        for pin, level in inputs.items():
            if pin != cell.clock:
                waves.edge(pin, repr(1.0e-9), ramp_time(LOAD_EDGE), level)
        lets = "\n".join(f"let n_{net.lower()} = v({node_name(cell, net)})[length(v({node_name(cell, net)})) - 1]"
                         for net in nets)
        texts.append(block.substitute(index=index, label=leakage_when(cell, inputs, stored),
                                      alters="\n".join(line.strip() for line in waves.lines()),
                                      step=repr(LEAKAGE_STEP), stop=repr(LEAKAGE_STOP), lets=lets,
                                      names=" ".join(f"n_{net.lower()}" for net in nets)))
    sources = "\n".join(f"v{pin.lower()} {pin} 0 pwl(0 0 1 0)" for pin in cell.inputs)
    text = head.substitute(cell=cell.name, corner=corner.name, models=kit.models, section=corner.section,
                           netlist=kit.spice, temp=f"{corner.temp:g}", vdd=exact_number(vdd), sources=sources,
                           ports=" ".join(cell.ports), states="\n".join(texts))
    return text, states, nets


def read_states(text, cell, states, nets, vdd):
    """Each state's net voltages, after checking that the outputs show the stored value."""
    blocks = parse_blocks(text, "state", [f"n_{net.lower()}" for net in nets])
    if len(blocks) != len(states):
        raise MeasureError(f"cell {cell.name}: {len(blocks)} states where {len(states)} were written")
    voltages = []
    for block, (inputs, stored) in zip(blocks, states):
        values = {net: block["values"][f"n_{net.lower()}"] for net in nets}
        check_outputs(cell, values, stored, vdd, leakage_when(cell, inputs, stored))
        voltages.append(values)
    return voltages


def state_lookup(cell, states, voltages):
    """The voltages of a state by its input levels and stored value."""
    table = {leakage_when(cell, *state): values for state, values in zip(states, voltages)}
    return lambda inputs, stored: table[leakage_when(cell, inputs, stored)]


def start_voltages(kit, cell, corner, pool):
    """Every state's net voltages from its loading transient, run alone, by input levels and stored value."""
    text, states, nets = state_deck(kit, cell, corner)
    result = pool.run([Deck(f"{cell.name}.{corner.name}.states", text)])[0]
    return state_lookup(cell, states, read_states(result, cell, states, nets, corner.vdd))


def static_deck(kit, cell, corner, states, voltages, nets):
    """One operating point for every state at once, each copy with its own supply."""
    head = whole_deck("sequential_static.sp")
    vdd = corner.vdd
    copies, nodesets, prints = [], [], []
    for index, ((inputs, stored), values) in enumerate(zip(states, voltages)):
        copy = f"xstate{index}"
        ports = []
        for port in cell.ports:
            if port == "VDD":
                ports.append(f"vdd{index}")
            elif port == "VSS":
                ports.append("VSS")
            elif port in inputs:
                ports.append(f"vdd{index}" if inputs[port] else "VSS")
            else:
                ports.append(f"{port}_{index}")
        copies += [f"vsupply{index} vdd{index} 0 {exact_number(vdd)}", f"{copy} {' '.join(ports)} {cell.name}"]
        settings = [f"v({net}_{index})={values[net]:.6g}" if net in cell.outputs else
                    f"v({copy}.{net})={values[net]:.6g}" for net in nets]
        nodesets.append(".nodeset " + " ".join(settings))
        outputs = " ".join(f"v({output}_{index})" for output in cell.outputs)
        prints += [f'echo "state {index} {leakage_when(cell, inputs, stored)}" >> result.txt',
                   f"let i_supply = i(vsupply{index})"] + \
                  [f"let v_{output.lower()} = v({output}_{index})" for output in cell.outputs] + \
                  [f"print i_supply {' '.join(f'v_{output.lower()}' for output in cell.outputs)} >> result.txt"]
    return head.substitute(cell=cell.name, corner=corner.name, models=kit.models, section=corner.section,
                           netlist=kit.spice, temp=f"{corner.temp:g}", copies="\n".join(copies),
                           nodesets="\n".join(nodesets), prints="\n".join(prints))


def leakage_when(cell, inputs, stored):
    terms = [pin if inputs[pin] else f"!{pin}" for pin in cell.inputs]
    terms += [output if cell.output_value(output, stored) else f"!{output}" for output in cell.outputs]
    return "&".join(terms)


def read_leakage(text, cell, states, vdd):
    names = ["i_supply"] + [f"v_{output.lower()}" for output in cell.outputs]
    blocks = parse_blocks(text, "state", names)
    if len(blocks) != len(states):
        raise MeasureError(f"cell {cell.name}: {len(blocks)} leakage states where {len(states)} were written")
    leakage = {}
    for block, (inputs, stored) in zip(blocks, states):
        when = leakage_when(cell, inputs, stored)
        check_outputs(cell, {output: block["values"][f"v_{output.lower()}"] for output in cell.outputs}, stored,
                      vdd, when)
        leakage[when] = -block["values"]["i_supply"] * vdd * 1e12
    return leakage


# CONSTRAINT POINTS

def constraint_points(cell, slews, whole):
    """Every point of each table, or in CI the first and last index point of each axis."""
    axis = tuple(slews) if whole else (slews[0], slews[-1])
    points = []
    for kind, _ in CONSTRAINT_TYPES[cell.state.kind]:
        if kind in ("recovery", "removal") and cell.state.clear is None:
            continue
        edges = ("rise" if cell.state.clear.level(False) else "fall",) if kind in ("recovery", "removal") else EDGES
        for edge in edges:
            points += [ConstraintPoint(kind, edge, constrained, related) for constrained in axis for related in axis]
    # A latch's pulse is its open time; a flip-flop also needs its clock low long enough.
    pulses = (("pulse_high", "rise"),) if cell.state.kind == "latch" else (("pulse_high", "rise"), ("pulse_low", "fall"))
    for kind, edge in pulses:
        points += [ConstraintPoint(kind, edge, slew, slew) for slew in axis]
    if cell.state.clear is not None:
        edge = "fall" if cell.state.clear.active == 0 else "rise"
        points += [ConstraintPoint(kind, edge, slew, slew) for kind in ("clear_pulse", "clear_pulse_clock")
                   for slew in axis]
    return axis, points


# CHARACTERISATION

@dataclass
class ClockedModel:
    cell: str
    corner: str
    vdd: float
    temp: float
    area: float
    inputs: list
    outputs: dict
    state: dict
    slews: tuple
    loads: tuple
    arcs: list
    constraint_slews: tuple
    constraints: list
    leakage: dict
    capacitance: dict
    at_pin_capacitance: dict
    matched_capacitance: dict
    ramp_capacitance: dict
    input_power: list
    heldout: dict = field(default_factory=dict)
    runs: str = ""
    written_by: dict = field(default_factory=dict)

    def to_json(self):
        return {"sequential": True, "cell": self.cell, "corner": self.corner, "vdd": self.vdd, "temp": self.temp,
                "area": self.area, "inputs": self.inputs, "outputs": self.outputs, "state": self.state,
                "slews": list(self.slews), "loads": list(self.loads),
                "arcs": [{"output": output, "timing_type": kind, "edges": list(edges), "table": table.to_json()}
                         for output, kind, edges, table in self.arcs],
                "constraint_slews": list(self.constraint_slews), "constraints": self.constraints,
                "leakage": self.leakage, "capacitance": self.capacitance,
                "at_pin_capacitance": self.at_pin_capacitance, "matched_capacitance": self.matched_capacitance,
                "ramp_capacitance": self.ramp_capacitance,
                "input_power": self.input_power, "heldout": self.heldout, "runs": self.runs, "written_by": self.written_by}

    @classmethod
    def from_json(cls, data):
        arcs = [(item["output"], item["timing_type"], tuple(item["edges"]), ArcTable.from_json(item["table"]))
                for item in data["arcs"]]
        return cls(data["cell"], data["corner"], data["vdd"], data["temp"], data["area"], data["inputs"],
                   data["outputs"], data["state"], tuple(data["slews"]), tuple(data["loads"]), arcs,
                   tuple(data["constraint_slews"]), data["constraints"], data["leakage"],
                   {pin: tuple(value) for pin, value in data["capacitance"].items()},
                   {pin: tuple(value) for pin, value in data["at_pin_capacitance"].items()},
                   {pin: tuple(value) for pin, value in data["matched_capacitance"].items()},
                   {pin: tuple(value) for pin, value in data["ramp_capacitance"].items()}, data["input_power"],
                   data.get("heldout", {}), data.get("runs", ""), data.get("written_by", {}))


def state_json(cell):
    state = cell.state
    return {"kind": state.kind, "variables": list(state.variables), state.clock_attribute: state.clock.text(),
            state.data_attribute: state.data.text(),
            **{key: literal.text() for key, literal in (("clear", state.clear), ("preset", state.preset)) if literal}}


class ClockedPlan:
    """A sequential cell through its output arcs with held-out points and refinement, its hidden input edges,
    its leakage states, and the constraint searches."""

    def __init__(self, kit, cell, corner, whole=True, held_out="all"):
        self.kit = kit
        self.cell = cell
        self.corner = kit.corner(corner)
        self.decks = ClockedDecks(kit, cell, self.corner)
        self.arcs = shipped_arcs(kit, cell, corner)
        self.slews = list(cell.grid.slews)
        self.loads = list(cell.loads)
        self.runs = [dict() for _ in self.arcs]
        self.shared = shared_edges(cell, self.arcs)
        self.unloaded = {}
        self.toggles = hidden_toggles(cell)
        self.axis, self.points = constraint_points(cell, cell.constraint_slews, whole)
        self.search = ConstraintSearch(kit, cell, self.corner, self.points, self.axis, self.loads[0])
        self.checks = ConstraintChecks(self.points, held_out)
        self.constraints = None
        self.round = 0
        self.arc_round = 0
        self.added = {"slews": [], "loads": []}
        self.heldout = []
        self.voltages = None
        self.leakage = None
        self.arcs_done = False

    @property
    def done(self):
        return self.arcs_done and self.leakage is not None and self.constraints is not None

    def name(self, kind, label=""):
        return ".".join(part for part in (self.cell.name, self.corner.name, kind, label) if part)

    def round_decks(self):
        self.cells = held_out_cells(self.slews, self.loads)
        self.wanted = []
        self.unloaded_wanted = []
        decks = []
        # Arc runs start from the states that the round-0 loading transients found.
        if not self.arcs_done and self.voltages is not None:
            grid = [(slew, load) for slew in self.slews for load in self.loads]
            middles = [(midpoint(self.slews, i), midpoint(self.loads, j)) for i, j in self.cells]
            for arc, runs in zip(self.arcs, self.runs):
                pairs = list(dict.fromkeys(pair for pair in grid + middles
                                           if (pair[0], pair[1], arc.edges[0]) not in runs))
                if not pairs:
                    continue
                for edge in arc.edges:
                    voltages = self.start_voltages(*arc_start_state(self.cell, arc, edge))
                    self.wanted.append((arc, edge, pairs, runs))
                    decks.append(Deck(self.name(f"arcr{self.arc_round}", f"{arc.label()}.{edge}"),
                                      self.decks.arc_deck(arc, edge, pairs, voltages),
                                      check_blocks("run", run_names(), len(pairs))))
            for key, sharers in self.shared.items():
                arc, edge = sharers[0]
                slews = [slew for slew in dict.fromkeys(slew for slew, _ in grid + middles)
                         if (key, slew) not in self.unloaded]
                if not slews:
                    continue
                voltages = self.start_voltages(*arc_start_state(self.cell, arc, edge))
                self.unloaded_wanted.append((key, arc, edge, slews))
                decks.append(Deck(self.name(f"unloaded{self.arc_round}", f"{arc.label()}.{edge}"),
                                  self.decks.unloaded_deck(arc, edge, slews, voltages),
                                  check_blocks("run", run_names(), len(slews))))
        self.static = self.voltages is not None and self.leakage is None
        if self.static:
            decks.append(Deck(self.name("leakage"),
                              static_deck(self.kit, self.cell, self.corner, self.states, self.voltages, self.nets),
                              check_blocks("state", ["i_supply"] + [f"v_{o.lower()}" for o in self.cell.outputs],
                                           len(self.states))))
        if self.round == 0:
            text, self.states, self.nets = state_deck(self.kit, self.cell, self.corner)
            decks.append(Deck(self.name("states"), text, check_blocks(
                "state", [f"n_{net.lower()}" for net in self.nets], len(self.states))))
            decks += [Deck(self.name("hidden", toggle.label()),
                           self.decks.hidden_deck(toggle, self.cell.grid.slews, self.loads[0]),
                           check_blocks("run", run_names(timed=False), 2 * len(self.cell.grid.slews)))
                      for toggle in self.toggles]
            self.drive_points = arc_points(drive_slews(self.cell), (self.loads[0],))
            decks += [Deck(self.name("pin_load", toggle.label()),
                           self.decks.pin_load_deck(toggle, drive_slews(self.cell), self.loads[0]),
                           check_blocks("run", pin_load_names(output=False), len(self.drive_points)))
                      for toggle in self.toggles]
        # Constraint decks start from the same states, so they wait for round 0 as well.
        self.searching = [] if self.search.done or self.search.voltages is None else self.search.decks()
        if not self.search.done and self.search.voltages is not None and not self.searching:
            raise BidexError(f"cell {self.cell.name}: the constraint search waits on no deck")
        return decks + self.searching

    def read_round(self, results):
        """Read a round's results. Only a constraint deck may have stopped, and the search answers that itself."""
        results = list(results)
        for outcome in results[:len(results) - len(self.searching)]:
            if isinstance(outcome, DeckError):
                raise outcome
        results = iter(results)
        vdd = self.corner.vdd
        for arc, edge, pairs, runs in self.wanted:
            runs.update(read_arc_runs(next(results), self.cell, arc, edge, pairs, vdd))
        for key, arc, edge, slews in self.unloaded_wanted:
            for slew, values in read_unloaded(next(results), self.cell, arc, edge, slews, vdd).items():
                self.unloaded[(key, slew)] = values
        if self.static:
            self.leakage = read_leakage(next(results), self.cell, self.states, vdd)
        if self.round == 0:
            self.voltages = read_states(next(results), self.cell, self.states, self.nets, vdd)
            self.start_voltages = state_lookup(self.cell, self.states, self.voltages)
            self.search.voltages = self.start_voltages
            self.hidden_texts = [next(results) for _ in self.toggles]
            self.pin_loads = [read_pin_load(next(results), f"cell {self.cell.name} pin load {toggle.label()}",
                                            self.drive_points, output=False) for toggle in self.toggles]
        if self.searching:
            self.search.read([next(results) for _ in self.searching])
            self.checks.advance(self.search)
        if self.search.done and self.checks.finished and self.constraints is None:
            self.constraints = self.constraint_tables(self.search.values)
        self.round += 1
        if self.arcs_done or not self.wanted:
            return

        self.arc_round += 1
        misses = self.check_held_out()
        if not misses or self.arc_round >= ROUNDS:
            self.arcs_done = True
            return
        self.slews, self.loads = refined(self.slews, self.loads, self.added, misses)

    def constraint_tables(self, values):
        """Each table on its own axes, the kit's index with the rows and columns that its held-out check
        added."""
        tables = []
        for kind, timing_type in CONSTRAINT_TYPES[self.cell.state.kind]:
            for edge in EDGES:
                grid = self.checks.grids.get((kind, edge))
                if grid is None:
                    continue
                pin = self.cell.state.clear.pin if kind in ("recovery", "removal") else self.cell.data
                tables.append({"kind": kind, "pin": pin, "related_pin": self.cell.clock, "timing_type": timing_type,
                               "edge": edge, "index_1": list(grid.constrained), "index_2": list(grid.related),
                               "values": grid.table(values)})
        for kind in ("pulse_high", "pulse_low", "clear_pulse"):
            grid = next((grid for (own, _), grid in self.checks.grids.items() if own == kind), None)
            if grid is None:
                continue
            pin = self.cell.state.clear.pin if kind == "clear_pulse" else self.cell.clock
            tables.append({"kind": kind, "pin": pin, "related_pin": pin, "timing_type": "min_pulse_width",
                           "edge": grid.edge, "index_1": list(grid.constrained), "values": grid.table(values)})
        return tables

    def tables(self):
        tables = []
        for arc, runs in zip(self.arcs, self.runs):
            table = ArcTable(arc.pin, arc.sense, arc.when(), arc.sdf_cond(), tuple(self.slews), tuple(self.loads))
            for i, slew in enumerate(self.slews):
                for j, load in enumerate(self.loads):
                    for edge in arc.edges:
                        table.runs[(i, j, edge)] = runs[(slew, load, edge)][0]
            tables.append(table)
        return tables

    def written(self, tables):
        """Each Liberty arc with the runs it is made of: a clock arc as run, and a clear or preset once per side
        state with its when and once as the slowest record over the states."""
        groups = {}
        for arc, table, runs in zip(self.arcs, tables, self.runs):
            groups.setdefault(arc.written, []).append((arc, table, runs))
        written = []
        for label, own in groups.items():
            arc = own[0][0]
            if not arc.side:
                written.append((label, arc, own[0][1], lambda slew, load, edge, runs=own[0][2]: runs[(slew, load, edge)][0]))
                continue
            written += [(state.label(), state, table, lambda slew, load, edge, runs=runs: runs[(slew, load, edge)][0])
                        for state, table, runs in own]
            if OUTPUT_TYPES[arc.timing_type] != "reset":
                continue
            merged = slowest_record([table for _, table, _ in own], arc.pin, arc.sense)
            ranks = dominance([table for _, table, _ in own])
            direct = (lambda slew, load, edge, own=own, ranks=ranks:
                      slowest_run([runs[(slew, load, edge)][0] for _, _, runs in own], ranks[edge]))
            written.append((label, arc, merged, direct))
        return written

    def check_held_out(self):
        """Worst interpolation error of every run arc and every written arc. A side state that misses adds points,
        and a written arc that misses is left out, as for combinational cells."""
        tables = self.tables()
        entries = [(label, arc, table, direct, bool(arc.side and table.when))
                   for label, arc, table, direct in self.written(tables)]
        misses = []
        self.heldout = []
        for label, arc, table, direct, conditional in entries:
            results = []
            for i, j in self.cells:
                slew, load = midpoint(self.slews, i), midpoint(self.loads, j)
                for edge in arc.edges:
                    run = direct(slew, load, edge)
                    for quantity in ("delay", "transition"):
                        value = bilinear(table.slews, table.loads, table.table(quantity, edge), slew, load)
                        result = compare(value, getattr(run, quantity))
                        results.append(((i, j, edge, quantity, slew, load), result))
                        if not within(result) and (conditional or not arc.side):
                            misses.append((i, j, label))
            where, result = worst(results)
            self.heldout.append({"arc": label, "pin": arc.pin, "output": arc.output, "sense": arc.sense,
                                 "points": len(self.cells), "worst_pct": result.error_pct,
                                 "worst_ps": result.error_ns * 1e3, "allowed_ps": result.allowed_ns * 1e3,
                                 "edge": where[2], "quantity": where[3], "slew": where[4], "load": where[5],
                                 "pass": within(result), "conditional": conditional})
        return misses

    def model(self):
        vdd = self.corner.vdd
        shares = arc_energies(self.cell, self.arcs, self.runs, self.unloaded, self.leakage, vdd)
        self.input_power = []
        for toggle, text in zip(self.toggles, self.hidden_texts):
            end_power = {edge: self.leakage[leakage_when(self.cell, *toggle_end_state(self.cell, toggle, edge))]
                         for edge in EDGES}
            self.input_power.append(read_hidden(text, self.cell, toggle, self.cell.grid.slews, self.loads[0], vdd,
                                                end_power))
        capacitance, matched_capacitance, ramp_capacitance = {}, {}, {}
        for pin in self.cell.inputs:
            own = [entry for entry in self.input_power if entry["pin"] == pin]
            if not own:
                raise BidexError(f"cell {self.cell.name}: no hidden edge of {pin} gives its capacitance")
            figures = {edge: [] for edge in EDGES}
            for records, toggle in zip(self.pin_loads, self.toggles):
                if toggle.pin == pin:
                    for record in records:
                        figures[record["edge"]].append(pin_matched(record))
            matched_capacitance[pin] = pin_capacitance(figures)
            for figures, key in ((capacitance, "capacitance"), (ramp_capacitance, "ramp_capacitance")):
                figures[pin] = tuple(statistics.median(entry[key][k] for entry in own) for k in range(len(EDGES)))
        omitted = [entry["arc"] for entry in self.heldout if not entry["pass"] and not entry["conditional"]]
        arcs = written_records(self.written(self.tables()), omitted, shares)
        checked = self.checks.entries()
        governed = self.search.governed()
        added = sum(len(points) for entry in checked for points in entry["added"].values())
        runs = (f"{len(self.arcs)} arc decks over {len(self.slews)} slews and {len(self.loads)} loads in "
                f"{self.arc_round} rounds, {len(self.unloaded)} runs with every output unloaded for "
                f"{len(self.shared)} edges that switch two or more outputs, {len(self.states)} leakage states, "
                f"{len(self.toggles)} hidden-edge decks, "
                f"{len(self.toggles)} pin-load decks and "
                f"{len(self.search.values)} constraint values, {len(governed)} of them from the loaded start "
                f"(at most {max(governed.values(), default=0) * 1e3:.1f} ps above the settled one), from "
                f"{self.search.searched['index']} searches at "
                f"index points with {self.search.transients['index']} transients and "
                f"{self.search.searched['check']} held-out or added searches with {self.search.transients['check']} "
                f"transients, "
                f"{len(self.search.halved)} tables started again at half the step, {len(self.search.stopped)} "
                f"constraint decks run again at a step 1.5 % shorter after ngspice stopped them, "
                f"{sum(entry['points'] for entry in checked)} held-out constraint points and {added} rows or "
                f"columns added")
        heldout = {"cells": [list(pair) for pair in self.cells], "added": self.added, "arcs": self.heldout,
                   "constraints": checked, "pass": all(entry["pass"] for entry in self.heldout + checked),
                   "omitted": omitted}
        return ClockedModel(self.cell.name, self.corner.name, vdd, self.corner.temp, self.cell.area,
                            list(self.cell.inputs), dict(self.cell.outputs), state_json(self.cell), tuple(self.slews),
                            tuple(self.loads), arcs, tuple(self.axis), self.constraints, self.leakage, capacitance,
                            matched_capacitance, matched_capacitance, ramp_capacitance, self.input_power, heldout, runs)


def characterise_clocked(kit, cells, corner, pool, whole=True, held_out="all"):
    plans = [ClockedPlan(kit, cell, corner, whole, held_out) for cell in cells]
    while not all(plan.done for plan in plans):
        active = [plan for plan in plans if not plan.done]
        batches = [plan.round_decks() for plan in active]
        results = iter(run_each(pool, [deck for decks in batches for deck in decks]))
        for plan, decks in zip(active, batches):
            plan.read_round([next(results) for _ in decks])
    return [plan.model() for plan in plans]
