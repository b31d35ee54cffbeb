import argparse
import re
import subprocess
import sys
from pathlib import Path

from bidex.base.decks import check_blocks
from bidex.base.kit import Kit
from bidex.base.pool import Deck, Pool
from bidex.flow.paths import BOUND_PCT, PathResult, chain_deck, check_chain, read_chain, run_sta, spice_arrivals
from bidex.timing.model import EDGES
from bidex.timing.steps import step_rule

ROOT = Path(__file__).resolve().parents[2]
CELL = "sg13g2_inv_1"
PIN = "A"
CASES = (("inverter_into_inverter", 0.0186, 0.0), ("inverter_into_inverter", 0.1, 0.0),
         ("two_inverters_into_inverter", 0.0186, 0.0), ("two_inverters_into_inverter", 0.1, 0.0),
         ("nand2_into_four_inverters", 0.0186, 0.0234), ("nand2_into_four_inverters", 0.0966, 0.0234))
STAND_INS_FF = (2.98, 3.75)
STEPS_FF = [round(2.6 + 0.05 * k, 2) for k in range(29)]


def with_capacitance(text, edge, value_ff):
    """The library with one edge's capacitance of the scanned pin set to a value in fF."""
    start = text.index(f"cell ({CELL})")
    pin = text.index(f"pin ({PIN})", start)
    end = text.index("\n    }\n", pin)
    block, count = re.subn(rf"{edge}_capacitance : [0-9.eE+-]+;", f"{edge}_capacitance : {value_ff / 1000:.6g};",
                           text[pin:end])
    if count != 1:
        raise SystemExit(f"{CELL} pin {PIN}: {count} {edge}_capacitance lines")
    return text[:pin] + block + text[end:]


def written(text, edge):
    start = text.index(f"cell ({CELL})")
    pin = text.index(f"pin ({PIN})", start)
    return float(re.search(rf"{edge}_capacitance : ([0-9.eE+-]+);", text[pin:]).group(1)) * 1000


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("library", type=Path)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--build", type=Path, default=Path("build/scan"))
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "runs" / "pin_capacitance_scan.md")
    args = parser.parse_args()

    # NGSPICE ARRIVALS
    kit = Kit()
    pool = Pool(kit, args.build, jobs=2, quiet=True)
    corner = step_rule(kit, args.corner, pool)
    timed = {name: check_chain(kit, read_chain(ROOT / "tests" / "cases" / f"{name}.v"), args.corner)
             for name, _, _ in CASES}
    decks = [Deck(f"{name}.{args.corner}.s{slew:g}.chain", chain_deck(kit, timed[name], corner, slew, load),
                  check_blocks("run", ["t_in", "t_out"], 2)) for name, slew, load in CASES]
    spice = [spice_arrivals(text) for text in pool.run(decks)]

    # OPEN RECEIVERS AS CAPACITORS
    fanout = "nand2_into_four_inverters"
    stand_ins = {}
    for value in STAND_INS_FF:
        decks = []
        for name, slew, load in CASES:
            if name != fanout:
                continue
            lines = [f"copen_{line.split()[0][-1]} fanout 0 {value:g}f" if line.startswith("xopen_") else line
                     for line in chain_deck(kit, timed[name], corner, slew, load).splitlines()]
            decks.append(Deck(f"{name}.{args.corner}.s{slew:g}.c{value:g}.chain", "\n".join(lines) + "\n",
                              check_blocks("run", ["t_in", "t_out"], 2)))
        stand_ins[value] = [spice_arrivals(text) for text in pool.run(decks)]

    # OPENSTA ALONG THE SCAN
    text = args.library.read_text()
    rows = [(name, slew, edge) for name, slew, _ in CASES for edge in EDGES]
    scans = {}
    for edge in EDGES:
        errors = []
        for value in STEPS_FF:
            library = args.build / f"scan_{edge}_{value:.2f}.lib"
            library.write_text(with_capacitance(text, edge, value))
            found = []
            for (name, slew, load), arrivals in zip(CASES, spice):
                sta = run_sta(timed[name], library, args.build, slew, load)
                found += [PathResult(name, e, timed[name].output_edge(e), sta[e], arrivals[e]).error_pct for e in EDGES]
            errors.append(found)
        scans[edge] = errors

    # REPORT
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    lines = [f"Written by `python doc/runs/pin_capacitance_scan.py {args.library} --corner {args.corner}` at commit "
             f"{commit}.",
             "",
             f"Each line is a copy of the library with one edge's capacitance of {CELL} {PIN} set to the value and the "
             f"other edge as written ({written(text, 'rise'):.3f} fF rise, {written(text, 'fall'):.3f} fF fall). "
             f"OpenSTA times the light paths and the fanout of four of `tests/test_paths.py` on it, against one "
             f"ngspice run of each. A column is one chain, input transition and input edge, and only the columns "
             f"that move with the scanned edge are shown. The scan runs from {STEPS_FF[0]:.2f} fF to {STEPS_FF[-1]:.2f} fF "
             f"in steps of 0.05 fF.",
             ""]
    real = [arrivals for (name, _, _), arrivals in zip(CASES, spice) if name == fanout]
    slews = [slew for name, slew, _ in CASES if name == fanout]
    lines += ["## Open receivers as capacitors", "",
              f"The ngspice arrival of {fanout} with its three open sg13g2_inv_1 as they are and with each replaced by "
              f"a capacitor on the driver's net.", "",
              "| input transition (ns) | input edge | open inverters (ns) | "
              + " | ".join(f"{value:g} fF each (ns)" for value in STAND_INS_FF) + " |",
              "|---" * (3 + len(STAND_INS_FF)) + "|"]
    for k, slew in enumerate(slews):
        for edge in EDGES:
            lines.append(f"| {slew:g} | {edge} | {real[k][edge]:.4f} | "
                         + " | ".join(f"{stand_ins[value][k][edge]:.4f}" for value in STAND_INS_FF) + " |")
    lines.append("")
    heads = [f"{name.replace('_', ' ')}, {slew:g} ns, {edge}" for name, slew, edge in rows]
    for edge in EDGES:
        errors = scans[edge]
        moving = [k for k in range(len(rows)) if max(found[k] for found in errors) - min(found[k] for found in errors) > 0.05]
        lines += [f"## {edge.capitalize()} capacitance", "",
                  "| capacitance (fF) | " + " | ".join(heads[k] for k in moving) + " |",
                  "|---" * (len(moving) + 1) + "|"]
        for value, found in zip(STEPS_FF, errors):
            lines.append(f"| {value:.2f} | " + " | ".join(f"{found[k]:+.1f} %" for k in moving) + " |")
        lines += ["", f"| column | holds within {BOUND_PCT:g} % from (fF) | to (fF) |", "|---|---|---|"]
        common = set(STEPS_FF)
        for k in moving:
            holding = [value for value, found in zip(STEPS_FF, errors) if abs(found[k]) <= BOUND_PCT]
            common &= set(holding)
            span = (f"{holding[0]:.2f} | {holding[-1]:.2f}" if holding else "none | none")
            lines.append(f"| {heads[k]} | {span} |")
        lines += ["", (f"Every column holds from {min(common):.2f} fF to {max(common):.2f} fF." if common
                       else "No scanned value holds every column."), ""]
    args.output.write_text("\n".join(lines))
    print(args.output)


if __name__ == "__main__":
    sys.exit(main())
