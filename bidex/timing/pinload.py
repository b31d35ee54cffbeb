import bisect
import itertools
import statistics

from bidex.base.decks import T_START, deck_template, exact_number, parse_blocks, ramp_end, time_step
from bidex.base.errors import MeasureError
from bidex.timing.model import EDGES

DRIVER = "sg13g2_inv_1"
DRIVE_SLEWS = 3
DRIVE_LOADS = 3
DRIVE_SETTLE = 3e-9
# Driver delay and transition against load are close to straight lines, so 1 fF steps interpolate to well
# under 0.01 fF.
LADDER_FF = tuple(float(step) for step in range(17))
LADDER_LEVELS = (("mid", 0.5), ("low", 0.2), ("high", 0.8))
OPPOSITE = {"rise": "fall", "fall": "rise"}


def drive_slews(cell):
    """The driver's input slews, the first three of the cell's grid."""
    return tuple(cell.grid.slews[:DRIVE_SLEWS])


def drive_loads(loads):
    """The cell's output loads, the first three of its written index, so that they scale with its drive."""
    return tuple(loads[:DRIVE_LOADS])


def ladder_names(level="mid"):
    return [f"t_ladder_{level}_{index}" for index in range(len(LADDER_FF))]


def run_names(output=True):
    names = ["t_drive", "t_pin"] + (["t_out"] if output else [])
    return names + [name for level, _ in LADDER_LEVELS for name in ladder_names(level)]


# DECKS

def driver_line(kit, corner, name, output, input_node):
    driver = kit.cell(DRIVER, corner)
    nodes = {driver.output: output, driver.inputs[0]: input_node, "VDD": "VDD", "VSS": "VSS"}
    return f"{name} {' '.join(nodes[port] for port in driver.ports)} {DRIVER}"


def ladder_lines(kit, corner):
    lines = []
    for index, capacitance in enumerate(LADDER_FF):
        lines.append(driver_line(kit, corner, f"xladder_{index}", f"ladder_{index}", "driver_in"))
        lines.append(f"cladder_{index} ladder_{index} 0 {exact_number(capacitance)}f")
    return "\n".join(lines)


def pin_load_deck(kit, corner, cell, pin, what, sources, loads, runs):
    """The driver and the ladder of drivers into capacitors share the source on driver_in, so every run
    times the real pin and the capacitors under the same input and time steps."""
    head, _ = deck_template("pin_load.sp")
    return head.substitute(cell=cell.name, pin=pin, what=what, driver=DRIVER, corner=corner.name,
                           models=kit.models, section=corner.section, netlist=kit.spice, temp=f"{corner.temp:g}",
                           vdd=exact_number(corner.vdd), sources=sources,
                           driver_line=driver_line(kit, corner.name, "xdriver", pin, "driver_in"),
                           ports=" ".join(cell.ports), loads=loads, ladder=ladder_lines(kit, corner.name),
                           runs="\n".join(runs))


def pin_load_block(corner, index, pin, edge, alters, step, stop, window, output=None, output_edge=None):
    _, block = deck_template("pin_load.sp")
    vdd = corner.vdd
    crossings = []
    for level, fraction in LADDER_LEVELS:
        share = fraction if edge == "rise" else 1 - fraction
        value = exact_number(round(share * vdd, 9))
        crossings += [f"meas tran {name} when v(ladder_{k})={value} {edge}=1 from={window!r}"
                      for k, name in enumerate(ladder_names(level))]
    output_crossing = (f"meas tran t_out when v({output})={exact_number(vdd / 2)} {output_edge}=1 from={window!r}"
                       if output else "")
    names = run_names(output is not None)[2:]
    return block.substitute(index=index, edge=edge, drive_edge=OPPOSITE[edge], alters=alters, step=repr(step),
                            stop=f"{stop:.12g}", pin=pin, v_mid=exact_number(vdd / 2), t_window=repr(window),
                            output_crossing=output_crossing, ladder_crossings="\n".join(crossings),
                            names=" ".join(names))


def output_edge(arc, edge):
    """The output edge that the pin's edge gives under the arc's side state."""
    return next(out for out in EDGES if arc.input_edge(out) == edge)


def arc_points(slews, loads):
    return list(itertools.product(slews, loads, EDGES))


def arc_pin_load_deck(kit, cell, corner, arc, slews, loads):
    """A conditional arc's side state held by sources, the driver's input ramped at each slew, the output
    loaded by each load."""
    vdd = corner.vdd
    sources = [f"v{name.lower()} {name} 0 {exact_number(vdd if value else 0.0)}" for name, value in arc.side]
    sources.append(f"v{arc.pin.lower()} driver_in 0 pwl(0 0 1 0)")
    runs = []
    for index, (slew, load, edge) in enumerate(arc_points(slews, loads)):
        start, end = (vdd, 0.0) if edge == "rise" else (0.0, vdd)
        alters = "\n".join([f"alter cload = {exact_number(load)}p",
                            f"alter @v{arc.pin.lower()}[pwl] = [ 0 {exact_number(start)} {T_START!r} "
                            f"{exact_number(start)} {ramp_end(slew * 1e-9)!r} {exact_number(end)} ]"])
        runs.append(pin_load_block(corner, index, arc.pin, edge, alters, time_step(slew * 1e-9, corner),
                                   ramp_end(slew * 1e-9) + DRIVE_SETTLE, T_START, cell.output,
                                   output_edge(arc, edge)))
    loads_line = f"cload {cell.output} 0 1f"
    return pin_load_deck(kit, corner, cell, arc.pin, f"when \"{arc.when()}\"", "\n".join(sources), loads_line, runs)


def inverted(waves, pin):
    """The same waveforms with one pin's levels turned over, for the input of an inverting driver."""
    turned = type(waves)(waves.vdd)
    turned.lets = list(waves.lets)
    turned.corners = {name: [(time, 1 - level) if name == pin else (time, level) for time, level in corners]
                      for name, corners in waves.corners.items()}
    return turned


# READING

def read_pin_load(text, where, points, output=True):
    """One record per run: the driver's delay to the pin, the arrival at the cell's output, and the ladder's
    delays and transitions, all in s from the driver's input crossing."""
    blocks = parse_blocks(text, "run", run_names(output))
    if len(blocks) != len(points):
        raise MeasureError(f"{where}: {len(blocks)} pin-load runs where {len(points)} were written")
    records = []
    for index, (block, (slew, load, edge)) in enumerate(zip(blocks, points)):
        if block["header"] != [str(index), edge]:
            raise MeasureError(f"{where}: run {' '.join(block['header'])} where run {index} {edge} was written")
        values = block["values"]
        start = values["t_drive"]
        crossings = {level: [values[name] - start for name in ladder_names(level)] for level, _ in LADDER_LEVELS}
        records.append({"slew": slew, "load": load, "edge": edge, "where": f"{where} {edge} at {slew:g} ns, {load:g} pF",
                        "delay": values["t_pin"] - start,
                        "arrival": values["t_out"] - start if output else None,
                        "ladder_delay": crossings["mid"],
                        "ladder_transition": [abs(high - low) for low, high in zip(crossings["low"], crossings["high"])]})
    return records


def ladder_root(residuals, where, what):
    """The ladder capacitance in pF where residuals, one per ladder step and rising, cross zero."""
    if len(residuals) != len(LADDER_FF):
        raise MeasureError(f"{where}: {len(residuals)} ladder figures where {len(LADDER_FF)} were run")
    if any(later <= earlier for earlier, later in zip(residuals, residuals[1:])):
        raise MeasureError(f"{where}: the {what} does not rise along the ladder")
    if not residuals[0] <= 0 <= residuals[-1]:
        raise MeasureError(f"{where}: the {what} lies outside the ladder's {LADDER_FF[0]:g} fF to {LADDER_FF[-1]:g} fF "
                           f"by {(residuals[0] if residuals[0] > 0 else residuals[-1]) * 1e12:+.3f} ps")
    for k in range(len(LADDER_FF) - 1):
        low, high = residuals[k], residuals[k + 1]
        if 0 <= high:
            share = -low / (high - low)
            return (LADDER_FF[k] + share * (LADDER_FF[k + 1] - LADDER_FF[k])) * 1e-3
    raise MeasureError(f"{where}: no ladder interval holds the {what}")


def pin_matched(record):
    """The capacitance that gives the driver the pin's delay."""
    return ladder_root([delay - record["delay"] for delay in record["ladder_delay"]], record["where"],
                       "driver's delay")


def output_matched(record, cell_delay):
    """The capacitance with which the driver's delay and transition and the cell's own delay table give the
    arrival at the cell's output that the transistors give. cell_delay maps a transition in ns to a delay in ns."""
    residuals = [delay + cell_delay(transition * 1e9) * 1e-9 - record["arrival"]
                 for delay, transition in zip(record["ladder_delay"], record["ladder_transition"])]
    return ladder_root(residuals, record["where"], "arrival at the output")


def slew_column(slews, column):
    """Linear interpolation in slew along one load column of a table, carried on past both ends as a timing
    tool does."""
    if len(slews) != len(column) or len(slews) < 2:
        raise MeasureError(f"a column of {len(column)} values over {len(slews)} slews")

    def value(slew):
        k = min(max(bisect.bisect_left(slews, slew) - 1, 0), len(slews) - 2)
        share = (slew - slews[k]) / (slews[k + 1] - slews[k])
        return column[k] + share * (column[k + 1] - column[k])
    return value


def table_delay(table, edge, load):
    """The delay of an arc's table along the slews at one of its loads, for an output edge."""
    if load not in table.loads:
        raise MeasureError(f"arc {table.pin} when {table.when or 'none'}: load {load:g} pF is not in its index")
    j = table.loads.index(load)
    return slew_column(table.slews, [row[j] for row in table.table("delay", edge)])


def pin_capacitance(figures):
    """Rise and fall capacitance of a pin, the median of its figures per pin edge."""
    for edge in EDGES:
        if not figures[edge]:
            raise MeasureError(f"no pin-load figure for a {edge} edge")
    return tuple(statistics.median(figures[edge]) for edge in EDGES)
