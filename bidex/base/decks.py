import math
import re
from decimal import Decimal
from pathlib import Path
from string import Template

from bidex.base.errors import BidexError, MeasureError

T_START = 0.1e-9
STEP_CAP = 2e-12
# A step of slew / 10 left the output slew at the smallest grid point 1.5 % away from a run ten times finer,
# outside the 0.5 % convergence bound, so the step is slew / 20.
STEP_DIVISOR = 20
SPICE = Path(__file__).resolve().parents[2] / "spice"


def deck_template(name):
    """A deck template and the block repeated inside its .control section, which follows .end under a title."""
    path = SPICE / name
    head, marker, rest = path.read_text().partition("\n.end\n")
    title, _, block = rest.strip("\n").partition("\n")
    if not marker or not title.startswith("* ") or not block:
        raise BidexError(f"{path}: no repeated block after .end")
    return Template(head + marker), Template(block + "\n")


# ngspice builds a number's mantissa digit by digit in a double, which holds 15 decimal digits exactly.
DECK_DIGITS = 15


def exact_number(value):
    """The shortest decimal that reads back as the same double, in positional form, for a deck or a name."""
    value = float(value)
    if not math.isfinite(value):
        raise BidexError(f"{value} cannot be written in a deck")
    text = repr(value)
    digits = Decimal(text).normalize().as_tuple().digits
    if len(digits) > DECK_DIGITS:
        raise BidexError(f"{text} cannot be written exactly in a deck: it needs {len(digits)} significant digits, "
                         f"and ngspice reads {DECK_DIGITS}")
    return format(Decimal(text).normalize(), "f")


def offset_step(slew, corner=None):
    """The largest step of a sequential cell's run, 1.5 % under the grid rule. ngspice stopped sg13g2_dfrbp_1 runs
    with 'timestep too small' where a source corner or the stop time fell on a whole or half multiple of the
    largest step, and passed the same runs with the step 1.5 % shorter."""
    return float(f"{time_step(slew, corner) * 0.985:.6g}")


def whole_deck(name):
    """A deck template that is substituted once, with its .control section in place."""
    return Template((SPICE / name).read_text())


def ramp_end(slew):
    """Full ramp time of a straight input whose 20 % to 80 % time is the grid slew."""
    return T_START + slew / 0.6


def time_step(slew, corner=None):
    """The largest step of a run, from the input slew and the corner's divisor."""
    if corner is not None and corner.step_divisor is None:
        raise BidexError(f"corner {corner.name}: no step divisor, because its convergence runs have not run; "
                         f"bidex runs them before any timing deck of the corner")
    divisor = STEP_DIVISOR if corner is None else corner.step_divisor
    return min(slew / divisor, STEP_CAP)


# RESULT FILES

_VALUE = re.compile(r"^\s*(?:[A-Za-z_][A-Za-z0-9_]*\.)?([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_blocks(text, keyword, names):
    """Split a result file into blocks that start with 'KEYWORD index ...' and hold every name once."""
    blocks = []
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        if words[0] == keyword:
            if current is not None:
                blocks.append(current)
            current = {"header": words[1:], "values": {}}
            continue
        match = _VALUE.match(line)
        if current is None or not match:
            raise MeasureError(f"line {number}: cannot read {line.strip()!r}")
        name, value = match.groups()
        try:
            number_value = float(value)
        except ValueError:
            raise MeasureError(f"line {number}: {name} = {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise MeasureError(f"line {number}: {name} = {value!r} is not a finite number")
        current["values"][name.lower()] = number_value
    if current is not None:
        blocks.append(current)
    for block in blocks:
        missing = [name for name in names if name.lower() not in block["values"]]
        if missing:
            raise MeasureError(f"{keyword} {' '.join(block['header'])}: no value for {', '.join(missing)}")
    return blocks


def check_blocks(keyword, names, count):
    def check(text):
        blocks = parse_blocks(text, keyword, names)
        if len(blocks) != count:
            raise MeasureError(f"{len(blocks)} {keyword} blocks where {count} were written")
    return check
