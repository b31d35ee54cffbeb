import io
import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from bidex.base.errors import BidexError, LibertyError
from bidex.base.files import write_atomic
from bidex.base.function import input_patterns, truth_table
from bidex.base.kit import liberty_numbers
from bidex.timing.arcs import NEGATIVE, POSITIVE, Arc
from bidex.timing.model import TABLES

BOUND_PCT = 25.0
BIN_WIDTH_PCT = 2.5
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
TITLE = "Arcs against the shipped tables"


@dataclass(frozen=True)
class PointError:
    arc: str
    table: str
    slew: float
    load: float
    bidex: float
    kit: float

    @property
    def error(self):
        return 100.0 * (self.bidex - self.kit) / self.kit


@dataclass(frozen=True)
class Bin:
    low: float
    high: float
    count: int


@dataclass
class Side:
    label: str
    key: tuple
    source: object


# ARC MATCHING

def sensitising_states(model):
    """Per input pin, the side patterns (other inputs in model order) under which the pin moves the output,
    each with its sense."""
    table = truth_table(model.function, model.inputs)
    states = {}
    for position, pin in enumerate(model.inputs):
        others = [name for name in model.inputs if name != pin]
        states[pin] = {}
        for pattern in input_patterns(others):
            low = table[pattern[:position] + "0" + pattern[position:]]
            high = table[pattern[:position] + "1" + pattern[position:]]
            if low != high:
                states[pin][pattern] = POSITIVE if high else NEGATIVE
    return states


def arc_label(pin, sense, covered, others, senses, when):
    if covered is None:
        return f"{pin} (unconditional)" if len(senses) == 1 else f"{pin} (unconditional, {sense})"
    if len(covered) == 1:
        pattern = next(iter(covered))
        return Arc(pin, tuple((name, int(bit)) for name, bit in zip(others, pattern)), sense).label()
    return f"{pin} when {when}"


def arc_key(states, pin, sense, when, kind, where):
    """The arc as (pin, sense, sensitising side patterns its condition holds in, timing type), None standing for
    no condition, so that `A2&B1&!B2` and `(A2 * B1)` meet where B2 = 1 cannot move the output."""
    if pin not in states:
        raise LibertyError(f"{where}: related pin {pin} is not an input of the cell")
    others = [name for name in states if name != pin]
    if not when:
        return (pin, sense, None, kind), others
    try:
        holds = truth_table(when, others)
    except BidexError as error:
        raise LibertyError(f"{where}: when of pin {pin}: {error}") from None
    covered = frozenset(pattern for pattern, value in holds.items() if value and pattern in states[pin])
    return (pin, sense, covered, kind), others


def side(states, pin, sense, when, kind, where, source):
    key, others = arc_key(states, pin, sense, when, kind, where)
    label = arc_label(pin, sense, key[2], others, set(states[pin].values()), when)
    if kind != "combinational":
        label = f"{label} ({kind})"
    return Side(label, key, source)


def kit_sides(kit, model, corner, states):
    path = kit.liberty_path(corner)
    where = f"{path}: cell {model.cell}"
    group = kit.shipped_cell(model.cell, corner)
    pins = group.get_groups("pin", model.output)
    if len(pins) != 1:
        raise LibertyError(f"{where}: {len(pins)} groups for the output pin {model.output}")
    sides = []
    for timing in pins[0].get_groups("timing"):
        related = str(timing.get("related_pin") or "").strip('"').split()
        sense = str(timing.get("timing_sense") or "").strip('"')
        kind = str(timing.get("timing_type") or "combinational").strip('"')
        when = str(timing.get("when")).strip('"') if timing.get("when") is not None else ""
        if not related or not sense:
            raise LibertyError(f"{where}: a timing group without related_pin or timing_sense")
        sides += [side(states, pin, sense, when, kind, where, timing) for pin in related]
    return sides


def bidex_sides(model, states):
    where = f"cell model {model.cell}"
    return [side(states, arc.pin, arc.sense, arc.when, "combinational", where, arc) for arc in model.arcs]


def pair_arcs(kit, model, corner="typ"):
    """Model arcs paired with the kit's timing groups by pin, sense and side states; the rest per side."""
    if model.corner != corner:
        raise BidexError(f"cell model {model.cell} is for corner {model.corner}, not {corner}")
    states = sensitising_states(model)
    kit_arcs = kit_sides(kit, model, corner, states)
    ours = bidex_sides(model, states)
    for name, arcs, where in (("kit", kit_arcs, str(kit.liberty_path(corner))), ("bidex", ours, "the cell model")):
        keys = [arc.key for arc in arcs]
        for arc in arcs:
            if keys.count(arc.key) > 1:
                count = keys.count(arc.key)
                raise LibertyError(f"{where}: cell {model.cell}: {count} {name} arcs stand for {arc.label}")
    theirs = {arc.key: arc for arc in kit_arcs}
    pairs = [(arc, theirs[arc.key]) for arc in ours if arc.key in theirs]
    matched = {arc.key for arc in ours}
    unmatched = [("bidex", arc.label) for arc in ours if arc.key not in theirs]
    unmatched += [("kit", arc.label) for arc in kit_arcs if arc.key not in matched]
    return pairs, unmatched


def unmatched_arcs(kit, model, corner="typ"):
    """Arcs found on one side only, as (side, label), side being "bidex" or "kit"."""
    return pair_arcs(kit, model, corner)[1]


# SHIPPED TABLES

def axis(group, key, template, where):
    values = group.get_attributes(key)
    if values:
        return liberty_numbers(values[0], f"{where} {key}")
    if template is not None and key in template:
        return tuple(template[key])
    raise LibertyError(f"{where}: no {key} in the table or its template")


def kit_table(timing, name, templates, where):
    """A shipped table as (slews, loads, rows)."""
    where = f"{where} {name}"
    groups = timing.get_groups(name)
    if len(groups) != 1:
        raise LibertyError(f"{where}: {len(groups)} tables where one is expected")
    group = groups[0]
    template = templates.get(str(group.args[0])) if group.args else None
    if template is not None:
        variables = (template.get("variable_1"), template.get("variable_2"))
        if variables != (SLEW_VARIABLE, LOAD_VARIABLE):
            raise LibertyError(f"{where}: template {group.args[0]} indexes {variables}, not slew then load")
    slews = axis(group, "index_1", template, where)
    loads = axis(group, "index_2", template, where)
    values = group.get_attributes("values")
    if len(values) != 1:
        raise LibertyError(f"{where}: {len(values)} values attributes")
    rows = values[0] if isinstance(values[0], list) else [values[0]]
    rows = [liberty_numbers(row, f"{where} values") for row in rows]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        shape = "x".join(str(len(row)) for row in rows)
        raise LibertyError(f"{where}: values of {len(rows)} rows ({shape}) against a {len(slews)}x{len(loads)} index")
    for row in rows:
        for value in row:
            if not math.isfinite(value) or value == 0:
                raise LibertyError(f"{where}: value {value} cannot be compared against")
    return slews, loads, rows


def position(index, point, what, where):
    if point in index:
        return index.index(point)
    shown = ", ".join(f"{x:g}" for x in index)
    raise BidexError(f"{where}: the kit's {what} {point:g} is not in bidex's index {shown}")


def arc_errors(kit, model, corner="typ"):
    """The error of every model value against the shipped one at each point of the kit's own index."""
    path = kit.liberty_path(corner)
    templates = kit.header(corner).templates
    pairs, _ = pair_arcs(kit, model, corner)
    if not pairs:
        raise BidexError(f"cell {model.cell}: no arc of the cell model has a counterpart in {path}")
    errors = []
    for ours, theirs in pairs:
        arc = ours.source
        where = f"{path}: cell {model.cell} arc {theirs.label}"
        for name, quantity, edge in TABLES:
            slews, loads, rows = kit_table(theirs.source, name, templates, where)
            table_where = f"cell model {model.cell} arc {ours.label} {name}"
            for slew, row in zip(slews, rows):
                i = position(arc.slews, slew, "slew", table_where)
                for load, value in zip(loads, row):
                    j = position(arc.loads, load, "load", table_where)
                    run = arc.runs.get((i, j, edge))
                    if run is None:
                        raise BidexError(f"{table_where}: no run at {slew:g} ns, {load:g} pF")
                    errors.append(PointError(ours.label, name, slew, load, getattr(run, quantity), value))
    return errors


# BOUND

def worst_per_arc(errors):
    if not errors:
        raise BidexError("no error against the shipped tables to judge; the comparison did not run")
    worst = {}
    for entry in errors:
        if entry.arc not in worst or abs(entry.error) > abs(worst[entry.arc].error):
            worst[entry.arc] = entry
    return worst


def outside_bound(errors, bound_pct=BOUND_PCT):
    """The worst entry of every arc whose error lies outside the bound, in the order the arcs were compared."""
    return [entry for entry in worst_per_arc(errors).values() if abs(entry.error) > bound_pct]


# HISTOGRAM

def bin_edge(k, width):
    # Round the edge, so that 3 * 0.1 is the 0.3 that gets printed and not 0.30000000000000004
    return round(k * width, 9)


def bin_index(value, width):
    # Step the floored index until the value sits between the edges as stored, so that a value on an edge
    # always lands in the bin that starts there; 0.3 / 0.1 alone floors to 2.
    k = math.floor(value / width)
    while value < bin_edge(k, width):
        k -= 1
    while value >= bin_edge(k + 1, width):
        k += 1
    return k


def histogram(errors, width_pct=BIN_WIDTH_PCT):
    """Counts per bin of width_pct, each bin holding its low edge; bins without an entry are left out."""
    if not errors:
        raise BidexError("no error against the shipped tables to count; the comparison did not run")
    if not width_pct > 0:
        raise BidexError(f"histogram bin width {width_pct} % is not positive")
    counts = {}
    for entry in errors:
        value = entry.error
        if not math.isfinite(value):
            raise BidexError(f"arc {entry.arc} {entry.table} at {entry.slew:g} ns, {entry.load:g} pF: error {value}")
        k = bin_index(value, width_pct)
        counts[k] = counts.get(k, 0) + 1
    return [Bin(bin_edge(k, width_pct), bin_edge(k + 1, width_pct), counts[k]) for k in sorted(counts)]


def histogram_text(errors, width_pct=BIN_WIDTH_PCT):
    bins = histogram(errors, width_pct)
    lines = ["| error from | error to | entries |", "|---|---|---|"]
    lines += [f"| {item.low:g} % | {item.high:g} % | {item.count} |" for item in bins]
    lines.append(f"| total | | {sum(item.count for item in bins)} |")
    return lines


def write_histogram_png(errors, path, width_pct=BIN_WIDTH_PCT):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    bins = histogram(errors, width_pct)
    figure = Figure(figsize=(7, 3.5))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.bar([item.low for item in bins], [item.count for item in bins], width=width_pct, align="edge",
             color="#4878a8", edgecolor="black", linewidth=0.5)
    axes.set_xlabel(f"error against the shipped table (%), bins of {width_pct:g} %")
    axes.set_ylabel("entries")
    axes.set_title(f"{sum(item.count for item in bins)} entries")
    figure.tight_layout()

    path = Path(path)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    write_atomic(path, buffer.getvalue())
    return path


# SECTION

def counted(count, one, many):
    return f"{count} {one if count == 1 else many}"


def section(errors, bound_pct, png_name, unmatched, width_pct=BIN_WIDTH_PCT):
    """The lines of the findings section, its heading first."""
    worst = worst_per_arc(errors)
    median = statistics.median(abs(entry.error) for entry in errors)
    tables = ", ".join(name for name, _, _ in TABLES)
    lines = [f"## {TITLE}", "",
             f"{counted(len(errors), 'entry', 'entries')} of {counted(len(worst), 'arc', 'arcs')} ({tables}) were "
             f"compared at the points of the kit's own index, the error being (bidex - kit) / kit. Their median "
             f"absolute error is {median:.2f} %.", ""]

    # Outside the bound
    outside = outside_bound(errors, bound_pct)
    if outside:
        lines += [f"{counted(len(outside), 'arc lies', 'arcs lie')} outside the {bound_pct:g} % bound for plain "
                  f"netlists, each shown by its worst entry:", "",
                  "| arc | table | slew (ns) | load (pF) | bidex (ns) | kit (ns) | error |",
                  "|---|---|---|---|---|---|---|"]
        lines += [f"| {entry.arc} | {entry.table} | {entry.slew:g} | {entry.load:g} | {entry.bidex:.4g} | "
                  f"{entry.kit:.4g} | {entry.error:+.2f} % |" for entry in outside]
    else:
        lines.append(f"No arc lies outside the {bound_pct:g} % bound for plain netlists.")
    lines.append("")

    # One side only
    if unmatched:
        lines += ["These arcs are on one side only and were not compared:", ""]
        lines += [f"- {label}, {'bidex' if name == 'bidex' else 'shipped Liberty'} only" for name, label in unmatched]
    else:
        lines.append("Every arc has its counterpart on the other side.")
    lines.append("")

    # Histogram
    lines += [f"Errors per {width_pct:g} % bin; bins without an entry are left out.", ""]
    lines += histogram_text(errors, width_pct)
    lines += ["", f"![Errors against the shipped tables]({png_name})"]
    return lines
