import itertools

from bidex.base.errors import BidexError


def input_patterns(inputs):
    """Every input pattern in counting order, the first input as the leftmost bit."""
    return tuple("".join(str(bit) for bit in bits) for bits in itertools.product((0, 1), repeat=len(inputs)))


def read_function(function, inputs):
    """A Liberty function string read by liberty-parser; it may name only the given inputs."""
    from liberty.boolean_functions import parse_boolean_function

    text = str(function).strip('"')
    try:
        expression = parse_boolean_function(text)
    except Exception as error:
        reason = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise BidexError(f"function {text!r}: cannot read it: {reason}") from None
    unknown = sorted(str(symbol) for symbol in expression.free_symbols if str(symbol) not in inputs)
    if unknown:
        raise BidexError(f"function {text!r} names {', '.join(unknown)}, not among the inputs {', '.join(inputs)}")
    return expression


def truth_table(function, inputs):
    """The output per input pattern, 0 or 1."""
    expression = read_function(function, inputs)
    symbols = {str(symbol): symbol for symbol in expression.free_symbols}
    table = {}
    for pattern in input_patterns(inputs):
        assignment = {symbols[pin]: bit == "1" for pin, bit in zip(inputs, pattern) if pin in symbols}
        table[pattern] = 1 if bool(expression.xreplace(assignment)) else 0
    return table


def cell_truth_table(cell):
    try:
        return truth_table(cell.function, cell.inputs)
    except BidexError as error:
        raise BidexError(f"cell {cell.name} ({cell.liberty_path}): {error}") from None
