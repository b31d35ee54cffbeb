from dataclasses import dataclass

from bidex.base.errors import BidexError
from bidex.base.function import cell_truth_table, input_patterns

ON, MAYBE, OFF = "on", "maybe", "off"
UNKNOWN = "X"


@dataclass(frozen=True)
class Switch:
    ends: tuple
    gate: str | None
    mode: str


@dataclass
class Settled:
    status: dict
    cause: dict
    rail_path: bool


# NETWORK

def network(cell, defect=None):
    devices = {device.name for device in cell.devices}
    if defect is not None and defect.device is not None and defect.device not in devices:
        raise BidexError(f"cell {cell.name}: defect {defect.name} names no device of the cell")
    kind = defect.kind if defect is not None else None
    switches = []
    for device in cell.devices:
        hit = defect is not None and device.name == defect.device
        if hit and kind == "open":
            continue
        mode = "always" if hit and kind == "stuck_on" else device.kind
        switches.append(Switch((device.drain, device.source), device.gate, mode))
    if kind == "short":
        unknown = [net for net in defect.nets if net not in cell.nets()]
        if len(defect.nets) != 2 or unknown:
            raise BidexError(f"cell {cell.name}: defect {defect.name} does not join two nets of the cell")
        switches.append(Switch(tuple(defect.nets), None, "always"))
    return switches


def conduction(switch, values):
    if switch.mode == "always":
        return ON
    value = values[switch.gate]
    if value == UNKNOWN:
        return MAYBE
    if switch.mode == "nmos":
        return ON if value == 1 else OFF
    return ON if value == 0 else OFF


# SETTLING

def _adjacency(nodes, edges):
    adjacency = {node: [] for node in nodes}
    for first, second, switch in edges:
        adjacency[first].append((second, switch))
        adjacency[second].append((first, switch))
    return adjacency


def _reach(nodes, adjacency, sources):
    # Paths end at a source. Inputs that meet a channel act as sources of their value.
    reach = {node: set() for node in nodes}
    rail_path = False
    for value in (0, 1):
        stack = [node for node in nodes if sources.get(node) == value]
        seen = set(stack)
        while stack:
            node = stack.pop()
            for neighbour, _ in adjacency[node]:
                if neighbour in sources:
                    if sources[neighbour] != value:
                        rail_path = True
                    continue
                reach[neighbour].add(value)
                if neighbour not in seen:
                    seen.add(neighbour)
                    stack.append(neighbour)
    return reach, rail_path


def _status(sure, possible):
    if sure == {0, 1}:
        return "C"
    if not possible:
        return "Z"
    if len(possible) == 1 and sure == possible:
        return next(iter(sure))
    return UNKNOWN


def settle(cell, switches, pattern):
    sources = {"VDD": 1, "VSS": 0}
    sources.update((pin, int(bit)) for pin, bit in zip(cell.inputs, pattern))
    nodes = set(sources)
    for switch in switches:
        nodes.update(switch.ends)
        if switch.gate is not None:
            nodes.add(switch.gate)
    internal = sorted(node for node in nodes if node not in sources)

    # FIXED POINT
    # A gate net at C or Z counts as X, so its switches are maybe on. Every step only
    # turns maybe switches on or off, so settled values never change and the loop ends.
    values = dict(sources)
    values.update((node, UNKNOWN) for node in internal)
    for _ in range(len(internal) + 2):
        modes = [conduction(switch, values) for switch in switches]
        sure_edges = [(*switch.ends, switch) for switch, mode in zip(switches, modes) if mode == ON]
        possible_edges = [(*switch.ends, switch) for switch, mode in zip(switches, modes) if mode != OFF]
        sure, rail_path = _reach(nodes, _adjacency(nodes, sure_edges), sources)
        possible_adjacency = _adjacency(nodes, possible_edges)
        possible, _ = _reach(nodes, possible_adjacency, sources)
        status = {node: _status(sure[node], possible[node]) for node in internal}
        settled = {node: value if value in (0, 1) else UNKNOWN for node, value in status.items()}
        if all(values[node] == settled[node] for node in internal):
            break
        values.update(settled)
    else:
        raise BidexError(f"cell {cell.name}: switch network does not settle at pattern {pattern}")

    # CAUSES
    # A rail reached only through a maybe-on switch is a maybe reach, so such a node stays X.
    # Its cause is the worst status among the gate nets of those switches, followed back
    # through gate nets that are X themselves. C ranks before Z, and a node whose trail
    # holds only X nets stays X.
    maybe_gates = {}
    for switch, mode in zip(switches, modes):
        if mode == MAYBE:
            for end in switch.ends:
                maybe_gates.setdefault(end, set()).add(switch.gate)
    cause = {}
    for node in internal:
        if status[node] == UNKNOWN:
            cause[node] = _cause(node, status, possible_adjacency, sources, maybe_gates)
    return Settled(status, cause, rail_path)


def _cause(start, status, adjacency, sources, maybe_gates):
    found = set()
    visited = {start}
    queue = [start]
    while queue:
        net = queue.pop()
        component = {net}
        stack = [net]
        while stack:
            node = stack.pop()
            for neighbour, _ in adjacency[node]:
                if neighbour not in sources and neighbour not in component:
                    component.add(neighbour)
                    stack.append(neighbour)
        for node in component:
            for gate in maybe_gates.get(node, ()):
                if status.get(gate) == UNKNOWN:
                    if gate not in visited:
                        visited.add(gate)
                        queue.append(gate)
                elif status.get(gate) in ("C", "Z"):
                    found.add(status[gate])
    if "C" in found:
        return "C"
    if "Z" in found:
        return "Z"
    return UNKNOWN


# GOOD FUNCTION

def good_values(cell):
    switches = network(cell)
    expected = cell_truth_table(cell)
    result = {}
    for pattern in input_patterns(cell.inputs):
        settled = settle(cell, switches, pattern)
        value = settled.status[cell.output]
        if value not in (0, 1) or settled.rail_path:
            raise BidexError(f"cell {cell.name}: the good switch network gives {value} at {pattern} "
                             f"({' '.join(cell.inputs)}), not a clean value")
        if value != expected[pattern]:
            raise BidexError(f"cell {cell.name}: the good switch network gives {value} at {pattern} "
                             f"({' '.join(cell.inputs)}), the Liberty function {cell.function!r} gives {expected[pattern]}")
        result[pattern] = value
    return result


def good_states(cell):
    """Switch-level values of every internal net and the output of the good cell, per pattern."""
    switches = network(cell)
    states = {}
    for pattern in input_patterns(cell.inputs):
        status = settle(cell, switches, pattern).status
        states[pattern] = {net: status[net] for net in [cell.output] + cell.internal_nets()
                           if status.get(net) in (0, 1)}
    return states
