import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from bidex.base.decks import T_START, check_blocks, deck_template, offset_step, parse_blocks, ramp_end, time_step
from bidex.base.errors import BidexError, KitError, NetlistError
from bidex.base.files import write_atomic
from bidex.base.pool import Deck, Pool
from bidex.base.runs import run_line
from bidex.timing.arcs import evaluator
from bidex.timing.model import EDGES
from bidex.timing.sequential import is_sequential, sequential_cell
from bidex.timing.steps import step_rule

CORNER = "typ"
SLEW_NS = 0.0966
LOAD_PF = 0.0234
BOUND_PCT = 10.0
LIGHT_BOUND_PCT = 20.0
WINDOW = 5e-9
SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "paths.tcl"
CONSTANTS = {"1'b0": 0, "1'b1": 1}
RAILS = ("VSS", "VDD")
OPPOSITE = {"rise": "fall", "fall": "rise"}


# VERILOG

TOKEN = re.compile(r"1'b[01]|[A-Za-z_][A-Za-z0-9_]*|[(),.;]|\S")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.DOTALL)
DECLARATIONS = ("input", "output", "wire")


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict
    line: int


@dataclass
class Chain:
    name: str
    path: Path
    ports: list
    inputs: list
    outputs: list
    wires: list
    instances: list


class _Tokens:
    def __init__(self, path, text):
        self.path = path
        blank = COMMENT.sub(lambda match: re.sub(r"[^\n]", " ", match.group(0)), text)
        self.items = [(match.group(0), blank.count("\n", 0, match.start()) + 1) for match in TOKEN.finditer(blank)]
        self.index = 0

    def line(self):
        return self.items[min(self.index, len(self.items) - 1)][1] if self.items else 1

    def fail(self, message):
        raise NetlistError(f"{self.path}:{self.line()}: {message}")

    def peek(self):
        return self.items[self.index][0] if self.index < len(self.items) else None

    def take(self, expected=None):
        word = self.peek()
        if word is None:
            self.fail(f"the file ends where {expected or 'more'} was expected")
        if expected is not None and word != expected:
            self.fail(f"{word!r} where {expected!r} was expected")
        self.index += 1
        return word

    def name(self, what):
        word = self.take()
        if not NAME.fullmatch(word) or word in ("module", "endmodule") + DECLARATIONS:
            self.index -= 1
            self.fail(f"{word!r} is not a {what}")
        return word

    def names(self, what, closing):
        names = [self.name(what)]
        while self.peek() == ",":
            self.take(",")
            names.append(self.name(what))
        self.take(closing)
        return names


def read_chain(path):
    """A structural Verilog module of cell instances with named connections, as the chains in sta/ are written."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: chain not found")
    tokens = _Tokens(path, path.read_text())

    tokens.take("module")
    name = tokens.name("module name")
    tokens.take("(")
    ports = tokens.names("port name", ")")
    tokens.take(";")
    chain = Chain(name, path, ports, [], [], [], [])
    while tokens.peek() != "endmodule":
        if tokens.peek() is None:
            tokens.fail("no endmodule")
        if tokens.peek() in DECLARATIONS:
            kind = tokens.take()
            {"input": chain.inputs, "output": chain.outputs, "wire": chain.wires}[kind].extend(
                tokens.names(f"{kind} name", ";"))
            continue
        line = tokens.line()
        cell = tokens.name("cell name")
        instance = Instance(tokens.name("instance name"), cell, {}, line)
        tokens.take("(")
        while True:
            tokens.take(".")
            pin = tokens.name("pin name")
            tokens.take("(")
            net = tokens.take()
            if net not in CONSTANTS and not NAME.fullmatch(net):
                tokens.index -= 1
                tokens.fail(f"{net!r} is neither a net nor 1'b0 or 1'b1")
            tokens.take(")")
            if pin in instance.pins:
                tokens.fail(f"instance {instance.name}: pin {pin} is connected twice")
            instance.pins[pin] = net
            if tokens.peek() != ",":
                break
            tokens.take(",")
        tokens.take(")")
        tokens.take(";")
        chain.instances.append(instance)
    tokens.take("endmodule")
    if tokens.peek() is not None:
        tokens.fail(f"{tokens.peek()!r} after endmodule; a chain file holds one module")
    return chain


# STAGES

@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    pin: str
    side: tuple
    positive: bool


@dataclass
class TimedChain:
    chain: Chain
    cells: dict
    stages: list

    @property
    def name(self):
        return self.chain.name

    @property
    def input(self):
        return self.chain.inputs[0]

    @property
    def output(self):
        return self.chain.outputs[0]

    def output_edge(self, input_edge):
        inverting = sum(not stage.positive for stage in self.stages) % 2
        return OPPOSITE[input_edge] if inverting else input_edge


def check_chain(kit, chain, corner=CORNER):
    """The kit cells of a chain and its stages from the input port to the output port."""
    where = f"{chain.path}: chain {chain.name}"

    def at(instance):
        return f"{chain.path}:{instance.line}: instance {instance.name} ({instance.cell})"

    # ports and nets
    if sorted(chain.ports) != sorted(chain.inputs + chain.outputs):
        raise NetlistError(f"{where}: the port list {chain.ports} does not match the inputs and outputs declared")
    if len(chain.inputs) != 1 or len(chain.outputs) != 1:
        raise NetlistError(f"{where}: {len(chain.inputs)} inputs and {len(chain.outputs)} outputs; "
                           "a chain has one of each")
    nets = chain.inputs + chain.outputs + chain.wires
    folded = [net.upper() for net in nets]
    for net in nets:
        if net.upper() in RAILS or folded.count(net.upper()) > 1:
            raise NetlistError(f"{where}: net {net} clashes with a rail or another net in ngspice, which ignores case")
    if not chain.instances:
        raise NetlistError(f"{where}: no instances")

    # cells and pins
    cells = {}
    names = set()
    for instance in chain.instances:
        if instance.name in names:
            raise NetlistError(f"{at(instance)}: a second instance of that name")
        names.add(instance.name)
        if instance.cell not in cells:
            try:
                cells[instance.cell] = kit.cell(instance.cell, corner)
            except KitError as error:
                raise KitError(f"{at(instance)}: {error}") from None
        cell = cells[instance.cell]
        expected = set(cell.inputs) | {cell.output}
        if set(instance.pins) != expected:
            raise NetlistError(f"{at(instance)}: connects {sorted(instance.pins)}; the cell has {sorted(expected)}")
        for pin, net in instance.pins.items():
            if net not in CONSTANTS and net not in nets:
                raise NetlistError(f"{at(instance)}: net {net} on pin {pin} is not declared")
        if instance.pins[cell.output] in CONSTANTS:
            raise NetlistError(f"{at(instance)}: output {cell.output} is tied to a constant")

    # drivers
    drivers = {chain.inputs[0]: None}
    for instance in chain.instances:
        net = instance.pins[cells[instance.cell].output]
        if net in drivers:
            other = "the input port" if drivers[net] is None else drivers[net].name
            raise NetlistError(f"{at(instance)}: net {net} is driven by {other} as well")
        drivers[net] = instance
    if chain.outputs[0] not in drivers:
        raise NetlistError(f"{where}: net {chain.outputs[0]} has no driver")
    for instance in chain.instances:
        for pin in cells[instance.cell].inputs:
            net = instance.pins[pin]
            if net not in CONSTANTS and net not in drivers:
                raise NetlistError(f"{at(instance)}: net {net} on pin {pin} has no driver")

    # one timed input per instance
    timed = {}
    for instance in chain.instances:
        pins = [pin for pin in cells[instance.cell].inputs if instance.pins[pin] not in CONSTANTS]
        if len(pins) != 1:
            raise NetlistError(f"{at(instance)}: {len(pins)} inputs on nets; a chain stage has one, its side "
                               "inputs tied to 1'b0 or 1'b1")
        timed[instance.name] = pins[0]

    # path from the output back to the input
    stages = []
    net = chain.outputs[0]
    seen = set()
    while drivers[net] is not None:
        instance = drivers[net]
        if instance.name in seen:
            raise NetlistError(f"{at(instance)}: the path from {chain.outputs[0]} loops through it")
        seen.add(instance.name)
        cell = cells[instance.cell]
        pin = timed[instance.name]
        side = tuple((name, CONSTANTS[instance.pins[name]]) for name in cell.inputs if name != pin)
        value = evaluator(cell)
        low, high = value({**dict(side), pin: 0}), value({**dict(side), pin: 1})
        if low == high:
            state = ", ".join(f"{name}={level}" for name, level in side)
            raise NetlistError(f"{at(instance)}: holds its output at {low} with {state}, so an edge on {pin} "
                               "does not pass")
        stages.append(Stage(instance.name, cell.name, pin, side, high == 1))
        net = instance.pins[pin]
    if net != chain.inputs[0]:
        raise NetlistError(f"{where}: the path from {chain.outputs[0]} does not reach {chain.inputs[0]}")
    return TimedChain(chain, cells, stages[::-1])


# NGSPICE

def chain_deck(kit, timed, corner, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    head, block = deck_template("chain.sp")
    vdd = corner.vdd
    slew = slew_ns * 1e-9

    # instances
    lines = []
    for instance in timed.chain.instances:
        cell = timed.cells[instance.cell]
        nodes = []
        for port in cell.ports:
            if port in RAILS:
                nodes.append(port)
            else:
                net = instance.pins[port]
                nodes.append(RAILS[CONSTANTS[net]] if net in CONSTANTS else net)
        lines.append(f"x{instance.name} {' '.join(nodes)} {cell.name}")

    # runs
    runs = []
    for index, edge in enumerate(EDGES):
        start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        runs.append(block.substitute(
            index=index, input_edge=edge, output_edge=timed.output_edge(edge), v_start=f"{start:g}",
            v_end=f"{end:g}", t_start=f"{T_START:.9g}", t_end=f"{ramp_end(slew):.9g}", step=f"{time_step(slew, corner):.6g}",
            stop=f"{ramp_end(slew) + WINDOW:.9g}", input=timed.input, output=timed.output, v_mid=f"{vdd / 2:g}"))
    return head.substitute(chain=timed.name, input=timed.input, output=timed.output, corner=corner.name,
                           models=kit.models, section=corner.section, netlist=kit.spice, temp=f"{corner.temp:g}",
                           vdd=f"{vdd:g}", instances="\n".join(lines), load=f"{load_pf:g}p", runs="\n".join(runs))


def spice_arrivals(text):
    """Arrival in ns per input edge from a chain deck's result file."""
    arrivals = {}
    for block in parse_blocks(text, "run", ["t_in", "t_out"]):
        edge = block["header"][1]
        arrival = (block["values"]["t_out"] - block["values"]["t_in"]) * 1e9
        if arrival <= 0:
            raise BidexError(f"run {edge}: the output crosses 50 % {-arrival:.4f} ns before the input does")
        arrivals[edge] = arrival
    return arrivals


# OPENSTA

ARRIVAL = re.compile(r"bidex_arrival (\S+) (rise|fall) (\S+) (rise|fall) ([-+0-9.eE]+)")
ALARM = re.compile(r"^\s*(warning|error)\b", re.IGNORECASE)
MISSING_CELL = re.compile(r"module (\S+) not found")


def sta_records(text, where, pattern, names):
    """The bidex_ lines of an OpenSTA run, each matched by pattern with its numbers read, after refusing any
    warning or error and an output that ends before bidex_done."""
    alarms = [line.strip() for line in text.splitlines() if ALARM.match(line)]
    if alarms:
        shown = "".join(f"\n    {line}" for line in alarms[:5])
        raise BidexError(f"{where}: {len(alarms)} warning or error lines from OpenSTA{shown}")
    records, done = [], False
    for number, line in enumerate(text.splitlines(), start=1):
        if line.strip() == "bidex_done":
            done = True
            continue
        if not line.startswith("bidex_"):
            continue
        match = pattern.fullmatch(line.strip())
        try:
            if not match:
                raise ValueError(line)
            groups = [float(value) if name == "number" else value for name, value in zip(names, match.groups())]
        except ValueError:
            raise BidexError(f"{where}: cannot read line {number} of OpenSTA's output: {line.strip()!r}") from None
        records.append((number, groups))
    if not done:
        raise BidexError(f"{where}: OpenSTA's output ends before bidex_done")
    return records


def read_sta(text, timed, library):
    """OpenSTA's arrival in ns per input edge, from the lines paths.tcl prints."""
    where = f"chain {timed.name} against {library}"

    # warnings and errors
    alarms = [line.strip() for line in text.splitlines() if ALARM.match(line)]
    missing = []
    for line in alarms:
        match = MISSING_CELL.search(line)
        if match and match.group(1) not in missing:
            missing.append(match.group(1))
    if missing:
        raise BidexError(f"{where}: OpenSTA cannot link {', '.join(missing)}: not in the library")

    # arrival lines
    arrivals = {}
    for number, (port_in, edge_in, port_out, edge_out, value) in sta_records(
            text, where, ARRIVAL, ("port", "edge", "port", "edge", "number")):
        if (port_in, port_out) != (timed.input, timed.output):
            raise BidexError(f"{where}: line {number} times {port_in} to {port_out}, "
                             f"not {timed.input} to {timed.output}")
        if edge_in in arrivals:
            raise BidexError(f"{where}: OpenSTA finds more than one path end for a {edge_in} at {port_in}")
        expected = timed.output_edge(edge_in)
        if edge_out != expected:
            raise BidexError(f"{where}: OpenSTA gives a {edge_out} at {port_out} for a {edge_in} at {port_in}; "
                             f"the chain's stages give a {expected}")
        arrivals[edge_in] = value
    for edge in EDGES:
        if edge not in arrivals:
            raise BidexError(f"{where}: OpenSTA gives no arrival for a {edge} at {timed.input}")
    return arrivals


def run_script(script, chain, library, folder, settings, read):
    """One OpenSTA run of a script on a chain, its output kept in the build folder and read before its status."""
    binary = shutil.which("sta")
    if binary is None:
        raise BidexError("OpenSTA (sta) is not on PATH")
    library = Path(library)
    if not library.is_file():
        raise BidexError(f"{library}: Liberty not found")
    environment = {**os.environ, "BIDEX_LIBERTY": str(library.resolve()), "BIDEX_VERILOG": str(chain.path.resolve()),
                   "BIDEX_TOP": chain.name, **settings}
    log = Path(folder) / f"{chain.name}.sta.log"
    process = subprocess.run([binary, "-no_init", "-no_splash", "-exit", str(script)], env=environment,
                             stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    write_atomic(log, process.stdout)
    result = read(process.stdout, library)
    if process.returncode != 0:
        raise BidexError(f"chain {chain.name} against {library}: OpenSTA exit status {process.returncode}; see {log}")
    return result


def run_sta(timed, library, folder, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    return run_script(SCRIPT, timed.chain, library, folder,
                      {"BIDEX_SLEW_NS": f"{slew_ns:g}", "BIDEX_LOAD_PF": f"{load_pf:g}"},
                      lambda text, path: read_sta(text, timed, path))


# CHECK

def light_path(timed, load_pf):
    """True for a chain whose port carries no load and whose every stage drives one input pin alone, the last one
    that of a receiver whose output is open, so that written pin capacitance is each stage's whole load."""
    if load_pf != 0:
        return False
    instances = {instance.name: instance for instance in timed.chain.instances}
    stages = {stage.instance for stage in timed.stages}

    def output(instance):
        return instance.pins[timed.cells[instance.cell].output]

    def readers(net):
        return [other for other in instances.values() for pin in timed.cells[other.cell].inputs
                if other.pins[pin] == net]

    for stage in timed.stages:
        loads = readers(output(instances[stage.instance]))
        if len(loads) != 1:
            return False
        receiver = loads[0]
        if receiver.name not in stages and (output(receiver) in timed.chain.outputs or readers(output(receiver))):
            return False
    return True


def path_bound(timed, load_pf):
    return LIGHT_BOUND_PCT if light_path(timed, load_pf) else BOUND_PCT


@dataclass(frozen=True)
class PathResult:
    chain: str
    input_edge: str
    output_edge: str
    sta_ns: float
    spice_ns: float
    bound_pct: float = BOUND_PCT

    @property
    def error_pct(self):
        return 100 * (self.sta_ns - self.spice_ns) / self.spice_ns

    @property
    def passed(self):
        return abs(self.error_pct) <= self.bound_pct


def report(results, timed_chains, library, command):
    lines = [run_line(command), "",
             "| chain | input edge | output edge | OpenSTA (ns) | ngspice (ns) | error | bound | result |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        lines.append(f"| {result.chain} | {result.input_edge} | {result.output_edge} | {result.sta_ns:.4f} | "
                     f"{result.spice_ns:.4f} | {result.error_pct:+.2f} % | {result.bound_pct:g} % | "
                     f"{'pass' if result.passed else 'miss'} |")
    lines += ["", f"OpenSTA read `{library}` with an input transition of {SLEW_NS:g} ns and {LOAD_PF:g} pF on the "
              "output, with no wires. ngspice ran the same chain of kit subcircuits with a straight input ramp of the "
              "same 20 % to 80 % time, the side pins at the rails and the load at the output; each arrival runs from "
              "the input's 50 % crossing to the output's. The error is OpenSTA's arrival less ngspice's, over "
              "ngspice's.", "",
              "| chain | stage | cell | timed pin | side pins | sense |", "|---|---|---|---|---|---|"]
    for timed in timed_chains:
        for stage in timed.stages:
            side = ", ".join(f"{name}={level}" for name, level in stage.side) or "none"
            lines.append(f"| {timed.name} | {stage.instance} | {stage.cell} | {stage.pin} | {side} | "
                         f"{'positive' if stage.positive else 'negative'} |")
    return "\n".join(lines) + "\n"


def paths_command(kit, args):
    corner = kit.corner(args.corner)
    folder = Path(args.build) / "paths" / corner.name
    start = time.time()
    chains = [read_chain(path) for path in args.chains]
    registers = [check_register_chain(kit, chain, corner.name) for chain in chains
                 if sequential_instances(kit, chain, corner.name)]
    timed_chains = [check_chain(kit, chain, corner.name) for chain in chains
                    if not sequential_instances(kit, chain, corner.name)]
    names = [chain.name for chain in chains]
    if len(set(names)) != len(names):
        raise BidexError(f"two chains share a module name: {', '.join(names)}")

    # OPENSTA
    sta_start = time.time()
    sta = {timed.name: run_sta(timed, args.library, folder) for timed in timed_chains}
    checks = {register.name: run_register_sta(register, args.library, folder) for register in registers}
    sta_seconds = time.time() - sta_start

    # NGSPICE
    pool = Pool(kit, args.build, args.jobs)
    corner = step_rule(kit, corner.name, pool)
    decks = [Deck(f"{timed.name}.{corner.name}.chain", chain_deck(kit, timed, corner),
                  check_blocks("run", ["t_in", "t_out"], len(EDGES))) for timed in timed_chains]
    decks += [Deck(f"{register.name}.{corner.name}.register", register_deck(kit, register, corner),
                   check_blocks("run", ["t_in", "t_out"], len(EDGES))) for register in registers]
    texts = pool.run(decks)
    spice = {chain.name: spice_arrivals(text) for chain, text in zip(timed_chains + registers, texts)}

    # REPORT
    results = [PathResult(timed.name, edge, timed.output_edge(edge), sta[timed.name][edge],
                          spice[timed.name][edge], path_bound(timed, LOAD_PF)) for timed in timed_chains
               for edge in EDGES]
    results += [PathResult(register.name, edge, register.capture_edge(edge), checks[register.name][edge][0],
                           spice[register.name][edge]) for register in registers for edge in EDGES]
    command = f"bidex paths {args.library} --chains {' '.join(str(path) for path in args.chains)} --corner {corner.name}"
    text = report(results, timed_chains, args.library, command) + register_report(registers, checks)
    out = folder / "report.md"
    write_atomic(out, text)
    sys.stdout.write(text)
    print(f"{out}: {len(results)} paths in {time.time() - start:.0f} s, OpenSTA {sta_seconds:.1f} s; {pool.summary()}",
          file=sys.stderr)
    misses = [result for result in results if not result.passed]
    for result in misses:
        print(f"bidex: path miss: {result.chain} {result.input_edge} input: OpenSTA {result.sta_ns:.4f} ns against "
              f"ngspice {result.spice_ns:.4f} ns, {result.error_pct:+.2f} %", file=sys.stderr)
    if misses:
        raise BidexError(f"{len(misses)} of {len(results)} timed paths miss their bound; see {out}")


# REGISTER PATHS

def register_report(registers, checks):
    if not registers:
        return ""
    lines = ["", "Each register path runs from the launching flip-flop's clock edge, at the same slew, to the capturing "
             "flip-flop's D pin, for both values the launching one takes. The input edge above is that of its Q, the "
             "output edge that of the D pin. OpenSTA's setup check at the capturing flip-flop, with a "
             f"{PERIOD_NS:g} ns clock, is given beside it:", "",
             "| chain | launching Q | capturing D | arrival (ns) | required (ns) | setup slack (ns) |",
             "|---|---|---|---|---|---|"]
    for register in registers:
        for edge in EDGES:
            arrival, required, slack = checks[register.name][edge]
            lines.append(f"| {register.name} | {edge} | {register.capture_edge(edge)} | {arrival:.4f} | "
                         f"{required:.4f} | {slack:.4f} |")
    return "\n".join(lines) + "\n"


REGISTER_SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "register_path.tcl"
PERIOD_NS = 10.0
REGISTER = re.compile(r"bidex_register (rise|fall) ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+)")


@dataclass
class RegisterChain:
    chain: Chain
    cells: dict
    launch: Instance
    capture: Instance
    middle: TimedChain
    clock: str
    data: str

    @property
    def name(self):
        return self.chain.name

    def capture_edge(self, launch_edge):
        return self.middle.output_edge(launch_edge)


def sequential_instances(kit, chain, corner=CORNER):
    return [instance for instance in chain.instances if is_sequential(kit, instance.cell, corner)]


def check_register_chain(kit, chain, corner=CORNER):
    """A path that starts at one flip-flop's Q and ends at a second one's D, both on the clock port, the launching
    flip-flop fed from the data port and both resets tied off."""
    where = f"{chain.path}: chain {chain.name}"
    flops = sequential_instances(kit, chain, corner)
    if len(flops) != 2:
        raise NetlistError(f"{where}: {len(flops)} flip-flops; a register path has a launching and a capturing one")
    cells = {instance.cell: sequential_cell(kit, instance.cell, corner) for instance in flops}
    if len(chain.inputs) != 2:
        raise NetlistError(f"{where}: {len(chain.inputs)} inputs; a register path has a clock and a data input")
    for instance in flops:
        cell = cells[instance.cell]
        if cell.state.kind != "ff":
            raise NetlistError(f"{chain.path}:{instance.line}: {instance.cell} is not a flip-flop")
        if set(instance.pins) != set(cell.inputs) | set(cell.outputs):
            raise NetlistError(f"{chain.path}:{instance.line}: connects {sorted(instance.pins)}; the cell has "
                               f"{sorted(set(cell.inputs) | set(cell.outputs))}")
        for literal in (cell.state.clear, cell.state.preset):
            if literal and instance.pins[literal.pin] != f"1'b{literal.level(False)}":
                raise NetlistError(f"{chain.path}:{instance.line}: {literal.pin} must be tied to 1'b{literal.level(False)}")
    clocks = {instance.pins[cells[instance.cell].clock] for instance in flops}
    if len(clocks) != 1 or next(iter(clocks)) not in chain.inputs:
        raise NetlistError(f"{where}: the flip-flops are clocked by {sorted(clocks)}, not by one input port")
    clock = next(iter(clocks))
    data = [net for net in chain.inputs if net != clock][0]
    starts = [instance for instance in flops if instance.pins[cells[instance.cell].data] == data]
    if len(starts) != 1:
        raise NetlistError(f"{where}: {len(starts)} flip-flops take their data from {data}, not one")
    launch = starts[0]
    capture = [instance for instance in flops if instance is not launch][0]
    source = launch.pins[watched(cells[launch.cell])]
    target = capture.pins[cells[capture.cell].data]

    # the combinational stages between the two flip-flops, checked as a chain of their own
    middle = [instance for instance in chain.instances if instance not in flops]
    nets = {net for instance in middle for net in instance.pins.values() if net not in CONSTANTS}
    inner = Chain(f"{chain.name}_middle", chain.path, [source, target], [source], [target],
                  sorted(nets - {source, target}), middle)
    return RegisterChain(chain, cells, launch, capture, check_chain(kit, inner, corner), clock, data)


def watched(cell):
    return next(output for output, function in cell.outputs.items() if function == cell.state.variables[0])


def register_deck(kit, register, corner, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    head, block = deck_template("register_path.sp")
    vdd = corner.vdd
    slew = slew_ns * 1e-9
    cells = {**register.middle.cells, **register.cells}
    lines = []
    for instance in register.chain.instances:
        cell = cells[instance.cell]
        nodes = []
        for port in cell.ports:
            if port in RAILS:
                nodes.append(port)
            else:
                net = instance.pins[port]
                nodes.append(RAILS[CONSTANTS[net]] if net in CONSTANTS else net)
        lines.append(f"x{instance.name} {' '.join(nodes)} {cell.name}")
    loads = "\n".join(f"cload_{net} {net} 0 {load_pf:g}p" for net in register.chain.outputs)

    # The launching flip-flop stores the opposite value with a fast pulse, and the clock edge at the grid slew
    # follows 1.5 ns in, as in the arc runs.
    fast = 0.0186e-9 / 0.6
    runs = []
    for index, edge in enumerate(EDGES):
        after = 1 if edge == "rise" else 0
        middle = 1.5e-9 + slew / 0.6 / 2
        clock = [(0, 0), (0.2e-9 - fast / 2, 0), (0.2e-9 + fast / 2, vdd), (0.6e-9 - fast / 2, vdd),
                 (0.6e-9 + fast / 2, 0), (middle - slew / 0.6 / 2, 0), (middle + slew / 0.6 / 2, vdd)]
        data = [(0, vdd * (1 - after)), (0.8e-9 - fast / 2, vdd * (1 - after)), (0.8e-9 + fast / 2, vdd * after)]
        runs.append(block.substitute(
            index=index, launch_edge=edge, capture_edge=register.capture_edge(edge),
            clock_pwl=" ".join(f"{t:.9g} {v:g}" for t, v in clock), data_pwl=" ".join(f"{t:.9g} {v:g}" for t, v in data),
            step=f"{offset_step(slew, corner):.6g}", stop=f"{middle + WINDOW:.9g}", clock=register.clock, v_mid=f"{vdd / 2:g}",
            t_from="1e-09", capture_data=register.middle.output))
    return head.substitute(chain=register.name, launch=register.launch.name, capture=register.capture.name,
                           corner=corner.name, models=kit.models, section=corner.section, netlist=kit.spice,
                           temp=f"{corner.temp:g}", vdd=f"{vdd:g}", clock=register.clock, data=register.data,
                           instances="\n".join(lines), loads=loads, runs="\n".join(runs))


def read_register_sta(text, register, library):
    """OpenSTA's arrival, required time and setup slack in ns at the capturing D pin, per launching Q edge."""
    where = f"chain {register.name} against {library}"
    checks = {}
    for _, (edge, arrival, required, slack) in sta_records(text, where, REGISTER,
                                                           ("edge", "number", "number", "number")):
        if edge in checks:
            raise BidexError(f"{where}: OpenSTA finds more than one path end for a {edge} at the capturing D pin")
        checks[edge] = (arrival, required, slack)
    launch = {}
    for edge in EDGES:
        capture = register.capture_edge(edge)
        if capture not in checks:
            raise BidexError(f"{where}: OpenSTA gives no path to a {capture} at the capturing D pin")
        launch[edge] = checks[capture]
    return launch


def run_register_sta(register, library, folder, slew_ns=SLEW_NS, load_pf=LOAD_PF):
    capture = register.cells[register.capture.cell]
    settings = {"BIDEX_SLEW_NS": f"{slew_ns:g}", "BIDEX_LOAD_PF": f"{load_pf:g}", "BIDEX_CLOCK": register.clock,
                "BIDEX_LAUNCH": f"{register.launch.name}/{watched(register.cells[register.launch.cell])}",
                "BIDEX_CAPTURE": f"{register.capture.name}/{capture.data}", "BIDEX_PERIOD_NS": f"{PERIOD_NS:g}"}
    return run_script(REGISTER_SCRIPT, register.chain, library, folder, settings,
                      lambda text, path: read_register_sta(text, register, path))
