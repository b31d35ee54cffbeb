from dataclasses import dataclass

from bidex.base.errors import BidexError, KitError, LibertyError, NetlistError
from bidex.base.function import input_patterns, truth_table


@dataclass(frozen=True)
class PinFault:
    pin: str
    stuck: int
    row: frozenset
    values: tuple

    @property
    def name(self):
        return f"{self.pin}/{self.stuck}"


def good_row(function, inputs):
    """The good output per pattern, in pattern order."""
    table = truth_table(function, inputs)
    return tuple(table[pattern] for pattern in input_patterns(inputs))


def pin_faults(function, inputs, output):
    inputs = list(inputs)
    if len(set(inputs)) != len(inputs) or output in inputs:
        text = str(function).strip('"')
        raise BidexError(f"function {text!r}: inputs {', '.join(inputs)} and output {output} are not distinct pins")
    good = good_row(function, inputs)
    order = input_patterns(inputs)
    index = {pattern: number for number, pattern in enumerate(order)}

    # INPUT FAULTS
    faults = []
    for position, pin in enumerate(inputs):
        for stuck in (0, 1):
            values = tuple(good[index[pattern[:position] + str(stuck) + pattern[position + 1:]]] for pattern in order)
            faults.append(_fault(pin, stuck, values, good, order))

    # OUTPUT FAULTS
    for stuck in (0, 1):
        faults.append(_fault(output, stuck, (stuck,) * len(order), good, order))
    return tuple(faults)


def _fault(pin, stuck, values, good, order):
    row = frozenset(pattern for pattern, faulty, expected in zip(order, values, good) if faulty != expected)
    return PinFault(pin, stuck, row, values)


def collapse(faults):
    """Equivalence classes of faults with the same faulty function, in first-seen order."""
    classes = {}
    for fault in faults:
        classes.setdefault(fault.values, []).append(fault)
    return tuple(tuple(members) for members in classes.values())


def cell_pin_faults(kit, name):
    if name not in kit.cdl_cells:
        raise KitError(f"cell {name}: not in the kit CDL {kit.cdl}")
    pininfo = kit.cdl_cells[name].pininfo
    if not pininfo:
        raise NetlistError(f"cell {name}: no *.PININFO line in {kit.cdl}")
    inputs = [pin for pin, direction in pininfo.items() if direction == "I"]
    outputs = [pin for pin, direction in pininfo.items() if direction == "O"]
    if len(outputs) != 1:
        raise NetlistError(f"cell {name}: {len(outputs)} outputs in {kit.cdl}; pin faults are built for single-output cells")
    output = outputs[0]

    # SHIPPED FUNCTION
    group = kit.shipped_cell(name)
    pins = {str(pin.args[0]): pin for pin in group.get_groups("pin")}
    if output not in pins or pins[output].get("function") is None:
        raise LibertyError(f"cell {name}: no function on pin {output} in {kit.liberty_path('typ')}")
    function = str(pins[output].get("function")).strip('"')

    try:
        return pin_faults(function, inputs, output)
    except BidexError as error:
        raise BidexError(f"cell {name}: {error}") from None
