import json
import re
import sys
from pathlib import Path

from bidex.base.errors import BidexError
from bidex.base.kit import read_liberty

OUTPUT_TYPES = ("combinational", "rising_edge", "falling_edge", "clear", "preset")

ARC_KEY = re.compile(r"^arc:(?P<cell>[A-Za-z0-9_]+)/(?P<corner>\w+)/(?P<pin>\w+)-(?P<output>\w+)/"
                     r"(?P<kind>unconditional(?:_positive_unate|_negative_unate)?|rising_edge|falling_edge|clear|"
                     r"preset)$")
CELL_KEY = re.compile(r"^[\w*]+:liberty:(?P<cell>[A-Za-z0-9_]+)/(?P<corner>\w+)/present$")
CORNER_KEY = re.compile(r"^[\w*]+:liberty:(?P<corner>\w+)/present$")


HOLD_KEY = re.compile(r"^hold:(?P<cell>[A-Za-z0-9_]+)/(?P<corner>\w+)/(?P<defect>[^/\s]+)/(?P<resistance>[^/\s]+)$")


UDFM_KEY = re.compile(r"^udfm:(?P<cell>[A-Za-z0-9_]+)/(?P<corner>\w+)/(?P<defect>[^/\s]+)/(?P<resistance>[^/\s]+)$")


def hold_key(cell, corner, defect, resistance):
    return f"hold:{cell}/{corner}/{defect.replace(' ', '_')}/{resistance}"


def udfm_key(cell, corner, defect, resistance):
    return f"udfm:{cell}/{corner}/{defect.replace(' ', '_')}/{resistance}"


def hold_problems(stopped, built, rows):
    """Holds that ngspice stopped without a pending row, and rows for holds of a cell, corner and resistance that
    the run held and judged. stopped holds the keys of the stopped holds, built the (cell, corner, resistance)
    triples that the run held."""
    return stopped_problems(stopped, built, rows, HOLD_KEY, "a hold of this defect", "a hold that this run judged")


def resimulation_problems(stopped, built, rows):
    """The same for the re-simulations of UDFM tests over sequences that ngspice stopped or that read otherwise."""
    return stopped_problems(stopped, built, rows, UDFM_KEY, "or read otherwise the re-simulation of a UDFM test of "
                            "this defect", "a UDFM test whose re-simulation agreed in this run")


def stopped_problems(stopped, built, rows, pattern, what, judged):
    keys = {key for _, key, _ in rows}
    problems = [f"{key}: ngspice stopped {what}, and the pending list has no row for it"
                for key in sorted(stopped) if key not in keys]
    for number, key, _ in rows:
        match = pattern.match(key)
        if match and (match["cell"], match["corner"], match["resistance"]) in built and key not in stopped:
            problems.append(f"pending line {number}: {key} names {judged}")
    return problems


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise BidexError(f"{path}: pending list not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, _, reason = text.partition(" ")
        if ":" not in key or not reason.strip():
            raise BidexError(f"{path}:{number}: not a key and a reason: {text!r}")
        rows.append((number, key, reason.strip()))
    return rows


def read_left_out(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        cells = [str(cell) for cell in data["cells"]]
        items = [{name: str(item[name]) for name in ("kind", "key", "cell", "error", "reason")}
                 for item in data["left_out"]]
        return str(data["corner"]), cells, items
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BidexError(f"{path}: cannot read the left-out list: {error}") from None


def library_arcs(path):
    """Per cell of a written Liberty, its output arcs without a when, as (related pin, output, sense, type)."""
    library = read_liberty(path)
    held = {}
    for cell in library.get_groups("cell"):
        arcs = set()
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                kind = str(timing.get("timing_type")).strip('"')
                if timing.get("when") is None and kind in OUTPUT_TYPES:
                    arcs.add((str(timing.get("related_pin")).strip('"'), str(pin.args[0]),
                              str(timing.get("timing_sense")), kind))
        held[str(cell.args[0])] = arcs
    return held


def holds_arc(arcs, match):
    kind = match["kind"]
    for pin, output, sense, timing_type in arcs:
        if pin != match["pin"] or output != match["output"]:
            continue
        if timing_type == "combinational" and kind in ("unconditional", f"unconditional_{sense}"):
            return True
        if kind == timing_type:
            return True
    return False


FIGURE = re.compile(r"(?<![\w.+-])([+-]?\d+(?:\.\d+)?)\s*(%|ps|ns|pF|fF|mV|V)(?!\w)")


def figures(text):
    """Each figure of a text as (value, unit), read as whole numbers so that 2.2 % is not found inside -12.2 %."""
    return [(float(value), unit) for value, unit in FIGURE.findall(text)]


def states_error(reason, error):
    stated = figures(error)
    if len(stated) != 1:
        raise BidexError(f"left-out error {error!r} is not one figure with its unit")
    return stated[0] in figures(reason)


def pending_problems(corner, cells, left_out, rows, held):
    """Left-out items without a pending row that carries their error, pending rows for arcs or cells that this
    run built and the library holds, and cells of the run that are neither in the library nor left out. held is
    None when the whole corner is left out and no library was written."""
    problems = []
    by_key = {}
    for number, key, reason in rows:
        by_key.setdefault(key, []).append((number, reason))

    for item in left_out:
        # A cell that the CI sample does not hold is listed under the release sign-off's own name, because the
        # CI sign-off reads every bidex* row and fails one whose cell it does not build.
        found = by_key.get(item["key"], [])
        if item["kind"] == "cell":
            found = found + by_key.get(item["key"].replace("bidex*:", "bidex:", 1), [])
        if not found:
            problems.append(f"{item['key']} is left out ({item['error']}) and has no pending row")
        elif not any(states_error(reason, item["error"]) for _, reason in found):
            lines = ", ".join(str(number) for number, _ in found)
            problems.append(f"{item['key']} is left out with {item['error']}, which its pending row "
                            f"(line {lines}) does not state")

    if held is not None:
        dropped = {item["cell"] for item in left_out if item["kind"] == "cell"}
        problems += [f"{cell} is in the run's cell list but neither in the {corner} library nor left out"
                     for cell in cells if cell not in held and cell not in dropped]

    for number, key, _ in rows:
        match = CORNER_KEY.match(key)
        if match and match["corner"] == corner and held is not None:
            problems.append(f"pending line {number}: {key} names the {corner} library, which this run wrote")
        arc = ARC_KEY.match(key)
        cell = CELL_KEY.match(key)
        match = arc or cell
        if match is None or held is None or match["corner"] != corner or match["cell"] not in held:
            continue
        if cell or holds_arc(held[match["cell"]], arc):
            problems.append(f"pending line {number}: {key} names what the library holds")
    return problems


def pending_command(kit, args):
    corner = kit.corner(args.corner)
    folder = Path(args.build) / "lib" / corner.name
    name, cells, left_out = read_left_out(folder / f"bidex_{corner.name}.leftout.json")
    if name != corner.name:
        raise BidexError(f"{folder}: the left-out list is of corner {name}, not {corner.name}")
    # A corner left out whole has no library, and its row must stand like any other left-out item.
    whole = any(item["kind"] == "corner" for item in left_out)
    held = None if whole else library_arcs(folder / f"bidex_{corner.name}.lib")
    problems = pending_problems(corner.name, cells, left_out, read_pending(args.pending), held)
    for problem in problems:
        print(f"bidex: {problem}", file=sys.stderr)
    if problems:
        raise BidexError(f"{len(problems)} disagreements between {args.pending} and the {corner.name} library")
    print(f"bidex: {args.pending} agrees with the {len(left_out)} left-out items of {len(cells)} cells", file=sys.stderr)
