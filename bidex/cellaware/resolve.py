from dataclasses import dataclass, field

from bidex.base.decks import check_blocks, deck_template, exact_number, parse_blocks
from bidex.base.errors import BidexError, MeasureError
from bidex.base.function import cell_truth_table, input_patterns
from bidex.base.netlist import SUPPLIES
from bidex.base.pool import Deck
from bidex.base.switches import good_states

OPEN_OHMS = 1e9
MARGIN = 0.1
SIMULATED = ("C", "X", "wrong")


@dataclass
class Entry:
    label: str
    value: int | None = None
    voltage: float | None = None
    nets: dict = field(default_factory=dict)
    marginal: tuple = ()
    state_dependent: bool = False

    def to_json(self):
        return {"label": self.label, "value": self.value, "voltage": self.voltage, "nets": self.nets,
                "marginal": list(self.marginal), "state_dependent": self.state_dependent}

    @classmethod
    def from_json(cls, data):
        return cls(data["label"], data["value"], data["voltage"], dict(data["nets"]), tuple(data["marginal"]),
                   bool(data["state_dependent"]))


def watched_nets(cell):
    """The output and every net that drives a gate; they carry the marginal band."""
    return list(dict.fromkeys([cell.output] + cell.gate_nets()))


# DEFECTIVE NETLIST

FINGER_SCALED = ("ad", "as", "pd", "ps")


def _device_line(device, drain=None, gate=None, fingers=None):
    """A device line; with fingers, w and the diffusion figures shrink by fingers / ng and l stays."""
    fingers = device.ng if fingers is None else fingers
    share = fingers / device.ng
    params = [f"w={device.w * share:.9g}", f"l={device.l:.9g}", f"ng={fingers}"]
    params += [f"{key}={value * share if key in FINGER_SCALED else value:.9g}" for key, value in device.params
               if key != "m"]
    return " ".join([device.name, drain or device.drain, gate or device.gate, device.source, device.bulk,
                     device.model] + params)


def defective_lines(cell, defect):
    """The kit SPICE devices with the defect's SPICE model applied."""
    by_cdl = {"M" + device.name[1:]: device for device in cell.spice_devices}
    if defect is not None and defect.device is not None and defect.device not in by_cdl:
        raise BidexError(f"cell {cell.name}: defect {defect.name} names no device of {cell.spice_path}")
    lines = []
    for name, device in by_cdl.items():
        hit = defect is not None and defect.device == name
        if hit and defect.kind == "open":
            lines.append(_device_line(device, drain="bidex_open"))
            lines.append(f"Ropen {device.drain} bidex_open {OPEN_OHMS:g}")
        elif hit and defect.kind == "stuck_on":
            lines.append(_device_line(device, gate="VDD" if device.kind == "nmos" else "VSS"))
        elif hit and defect.kind == "finger_open":
            # Keep the device as one line with a finger fewer, because splitting it into ng = 1 instances
            # adds PSP edge capacitance and moves the good cell by 3 % to 6 %.
            lines.append(_device_line(device, fingers=device.ng - 1))
        else:
            lines.append(_device_line(device))
    if defect is not None and defect.kind == "short":
        a, b = defect.nets
        lines.append(f"Rshort {a} {b} {{rshort}}")
    return lines


# DECKS

def _copy_name(index, start):
    return f"p{index}s{start}"


def resolve_deck(kit, cell, corner, defect, wanted, resistances):
    """One deck per defect: a cell copy per pattern and starting state, one op per resistance."""
    if defect is not None and defect.kind == "finger_open":
        raise BidexError(f"cell {cell.name}: {defect.name} has no static SPICE row to resolve")
    head, block = deck_template("dc_patterns.sp")
    vdd = corner.vdd
    states = good_states(cell)
    watched = watched_nets(cell)
    copies, nodesets, lets, names = [], [], [], []
    for index, pattern in enumerate(wanted):
        levels = dict(zip(cell.inputs, pattern))
        for start in (0, 1):
            copy = _copy_name(index, start)
            ports = []
            for port in cell.ports:
                if port in levels:
                    ports.append("VDD" if levels[port] == "1" else "VSS")
                elif port in SUPPLIES:
                    ports.append(port)
                else:
                    ports.append(f"{port}_{copy}")
            copies.append(f"x_{copy} {' '.join(ports)} bidex_cell")
            values = []
            for net, value in states[pattern].items():
                level = vdd * (value if start == 0 else 1 - value)
                node = f"{net}_{copy}" if net == cell.output else f"x_{copy}.{net}"
                values.append(f"v({node})={level:g}")
            if values:
                nodesets.append(".nodeset " + " ".join(values))
            for net in watched:
                node = f"{net}_{copy}" if net == cell.output else f"x_{copy}.{net}"
                name = f"v_{copy}_{net}"
                lets.append(f"let {name} = v({node})")
                names.append(name)
    blocks = []
    for index, value in enumerate(resistances):
        alter = f"alterparam rshort={exact_number(value)}\nreset" if defect is not None and defect.kind == "short" and index else ""
        blocks.append(block.substitute(alter=alter, index=index, value=exact_number(value), lets="\n".join(lets),
                                       names=" ".join(names)))
    text = head.substitute(cell=cell.name, defect=defect.name if defect else "no defect", corner=corner.name,
                           models=kit.models, section=corner.section, netlist=kit.spice,
                           temp=f"{corner.temp:g}", rshort=exact_number(resistances[0]), ports=" ".join(cell.ports),
                           devices="\n".join(defective_lines(cell, defect)), vdd=f"{vdd:g}",
                           copies="\n".join(copies), nodesets="\n".join(nodesets),
                           resistances="\n".join(blocks))
    return text, names


def read_resolved(text, cell, defect, wanted, resistances, names, vdd, labels):
    blocks = parse_blocks(text, "resistance", names)
    if len(blocks) != len(resistances):
        raise MeasureError(f"cell {cell.name}, {defect.name}: {len(blocks)} resistances where {len(resistances)} were run")
    watched = watched_nets(cell)
    result = {}
    for resistance, block in zip(resistances, blocks):
        entries = {}
        for index, pattern in enumerate(wanted):
            voltages = [{net: block["values"][f"v_{_copy_name(index, start)}_{net}".lower()] for net in watched}
                        for start in (0, 1)]
            reads = [1 if volts[cell.output] >= vdd / 2 else 0 for volts in voltages]
            marginal = sorted({net for volts in voltages for net, volt in volts.items()
                               if abs(volt - vdd / 2) < MARGIN * vdd})
            nets = {f"{net}@{start}": volts[net] for start, volts in enumerate(voltages) for net in watched}
            entries[pattern] = Entry(labels[pattern], reads[0], voltages[0][cell.output], nets, tuple(marginal),
                                     reads[0] != reads[1])
        result[resistance] = entries
    return result


def resolve_spice(kit, cell, corner_name, defects, table, resistances, pool):
    """Every C and X entry settled by ngspice at each stated resistance; other entries keep their label."""
    corner = kit.corner(corner_name)
    jobs = []
    for defect in defects:
        wanted = [pattern for pattern, label in table[defect.name].items() if label in SIMULATED]
        if not wanted:
            continue
        values = resistances if defect.kind == "short" else resistances[:1]
        text, names = resolve_deck(kit, cell, corner, defect, wanted, values)
        label = defect.name.replace(" ", "_")
        jobs.append((defect, wanted, values, names,
                     Deck(f"{cell.name}.{corner.name}.dc.{label}", text, check_blocks("resistance", names, len(values)))))
    good = good_cell_deck(kit, cell, corner)
    results = pool.run([good[1]] + [job[-1] for job in jobs])
    check_good_cell(results[0], cell, good[0], corner.vdd)

    resolved = {}
    for (defect, wanted, values, names, _), text in zip(jobs, results[1:]):
        entries = read_resolved(text, cell, defect, wanted, values, names, corner.vdd, table[defect.name])
        if defect.kind != "short":
            entries = {resistance: entries[values[0]] for resistance in resistances}
        resolved[defect.name] = entries
    return resolved


# GOOD CELL

def good_cell_deck(kit, cell, corner):
    wanted = input_patterns(cell.inputs)
    text, names = resolve_deck(kit, cell, corner, None, wanted, (1e3,))
    return names, Deck(f"{cell.name}.{corner.name}.dc.good", text, check_blocks("resistance", names, 1))


def check_good_cell(text, cell, names, vdd):
    expected = cell_truth_table(cell)
    block = parse_blocks(text, "resistance", names)[0]
    for index, pattern in enumerate(input_patterns(cell.inputs)):
        for start in (0, 1):
            volt = block["values"][f"v_{_copy_name(index, start)}_{cell.output}".lower()]
            value = 1 if volt >= vdd / 2 else 0
            if value != expected[pattern]:
                raise MeasureError(f"cell {cell.name}: the good cell gives {volt:.3f} V at {pattern} "
                                   f"from start {start}, where {cell.function!r} gives {expected[pattern]}")
