import re
from dataclasses import dataclass

from bidex.base.decks import check_blocks, exact_number, parse_blocks, whole_deck
from bidex.base.errors import BidexError, MeasureError
from bidex.base.function import cell_truth_table, input_patterns
from bidex.base.netlist import SUPPLIES
from bidex.base.pool import Deck
from bidex.cellaware.resolve import MARGIN, Entry, defective_lines, watched_nets

CAPTURE = 10e-9
SWITCH_AT = 1e-9
# The largest step is 1.5 % under 20 ps, so that no source corner falls on a multiple of half of it.
STEP = 19.7e-12
PAIR_CLASSES = ("pair covered", "pair target", "never wrong")


@dataclass(frozen=True)
class TransitionFault:
    pin: str
    edge: str
    pairs: frozenset

    @property
    def name(self):
        return f"{self.pin}/slow-to-{self.edge}"


CAPTURE_TEXT = re.compile(r"^\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(f|p|n|u|m)?s?\s*$")
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
# A floating output leaks through the 1 GOhm open with a time constant of microseconds, so a later capture no
# longer reads the held value.
CAPTURE_LIMIT = 1e-6


def stated_time(text, what, limit, limit_text):
    """A stated time such as 10n, 10ns, 10us or 1e-8, in seconds, above 0 and at most the limit."""
    match = CAPTURE_TEXT.match(str(text))
    if not match:
        raise BidexError(f"{what} {text!r} is not a positive time such as 10n or 10ns")
    seconds = float(match.group(1)) * SCALE[match.group(2)]
    if not 0 < seconds <= limit:
        raise BidexError(f"{what} {text!r} must be above 0 and at most {limit_text}")
    return seconds


def capture_time(text):
    return stated_time(text, "capture time", CAPTURE_LIMIT, "1 us")


def capture_text(seconds):
    return f"{exact_number(seconds * 1e9)} ns"


# TRANSITION FAULTS

def transition_faults(cell):
    """Slow to rise and slow to fall on each input: the pin keeps its p1 level through p2, and the pair set holds
    every (p1, p2) where the pin makes that transition and the output at p2 then differs from the good one."""
    table = cell_truth_table(cell)
    patterns = input_patterns(cell.inputs)
    faults = []
    for position, pin in enumerate(cell.inputs):
        for edge, before, after in (("rise", "0", "1"), ("fall", "1", "0")):
            pairs = set()
            for second in patterns:
                if second[position] != after:
                    continue
                held = second[:position] + before + second[position + 1:]
                if table[held] == table[second]:
                    continue
                pairs.update((first, second) for first in patterns if first[position] == before)
            faults.append(TransitionFault(pin, edge, frozenset(pairs)))
    return faults


def pair_class(pair_row, transitions):
    covering = [fault.name for fault in transitions if fault.pairs and fault.pairs <= pair_row]
    if not pair_row:
        return "never wrong", []
    return ("pair covered" if covering else "pair target"), covering


# CANDIDATES

def candidates(entries, good):
    """(p1, p2) with p2 a Z or state-dependent entry and p1 a clean read of the complement of the good value at p2."""
    floating = [p for p, entry in entries.items() if entry.label == "Z" or entry.state_dependent]
    driving = [p for p, entry in entries.items()
               if entry.label != "Z" and not entry.state_dependent and entry.value is not None]
    return [(first, second) for second in floating for first in driving
            if entries[first].value == 1 - good[second]]


def check_candidates(cell, pairs):
    patterns = set(input_patterns(cell.inputs))
    if not pairs:
        raise BidexError(f"cell {cell.name}: a pair deck needs at least one candidate pair")
    for pair in pairs:
        if not isinstance(pair, tuple) or len(pair) != 2 or not all(p in patterns for p in pair):
            raise BidexError(f"cell {cell.name}: candidate {pair!r} is not a pair (p1, p2) of patterns of "
                             f"{' '.join(cell.inputs)}")
        if pair[0] == pair[1]:
            raise BidexError(f"cell {cell.name}: candidate {pair!r} has no change from p1 to p2")


# DECKS

def _time(value):
    return exact_number(float(f"{value:.9g}"))


def pair_pwl(first, second, vdd, ramp):
    return f"0 {exact_number(first * vdd)} {_time(SWITCH_AT)} {exact_number(first * vdd)} " \
           f"{_time(SWITCH_AT + ramp)} {exact_number(second * vdd)}"


def pair_names(cell, count):
    return [f"v_c{index}_{net}".lower() for index in range(count) for net in watched_nets(cell)]


def pair_deck(kit, cell, corner, defect, resistance, pairs, capture, load):
    """One transient per defect and resistance, with a copy of the cell and its own sources per candidate pair.
    Each input switches from p1 to p2 at 1 ns over the full ramp of the grid's second slew, and the watched nets
    are read the capture time after that."""
    check_candidates(cell, pairs)
    vdd = corner.vdd
    ramp = cell.grid.slews[1] * 1e-9 / 0.6
    read_at = SWITCH_AT + capture
    lines, measures = [], []
    for index, (first, second) in enumerate(pairs):
        copy = f"c{index}"
        ports = [port if port in SUPPLIES else f"{port}_{copy}" for port in cell.ports]
        lines.append(f"x_{copy} {' '.join(ports)} bidex_cell")
        for position, pin in enumerate(cell.inputs):
            lines.append(f"v{pin}_{copy} {pin}_{copy} 0 pwl({pair_pwl(int(first[position]), int(second[position]), vdd, ramp)})")
        lines.append(f"cload_{copy} {cell.output}_{copy} 0 {exact_number(load)}p")
        for net in watched_nets(cell):
            node = f"{net}_{copy}" if net == cell.output else f"x_{copy}.{net}"
            measures.append(f"meas tran v_{copy}_{net} find v({node}) at={_time(read_at)}")
    devices = [line.replace("{rshort}", exact_number(resistance)) for line in defective_lines(cell, defect)]
    return whole_deck("pattern_pairs.sp").substitute(
        cell=cell.name, defect=defect.name, resistance=exact_number(resistance), corner=corner.name,
        models=kit.models, section=corner.section, netlist=kit.spice, temp=f"{corner.temp:g}",
        ports=" ".join(cell.ports), devices="\n".join(devices), vdd=f"{vdd:g}", copies="\n".join(lines),
        step=exact_number(STEP), stop=_time(read_at + SWITCH_AT), measures="\n".join(measures),
        count=len(pairs), names=" ".join(pair_names(cell, len(pairs))))


def read_pairs(text, cell, pairs, vdd, labels, where):
    """Entries per candidate pair, read like static entries; a result whose copy count differs from the
    candidate list stops."""
    blocks = parse_blocks(text, "pairs", [])
    if len(blocks) != 1:
        raise MeasureError(f"{where}: {len(blocks)} result blocks where one was written")
    header = blocks[0]["header"]
    copies = {int(match.group(1)) for name in blocks[0]["values"] if (match := re.match(r"v_c(\d+)_", name))}
    if len(header) < 1 or not header[0].isdigit() or int(header[0]) != len(pairs) or len(copies) != len(pairs):
        raise MeasureError(f"{where}: the deck holds {len(copies)} copies and says {' '.join(header) or 'nothing'}, "
                           f"where the candidate list has {len(pairs)} pairs")
    blocks = parse_blocks(text, "pairs", pair_names(cell, len(pairs)))
    values = blocks[0]["values"]
    watched = watched_nets(cell)
    entries = {}
    for index, pair in enumerate(pairs):
        volts = {net: values[f"v_c{index}_{net}".lower()] for net in watched}
        marginal = tuple(sorted(net for net, volt in volts.items() if abs(volt - vdd / 2) < MARGIN * vdd))
        nets = {net: volt for net, volt in volts.items() if net != cell.output}
        entries[pair] = Entry(labels[pair[1]], 1 if volts[cell.output] >= vdd / 2 else 0, volts[cell.output],
                              nets, marginal)
    return entries


def resolve_pairs(kit, cell, corner_name, wanted, capture, pool):
    """wanted maps a defect to {resistance: candidate pairs}; opens and stuck-on devices run once."""
    corner = kit.corner(corner_name)
    load = cell.grid.loads[0]
    jobs = []
    for defect, by_resistance in wanted:
        for resistance, pairs in by_resistance.items():
            label = f"{cell.name}.{corner.name}.pairs.{defect.name.replace(' ', '_')}"
            if defect.kind == "short":
                label += f".{exact_number(resistance)}"
            text = pair_deck(kit, cell, corner, defect, resistance, pairs, capture, load)
            jobs.append((defect, resistance, pairs, Deck(label, text, check_blocks("pairs", pair_names(cell, len(pairs)), 1))))
    results = pool.run([job[-1] for job in jobs])
    found = {}
    for (defect, resistance, pairs, deck), text in zip(jobs, results):
        labels = {p2: "pair" for _, p2 in pairs}
        found.setdefault(defect.name, {})[resistance] = read_pairs(text, cell, pairs, corner.vdd, labels, deck.name)
    return found


def pair_check_deck(kit, cell, corner, defect, resistance, pair, capture, load):
    """A plain deck for one two-cycle UDFM test: a single copy of the cell, read at the capture time."""
    check_candidates(cell, [pair])
    vdd = corner.vdd
    ramp = cell.grid.slews[1] * 1e-9 / 0.6
    read_at = SWITCH_AT + capture
    sources = [f"v{pin} {pin} 0 pwl({pair_pwl(int(pair[0][k]), int(pair[1][k]), vdd, ramp)})"
               for k, pin in enumerate(cell.inputs)]
    devices = [line.replace("{rshort}", exact_number(resistance)) for line in defective_lines(cell, defect)]
    return whole_deck("pair_check.sp").substitute(
        cell=cell.name, defect=defect.name, resistance=exact_number(resistance), corner=corner.name,
        models=kit.models, section=corner.section, netlist=kit.spice, temp=f"{corner.temp:g}",
        ports=" ".join(cell.ports), devices="\n".join(devices), vdd=f"{vdd:g}",
        sources="\n".join(sources + [f"cload {cell.output} 0 {exact_number(load)}p"]), step=exact_number(STEP),
        stop=_time(read_at + SWITCH_AT), read_at=_time(read_at), output=cell.output)
