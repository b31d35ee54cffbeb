import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from bidex.base.errors import BidexError
from bidex.base.files import write_atomic
from bidex.base.kit import corner, read_liberty
from bidex.base.runs import run_line

SYNTH = Path(__file__).resolve().parents[2] / "synth"
DESIGN = "comparator"
SEQUENTIAL_DESIGN = "counter"
DESIGNS = (DESIGN, SEQUENTIAL_DESIGN)
DEPTH = 12

STATISTICS_HEADING = re.compile(r"^\d+(?:\.\d+)*\. Printing statistics\.$", re.MULTILINE)
NEXT_STEP = re.compile(r"^(?:\d+(?:\.\d+)*\. |End of script\.)")
TOTAL_LINE = re.compile(r"^\s*(\d+)\s+(?:([\d.]+)\s+)?cells$")
CELL_LINE = re.compile(r"^\s*(\d+)\s+(?:([\d.]+|-)\s+)?([A-Za-z_$\\][\w$\\.]*)$")
AREA_LINE = re.compile(r"^\s*Chip area for module '\\?(\S+)': ([\d.]+)$")
VERSION_LINE = re.compile(r"^Yosys (\d\S*) \(git sha1", re.MULTILINE)
INSTANCE_LINE = re.compile(r"^\s*(\\?\S+)\s+(\\?\S+)\s*\($")
ASSIGN_LINE = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;$")
SIGNAL = re.compile(r"^\\?[\w$]+(?:\s*\[\d+(?::\d+)?\])?$")
CONSTANT = re.compile(r"'[sS]?[bBoOdDhH]?[0-9a-fA-FxXzZ]")
SHOWN_VALUE = re.compile(r"^\s*\\(\S+)\s+(-?\d+)\s+\S+\s+\S+$")
PROOF_PASSED = "SAT proof finished - no model found: SUCCESS!"
PROOF_FAILED = ("SAT proof finished - model found: FAIL!", "ERROR: Called with -verify and proof did fail!")
INDUCTION_PASSED = "Induction step proven: SUCCESS!"
INDUCTION_FAILED = "SAT temporal induction proof finished - model found for base case: FAIL!"
INDUCTION_UNDECIDED = "Reached maximum number of time steps -> proof failed."
INDUCTION_STEP = re.compile(r"^\[induction step (\d+)\] Solving problem")


@dataclass
class Statistics:
    counts: dict
    areas: dict
    chip_area: float


@dataclass
class Mapping:
    library: str
    counts: dict
    areas: dict
    chip_area: float
    proof: str
    version: str
    map_seconds: float
    proof_seconds: float
    design: str = DESIGN
    depth: int = 0


# LIBRARY

def bare_function(text):
    text = re.sub(r"\s+", "", str(text).strip('"'))
    while True:
        shorter = re.sub(r"\(([A-Za-z_]\w*)\)", r"\1", text)
        if shorter == text:
            return text
        text = shorter


def finite_number(value):
    try:
        return math.isfinite(float(str(value).strip('"')))
    except ValueError:
        return False


def library_cells(path):
    """The library name and cell names of a Liberty, refused when it lacks the inverter or the buffer that abc
    needs."""
    path = Path(path)
    if not path.is_file():
        raise BidexError(f"{path}: Liberty not found")
    library = read_liberty(path)
    cells = {}
    without_area = []
    for cell in library.get_groups("cell"):
        if not finite_number(cell.get("area")):
            without_area.append(str(cell.args[0]))
        inputs, functions = [], []
        for pin in cell.get_groups("pin"):
            direction = str(pin.get("direction")).strip('"')
            if direction == "input":
                inputs.append(str(pin.args[0]))
            elif direction == "output" and pin.get("function") is not None:
                functions.append(bare_function(pin.get("function")))
        cells[str(cell.args[0])] = (inputs, functions)
    if not cells:
        raise BidexError(f"{path}: the Liberty holds no cell")
    # Yosys leaves a cell without an area out of the chip area and says nothing, so such a library is refused.
    if without_area:
        raise BidexError(f"{path}: no area for {', '.join(without_area)}, so the chip area of a mapping would "
                         f"leave {'it' if len(without_area) == 1 else 'them'} out")

    inverters = [name for name, (inputs, functions) in cells.items()
                 if len(inputs) == 1 and functions in ([f"!{inputs[0]}"], [f"{inputs[0]}'"])]
    buffers = [name for name, (inputs, functions) in cells.items()
               if len(inputs) == 1 and functions == [inputs[0]]]
    if not inverters:
        raise BidexError(f"{path}: the Liberty holds no inverter (one input A, function !A), "
                         f"and abc -liberty cannot map without one")
    # The ABC inside Yosys 0.69 dies on signal 11 in its &nf mapper when the library has no buffer, and yosys
    # says only "ABC failed with status B", so such a library is refused here with a plain message.
    if not buffers:
        raise BidexError(f"{path}: the Liberty holds no buffer (one input A, function A), "
                         f"and the ABC of abc -liberty crashes without one")
    return str(library.args[0]), set(cells)


# YOSYS

def yosys_environment(library, netlist, design=DESIGN):
    # abc hangs where TMPDIR is long and TERM unset or dumb, so yosys gets /tmp whatever the caller set; the
    # rest of the environment is left out so that two runs see the same inputs.
    return {"PATH": os.environ.get("PATH", os.defpath), "TMPDIR": "/tmp", "LC_ALL": "C",
            "BIDEX_LIBERTY": str(Path(library).resolve()), "BIDEX_NETLIST": str(Path(netlist).resolve()),
            "BIDEX_DESIGN": design, "BIDEX_DEPTH": str(DEPTH)}


def run_yosys(script, environment, log):
    binary = shutil.which("yosys", path=environment["PATH"])
    if binary is None:
        raise BidexError("yosys is not on PATH; the mapping check cannot run without it")
    start = time.monotonic()
    process = subprocess.run([binary, "-c", str(script)], env=environment, stdin=subprocess.DEVNULL,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout
    write_atomic(log, output)
    return process.returncode, output, time.monotonic() - start


def yosys_failure(script, status, output, log):
    errors = [line.strip() for line in output.splitlines() if line.strip().startswith("ERROR:")]
    reason = "; ".join(errors) if errors else "no ERROR line"
    return BidexError(f"yosys -c {script} failed with status {status} ({reason}); its output is in {log}")


def yosys_version(output):
    found = VERSION_LINE.findall(output)
    if not found:
        raise BidexError("cannot read the Yosys version from its output")
    return found[-1]


# STATISTICS

def read_statistics(output, design=DESIGN):
    """Count and area per cell type of the last stat in a yosys output, and the chip area."""
    headings = list(STATISTICS_HEADING.finditer(output))
    if not headings:
        raise BidexError("cannot parse the yosys output: it holds no statistics")
    lines = []
    for line in output[headings[-1].end():].splitlines():
        if NEXT_STEP.match(line):
            break
        lines.append(line)

    if f"=== {design} ===" not in (line.strip() for line in lines):
        raise BidexError(f"cannot parse the yosys statistics: no section for module {design}")
    totals = [number for number, line in enumerate(lines) if TOTAL_LINE.match(line)]
    if len(totals) != 1:
        raise BidexError(f"cannot parse the yosys statistics: {len(totals)} lines give the cell count")
    total = int(TOTAL_LINE.match(lines[totals[0]]).group(1))

    counts, areas = {}, {}
    for line in lines[totals[0] + 1:]:
        if not line.strip():
            break
        match = CELL_LINE.match(line)
        if match is None:
            raise BidexError(f"cannot parse the yosys statistics line {line.strip()!r}")
        count, area, name = match.groups()
        if name in counts:
            raise BidexError(f"cannot parse the yosys statistics: cell {name} is counted twice")
        counts[name] = int(count)
        if area in (None, "-"):
            raise BidexError(f"the yosys statistics give no area for {name}, and its chip area leaves it out")
        areas[name] = float(area)
    unmapped = sorted(name for name in counts if name.lstrip("\\").startswith("$"))
    registers = [name for name in unmapped if "DFF" in name or "DLATCH" in name]
    if registers:
        raise BidexError(f"the library holds no flip-flop or latch that dfflibmap maps {', '.join(registers)} onto, "
                         f"so the design is left with generic cells")
    if unmapped:
        raise BidexError(f"cells left unmapped by abc: {', '.join(unmapped)}")
    if sum(counts.values()) != total:
        raise BidexError(f"cannot parse the yosys statistics: the cell counts add to {sum(counts.values())}, "
                         f"not to the {total} cells stated")

    chip_areas = [AREA_LINE.match(line) for line in lines if AREA_LINE.match(line)]
    if [match.group(1) for match in chip_areas] != [design]:
        raise BidexError(f"cannot parse the yosys statistics: no chip area for module {design}")
    return Statistics(counts, areas, float(chip_areas[0].group(2)))


def check_cell_names(counts, cells, library, where):
    unmapped = sorted(name for name in counts if name.lstrip("\\").startswith("$"))
    if unmapped:
        raise BidexError(f"{where}: cells left unmapped by abc: {', '.join(unmapped)}")
    foreign = sorted(set(counts) - set(cells))
    if foreign:
        raise BidexError(f"{where}: names cells that {library} does not hold: {', '.join(foreign)}")


# NETLIST

def netlist_cells(path, design=DESIGN):
    """Instances per cell type of a netlist written by write_verilog -noexpr, refusing constants and
    expressions."""
    path = Path(path)
    if not path.is_file():
        raise BidexError(f"{path}: yosys wrote no netlist")
    text = re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.DOTALL)
    modules = re.findall(r"^\s*module\s+\\?(\w+)", text, flags=re.MULTILINE)
    if modules != [design]:
        raise BidexError(f"{path}: holds the modules {modules}, not the one module {design}")

    counts = Counter()
    for number, line in enumerate(text.splitlines(), start=1):
        if CONSTANT.search(line):
            raise BidexError(f"{path}:{number}: drives a constant, which needs a tie cell: {line.strip()!r}")
        assign = ASSIGN_LINE.match(line)
        if assign and not all(SIGNAL.match(side) for side in assign.groups()):
            raise BidexError(f"{path}:{number}: an expression is left unmapped: {line.strip()!r}")
        instance = INSTANCE_LINE.match(line)
        if instance and instance.group(1) != "module":
            counts[instance.group(1).lstrip("\\")] += 1
    if not counts:
        raise BidexError(f"{path}: the netlist holds no cell")
    return dict(counts)


# PROOF

def proof_failed(output):
    return any(line.strip() in PROOF_FAILED + (INDUCTION_FAILED,) for line in output.splitlines())


def read_proof(output):
    """The line of a passed sat proof. A failed proof names its counterexample, and an output without a
    verdict is an undecided proof, which fails too."""
    lines = output.splitlines()
    if proof_failed(output):
        table = [number for number, line in enumerate(lines) if line.strip().startswith("Signal Name")]
        shown = [SHOWN_VALUE.match(line) for line in lines[table[-1] + 1:]] if table else []
        values = ", ".join(f"{match.group(1)}={match.group(2)}" for match in shown if match)
        raise BidexError("the proof fails: the mapped netlist differs from the RTL"
                         + (f", for example at {values}" if values else ""))
    passed = [line.strip() for line in lines].count(PROOF_PASSED)
    if passed != 1:
        raise BidexError(f"the proof is undecided: yosys printed {passed} lines {PROOF_PASSED!r}, not one")
    return PROOF_PASSED


def read_induction(output):
    """The passed line of a proof by temporal induction and its depth. A base case with a model fails with
    its values, and a proof that reaches the depth limit, or prints no verdict, is undecided and fails."""
    lines = [line.strip() for line in output.splitlines()]
    if INDUCTION_FAILED in lines:
        return read_proof(output)
    if INDUCTION_UNDECIDED in lines:
        raise BidexError(f"the sequential proof is undecided: induction did not close within {DEPTH} steps")
    if lines.count(INDUCTION_PASSED) != 1:
        raise BidexError(f"the sequential proof is undecided: yosys printed {lines.count(INDUCTION_PASSED)} lines "
                         f"{INDUCTION_PASSED!r}, not one")
    steps = [int(match.group(1)) for match in map(INDUCTION_STEP.match, lines) if match]
    if not steps:
        raise BidexError("cannot parse the sequential proof: no induction step is printed")
    return INDUCTION_PASSED, steps[-1]


def prove(library, netlist, log, design=DESIGN):
    script = SYNTH / ("prove_sequential.tcl" if design == SEQUENTIAL_DESIGN else "prove.tcl")
    status, output, seconds = run_yosys(script, yosys_environment(library, netlist, design), log)
    if status != 0 and not proof_failed(output) and INDUCTION_UNDECIDED not in output:
        raise yosys_failure(script, status, output, log)
    if design == SEQUENTIAL_DESIGN:
        proof, depth = read_induction(output)
        return proof, depth, seconds
    return read_proof(output), 0, seconds


# MAPPING

def map_design(library, folder, design=DESIGN):
    library = Path(library)
    folder = Path(folder)
    name, cells = library_cells(library)
    if design == SEQUENTIAL_DESIGN and not any(cell.get_groups("ff") for cell in read_liberty(library).get_groups("cell")):
        raise BidexError(f"{library}: the Liberty holds no flip-flop (no cell with an ff group), so synth/{design}.v "
                         f"would keep generic cells")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{design}_mapped.v"
    netlist.unlink(missing_ok=True)

    script = SYNTH / "map.tcl"
    log = folder / "map.log"
    status, output, map_seconds = run_yosys(script, yosys_environment(library, netlist, design), log)
    if status != 0:
        raise yosys_failure(script, status, output, log)
    statistics = read_statistics(output, design)
    check_cell_names(statistics.counts, cells, library, f"the statistics in {log}")
    counts = netlist_cells(netlist, design)
    check_cell_names(counts, cells, library, str(netlist))
    if counts != statistics.counts:
        raise BidexError(f"{netlist}: its cells {counts} differ from the statistics {statistics.counts}")

    proof, depth, proof_seconds = prove(library, netlist, folder / "prove.log", design)
    return Mapping(name, statistics.counts, statistics.areas, statistics.chip_area, proof, yosys_version(output),
                   map_seconds, proof_seconds, design, depth)


def report_text(command, library, mappings):
    lines = [run_line(command), "", f"# Mapping onto {mappings[0][0].library}", ""]
    for mapping, netlist in mappings:
        lines += [f"## synth/{mapping.design}.v", "",
                  f"Yosys {mapping.version} mapped the design with `dfflibmap` and `abc -liberty {library}` "
                  f"(synth/map.tcl) in {mapping.map_seconds:.1f} s and wrote `{netlist}`.", "",
                  "| cell | count | area |", "|---|---:|---:|"]
        for name in sorted(mapping.counts):
            lines.append(f"| {name} | {mapping.counts[name]} | {mapping.areas[name]:.3f} |")
        lines.append(f"| total | {sum(mapping.counts.values())} | {mapping.chip_area:.3f} |")
        if mapping.depth:
            lines += ["", f"The netlist, each cell read from the same Liberty as its function and its ff group, was "
                      f"proved equal to the RTL from a zero start through a miter and `sat -tempinduct -prove trigger 0` "
                      f"(synth/prove_sequential.tcl) in {mapping.proof_seconds:.1f} s. Induction closed at depth "
                      f"{mapping.depth} of at most {DEPTH}:"]
        else:
            lines += ["", f"The netlist, each cell read from the same Liberty as its function, was proved equal to the "
                      f"RTL through a miter and `sat -verify -prove trigger 0` (synth/prove.tcl) in "
                      f"{mapping.proof_seconds:.1f} s:"]
        lines += ["", f"    {mapping.proof}", ""]
    return "\n".join(lines) + "\n"


def map_command(kit, args):
    synth = Path(args.build) / "synth" / corner(args.corner).name
    report = synth / "report.md"
    report.unlink(missing_ok=True)
    mappings = []
    for design in DESIGNS:
        folder = synth / design
        mapping = map_design(args.library, folder, design)
        mappings.append((mapping, folder / f"{design}_mapped.v"))
        counts = ", ".join(f"{mapping.counts[name]} {name}" for name in sorted(mapping.counts))
        depth = f" at depth {mapping.depth}" if mapping.depth else ""
        print(f"bidex: {design} maps onto {counts}; {mapping.proof}{depth}", file=sys.stderr)
    write_atomic(report, report_text(f"bidex map {args.library} --corner {args.corner}", args.library, mappings))
    print(f"bidex: mapping report in {report}", file=sys.stderr)
