import sys
from pathlib import Path

from bidex.defects import defect_list
from bidex.errors import BidexError
from bidex.files import write_atomic
from bidex.kit import read_cell_list
from bidex.matrix import CLASSES, matrix_for, resistance_text, write_matrix
from bidex.pool import Pool
from bidex.runs import run_line
from bidex.switch import claim_misses
from bidex.udfm import read_udfm, resimulate

NOT_BUILT = {
    "Delay defects": "plan:defect_timing",
    "Weak drive": "plan:finger_opens",
    "Arcs against the shipped tables": "plan:histogram",
}


# SECTIONS

def targets_section(cell, matrix, checks):
    lines = ["## Cell-aware targets", ""]
    for resistance in matrix.resistances:
        rows = [row for row in matrix.rows[resistance] if row.cls == "uncovered"]
        shown = resistance_text(resistance, matrix.model)
        if not rows:
            lines += [f"No row is uncovered at {shown}.", ""]
            continue
        lines += [f"Uncovered rows at {shown}, patterns as {' '.join(cell.inputs)}:", "",
                  "| defects | row | faulty output |", "|---|---|---|"]
        for row in rows:
            faulty = ", ".join(f"{pattern}: {cell.output}={1 - matrix.good[pattern]}" for pattern in sorted(row.row))
            lines.append(f"| {' + '.join(row.defects)} | {{{', '.join(sorted(row.row))}}} | {faulty} |")
        lines.append("")
    agreeing = sum(check.agrees for check in checks)
    lines.append(f"`build/matrix/{cell.name}.udfm` exports these rows. Each of its {len(checks)} tests, one per "
                 f"defect and pattern, was run again as a plain operating point with no starting state, and "
                 f"{agreeing} read the stated output.")
    for check in checks:
        if not check.agrees:
            lines.append(f"- {check.defect} at {check.pattern} ({check.fault}): {check.voltage:.3f} V reads "
                         f"{check.read}, where the file states {check.stated}")
    return lines


def claim_section(cell, misses):
    lines = ["## Switch-level claim", ""]
    if not misses:
        return lines + ["Every switch-level entry of the cell is good, Z or C."]
    lines += [f"{len(misses)} entries are neither good, Z nor C. Each went to ngspice like a C entry.", "",
              "| defect | pattern | switch label |", "|---|---|---|"]
    lines += [f"| {name} | {pattern} | {label} |" for name, pattern, label in misses]
    return lines


def findings_text(cell, matrix, checks, misses, run):
    lines = [f"# Findings for {cell.name}", "", run, "",
             f"Resistances: {', '.join(resistance_text(r, matrix.model) for r in matrix.resistances)}. "
             f"Patterns are written in the order {' '.join(cell.inputs)}.", ""]
    lines += targets_section(cell, matrix, checks) + [""]
    for title, row in NOT_BUILT.items():
        lines += [f"## {title}", "", f"Not built yet. The pending row `{row}` stands for it.", ""]
    lines += claim_section(cell, misses)
    return "\n".join(lines) + "\n"


def summary_text(results, run):
    lines = ["# Findings summary", "", run, "", "| cell | resistance | " + " | ".join(CLASSES) +
             " | marginal | state-dependent | UDFM tests agreeing | claim misses |",
             "|---|---|" + "---|" * len(CLASSES) + "---|---|---|---|"]
    for cell, matrix, checks, misses in results:
        agreeing = f"{sum(check.agrees for check in checks)} of {len(checks)}"
        for resistance in matrix.resistances:
            counts = matrix.counts(resistance)
            marginal, dependent = matrix.marks(resistance)
            lines.append(f"| {cell.name} | {resistance_text(resistance, matrix.model)} | "
                         + " | ".join(str(counts[name]) for name in CLASSES)
                         + f" | {marginal} | {dependent} | {agreeing} | {len(misses)} |")
    return "\n".join(lines) + "\n"


# COMMAND

def qa_command(kit, args):
    names = read_cell_list(args.cells)
    pool = Pool(kit, args.build, args.jobs)
    corner = kit.corner("typ")
    folder = Path(args.build) / "qa"
    run = run_line(f"bidex qa {args.cells} --ref {args.ref} --jobs {args.jobs}")
    results = []
    for name in names:
        cell = kit.cell(name)
        matrix = matrix_for(kit, cell, args.r_short, "spice", pool)
        write_matrix(cell, matrix, args.build)
        path = Path(args.build) / "matrix" / f"{cell.name}.udfm"
        faults = read_udfm(path).get(cell.name, {})
        checks = resimulate(kit, cell, corner, faults, defect_list(cell, r_short=args.r_short), pool)
        misses = claim_misses(cell, matrix.switch)
        write_atomic(folder / f"{cell.name}.md", findings_text(cell, matrix, checks, misses, run))
        results.append((cell, matrix, checks, misses))
        print(f"bidex: {cell.name}: findings written to {folder / (cell.name + '.md')}", file=sys.stderr)
    write_atomic(folder / "summary.md", summary_text(results, run))
    wrong = [(cell.name, check) for cell, _, checks, _ in results for check in checks if not check.agrees]
    if wrong:
        listed = "; ".join(f"{name} {check.defect} at {check.pattern} reads {check.read}" for name, check in wrong)
        raise BidexError(f"{len(wrong)} UDFM tests disagree with their re-simulation: {listed}")
