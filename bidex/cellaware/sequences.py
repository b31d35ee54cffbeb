import itertools
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from bidex import __version__
from bidex.base.decks import check_blocks, exact_number, parse_blocks, whole_deck
from bidex.base.errors import BidexError, DeckError, MeasureError
from bidex.base.files import write_atomic
from bidex.base.netlist import SUPPLIES
from bidex.base.pool import Deck, Pool, run_each
from bidex.base.switches import OFF, ON, UNKNOWN, _adjacency, _reach, _status, conduction, network
from bidex.cellaware.defects import defect_list
from bidex.cellaware.matrix import check_classes, matrix_command as combinational_matrix_command, resistance_text
from bidex.cellaware.pairs import stated_time
from bidex.cellaware.pinfaults import PinFault
from bidex.cellaware.resolve import MARGIN, defective_lines
from bidex.cellaware.udfm import fault_defects, resistance_name
from bidex.timing.clocked import idle_levels
from bidex.timing.constraints import LOAD_EDGE, ramp_time
from bidex.timing.sequential import is_sequential, sequential_cell

CLASSES = ("covered", "transition covered", "loading broken", "uncovered", "retention", "hold stopped", "never wrong")
FRAME = 1e-9
EDGE_DELAY = 0.1e-9
# The largest step is 1.5 % under 20 ps, so that no source corner falls on a multiple of half of it. The reads
# are levels a frame after the last edge, and 10 ps took twice the time for the same reads.
STEP = 19.7e-12
SETTLE = 0.2e-9

# Every entry is read again this long after the frames. A longer wait costs time in every deck, because the frame
# step holds through it.
READ_WAIT = 5e-9
WAIT_LIMIT = 100e-9
RETENTION = 10e-6
RETENTION_LIMIT = 1e-3
RETENTION_READS = (0.01, 0.1, 1.0)
# The hold's largest step is a thousandth of the hold. Nothing switches then, and a held node moves with the
# microsecond time constants of leakage and the 1 GOhm opens.
RETENTION_STEPS = 1000
HOLD_SETTLE = 2e-9


@dataclass(frozen=True)
class Sequence:
    start: int
    levels: tuple

    @property
    def text(self):
        return f"{self.start}/{''.join(str(level) for _, level in self.levels)}"


def data_inputs(cell):
    return [pin for pin in cell.inputs if pin != cell.clock]


def sequences(cell):
    """Every starting state with every level of the inputs other than the clock."""
    pins = data_inputs(cell)
    return [Sequence(start, tuple(zip(pins, levels)))
            for start in (0, 1) for levels in itertools.product((0, 1), repeat=len(pins))]


def parse_sequence(cell, text):
    pins = data_inputs(cell)
    match = re.fullmatch(r"([01])/([01]*)", text)
    if not match or len(match.group(2)) != len(pins):
        raise BidexError(f"cell {cell.name}: sequence {text!r} is not a starting state 0 or 1, a slash and "
                         f"{len(pins)} levels of {' '.join(pins)}")
    return Sequence(int(match.group(1)), tuple(zip(pins, (int(bit) for bit in match.group(2)))))


# FRAMES

def frames(cell, sequence):
    """Input levels per frame: a clear where the cell has one, the starting state loaded with a clock pulse, then
    the sequence's inputs and one clock pulse. The second value is the frame after which the loading is read."""
    state = cell.state
    clock = state.clock
    loading = {**idle_levels(cell), cell.data: state.data.level(sequence.start)}
    result = []
    if state.clear is not None:
        result.append({**loading, state.clear.pin: state.clear.level(True)})
    result += [loading, {**loading, clock.pin: clock.level(True)}, loading]
    loaded = len(result) - 1
    cycle = {**idle_levels(cell), **dict(sequence.levels)}
    result += [cycle, {**cycle, clock.pin: clock.level(True)}, cycle]
    return result, loaded


def frame_strings(cell, levels):
    """Each input's level per frame as a string of digits, the form the UDFM file carries."""
    return {pin: "".join(str(frame[pin]) for frame in levels) for pin in cell.inputs}


def frames_from_strings(cell, strings):
    lengths = {len(text) for text in strings.values()}
    if set(strings) != set(cell.inputs) or len(lengths) != 1 or not all(re.fullmatch(r"[01]+", text)
                                                                        for text in strings.values()):
        raise BidexError(f"cell {cell.name}: sequence {strings} does not give every input of {' '.join(cell.inputs)} "
                         "the same number of 0 and 1 frames")
    count = lengths.pop()
    return [{pin: int(strings[pin][index]) for pin in cell.inputs} for index in range(count)]


# BEHAVIOUR

def frame_outputs(cell, levels, stuck=None):
    """Outputs at the end of every frame, by the ff or latch group, with a pin held at a level if stuck names one.
    A state that no clear, preset or clock edge has set is unknown, None."""
    state = cell.state
    stored = None
    was_active = None
    found = []
    for frame in levels:
        frame = dict(frame)
        if stuck is not None and stuck[0] in frame:
            frame[stuck[0]] = stuck[1]
        asserted = {literal: frame[literal.pin] == literal.level(True)
                    for literal in (state.clock, state.clear, state.preset) if literal is not None}
        data = frame[state.data.pin] if state.data.active else 1 - frame[state.data.pin]
        active = asserted[state.clock]
        if state.clear is not None and asserted[state.clear]:
            stored = 0
        elif state.preset is not None and asserted[state.preset]:
            stored = 1
        elif state.kind == "latch" and active:
            stored = data
        elif state.kind == "ff" and active and was_active is False:
            stored = data
        was_active = active
        outputs = {output: None if stored is None else cell.output_value(output, stored) for output in cell.outputs}
        if stuck is not None and stuck[0] in outputs:
            outputs[stuck[0]] = stuck[1]
        found.append(outputs)
    return found


def behave(cell, levels, stuck=None):
    """Outputs after the frames."""
    return frame_outputs(cell, levels, stuck)[-1]


def good_outputs(cell):
    good = {}
    for sequence in sequences(cell):
        levels, loaded = frames(cell, sequence)
        after = behave(cell, levels)
        start = behave(cell, levels[:loaded + 1])
        expected = {output: cell.output_value(output, sequence.start) for output in cell.outputs}
        if None in after.values() or start != expected:
            raise BidexError(f"cell {cell.name}: sequence {sequence.text} does not load and set a known state")
        good[sequence.text] = after
    return good


def sequence_faults(cell):
    """Pin stuck-at faults of every input and output, each row the (sequence, output) pairs it reads wrong."""
    good = good_outputs(cell)
    faults = []
    for pin in list(cell.inputs) + list(cell.outputs):
        for level in (0, 1):
            row, values = set(), []
            for sequence in sequences(cell):
                faulty = behave(cell, frames(cell, sequence)[0], (pin, level))
                for output in cell.outputs:
                    values.append(faulty[output])
                    if faulty[output] is not None and faulty[output] != good[sequence.text][output]:
                        row.add((sequence.text, output))
            faults.append(PinFault(pin, level, frozenset(row), tuple(values)))
    return faults


# TRANSITION FAULTS

@dataclass(frozen=True)
class SequenceTransition:
    pin: str
    edge: str
    row: frozenset

    @property
    def name(self):
        return f"{self.pin}/slow-to-{self.edge}"


def cycle_ends(levels, loaded):
    """The last frame of each cycle: the loading, read after frame loaded, then the test, read after the last."""
    return (loaded, len(levels) - 1)


def slowed(values, ends, edge):
    """A pin's values per frame under a slow transition. A change in that direction keeps the old value to the end
    of the cycle it falls in, so the clock edge and the read of that cycle see the old value, and the new value
    holds from the next cycle on."""
    result = list(values)
    start = 0
    for end in ends:
        for index in range(start, end + 1):
            for frame in range(index, max(start, 1) - 1, -1):
                before, after = values[frame - 1], values[frame]
                if before is None or after is None or before == after:
                    continue
                if (after > before) == (edge == "rise"):
                    result[index] = before
                break
        start = end + 1
    return result


def transition_outputs(cell, levels, loaded, pin, edge):
    """Outputs after the frames with one pin slow to rise or slow to fall."""
    ends = cycle_ends(levels, loaded)
    if pin in cell.inputs:
        values = slowed([frame[pin] for frame in levels], ends, edge)
        return behave(cell, [{**frame, pin: value} for frame, value in zip(levels, values)])
    found = frame_outputs(cell, levels)
    return {**found[-1], pin: slowed([outputs[pin] for outputs in found], ends, edge)[-1]}


def sequence_transitions(cell):
    """Slow-to-rise and slow-to-fall faults of every input and output, each row the (sequence, output) pairs
    it reads wrong."""
    good = good_outputs(cell)
    faults = []
    for pin in list(cell.inputs) + list(cell.outputs):
        for edge in ("rise", "fall"):
            row = set()
            for sequence in sequences(cell):
                levels, loaded = frames(cell, sequence)
                faulty = transition_outputs(cell, levels, loaded, pin, edge)
                row.update((sequence.text, output) for output in cell.outputs
                           if faulty[output] is not None and faulty[output] != good[sequence.text][output])
            faults.append(SequenceTransition(pin, edge, frozenset(row)))
    return faults


# SWITCH LEVEL

def settle_frame(switches, sources, held):
    """One frame at switch level from the nets' values of the frame before. A net that reaches no rail keeps its
    charge; a frame that finds no fixed point leaves its changing nets at X."""
    nodes = set(sources) | set(held)
    internal = sorted(held)
    values = {**sources, **held}
    rail_path = False
    for _ in range(2 * len(internal) + 4):
        modes = [conduction(switch, values) for switch in switches]
        sure, rail_path = _reach(nodes, _adjacency(nodes, [(*s.ends, s) for s, m in zip(switches, modes) if m == ON]),
                                 sources)
        possible, _ = _reach(nodes, _adjacency(nodes, [(*s.ends, s) for s, m in zip(switches, modes) if m != OFF]),
                             sources)
        settled = {}
        for node in internal:
            status = _status(sure[node], possible[node])
            settled[node] = held[node] if status == "Z" else status
        if all(values[node] == settled[node] for node in internal):
            return settled, rail_path
        values.update({node: value if value in (0, 1) else UNKNOWN for node, value in settled.items()})
    return {node: UNKNOWN if values[node] != held[node] else held[node] for node in internal}, rail_path


def switch_labels(cell, defect, good):
    """Switch-level label of every (sequence, output) pair: good, wrong, C or X. They are reported, not trusted."""
    switches = network(cell, defect)
    nets = set()
    for switch in switches:
        nets.update(switch.ends)
        if switch.gate is not None:
            nets.add(switch.gate)
    internal = sorted(nets - set(SUPPLIES) - set(cell.inputs))
    labels = {}
    for sequence in sequences(cell):
        held = dict.fromkeys(internal, UNKNOWN)
        rail_path = False
        for frame in frames(cell, sequence)[0]:
            sources = {"VDD": 1, "VSS": 0, **frame}
            status, rail_path = settle_frame(switches, sources, held)
            held = {node: value if value in (0, 1) else UNKNOWN for node, value in status.items()}
            last = status
        for output in cell.outputs:
            value = last.get(output, UNKNOWN)
            expected = good[sequence.text][output]
            if value == "C" or (rail_path and value == expected):
                labels[(sequence.text, output)] = "C"
            elif value in (0, 1):
                labels[(sequence.text, output)] = "good" if value == expected else "wrong"
            else:
                labels[(sequence.text, output)] = "X"
    return labels


# DECK

def copy_name(index):
    return f"s{index}"


def _time(value):
    return float(f"{value:.9g}")


def pwl(levels, pin, vdd):
    corners = [(0.0, levels[0][pin])]
    for index, frame in enumerate(levels[1:], start=1):
        if frame[pin] != levels[index - 1][pin]:
            begin = index * FRAME + EDGE_DELAY
            corners += [(begin, levels[index - 1][pin]), (begin + ramp_time(LOAD_EDGE), frame[pin])]
    return " ".join(f"{exact_number(_time(time))} {exact_number(level * vdd)}" for time, level in corners)


def read_times(levels, loaded):
    return (loaded + 1) * FRAME, len(levels) * FRAME


def watched(cell):
    return list(dict.fromkeys(list(cell.outputs) + cell.gate_nets()))


def sequence_names(cell):
    names = []
    for index, _ in enumerate(sequences(cell)):
        copy = copy_name(index)
        names += [f"l_{copy}_{output}" for output in cell.outputs]
        names += [f"f_{copy}_{net}" for net in watched(cell)]
        names += [f"w_{copy}_{output}" for output in cell.outputs]
    return [name.lower() for name in names]


def copy_lines(cell, copy, levels, vdd, load):
    """One copy of the cell with its own sources and output loads."""
    ports = [port if port in SUPPLIES else f"{port}_{copy}" for port in cell.ports]
    lines = [f"x_{copy} {' '.join(ports)} bidex_cell"]
    lines += [f"v{pin}_{copy} {pin}_{copy} 0 pwl({pwl(levels, pin, vdd)})" for pin in cell.inputs]
    lines += [f"c{output}_{copy} {output}_{copy} 0 {exact_number(load)}p" for output in cell.outputs]
    return lines


def sequence_deck(kit, cell, corner, defect, resistance, load, wait=READ_WAIT):
    """One transient deck per defect and resistance, with a copy of the cell and its own sources per sequence.
    Each output is read after the loading, after the frames, and again after the wait."""
    vdd = corner.vdd
    lines, measures = [], []
    stop = 0.0
    for index, sequence in enumerate(sequences(cell)):
        copy = copy_name(index)
        levels, loaded = frames(cell, sequence)
        loaded_at, final_at = read_times(levels, loaded)
        stop = max(stop, final_at + wait + SETTLE)
        lines += copy_lines(cell, copy, levels, vdd, load)
        for output in cell.outputs:
            measures.append(f"meas tran l_{copy}_{output} find v({output}_{copy}) at={exact_number(_time(loaded_at))}")
            measures.append(f"meas tran w_{copy}_{output} find v({output}_{copy}) "
                            f"at={exact_number(_time(final_at + wait))}")
        for net in watched(cell):
            node = f"{net}_{copy}" if net in cell.outputs else f"x_{copy}.{net}"
            measures.append(f"meas tran f_{copy}_{net} find v({node}) at={exact_number(_time(final_at))}")
    return deck_text(kit, cell, corner, defect, resistance, "sequence_matrix.sp", lines, STEP, stop, measures,
                     sequence_names(cell))


def deck_text(kit, cell, corner, defect, resistance, template, lines, largest, stop, measures, names):
    devices = [line.replace("{rshort}", exact_number(resistance)) for line in defective_lines(cell, defect)]
    return whole_deck(template).substitute(
        cell=cell.name, defect=defect.name if defect else "no defect", resistance=exact_number(resistance),
        corner=corner.name, models=kit.models, section=corner.section, netlist=kit.spice, temp=f"{corner.temp:g}",
        ports=" ".join(cell.ports), devices="\n".join(devices), vdd=f"{corner.vdd:g}", copies="\n".join(lines),
        step=exact_number(STEP), largest=exact_number(_time(largest)), stop=exact_number(_time(stop)),
        measures="\n".join(measures), names=" ".join(names))


# RETENTION

@dataclass(frozen=True)
class Hold:
    """A loaded state held with the clock idle at one level."""
    start: int
    phase: int

    def text(self, cell):
        return f"{self.start}/{cell.clock}={self.phase}"


def holds():
    return [Hold(start, phase) for start in (0, 1) for phase in (0, 1)]


def hold_frames(cell, hold):
    """The frames that load the state, then the frame held for the whole hold with the clock at the phase's
    level and the data pin at the loaded level. The second value is the frame after which the hold starts."""
    levels, loaded = frames(cell, Sequence(hold.start, ()))
    levels = levels[:loaded + 1]
    return levels + [{**levels[-1], cell.clock: hold.phase}], loaded


def retention_times(hold_time):
    return [hold_time * fraction for fraction in RETENTION_READS]


def hold_copy(hold):
    return f"h{hold.start}{hold.phase}"


def retention_names(cell, chosen):
    return [f"r_{hold_copy(hold)}_{read}_{output}".lower() for hold in chosen
            for read, _ in enumerate(RETENTION_READS) for output in cell.outputs]


def pacing(until, largest):
    """Corners of a source that drives nothing, one each frame step up to until, then further apart by half each
    time up to the largest step. ngspice lands a step on every source corner, so the loading and the clock edge
    that starts a hold run at the frame step and the idle hold at the largest. With the largest step alone from
    the start, a defect whose cell can settle either way took the other branch during the loading."""
    times, at = [], 0.0
    while at < until:
        times.append(at)
        at += STEP
    step = STEP
    while step < largest:
        times.append(at)
        step *= 1.5
        at += step
    return " ".join(f"{exact_number(_time(value))} 0" for value in times)


def pacing_lines(begin, largest):
    return [f"vpace pace 0 pwl({pacing(begin + HOLD_SETTLE, largest)})", "rpace pace 0 1meg"]


def read_value(voltage, vdd):
    return 1 if voltage >= vdd / 2 else 0


def retention_deck(kit, cell, corner, defect, resistance, load, hold_time, chosen=None):
    """One transient deck per defect and resistance, a copy of the cell per starting state and clock phase,
    each output read at fixed shares of the hold."""
    chosen = holds() if chosen is None else chosen
    lines, measures = [], []
    begin = 0.0
    for hold in chosen:
        copy = hold_copy(hold)
        levels, loaded = hold_frames(cell, hold)
        begin = read_times(levels, loaded)[0]
        lines += copy_lines(cell, copy, levels, corner.vdd, load)
        for read, at in enumerate(retention_times(hold_time)):
            measures += [f"meas tran r_{copy}_{read}_{output} find v({output}_{copy}) at={exact_number(_time(begin + at))}"
                         for output in cell.outputs]
    largest = max(STEP, hold_time / RETENTION_STEPS)
    lines += pacing_lines(begin, largest)
    return deck_text(kit, cell, corner, defect, resistance, "sequence_retention.sp", lines, largest,
                     begin + hold_time + SETTLE, measures, retention_names(cell, chosen))


def read_retention(text, cell, vdd, hold_time, where, chosen=None):
    """Per hold, the reads as (time after the hold began, {output: voltage})."""
    chosen = holds() if chosen is None else chosen
    blocks = parse_blocks(text, "retention", retention_names(cell, chosen))
    if len(blocks) != 1:
        raise MeasureError(f"{where}: {len(blocks)} result blocks where one was written")
    values = blocks[0]["values"]
    found = {}
    for hold in chosen:
        copy = hold_copy(hold)
        found[hold.text(cell)] = [(at, {output: values[f"r_{copy}_{read}_{output}".lower()] for output in cell.outputs})
                                  for read, at in enumerate(retention_times(hold_time))]
    return found


def stopped_reason(error):
    """The first line that ngspice gave for a stopped run."""
    lines = [line.strip() for line in str(error).splitlines()[1:] if line.strip()]
    return lines[0] if lines else str(error).splitlines()[0]


def retention_row(reads, cell, vdd, hold_time):
    """(hold, output, time) for every output that reads other than the held state, at its first wrong read no
    later than the stated hold."""
    row = set()
    for hold in [hold for hold in holds() if hold.text(cell) in reads]:
        for output in cell.outputs:
            expected = cell.output_value(output, hold.start)
            wrong = [at for at, volts in reads[hold.text(cell)]
                     if at <= hold_time and read_value(volts[output], vdd) != expected]
            if wrong:
                row.add((hold.text(cell), output, min(wrong)))
    return frozenset(row)


@dataclass
class SequenceEntry:
    label: str
    value: int
    voltage: float
    nets: dict = field(default_factory=dict)
    marginal: tuple = ()
    waited: float | None = None
    waited_value: int | None = None

    @property
    def moved(self):
        """Whether the read after the wait gives another value."""
        return self.waited_value is not None and self.waited_value != self.value

    def to_json(self):
        return {"label": self.label, "value": self.value, "voltage": self.voltage, "nets": self.nets,
                "marginal": list(self.marginal), "waited": self.waited, "waited_value": self.waited_value}

    @classmethod
    def from_json(cls, data):
        waited = data["waited"]
        return cls(data["label"], int(data["value"]), float(data["voltage"]), dict(data["nets"]),
                   tuple(data["marginal"]), None if waited is None else float(waited),
                   None if data["waited_value"] is None else int(data["waited_value"]))


def read_sequences(text, cell, vdd, labels, where):
    """Entries per sequence and output, and the outputs read after the loading, from one deck's result."""
    names = sequence_names(cell)
    blocks = parse_blocks(text, "sequences", names)
    if len(blocks) != 1:
        raise MeasureError(f"{where}: {len(blocks)} result blocks where one was written")
    values = blocks[0]["values"]
    entries, loading = {}, {}
    for index, sequence in enumerate(sequences(cell)):
        copy = copy_name(index)
        volts = {net: values[f"f_{copy}_{net}".lower()] for net in watched(cell)}
        marginal = tuple(sorted(net for net, volt in volts.items() if abs(volt - vdd / 2) < MARGIN * vdd))
        nets = {net: volt for net, volt in volts.items() if net not in cell.outputs}
        waited = {output: values[f"w_{copy}_{output}".lower()] for output in cell.outputs}
        entries[sequence.text] = {
            output: SequenceEntry(labels[(sequence.text, output)], read_value(volts[output], vdd),
                                  volts[output], nets, marginal, waited[output],
                                  read_value(waited[output], vdd))
            for output in cell.outputs}
        loading[sequence.text] = {output: read_value(values[f"l_{copy}_{output}".lower()], vdd)
                                  for output in cell.outputs}
    return entries, loading


def check_good_sequences(entries, loading, cell, good):
    for sequence in sequences(cell):
        expected = {output: cell.output_value(output, sequence.start) for output in cell.outputs}
        if loading[sequence.text] != expected:
            raise MeasureError(f"cell {cell.name}: the good cell reads {loading[sequence.text]} after loading "
                               f"{sequence.text}, where the {cell.state.kind} group gives {expected}")
        for output, entry in entries[sequence.text].items():
            if entry.value != good[sequence.text][output]:
                raise MeasureError(f"cell {cell.name}: the good cell gives {output} at {entry.voltage:.3f} V after "
                                   f"{sequence.text}, where the {cell.state.kind} group gives "
                                   f"{good[sequence.text][output]}")


# ROWS AND CLASSES

@dataclass
class SequenceRow:
    defects: list
    row: frozenset
    unreached: frozenset
    cls: str = ""
    covering: list = field(default_factory=list)
    retained: frozenset = frozenset()
    stopped: frozenset = frozenset()


def sequence_row(entries, loading, cell, good):
    """Wrong (sequence, output) pairs, and the sequences whose starting state the loading missed, with the outputs
    read after it."""
    row = frozenset((text, output) for text, by_output in entries.items() for output, entry in by_output.items()
                    if entry.value != good[text][output])
    unreached = set()
    for sequence in sequences(cell):
        expected = {output: cell.output_value(output, sequence.start) for output in cell.outputs}
        reached = loading[sequence.text]
        if reached != expected:
            unreached.add((sequence.text, " ".join(f"{output}={reached[output]}" for output in cell.outputs)))
    return row, frozenset(unreached)


def covers(fault_row, defect_row):
    return bool(fault_row) and fault_row <= defect_row


def classify(row, unreached, faults, transitions=(), retained=frozenset(), stopped=frozenset()):
    """Classes in the order covered, transition covered, loading broken, uncovered, retention, hold stopped, never
    wrong. A pin fault's row is read over the same whole sequence, its own loading included, so a row that a
    stuck-at or a transition fault covers is covered whether or not the defect reached the starting state. The
    holds only split the rows that are empty over the frames, and a hold that ngspice stopped is never taken as
    kept."""
    covering = [fault.name for fault in faults if covers(fault.row, row)]
    if covering:
        return "covered", covering
    slow = [fault.name for fault in transitions if covers(fault.row, row)]
    if slow:
        return "transition covered", slow
    if unreached:
        return "loading broken", []
    if row:
        return "uncovered", []
    if retained:
        return "retention", []
    return ("hold stopped" if stopped else "never wrong"), []


def merge(rows_by_defect):
    merged = {}
    for name, key in rows_by_defect.items():
        merged.setdefault(tuple(key), []).append(name)
    return [SequenceRow(names, row, unreached, retained=retained, stopped=stopped)
            for (row, unreached, retained, stopped), names in merged.items()]


# MATRIX

@dataclass
class SequenceMatrix:
    cell: str
    inputs: list
    outputs: list
    resistances: tuple
    good: dict
    entries: dict
    loading: dict
    faults: list
    rows: dict
    model: str = "spice"
    corner: str = "typ"
    transitions: list = field(default_factory=list)
    retention: dict = field(default_factory=dict)
    hold_time: float = RETENTION
    wait: float = READ_WAIT
    stopped: dict = field(default_factory=dict)

    def counts(self, resistance):
        counts = dict.fromkeys(CLASSES, 0)
        for row in self.rows[resistance]:
            counts[row.cls] += len(row.defects)
        return counts

    def marks(self, resistance):
        return sum(1 for by_r in self.entries.values() for by_output in by_r[resistance].values()
                   for entry in by_output.values() if entry.marginal)

    def moved(self, resistance):
        """(defect, sequence, output, entry) for every entry whose read after the wait gives another value."""
        return [(name, text, output, entry) for name, by_r in self.entries.items()
                for text, by_output in by_r[resistance].items() for output, entry in by_output.items() if entry.moved]

    def to_json(self):
        return {
            "cell": self.cell, "kind": "sequences", "corner": self.corner, "inputs": self.inputs, "outputs": self.outputs,
            "resistances": list(self.resistances), "good": self.good, "hold_time": self.hold_time, "wait": self.wait,
            "faults": [{"name": fault.name, "row": sorted(map(list, fault.row))} for fault in self.faults],
            "transitions": [{"name": fault.name, "row": sorted(map(list, fault.row))} for fault in self.transitions],
            "entries": {name: {str(r): {s: {o: e.to_json() for o, e in by_o.items()} for s, by_o in es.items()}
                               for r, es in by_r.items()} for name, by_r in self.entries.items()},
            "loading": {name: {str(r): by_s for r, by_s in by_r.items()} for name, by_r in self.loading.items()},
            "retention": {name: {str(r): {hold: [[at, volts] for at, volts in reads] for hold, reads in by_hold.items()}
                                 for r, by_hold in by_r.items()} for name, by_r in self.retention.items()},
            "stopped": {name: {str(r): by_hold for r, by_hold in by_r.items()} for name, by_r in self.stopped.items()},
            "rows": {str(r): [{"defects": row.defects, "row": sorted(map(list, row.row)),
                               "unreached": sorted(map(list, row.unreached)), "class": row.cls,
                               "covering": row.covering, "retained": sorted(map(list, row.retained)),
                               "stopped": sorted(map(list, row.stopped))}
                              for row in rows]
                     for r, rows in self.rows.items()},
        }


def build_rows(cell, entries, loading, good, faults, resistances, transitions=(), retained=None, stopped=None):
    """Merged rows and classes per resistance. retained gives a defect's retention row at a resistance, where it
    was held, and stopped the holds that ngspice stopped, with its reason."""
    retained, stopped = retained or {}, stopped or {}
    rows = {}
    for resistance in resistances:
        per_defect = {name: sequence_row(by_r[resistance], loading[name][resistance], cell, good)
                      + (retained.get(name, {}).get(resistance, frozenset()),
                         frozenset(stopped.get(name, {}).get(resistance, {}).items()))
                      for name, by_r in entries.items()}
        merged = merge(per_defect)
        for row in merged:
            row.cls, row.covering = classify(row.row, row.unreached, faults, transitions, row.retained, row.stopped)
        rows[resistance] = merged
    return rows


def deck_label(cell, corner, kind, defect, resistance):
    label = f"{cell.name}.{corner.name}.{kind}.{defect.name.replace(' ', '_')}"
    return label + (f".{exact_number(resistance)}" if defect.kind == "short" else "")


def held_defects(cell, defects, entries, loading, good, resistances):
    """(defect name, resistance) pairs whose row over the frames is empty with every state reached. A defect other
    than a short is the same at every resistance and is held once."""
    found = []
    for defect in defects:
        for resistance in resistances if defect.kind == "short" else resistances[:1]:
            row, unreached = sequence_row(entries[defect.name][resistance], loading[defect.name][resistance], cell,
                                          good)
            if not row and not unreached:
                found.append((defect.name, resistance))
    return found


def sequence_matrix(kit, cell, corner_name, defects, resistances, pool, hold_time=RETENTION, wait=READ_WAIT):
    """Every (defect, resistance) settled by a transient over all sequences, and every defect that is never wrong
    over them held in each starting state and clock phase; the switch labels ride along."""
    corner = kit.corner(corner_name)
    load = cell.grid.loads[0]
    good = good_outputs(cell)
    faults = sequence_faults(cell)
    transitions = sequence_transitions(cell)
    jobs = []
    for defect in defects:
        if defect.kind == "finger_open":
            raise BidexError(f"cell {cell.name}: {defect.name} has no row over sequences")
        values = resistances if defect.kind == "short" else resistances[:1]
        for resistance in values:
            deck = Deck(deck_label(cell, corner, "seq", defect, resistance),
                        sequence_deck(kit, cell, corner, defect, resistance, load, wait),
                        check_blocks("sequences", sequence_names(cell), 1))
            jobs.append((defect, resistance, deck))
    good_deck = Deck(f"{cell.name}.{corner.name}.seq.good",
                     sequence_deck(kit, cell, corner, None, resistances[0], load, wait),
                     check_blocks("sequences", sequence_names(cell), 1))
    results = pool.run([good_deck] + [job[-1] for job in jobs])
    good_labels = {(s.text, o): "good" for s in sequences(cell) for o in cell.outputs}
    check_good_sequences(*read_sequences(results[0], cell, corner.vdd, good_labels, good_deck.name), cell, good)

    entries, loading = {}, {}
    labels = {}
    for (defect, resistance, deck), text in zip(jobs, results[1:]):
        if defect.name not in labels:
            labels[defect.name] = switch_labels(cell, defect, good)
        found, reached = read_sequences(text, cell, corner.vdd, labels[defect.name], deck.name)
        targets = resistances if defect.kind != "short" else (resistance,)
        for value in targets:
            entries.setdefault(defect.name, {})[value] = found
            loading.setdefault(defect.name, {})[value] = reached

    # RETENTION
    # A deck that ngspice stops, as a short that makes a ring oscillator of a transparent latch can, runs again one
    # hold a deck, and a hold that still stops is reported with ngspice's reason and never judged.
    by_name = {defect.name: defect for defect in defects}
    held = held_defects(cell, defects, entries, loading, good, resistances)
    good_deck = Deck(f"{cell.name}.{corner.name}.hold.good",
                     retention_deck(kit, cell, corner, None, resistances[0], load, hold_time),
                     check_blocks("retention", retention_names(cell, holds()), 1))
    good_row = retention_row(read_retention(pool.run([good_deck])[0], cell, corner.vdd, hold_time, good_deck.name),
                             cell, corner.vdd, hold_time)
    if good_row:
        hold, output, at = min(good_row, key=lambda item: item[2])
        raise MeasureError(f"cell {cell.name}: the good cell loses {output} in hold {hold} after {time_text(at)}")
    decks = [Deck(deck_label(cell, corner, "hold", by_name[name], resistance),
                  retention_deck(kit, cell, corner, by_name[name], resistance, load, hold_time),
                  check_blocks("retention", retention_names(cell, holds()), 1)) for name, resistance in held]
    outcomes = run_each(pool, decks)
    alone = [(index, hold) for index, outcome in enumerate(outcomes) if isinstance(outcome, DeckError)
             for hold in holds()]
    single = [Deck(f"{decks[index].name}.{hold_copy(hold)}",
                   retention_deck(kit, cell, corner, by_name[held[index][0]], held[index][1], load, hold_time, [hold]),
                   check_blocks("retention", retention_names(cell, [hold]), 1)) for index, hold in alone]
    reads = [{} if isinstance(outcome, DeckError) else read_retention(outcome, cell, corner.vdd, hold_time, deck.name)
             for deck, outcome in zip(decks, outcomes)]
    halted = [{} for _ in decks]
    for (index, hold), deck, outcome in zip(alone, single, run_each(pool, single)):
        if isinstance(outcome, DeckError):
            halted[index][hold.text(cell)] = stopped_reason(outcome)
        else:
            reads[index].update(read_retention(outcome, cell, corner.vdd, hold_time, deck.name, [hold]))

    retention, retained, stopped = {}, {}, {}
    for (name, resistance), found, failed in zip(held, reads, halted):
        for value in resistances if by_name[name].kind != "short" else (resistance,):
            retention.setdefault(name, {})[value] = found
            retained.setdefault(name, {})[value] = retention_row(found, cell, corner.vdd, hold_time)
            if failed:
                stopped.setdefault(name, {})[value] = failed

    rows = build_rows(cell, entries, loading, good, faults, resistances, transitions, retained, stopped)
    return SequenceMatrix(cell.name, data_inputs(cell), list(cell.outputs), tuple(resistances), good, entries,
                          loading, faults, rows, corner=corner.name, transitions=transitions, retention=retention,
                          hold_time=hold_time, wait=wait, stopped=stopped)


def read_sequence_matrix(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        if data.get("kind") != "sequences":
            raise ValueError("not a matrix over sequences")
        resistances = tuple(float(r) for r in data["resistances"])
        faults = [PinFault(item["name"].split("/")[0], int(item["name"].split("/")[1]),
                           frozenset(tuple(pair) for pair in item["row"]), ()) for item in data["faults"]]
        transitions = [SequenceTransition(item["name"].split("/")[0], item["name"].split("/slow-to-")[1],
                                          frozenset(tuple(pair) for pair in item["row"]))
                       for item in data["transitions"]]
        entries = {name: {float(r): {s: {o: SequenceEntry.from_json(e) for o, e in by_o.items()}
                                     for s, by_o in es.items()} for r, es in by_r.items()}
                   for name, by_r in data["entries"].items()}
        loading = {name: {float(r): {s: {o: int(v) for o, v in by_o.items()} for s, by_o in by_s.items()}
                          for r, by_s in by_r.items()} for name, by_r in data["loading"].items()}
        retention = {name: {float(r): {hold: [(float(at), {o: float(v) for o, v in volts.items()})
                                              for at, volts in reads] for hold, reads in by_hold.items()}
                            for r, by_hold in by_r.items()} for name, by_r in data["retention"].items()}
        rows = {}
        for r, items in data["rows"].items():
            rows[float(r)] = [SequenceRow(list(item["defects"]), frozenset(tuple(pair) for pair in item["row"]),
                                          frozenset(tuple(pair) for pair in item["unreached"]), item["class"],
                                          list(item["covering"]),
                                          frozenset((hold, output, float(at)) for hold, output, at in item["retained"]),
                                          frozenset((hold, str(reason)) for hold, reason in item["stopped"]))
                              for item in items]
        stopped = {name: {float(r): {hold: str(reason) for hold, reason in by_hold.items()}
                          for r, by_hold in by_r.items()} for name, by_r in data["stopped"].items()}
        check_classes(rows, resistances, CLASSES)
        return SequenceMatrix(data["cell"], list(data["inputs"]), list(data["outputs"]), resistances,
                              dict(data["good"]), entries, loading, faults, rows, corner=str(data["corner"]),
                              transitions=transitions, retention=retention, hold_time=float(data["hold_time"]),
                              wait=float(data["wait"]), stopped=stopped)
    except (OSError, ValueError, KeyError, TypeError, IndexError, AttributeError) as error:
        raise BidexError(f"{path}: cannot read the matrix over sequences: {error}") from None


# TEXT

def sequence_key(cell):
    pins = " ".join(data_inputs(cell))
    return (f"a sequence s/bits is the starting state s, loaded with a {cell.clock} pulse"
            f"{' after a clear' if cell.state.clear else ''}, then {pins} at bits and one {cell.clock} pulse")


def time_text(seconds):
    scale, unit = (1e-6, "us") if seconds >= 1e-6 else (1e-9, "ns")
    return f"{exact_number(float(f'{seconds / scale:.9g}'))} {unit}"


def retained_text(retained):
    return "lost " + "; ".join(f"{output} in hold {hold} by {time_text(at)}" for hold, output, at in sorted(retained))


def format_sequence_matrix(cell, matrix):
    shown = ", ".join(resistance_text(r, "spice") for r in matrix.resistances)
    columns = [sequence.text for sequence in sequences(cell)]
    lines = [f"{cell.name}: defect detection matrix over sequences at R_short = {shown}, wait {time_text(matrix.wait)}, "
             f"hold {time_text(matrix.hold_time)}, model spice, corner {matrix.corner}",
             f"Read after the frames and again after the wait; {sequence_key(cell)}. A defect never wrong over the "
             f"frames is held in each starting state with {cell.clock} at 0 and at 1.", ""]
    for title, faults in (("Pin stuck-at faults", matrix.faults), ("Pin transition faults", matrix.transitions)):
        lines.append(f"{title}, rows as sequence:output")
        for fault in faults:
            lines.append(f"  {fault.name}: {{{', '.join(f'{s}:{o}' for s, o in sorted(fault.row))}}}")
    for resistance in matrix.resistances:
        lines += ["", f"{resistance_text(resistance, 'spice')}: entries per output (! wrong, m marginal, w another "
                      "value after the wait, switch label after the slash where it is not good)"]
        header = ["defect", "output"] + columns
        table = [header]
        for output in matrix.outputs:
            table.append(["good cell", output] + [str(matrix.good[s][output]) for s in columns])
        for name, by_r in matrix.entries.items():
            for output in matrix.outputs:
                marks = []
                for s in columns:
                    entry = by_r[resistance][s][output]
                    text = str(entry.value) + ("!" if entry.value != matrix.good[s][output] else "")
                    text += "m" if entry.marginal else ""
                    text += "w" if entry.moved else ""
                    text += "" if entry.label == "good" else f"/{entry.label}"
                    marks.append(text)
                table.append([name, output] + marks)
        widths = [max(len(row[k]) for row in table) for k in range(len(header))]
        lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in table]

        lines += ["", f"{resistance_text(resistance, 'spice')}: merged rows and classes"]
        for row in matrix.rows[resistance]:
            cells = "{" + ", ".join(f"{s}:{o}" for s, o in sorted(row.row)) + "}"
            missed = f", loading missed {'; '.join(f'{s} reads {r}' for s, r in sorted(row.unreached))}" \
                if row.unreached else ""
            cover = f", covered by {', '.join(row.covering)}" if row.covering else ""
            lost = f", {retained_text(row.retained)}" if row.retained else ""
            lost += "".join(f", hold {hold} stopped: {reason}" for hold, reason in sorted(row.stopped))
            lines.append(f"  {row.cls}: {cells}{missed}{cover}{lost}: {' + '.join(row.defects)}")
        counts = matrix.counts(resistance)
        lines.append("  counts: " + ", ".join(f"{counts[name]} {name}" for name in CLASSES))
        lines.append(f"  marks: {matrix.marks(resistance)} marginal entries, {len(matrix.moved(resistance))} entries "
                     f"with another value after the wait")
    return "\n".join(lines) + "\n"


# UDFM

def target_rows(matrix, resistance):
    """Rows that a cell-aware test must target: uncovered, a broken loading whose row no pin fault covers, and a
    state lost in a hold."""
    return [row for row in matrix.rows[resistance]
            if row.cls in ("uncovered", "retention") or (row.cls == "loading broken" and row.row)]


def state_dependent(row, text):
    """Whether the outputs a row reads wrong after a sequence differ with the other starting state. Such a test
    rests on what the loading left on the cell's nets, so its loading is part of it."""
    start, bits = text.split("/")
    other = f"{1 - int(start)}/{bits}"
    return {o for s, o in row.row if s == text} != {o for s, o in row.row if s == other}


def pin_strings(cell, levels):
    return " ".join(f'"{pin}" : {text};' for pin, text in frame_strings(cell, levels).items())


def read_text(cell):
    return f"{time_text(FRAME - EDGE_DELAY)} after {cell.clock} falls"


def export_time(cell, reads, hold, outputs, vdd):
    """The read at which a lost hold is exported: the latest at which every lost output reads wrong. A read at the
    end of a drift through the threshold gives the same value at any step, where one on its way can change with
    the step of the run that repeats it."""
    wrong = [at for at, volts in reads
             if all(read_value(volts[output], vdd) != cell.output_value(output, hold.start) for output in outputs)]
    if not wrong:
        raise BidexError(f"cell {cell.name}: hold {hold.text(cell)} has no read at which {', '.join(outputs)} all "
                         f"read wrong")
    return max(wrong)


def sequence_tests(cell, matrix, row, resistance, vdd):
    """The UDFM tests of a target row, as lines."""
    lines = []
    if row.cls == "retention":
        lost = {}
        for hold_text, output, at in row.retained:
            lost.setdefault(hold_text, {})[output] = at
        for hold in holds():
            found = lost.get(hold.text(cell))
            if not found:
                continue
            levels, _ = hold_frames(cell, hold)
            observed = " ".join(f'"{output}" : {1 - cell.output_value(output, hold.start)};'
                                for output in cell.outputs if output in found)
            held = " ".join(f'"{pin}" : {level};' for pin, level in levels[-1].items())
            reads = matrix.retention[row.defects[0]][resistance][hold.text(cell)]
            at = time_text(export_time(cell, reads, hold, sorted(found), vdd))
            lines += ["        Test {", f"          StaticFault {{ {observed} }}",
                      f"          Load {{ {pin_strings(cell, levels[:-1])} }}",
                      f'          Hold {{ {held} "time" : "{at}"; }}',
                      f'          Read {{ "time" : "{at} after the hold starts"; }}', "        }"]
        return lines
    by_text = {sequence.text: sequence for sequence in sequences(cell)}
    for text in sorted({s for s, _ in row.row}):
        wrong = {o: 1 - matrix.good[text][o] for s, o in row.row if s == text}
        observed = " ".join(f'"{output}" : {wrong[output]};' for output in matrix.outputs if output in wrong)
        levels, loaded = frames(cell, by_text[text])
        lines += ["        Test {", f"          StaticFault {{ {observed} }}"]
        if row.unreached or state_dependent(row, text):
            lines += [f"          Conditions {{ {pin_strings(cell, levels)} }}",
                      f'          Cycles {{ "load" : {loaded + 1}; "test" : {len(levels) - loaded - 1}; }}']
        else:
            lines += [f"          Load {{ {pin_strings(cell, levels[:loaded + 1])} }}",
                      f"          Conditions {{ {pin_strings(cell, levels[loaded + 1:])} }}"]
        lines += [f'          Read {{ "time" : "{read_text(cell)}"; }}', "        }"]
    return lines


def sequence_udfm_text(cell, matrix, library, vdd):
    lines = ["UDFM {", "  Version : 1;", "  Properties {", f'    "library-name" : "{library}";',
             f'    "create-by" : "bidex {__version__}";',
             f'    "resistances" : "{", ".join(resistance_name(r) for r in matrix.resistances)}";',
             f'    "frame" : "{exact_number(FRAME * 1e9)} ns";',
             f'    "retention" : "{time_text(matrix.hold_time)}";', "  }",
             '  UdfmType ("cell-aware-sequence") {', f'    Cell ("{cell.name}") {{']
    for resistance in matrix.resistances:
        for row in target_rows(matrix, resistance):
            lines.append(f'      Fault ("{" + ".join(row.defects)} at {resistance_name(resistance)}") {{')
            lines += sequence_tests(cell, matrix, row, resistance, vdd)
            lines.append("      }")
    lines += ["    }", "  }", "}"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class SequenceCheck:
    fault: str
    defect: str
    frames: str
    output: str
    stated: int
    voltage: float
    read: int
    resistance: float = 0.0
    stopped: str = ""

    @property
    def agrees(self):
        return not self.stopped and self.read == self.stated


def sequence_check_deck(kit, cell, corner, defect, resistance, levels, load, hold_time=None):
    """A plain deck for one UDFM test: a single copy of the cell driven by the test's frames, outputs read at
    the end of the last frame, or after the hold where the last frame is held."""
    vdd = corner.vdd
    final = len(levels) * FRAME
    largest = STEP
    if hold_time is not None:
        final = (len(levels) - 1) * FRAME + hold_time
        largest = max(STEP, hold_time / RETENTION_STEPS)
    sources = [f"v{pin} {pin} 0 pwl({pwl(levels, pin, vdd)})" for pin in cell.inputs]
    if hold_time is not None:
        begin = (len(levels) - 1) * FRAME
        sources += pacing_lines(begin, largest)
    loads = [f"c{output} {output} 0 {exact_number(load)}p" for output in cell.outputs]
    measures = [f"meas tran v_{output} find v({output}) at={exact_number(_time(final))}" for output in cell.outputs]
    devices = [line.replace("{rshort}", exact_number(resistance)) for line in defective_lines(cell, defect)]
    return whole_deck("sequence_check.sp").substitute(
        cell=cell.name, defect=defect.name, resistance=exact_number(resistance), corner=corner.name,
        models=kit.models, section=corner.section, netlist=kit.spice, temp=f"{corner.temp:g}",
        ports=" ".join(cell.ports), devices="\n".join(devices), vdd=f"{vdd:g}", sources="\n".join(sources + loads),
        step=exact_number(STEP), largest=exact_number(_time(largest)), stop=exact_number(_time(final + SETTLE)),
        measures="\n".join(measures), names=" ".join(f"v_{output}" for output in cell.outputs))


def udfm_frames(cell, name, test):
    """The frames a UDFM test drives, and its hold time or None."""
    if test.hold is not None:
        if test.load is None or test.conditions is not None:
            raise BidexError(f"cell {cell.name}: UDFM fault {name!r} holds a state without loading it first")
        hold = dict(test.hold)
        hold_time = stated_time(str(hold.pop("time", "")), f"UDFM fault {name!r} hold time", RETENTION_LIMIT, "1 ms")
        levels = frames_from_strings(cell, test.load)
        if set(hold) != set(cell.inputs) or any(hold[pin] not in ("0", "1") for pin in hold):
            raise BidexError(f"cell {cell.name}: UDFM fault {name!r} holds {hold}, not a level of every input")
        return levels + [{pin: int(hold[pin]) for pin in cell.inputs}], hold_time
    levels = frames_from_strings(cell, test.conditions)
    if test.load is not None:
        levels = frames_from_strings(cell, test.load) + levels
    if test.cycles is not None and sum(int(count) for count in test.cycles.values()) != len(levels):
        raise BidexError(f"cell {cell.name}: UDFM fault {name!r} gives cycles {test.cycles} for {len(levels)} frames")
    return levels, None


def resimulate_sequences(kit, cell, corner, faults, defects, resistances, pool):
    """Every test of every fault of the UDFM file, run again in its own deck for each defect the fault names."""
    by_name = {defect.name: defect for defect in defects}
    load = cell.grid.loads[0]
    jobs = []
    for name, tests in faults.items():
        defect_names, resistance = fault_defects(cell, name, by_name, resistances)
        for number, test in enumerate(tests):
            levels, hold_time = udfm_frames(cell, name, test)
            outputs = test.outputs
            if not outputs or not set(outputs) <= set(cell.outputs) or \
                    any(value not in ("0", "1") for value in outputs.values()):
                raise BidexError(f"cell {cell.name}: UDFM fault {name!r} observes {outputs}, not 0 or 1 at "
                                 f"outputs of {' '.join(cell.outputs)}")
            shown = " ".join(f"{pin}={text}" for pin, text in frame_strings(cell, levels).items())
            if hold_time is not None:
                shown += f", held {time_text(hold_time)}"
            for defect_name in defect_names:
                label = (f"{cell.name}.{corner.name}.udfm.{defect_name.replace(' ', '_')}."
                         f"{resistance_name(resistance)}.{number}")
                deck = Deck(label, sequence_check_deck(kit, cell, corner, by_name[defect_name], resistance, levels,
                                                       load, hold_time),
                            check_blocks("test", [f"v_{output}" for output in cell.outputs], 1))
                jobs.append((name, defect_name, shown, outputs, resistance, deck))
    # A test that ngspice stops is reported with its reason and stands on the pending list, as a stopped hold does.
    checks = []
    for (name, defect_name, shown, outputs, resistance, _), outcome in zip(jobs, run_each(pool, [job[-1] for job in jobs])):
        if isinstance(outcome, DeckError):
            checks += [SequenceCheck(name, defect_name, shown, output, int(stated), math.nan, -1, resistance,
                                     stopped_reason(outcome)) for output, stated in outputs.items()]
            continue
        values = parse_blocks(outcome, "test", [f"v_{output}" for output in outputs])[0]["values"]
        for output, stated in outputs.items():
            voltage = values[f"v_{output}".lower()]
            checks.append(SequenceCheck(name, defect_name, shown, output, int(stated), voltage,
                                        read_value(voltage, corner.vdd), resistance))
    return checks


# COMMAND

def sequence_matrix_for(kit, cell, resistances, pool, corner="typ", hold_time=None, wait=None):
    """The matrix over sequences of every defect of the cell; a hold or wait not given takes the default."""
    return sequence_matrix(kit, cell, corner, defect_list(cell, r_short=resistances), resistances, pool,
                           RETENTION if hold_time is None else hold_time, READ_WAIT if wait is None else wait)


def retention_time(text):
    return stated_time(text, "retention", RETENTION_LIMIT, "1 ms")


def wait_time(text):
    return stated_time(text, "read wait", WAIT_LIMIT, "100 ns")


def write_sequence_matrix(cell, matrix, build, vdd):
    folder = Path(build) / "matrix" / matrix.corner
    text = format_sequence_matrix(cell, matrix)
    write_atomic(folder / f"{cell.name}.txt", text)
    write_atomic(folder / f"{cell.name}.json", json.dumps(matrix.to_json(), indent=1) + "\n")
    write_atomic(folder / f"{cell.name}.udfm", sequence_udfm_text(cell, matrix, f"bidex_{matrix.corner}", vdd))
    return text


def matrix_command(kit, args):
    """bidex matrix for either kind of cell: a cell with an ff or latch group gets its matrix over sequences."""
    if not is_sequential(kit, args.cell, kit.corner(args.corner).name):
        return combinational_matrix_command(kit, args)
    if args.model != "spice":
        raise BidexError(f"cell {args.cell}: a sequential cell's matrix is built with ngspice only, not --model "
                         f"{args.model}, because its rows are read from transients")
    corner = kit.corner(args.corner).name
    cell = sequential_cell(kit, args.cell, corner)
    matrix = sequence_matrix_for(kit, cell, args.r_short, Pool(kit, args.build, args.jobs), corner, args.retention,
                                 args.read_wait)
    sys.stdout.write(write_sequence_matrix(cell, matrix, args.build, kit.corner(corner).vdd))
    print(f"bidex: {cell.name}: matrix over sequences written to {Path(args.build) / 'matrix' / corner}",
          file=sys.stderr)
