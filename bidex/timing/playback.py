import sys
from dataclasses import dataclass
from pathlib import Path

from bidex.base.decks import T_START, check_blocks, deck_template, offset_step, parse_blocks, ramp_end, time_step
from bidex.base.errors import BidexError, LibertyError
from bidex.base.files import write_atomic
from bidex.base.kit import liberty_numbers, read_liberty
from bidex.base.pool import Deck, Pool
from bidex.timing.arcs import evaluator
from bidex.timing.clocked import OUTPUT_TYPES, ClockedArc, arc_event, event_start
from bidex.timing.heldout import compare, within
from bidex.timing.model import EDGES, FRACTIONS
from bidex.timing.sequential import is_sequential, sequential_cell
from bidex.timing.steps import step_rule

RECEIVER = "sg13g2_inv_1"
RECEIVER_LOAD = 0.005
POINTS = ((1, 1), (3, 3), (5, 5))
TABLE = {"rise": "rise_transition", "fall": "fall_transition"}


@dataclass
class Record:
    pin: str
    when: str
    side: tuple
    slews: tuple
    loads: tuple
    waveforms: dict


# ECSM IN THE LIBERTY

def _side(when, inputs, pin):
    """The side state of a conditional arc from its when string, as written by bidex (A&!B)."""
    state = {}
    for term in when.split("&"):
        term = term.strip()
        name = term.lstrip("!")
        state[name] = 0 if term.startswith("!") else 1
    others = [name for name in inputs if name != pin]
    if set(state) != set(others):
        raise LibertyError(f"when {when!r} does not set exactly the side inputs {others}")
    return tuple((name, state[name]) for name in others)


def read_waveforms(table, edge, where, waveforms):
    """The ECSM records of one transition table into waveforms, keyed by (flattened index, edge); returns the
    table's slew and load index."""
    slews = liberty_numbers(table["index_1"], f"{where} {TABLE[edge]} index_1")
    loads = liberty_numbers(table["index_2"], f"{where} {TABLE[edge]} index_2")
    groups = {str(group.args[0]): group for group in table.get_groups("ecsm_waveform")}
    for k in range(len(slews) * len(loads)):
        group = groups.get(str(k))
        if group is None:
            raise LibertyError(f"{where}: no ecsm_waveform ({k}) in {TABLE[edge]}")
        label = f"{where} {TABLE[edge]} ecsm_waveform ({k})"
        fractions = liberty_numbers(group["index_1"], label)
        times = liberty_numbers(group["values"], label)
        if len(fractions) != len(FRACTIONS) or any(abs(a - b) > 1e-9 for a, b in zip(fractions, FRACTIONS)):
            raise LibertyError(f"{label}: index_1 is not the fractions {FRACTIONS}")
        if len(times) != len(FRACTIONS) or any(b <= a for a, b in zip(times, times[1:])):
            raise LibertyError(f"{label}: values are not {len(FRACTIONS)} increasing times")
        waveforms[(k, edge)] = times
    return slews, loads


def read_records(path, cell_name):
    """The ECSM records of every arc whose side state is known: conditional arcs, and the arcs of one-input cells."""
    path = Path(path)
    library = read_liberty(path)
    cells = [group for group in library.get_groups("cell") if str(group.args[0]) == cell_name]
    if not cells:
        raise LibertyError(f"{path}: no cell {cell_name}")
    cell = cells[0]
    inputs = [str(pin.args[0]) for pin in cell.get_groups("pin") if str(pin.get("direction")) == "input"]
    records = []
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing.get("related_pin")).strip('"')
            when = str(timing.get("when")).strip('"') if timing.get("when") is not None else ""
            if not when and len(inputs) > 1:
                continue
            where = f"{path}: {cell_name} arc {related} when {when or '(none)'}"
            side = _side(when, inputs, related) if when else ()
            waveforms = {}
            slews = loads = None
            for edge in EDGES:
                tables = timing.get_groups(TABLE[edge])
                if len(tables) != 1:
                    raise LibertyError(f"{where}: {len(tables)} {TABLE[edge]} groups")
                slews, loads = read_waveforms(tables[0], edge, where, waveforms)
            records.append(Record(related, when, side, slews, loads, waveforms))
    if not records:
        raise LibertyError(f"{path}: {cell_name} has no arc to play back")
    return records


# WAVEFORM

def pwl_points(times_ns, edge, t_mid, vdd):
    """The record as a PWL from one rail to the other; the first and last segments are carried on to the rails."""
    levels = FRACTIONS
    times = [t_mid + t * 1e-9 for t in times_ns]
    first = times[0] - (times[1] - times[0]) * levels[0] / (levels[1] - levels[0])
    last = times[-1] + (times[-1] - times[-2]) * (1 - levels[-1]) / (levels[-1] - levels[-2])
    points = [(0.0, 0.0), (first, 0.0)] + list(zip(times, levels)) + [(last, 1.0)]
    if first <= 0:
        raise BidexError(f"the record starts {first * 1e9:.4f} ns before the simulation does")
    if edge == "fall":
        points = [(t, 1 - level) for t, level in points]
    return [(t, level * vdd) for t, level in points]


# DECKS

def receiver_capacitance(kit, corner, pool):
    """Charge over swing of the receiver's input, for its rising and falling input."""
    head, block = deck_template("receiver.sp")
    vdd = corner.vdd
    slew = 0.0966e-9
    runs = []
    for index, edge in enumerate(EDGES):
        start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        runs.append(block.substitute(index=index, edge=edge, v_start=f"{start:g}", v_end=f"{end:g}",
                                     t_start=f"{T_START:.9g}", t_end=f"{ramp_end(slew):.9g}",
                                     step=f"{time_step(slew, corner):.6g}", stop="2e-09"))
    text = head.substitute(corner=corner.name, models=kit.models, section=corner.section, netlist=kit.spice,
                           temp=f"{corner.temp:g}", vdd=f"{vdd:g}", receiver_load=f"{RECEIVER_LOAD:g}p",
                           runs="\n".join(runs))
    result = pool.run([Deck(f"{RECEIVER}.{corner.name}.receiver", text, check_blocks("edge", ["q_input"], 2))])[0]
    blocks = parse_blocks(result, "edge", ["q_input"])
    return {block["header"][1]: abs(block["values"]["q_input"]) * 1e12 / vdd for block in blocks}


@dataclass(frozen=True)
class PlaybackPoint:
    slew: float
    load: float
    edge: str
    external: float
    key: int


def playback_points(cell, record, receiver):
    points = []
    for i, j in POINTS:
        slew, load = cell.grid.slews[i], cell.grid.loads[j]
        try:
            k = record.slews.index(slew) * len(record.loads) + record.loads.index(load)
        except ValueError:
            raise LibertyError(f"{cell.name} arc {record.pin}: the kit point ({slew:g} ns, {load:g} pF) "
                               f"is not in the written index") from None
        for edge in EDGES:
            external = load - receiver["rise" if edge == "rise" else "fall"]
            if external <= 0:
                raise BidexError(f"{cell.name}: load {load:g} pF is at or below the receiver's input")
            points.append(PlaybackPoint(slew, load, edge, external, k))
    return points


def playback_deck(kit, cell, corner, record, points):
    head, block = deck_template("playback.sp")
    vdd = corner.vdd
    value = evaluator(cell)
    side = dict(record.side)
    ports = ["chain_out" if port == cell.output else port for port in cell.ports]
    sources = "\n".join(f"v{name} {name} 0 {vdd * level:g}" for name, level in record.side)
    positive = value({**side, record.pin: 1}) == 1
    runs = []
    for index, point in enumerate(points):
        input_edge = point.edge if positive else ("fall" if point.edge == "rise" else "rise")
        start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
        slew = point.slew * 1e-9
        t_mid = (T_START + ramp_end(slew)) / 2
        times = record.waveforms[(point.key, point.edge)]
        pwl = pwl_points(times, point.edge, t_mid, vdd)
        stop = t_mid + 2 * times[-1] * 1e-9 + 0.5e-9
        runs.append(block.substitute(
            index=index, edge=point.edge, c_ext=f"{point.external:.9g}p", v_start=f"{start:g}", v_end=f"{end:g}",
            t_start=f"{T_START:.9g}", t_end=f"{ramp_end(slew):.9g}",
            pwl=" ".join(f"{t:.9g} {v:.6g}" for t, v in pwl), step=f"{time_step(slew, corner):.6g}", stop=f"{stop:.9g}",
            pin=record.pin, v_mid=f"{vdd / 2:g}", input_edge=input_edge,
            receiver_edge="fall" if point.edge == "rise" else "rise"))
    return head.substitute(cell=cell.name, pin=record.pin, when=record.when, corner=corner.name, models=kit.models,
                           section=corner.section, netlist=kit.spice, temp=f"{corner.temp:g}", vdd=f"{vdd:g}",
                           side_sources=sources, ports=" ".join(ports), receiver_load=f"{RECEIVER_LOAD:g}p",
                           runs="\n".join(runs))


# CHECK

@dataclass
class Result:
    cell: str
    arc: str
    point: PlaybackPoint
    chain: float
    played: float
    loads: tuple

    @property
    def check(self):
        return compare(self.played, self.chain)

    @property
    def passed(self):
        return within(self.check)


def play_cell(kit, cell, corner, library, pool, receiver):
    records = read_records(library, cell.name)
    jobs = []
    for record in records:
        points = playback_points(cell, record, receiver)
        label = record.pin + ("_when_" + record.when.replace("&", ".").replace("!", "n") if record.when else "")
        text = playback_deck(kit, cell, corner, record, points)
        jobs.append((record, label, points, Deck(f"{cell.name}.{corner.name}.playback.{label}", text,
                                                 check_blocks("run", ["t_in", "t_chain", "t_play"], len(points)))))
    results = []
    for (record, label, points, _), text in zip(jobs, pool.run([job[-1] for job in jobs])):
        for block, point in zip(parse_blocks(text, "run", ["t_in", "t_chain", "t_play"]), points):
            values = block["values"]
            results.append(Result(cell.name, label, point, (values["t_chain"] - values["t_in"]) * 1e9,
                                  (values["t_play"] - values["t_in"]) * 1e9, record.loads))
    return results


def unplayed_columns(results, receiver):
    """Per cell, the columns (index, load) of the written load index at or below the receiver's larger input."""
    largest = max(receiver["rise"], receiver["fall"])
    columns = {}
    for result in results:
        columns.setdefault(result.cell, [(j, load) for j, load in enumerate(result.loads) if load <= largest])
    return columns


def report(results, receiver):
    lines = ["| cell | arc | edge | slew (ns) | load (pF) | chain (ps) | playback (ps) | error | bound (ps) | result |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        check = result.check
        lines.append(f"| {result.cell} | {result.arc} | {result.point.edge} | {result.point.slew:g} | "
                     f"{result.point.load:g} | {result.chain * 1e3:.2f} | {result.played * 1e3:.2f} | "
                     f"{check.error_pct:+.2f} % | {check.allowed_ns * 1e3:.2f} | {'pass' if result.passed else 'miss'} |")
    lines += ["", f"The receiver is {RECEIVER} with {RECEIVER_LOAD:g} pF on its output. Its input takes "
              f"{receiver['rise'] * 1e3:.3f} fF rising and {receiver['fall'] * 1e3:.3f} fF falling (charge over "
              "swing), and the chain's external capacitor is the grid load less that."]

    # columns not played back
    largest = max(receiver["rise"], receiver["fall"]) * 1e3
    named = {cell: found for cell, found in unplayed_columns(results, receiver).items() if found}
    if named:
        lines += ["", f"These load columns of the written index are at or below the larger of the receiver's two "
                  f"figures, {largest:.3f} fF, and are not played back: the receiver's input alone equals or exceeds "
                  "each of them, so no chain can present them.", "",
                  "| cell | load columns not played back |", "|---|---|"]
        for cell, found in named.items():
            lines.append(f"| {cell} | " + ", ".join(f"{load:g} pF (load index {j})" for j, load in found) + " |")
    else:
        lines += ["", f"No load column of the written index is at or below the larger of the receiver's two "
                  f"figures, {largest:.3f} fF."]
    return "\n".join(lines) + "\n"


def playback_command(kit, args):
    corner = kit.corner(args.corner)
    pool = Pool(kit, args.build, args.jobs)
    corner = step_rule(kit, corner.name, pool)
    receiver = receiver_capacitance(kit, corner, pool)
    results = []
    for path in args.libraries:
        names = args.cells or library_cells(path)
        for name in names:
            if is_sequential(kit, name, corner.name):
                results.extend(play_clocked(kit, sequential_cell(kit, name, corner.name), corner, path, pool, receiver))
            else:
                results.extend(play_cell(kit, kit.cell(name, corner.name), corner, path, pool, receiver))
    text = report(results, receiver)
    out = Path(args.build) / "playback" / corner.name / "report.md"
    write_atomic(out, text)
    sys.stdout.write(text)
    misses = [result for result in results if not result.passed]
    for result in misses:
        print(f"bidex: playback miss: {result.cell} {result.arc} {result.point.edge} at {result.point.slew:g} ns, "
              f"{result.point.load:g} pF: {result.check.error_pct:+.2f} % against the chain", file=sys.stderr)
    if misses:
        raise BidexError(f"{len(misses)} of {len(results)} playback points miss 5 % or 2 ps; see {out}")


def library_cells(path):
    library = read_liberty(path)
    return [str(group.args[0]) for group in library.get_groups("cell")]


# SEQUENTIAL CELLS

def read_clocked_records(path, cell):
    """The ECSM records of each output arc of a sequential cell, one per output edge written."""
    path = Path(path)
    library = read_liberty(path)
    groups = [group for group in library.get_groups("cell") if str(group.args[0]) == cell.name]
    if not groups:
        raise LibertyError(f"{path}: no cell {cell.name}")
    records = []
    for pin in groups[0].get_groups("pin"):
        output = str(pin.args[0])
        if output not in cell.outputs:
            continue
        for timing in pin.get_groups("timing"):
            kind = str(timing.get("timing_type")).strip('"')
            when = str(timing.get("when")).strip('"') if timing.get("when") is not None else ""
            # A clear or preset without when is the slowest of the clock and data states at each point and names
            # no state, so it is not played, as the unconditional arcs of combinational cells are not.
            if kind not in OUTPUT_TYPES or (OUTPUT_TYPES[kind] != "clock" and not when):
                continue
            related = str(timing.get("related_pin")).strip('"')
            where = f"{path}: {cell.name} arc {related} to {output} ({kind})"
            waveforms, slews, loads = {}, None, None
            for edge in EDGES:
                tables = timing.get_groups(TABLE[edge])
                if tables:
                    slews, loads = read_waveforms(tables[0], edge, where, waveforms)
            if not waveforms:
                raise LibertyError(f"{where}: no transition table")
            side = _side(when, cell.inputs, related) if when else ()
            records.append((output, kind, Record(related, when, side, slews, loads, waveforms)))
    if not records:
        raise LibertyError(f"{path}: {cell.name} has no arc to play back")
    return records


def clocked_playback_deck(kit, cell, corner, output, arc, record, points):
    head, block = deck_template("sequential_playback.sp")
    vdd = corner.vdd
    ports = ["chain_out" if port == output else port for port in cell.ports]
    sources = "\n".join(f"v{pin.lower()} {pin} 0 pwl(0 0 1 0)" for pin in cell.inputs)
    runs = []
    for index, point in enumerate(points):
        waves, input_edge = arc_event(cell, arc, point.edge, point.slew, point.load, vdd)
        slew = point.slew * 1e-9
        start = event_start(point.load)
        t_mid = start + slew / 0.6 / 2
        times = record.waveforms[(point.key, point.edge)]
        pwl = pwl_points(times, point.edge, t_mid, vdd)
        stop = t_mid + 2 * times[-1] * 1e-9 + 0.5e-9
        runs.append(block.substitute(
            index=index, edge=point.edge, c_ext=f"{point.external:.9g}p",
            alters="\n".join(line.strip() for line in waves.lines()),
            pwl=" ".join(f"{t:.9g} {v:.6g}" for t, v in pwl), step=f"{offset_step(slew, corner):.6g}", stop=f"{stop:.9g}",
            pin=arc.pin, v_mid=f"{vdd / 2:g}", input_edge=input_edge, t_window=repr(start),
            receiver_edge="fall" if point.edge == "rise" else "rise"))
    return head.substitute(cell=cell.name, what=f"{arc.pin} to {output} ({arc.timing_type})", corner=corner.name,
                           models=kit.models, section=corner.section, netlist=kit.spice, temp=f"{corner.temp:g}",
                           vdd=f"{vdd:g}", sources=sources, ports=" ".join(ports),
                           receiver_load=f"{RECEIVER_LOAD:g}p", runs="\n".join(runs))


def play_clocked(kit, cell, corner, library, pool, receiver):
    jobs = []
    for output, kind, record in read_clocked_records(library, cell):
        edges = tuple(edge for edge in EDGES if any(key[1] == edge for key in record.waveforms))
        arc = ClockedArc(output, record.pin, kind, "", edges, record.side)
        points = [point for point in playback_points(cell, record, receiver) if point.edge in edges]
        text = clocked_playback_deck(kit, cell, corner, output, arc, record, points)
        jobs.append((arc.label(), record, points, Deck(f"{cell.name}.{corner.name}.playback.{arc.label()}", text,
                                                       check_blocks("run", ["t_in", "t_chain", "t_play"], len(points)))))
    results = []
    for (label, record, points, _), text in zip(jobs, pool.run([job[-1] for job in jobs])):
        for block, point in zip(parse_blocks(text, "run", ["t_in", "t_chain", "t_play"]), points):
            values = block["values"]
            results.append(Result(cell.name, label, point, (values["t_chain"] - values["t_in"]) * 1e9,
                                  (values["t_play"] - values["t_in"]) * 1e9, record.loads))
    return results
