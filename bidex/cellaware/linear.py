from typing import NamedTuple

import numpy as np

from bidex.base.errors import BidexError
from bidex.base.function import input_patterns
from bidex.base.switches import good_values, network, settle

RAILS = {"VDD": 1.0, "VSS": 0.0}
ITERATIONS = 20
SOLVED = ("C", "X")

# Read a voltage this close below the threshold as 1, because the toy resistances put
# entries exactly on the threshold and the solver's rounding would pick their side at random.
READ_ALLOWANCE = 1e-9


class LinearEntry(NamedTuple):
    voltage: float | None
    value: int | None
    gates: dict


def nand2_short_output(pattern, r_short, r_p=2.0):
    """Output of sg13g2_nand2_1 with Y shorted to VSS, in units of VDD."""
    pullups = pattern.count("0")
    if pullups == 0:
        return 0.0
    return r_short / (r_short + r_p / pullups)


def read(voltage, threshold):
    if voltage is None:
        return None
    return 1 if voltage >= threshold - READ_ALLOWANCE else 0


# RESISTOR NETWORK

def _where(cell, defect, pattern=None):
    text = f"cell {cell.name}: defect {defect.name}" if defect is not None else f"cell {cell.name}: good cell"
    return text if pattern is None else f"{text} at pattern {pattern}"


def _check(cell, defect, pattern, resistances):
    if len(pattern) != len(cell.inputs) or set(pattern) - {"0", "1"}:
        raise BidexError(f"{_where(cell, defect)}: pattern {pattern!r} does not fit inputs {' '.join(cell.inputs)}")
    for name, value in resistances.items():
        if not value > 0:
            raise BidexError(f"{_where(cell, defect, pattern)}: {name} = {value!r} must be a positive resistance")

    # Reuse the switch network for its checks of device and net names.
    network(cell, defect)


def resistors(cell, defect, levels, r_short, r_n, r_p):
    # A finger open keeps its switch, as in the switch model, since the toy resistances carry no width.
    kind = defect.kind if defect is not None else None
    elements = []
    for device in cell.devices:
        hit = defect is not None and device.name == defect.device
        if hit and kind == "open":
            continue
        on = 1 if device.kind == "nmos" else 0
        if (hit and kind == "stuck_on") or levels[device.gate] == on:
            elements.append((device.drain, device.source, r_n if device.kind == "nmos" else r_p))
    if kind == "short":
        elements.append((*defect.nets, r_short))
    return elements


def node_voltages(sources, elements):
    """Nodal analysis; nets whose component holds no source come back as None."""
    nets = set(sources)
    for first, second, _ in elements:
        nets.update((first, second))

    # COMPONENTS
    parent = {net: net for net in nets}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for first, second, _ in elements:
        parent[root(first)] = root(second)
    driven = {root(net) for net in sources}
    unknown = sorted(net for net in nets if net not in sources and root(net) in driven)
    index = {net: number for number, net in enumerate(unknown)}

    # CONDUCTANCE MATRIX
    matrix = np.zeros((len(unknown), len(unknown)))
    currents = np.zeros(len(unknown))
    for first, second, resistance in elements:
        conductance = 1.0 / resistance
        for here, there in ((first, second), (second, first)):
            if here not in index:
                continue
            matrix[index[here], index[here]] += conductance
            if there in index:
                matrix[index[here], index[there]] -= conductance
            elif there in sources:
                currents[index[here]] += conductance * sources[there]

    # SOLVE
    voltages = {net: None for net in nets}
    voltages.update(sources)
    if unknown:
        solution = np.linalg.solve(matrix, currents)
        voltages.update((net, float(solution[index[net]])) for net in unknown)
    return voltages


# ENTRY

def linear_entry(cell, defect, pattern, r_short, r_n=1.0, r_p=2.0, threshold=0.5, held=None):
    _check(cell, defect, pattern, {"r_short": r_short, "r_n": r_n, "r_p": r_p})
    inputs = {pin: int(bit) for pin, bit in zip(cell.inputs, pattern)}

    # An input that meets a channel drives it like a rail, as in the switch model.
    sources = dict(RAILS)
    sources.update((pin, float(bit)) for pin, bit in inputs.items())

    # START AT THE GOOD STATE
    feedback = cell.gate_nets()
    if feedback:
        status = settle(cell, network(cell), pattern).status
        reads = {net: status[net] for net in feedback}
    else:
        reads = {}

    # ITERATE THE GATE READS
    seen = []
    for _ in range(ITERATIONS):
        seen.append(reads)
        levels = {"VDD": 1, "VSS": 0, **inputs, **reads}
        voltages = node_voltages(sources, resistors(cell, defect, levels, r_short, r_n, r_p))
        gates = {net: voltages.get(net) for net in feedback}

        # A floating gate net holds the charge of the previous pattern, so the entry has no value unless that
        # pattern's reads are given.
        if any(voltage is None and (held is None or net not in held) for net, voltage in gates.items()):
            return LinearEntry(None, None, gates)

        update = {net: held[net] if voltage is None else read(voltage, threshold) for net, voltage in gates.items()}
        if update == reads:
            voltage = voltages.get(cell.output)
            return LinearEntry(voltage, read(voltage, threshold), gates)
        if update in seen:
            trail = " -> ".join(_reads_text(state) for state in seen[seen.index(update):] + [update])
            raise BidexError(f"{_where(cell, defect, pattern)}: the linear model oscillates, gate reads {trail}")
        reads = update
    raise BidexError(f"{_where(cell, defect, pattern)}: the linear model does not settle in {ITERATIONS} iterations")


def _reads_text(reads):
    return ",".join(f"{net}={value}" for net, value in reads.items())


# TABLE

def linear_resolve(cell, defects, table, r_short, **model):
    good = good_values(cell)
    result = {}
    for defect in defects:
        if defect.name not in table:
            raise BidexError(f"{_where(cell, defect)}: not in the switch table")
        row = table[defect.name]
        entries = {}
        for pattern in input_patterns(cell.inputs):
            label = row[pattern]
            if label == "good":
                entries[pattern] = (label, good[pattern], None)
            elif label == "Z":
                entries[pattern] = (label, None, None)
            elif label == "wrong":
                entries[pattern] = (label, 1 - good[pattern], None)
            elif label in SOLVED:
                solved = linear_entry(cell, defect, pattern, r_short, **model)
                entries[pattern] = (label, solved.value, solved.voltage)
            else:
                raise BidexError(f"{_where(cell, defect, pattern)}: unknown switch label {label!r}")
        result[defect.name] = entries
    return result


# PATTERN PAIRS

def linear_pair_entry(cell, defect, first, second, r_short, threshold=0.5, **model):
    """The output after p1 then p2: gate nets and an output that float at p2 keep their p1 values."""
    before = linear_entry(cell, defect, first, r_short, threshold=threshold, **model)
    if before.value is None:
        raise BidexError(f"{_where(cell, defect, first)}: p1 of the pair ({first}, {second}) does not drive the output")
    reads = {net: read(voltage, threshold) for net, voltage in before.gates.items()}
    after = linear_entry(cell, defect, second, r_short, threshold=threshold, held=reads, **model)
    if after.voltage is None:
        return before.value, None
    return after.value, after.voltage
