import itertools
import statistics

from bidex.base.decks import T_START, deck_template, exact_number, parse_blocks, ramp_end, time_step
from bidex.base.errors import MeasureError
from bidex.timing.model import EDGES

DRIVER = "sg13g2_inv_1"
DRIVE_SLEWS = 3
DRIVE_SETTLE = 3e-9
# Driver delay against load is close to a straight line, so 1 fF steps interpolate to well under 0.01 fF.
LADDER_FF = tuple(float(step) for step in range(17))
OPPOSITE = {"rise": "fall", "fall": "rise"}


def drive_slews(cell):
    """The driver's input slews, the first three of the cell's grid."""
    return tuple(cell.grid.slews[:DRIVE_SLEWS])


def ladder_names():
    return [f"t_ladder_{index}" for index in range(len(LADDER_FF))]


def run_names():
    return ["t_drive", "t_pin"] + ladder_names()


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


def pin_load_block(corner, index, pin, edge, alters, step, stop, window):
    _, block = deck_template("pin_load.sp")
    crossings = [f"meas tran {name} when v(ladder_{k})={exact_number(corner.vdd / 2)} {edge}=1 from={window!r}"
                 for k, name in enumerate(ladder_names())]
    return block.substitute(index=index, edge=edge, drive_edge=OPPOSITE[edge], alters=alters, step=repr(step),
                            stop=f"{stop:.12g}", pin=pin, v_mid=exact_number(corner.vdd / 2), t_window=repr(window),
                            ladder_crossings="\n".join(crossings), ladder_names=" ".join(ladder_names()))


def arc_pin_load_deck(kit, cell, corner, arc, slews, load):
    """A conditional arc's side state held by sources, the driver's input ramped at each slew."""
    vdd = corner.vdd
    sources = [f"v{name.lower()} {name} 0 {exact_number(vdd if value else 0.0)}" for name, value in arc.side]
    sources.append(f"v{arc.pin.lower()} driver_in 0 pwl(0 0 1 0)")
    runs = []
    for index, (slew, edge) in enumerate(itertools.product(slews, EDGES)):
        start, end = (vdd, 0.0) if edge == "rise" else (0.0, vdd)
        alters = (f"alter @v{arc.pin.lower()}[pwl] = [ 0 {exact_number(start)} {T_START!r} {exact_number(start)} "
                  f"{ramp_end(slew * 1e-9)!r} {exact_number(end)} ]")
        runs.append(pin_load_block(corner, index, arc.pin, edge, alters, time_step(slew * 1e-9, corner),
                                   ramp_end(slew * 1e-9) + DRIVE_SETTLE, T_START))
    loads = f"cload {cell.output} 0 {exact_number(load)}p"
    return pin_load_deck(kit, corner, cell, arc.pin, f"when \"{arc.when()}\"", "\n".join(sources), loads, runs)


def inverted(waves, pin):
    """The same waveforms with one pin's levels turned over, for the input of an inverting driver."""
    turned = type(waves)(waves.vdd)
    turned.lets = list(waves.lets)
    turned.corners = {name: [(time, 1 - level) if name == pin else (time, level) for time, level in corners]
                      for name, corners in waves.corners.items()}
    return turned


# READING

def matched_capacitance(delay, ladder_delays, where):
    """The capacitance in pF that gives the driver the pin's delay, interpolated along the ladder."""
    if len(ladder_delays) != len(LADDER_FF):
        raise MeasureError(f"{where}: {len(ladder_delays)} ladder delays where {len(LADDER_FF)} were run")
    if any(later <= earlier for earlier, later in zip(ladder_delays, ladder_delays[1:])):
        raise MeasureError(f"{where}: the driver's delay does not rise along the ladder")
    if not ladder_delays[0] <= delay <= ladder_delays[-1]:
        raise MeasureError(f"{where}: the pin gives the driver a delay of {delay * 1e12:.3f} ps, outside the "
                           f"ladder's {ladder_delays[0] * 1e12:.3f} ps to {ladder_delays[-1] * 1e12:.3f} ps "
                           f"({LADDER_FF[0]:g} fF to {LADDER_FF[-1]:g} fF)")
    for k in range(len(LADDER_FF) - 1):
        low, high = ladder_delays[k], ladder_delays[k + 1]
        if delay <= high:
            share = (delay - low) / (high - low)
            return (LADDER_FF[k] + share * (LADDER_FF[k + 1] - LADDER_FF[k])) * 1e-3
    raise MeasureError(f"{where}: no ladder interval holds the delay")


def read_pin_load(text, where, slews):
    """The matched capacitance in pF for each pin edge, one figure per slew."""
    blocks = parse_blocks(text, "run", run_names())
    wanted = list(itertools.product(slews, EDGES))
    if len(blocks) != len(wanted):
        raise MeasureError(f"{where}: {len(blocks)} pin-load runs where {len(wanted)} were written")
    figures = {edge: [] for edge in EDGES}
    for index, (block, (slew, edge)) in enumerate(zip(blocks, wanted)):
        if block["header"] != [str(index), edge]:
            raise MeasureError(f"{where}: run {' '.join(block['header'])} where run {index} {edge} was written")
        values = block["values"]
        start = values["t_drive"]
        ladder = [values[name] - start for name in ladder_names()]
        figures[edge].append(matched_capacitance(values["t_pin"] - start, ladder, f"{where} {edge} at {slew:g} ns"))
    return figures


def pin_capacitance(entries):
    """Rise and fall capacitance of a pin, the median over its states and the driver's slews."""
    return tuple(statistics.median(value for entry in entries for value in entry[edge]) for edge in EDGES)
