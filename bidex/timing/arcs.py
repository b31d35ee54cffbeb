import itertools
from dataclasses import dataclass

from bidex.base.errors import BidexError
from bidex.base.function import cell_truth_table
from bidex.base.switches import good_states

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
NON_UNATE = "non_unate"


@dataclass(frozen=True)
class Arc:
    pin: str
    side: tuple
    sense: str

    def when(self):
        return "&".join(name if value else f"!{name}" for name, value in self.side)

    def sdf_cond(self):
        return " && ".join(f"{name} == 1'b{value}" for name, value in self.side)

    def label(self):
        state = ".".join(name if value else f"n{name}" for name, value in self.side)
        return f"{self.pin}_when_{state}" if state else self.pin

    def input_edge(self, output_edge):
        if self.sense == POSITIVE:
            return output_edge
        if self.sense == NEGATIVE:
            return "fall" if output_edge == "rise" else "rise"
        raise BidexError(f"arc {self.label()}: a {self.sense} arc has no single input edge")


@dataclass(frozen=True)
class PinArcs:
    pin: str
    conditional: tuple
    sense: str


def evaluator(cell):
    """The cell's Liberty function as a lookup on a dict of input values."""
    table = cell_truth_table(cell)

    def value(assignment):
        return table["".join(str(int(assignment[name])) for name in cell.inputs)]

    return value


def pin_arcs(cell):
    """Conditional arcs per input pin: one per side state under which the pin changes the output."""
    value = evaluator(cell)
    result = []
    for pin in cell.inputs:
        others = [name for name in cell.inputs if name != pin]
        arcs = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, bits))
            low = value({**state, pin: 0})
            high = value({**state, pin: 1})
            if low == high:
                continue
            sense = POSITIVE if high == 1 else NEGATIVE
            arcs.append(Arc(pin, tuple(zip(others, bits)), sense))
        if not arcs:
            raise BidexError(f"cell {cell.name}: pin {pin} never changes the output of {cell.function!r}")
        senses = {arc.sense for arc in arcs}
        overall = senses.pop() if len(senses) == 1 else NON_UNATE
        result.append(PinArcs(pin, tuple(arcs), overall))
    return result


@dataclass(frozen=True)
class Toggle:
    pin: str
    side: tuple
    nets: tuple

    when = Arc.when
    label = Arc.label


def hidden_toggles(cell):
    """Side states under which an input toggle leaves the output still while an internal net switches."""
    states = good_states(cell)
    toggles = []
    for position, pin in enumerate(cell.inputs):
        others = [name for name in cell.inputs if name != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            levels = dict(zip(others, bits))
            low, high = ("".join(str(levels.get(name, value)) for name in cell.inputs) for value in (0, 1))
            before, after = states[low], states[high]
            if before.get(cell.output) != after.get(cell.output):
                continue
            nets = tuple(net for net in cell.internal_nets()
                         if net in before and net in after and before[net] != after[net])
            if nets:
                toggles.append(Toggle(pin, tuple(zip(others, bits)), nets))
    return toggles
