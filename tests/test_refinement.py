import json
import re
from types import SimpleNamespace

import pytest

from bidex.base.decks import T_START, ramp_end
from bidex.base.function import cell_truth_table
from bidex.cli import main
from bidex.timing import library
from bidex.timing.ecsm import CROSSING_NAMES, ROUNDS, CellPlan
from bidex.timing.heldout import midpoint
from bidex.timing.library import cell_left_out, cell_misses
from bidex.timing.model import FRACTIONS
from bidex.timing.pinload import ladder_names

VDD = 1.2
RECEIVER_INPUT = 0.00375


# ANALYTIC SURFACES

def flat(slew, load):
    return 0.012 + 0.08 * slew + 2.5 * load


SLOW = 1.263
HEAVY = 0.18


def bend(slew, load):
    # The bend starts on the grid lines 1.263 ns and 0.18 pF, so the table is exact everywhere except in the
    # one interval pair past both, where the midpoint misses by 8.1 %.
    return flat(slew, load) + 30.0 * max(0.0, slew - SLOW) * max(0.0, load - HEAVY) ** 2


KNEE = 0.05


def knee(slew, load):
    # A 40 ps jump at 0.05 pF: halving the interval around it leaves the midpoint half a jump from the
    # interpolated value, so no number of rounds can mend it.
    return flat(slew, load) + (0.04 if load > KNEE else 0.0)


def transition(slew, load):
    return 0.01 + 0.3 * slew + 4.0 * load


# FAKE SIMULATOR

HEADER = re.compile(r'^echo "(\w+) (\d+) (\S+)" >> result\.txt$')
LOAD = re.compile(r"^alter c(?:load|ext) = (\S+)p$")
RAMP = re.compile(r"^alter @vin\[pwl\] = \[ 0 \S+ (\S+) \S+ (\S+) \S+ \]$")


def deck_blocks(text):
    """The runs of a deck's control section: header words, load in pF and input slew in ns."""
    blocks = []
    for line in text.splitlines():
        line = line.strip()
        match = HEADER.match(line)
        if match:
            blocks.append({"keyword": match.group(1), "index": match.group(2), "word": match.group(3)})
            continue
        match = LOAD.match(line)
        if match:
            blocks[-1]["load"] = float(match.group(1))
            continue
        match = RAMP.match(line)
        if match:
            start, end = (float(value) for value in match.groups())
            blocks[-1]["slew"] = (end - start) * 0.6 * 1e9
    return blocks


class SurfacePool:
    """Answers each deck with the result text ngspice would print, taking delay from an analytic surface
    per cell and transition from a plane, so that interpolation misses only where the surface bends."""

    def __init__(self, kit, surfaces):
        self.kit = kit
        self.surfaces = surfaces
        self.batches = []
        self.decks_run = 0
        self.cache_hits = 0
        self.ngspice_seconds = 0.0

    def summary(self):
        return f"{self.decks_run} decks run from surfaces"

    def run(self, decks):
        decks = list(decks)
        self.batches.append({deck.name: deck_blocks(deck.text) for deck in decks})
        writers = {"probe": self.arc_values, "sweep": self.arc_values, "convergence": self.arc_values,
                   "step": self.arc_values, "leakage": self.leakage_values, "receiver": self.receiver_values,
                   "playback": self.playback_values, "pin_load": self.pin_load_values}
        results = []
        for deck in decks:
            cell, _, kind = deck.name.split(".")[:3]
            write = writers[re.sub(r"r\d+$", "", kind)]
            lines = []
            for block in deck_blocks(deck.text):
                lines.append(f"{block['keyword']} {block['index']} {block['word']}")
                lines += [f"{name} = {value:.12e}" for name, value in write(cell, block).items()]
            text = "\n".join(lines) + "\n"
            if deck.check is not None:
                deck.check(text)
            results.append(text)
            self.decks_run += 1
        return results

    def swept(self, batch, cell):
        """The (slew, load) pairs of one batch's sweep decks for a cell; the slew read back from the ramp is
        rounded to 1e-6 ns."""
        return {(round(block["slew"], 6), block["load"]) for name, blocks in self.batches[batch].items()
                if name.startswith(f"{cell}.typ.sweep") for block in blocks}

    def arc_values(self, cell, block):
        edge, slew, load = block["word"], block["slew"], block["load"]
        t_in = (T_START + ramp_end(slew * 1e-9)) / 2
        delay = self.surfaces[cell](slew, load) + (0.002 if edge == "fall" else 0.0)
        slope = transition(slew, load) / 0.6
        values = {"t_in": t_in}
        for name, fraction in zip(CROSSING_NAMES, FRACTIONS):
            values[name] = t_in + (delay + (fraction - 0.5) * slope) * 1e-9
        charge = load * 1e-12 * VDD
        start, end = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
        values.update(q_supply=-(charge if edge == "rise" else 0.0) - 1e-15,
                      q_ground=(charge if edge == "fall" else 0.0) + 1e-15,
                      q_input=4.5e-15 if edge == "rise" else -4.2e-15, q_input_ramp=3.4e-15,
                      i_supply_start=-4e-11, i_ground_start=4e-11, v_output_start=start, v_output_end=end)
        return values

    def pin_load_values(self, cell, block):
        # The pin loads the driver as 2.5 fF does on a ladder of 3 ps a fF, whose transition stays at 50 ps, and
        # the output arrives as the surface gives for that transition.
        start, transition = 1e-10, 0.05
        delay = self.surfaces[cell](transition, block["load"]) + (0.002 if block["word"] == "rise" else 0.0)
        values = {"t_drive": start, "t_pin": start + 27.5e-12, "t_out": start + 27.5e-12 + delay * 1e-9}
        for level, offset in (("mid", 0.0), ("low", -0.5), ("high", 0.5)):
            values.update({name: start + (20 + 3 * k) * 1e-12 + offset * transition * 1e-9
                           for k, name in enumerate(ladder_names(level))})
        return values

    def leakage_values(self, cell, block):
        model = self.kit.cell(cell)
        values = {"i_supply": -5e-11, "v_output": cell_truth_table(model)[block["word"]] * VDD}
        values.update({f"i_{name}": 0.0 for name in model.inputs})
        return values

    def receiver_values(self, cell, block):
        charge = RECEIVER_INPUT * 1e-12 * VDD
        return {"q_input": -charge if block["word"] == "rise" else charge}

    def playback_values(self, cell, block):
        t_in = 0.2e-9
        return {"t_in": t_in, "t_chain": t_in + 0.05e-9, "t_play": t_in + 0.05e-9}


def drive(plan, pool):
    """The loop of characterise_cells for one plan, yielding the plan after each round."""
    plan.read_probes(pool.run(plan.probe_decks()))
    while not plan.done:
        plan.read_round(pool.run(plan.round_decks()))
        yield plan


# REFINEMENT

def test_a_miss_adds_the_midpoints_of_its_intervals_and_runs_them_in_the_next_round(kit):
    cell = kit.cell("sg13g2_inv_1")
    assert SLOW == cell.grid.slews[-2] and HEAVY == cell.grid.loads[-2]
    plan = CellPlan(kit, cell, "typ")
    pool = SurfacePool(kit, {cell.name: bend})
    rounds = drive(plan, pool)

    next(rounds)
    first = {entry["arc"]: entry for entry in plan.heldout}["A"]
    assert not first["pass"] and first["conditional"]
    assert first["worst_pct"] == pytest.approx(8.1, abs=0.05)
    slews, loads = plan.decks.slews, plan.decks.loads
    added = (midpoint(slews, len(slews) - 2), midpoint(loads, len(loads) - 2))
    assert added == (1.8852, 0.24)
    assert (first["slew"], first["load"]) == added
    assert plan.added == {"slews": [1.8852], "loads": [0.24]}
    assert not plan.done

    # The midpoint itself was run as a held-out point in round 0 and is not run again
    before = pool.swept(1, cell.name)
    next(rounds)
    swept = pool.swept(2, cell.name)
    lines = {(1.8852, load) for load in plan.loads} | {(slew, 0.24) for slew in plan.slews}
    assert lines - swept == {added}
    assert added in before
    assert not swept & before
    assert plan.done and plan.round == 2
    assert next(rounds, None) is None

    model = plan.model()
    assert model.heldout["pass"]
    assert all(entry["pass"] for entry in model.heldout["arcs"])
    assert model.slews == tuple(sorted(slews + (1.8852,)))
    assert model.loads == tuple(sorted(loads + (0.24,)))
    assert cell_misses(model, []) == []


def test_a_plane_passes_in_the_first_round_and_adds_nothing(kit):
    cell = kit.cell("sg13g2_inv_1")
    plan = CellPlan(kit, cell, "typ")
    assert len(list(drive(plan, SurfacePool(kit, {cell.name: flat})))) == 1
    assert plan.added == {"slews": [], "loads": []}
    assert plan.model().heldout["pass"]


def test_the_written_capacitance_is_the_input_charge_over_swing_of_the_whole_run(kit):
    cell = kit.cell("sg13g2_inv_1")
    plan = CellPlan(kit, cell, "typ")
    list(drive(plan, SurfacePool(kit, {cell.name: flat})))
    model = plan.model()

    # A rising input gives the falling output, whose runs draw 4.2 fC over 1.2 V
    assert model.capacitance["A"] == (pytest.approx(0.0035), pytest.approx(0.00375))
    assert model.at_pin_capacitance["A"] == (pytest.approx(0.0025), pytest.approx(0.0025))
    assert model.matched_capacitance["A"] != model.capacitance["A"]


def test_a_miss_in_the_last_round_stops_the_loop_and_fails_the_cell(kit):
    cell = kit.cell("sg13g2_nand2_1")
    plan = CellPlan(kit, cell, "typ")
    pool = SurfacePool(kit, {cell.name: knee})
    passes = [{entry["arc"]: entry["pass"] for entry in stage.heldout} for stage in drive(plan, pool)]

    assert len(passes) == ROUNDS and plan.round == ROUNDS and plan.done
    assert all(not state["A_when_B"] and not state["B_when_A"] for state in passes)
    assert all(pool.swept(batch, cell.name) for batch in range(1, ROUNDS + 1))
    assert plan.added["loads"] == [0.0519, 0.04545, 0.048675]

    # The fourth check still misses, in the newest interval next to the knee
    model = plan.model()
    newest = midpoint(plan.loads, plan.loads.index(0.048675))
    assert {entry["load"] for entry in model.heldout["arcs"]} == {newest}
    assert not model.heldout["pass"]
    assert model.heldout["omitted"] == ["A (unconditional)", "B (unconditional)"]
    misses = cell_misses(model, [])
    assert [text.split(" ")[1] for _, text, _ in misses] == ["A_when_B", "B_when_A"]
    item = cell_left_out(model, "typ", misses)
    conditional = [entry for entry in model.heldout["arcs"] if entry["conditional"]]
    worst = max(conditional, key=lambda entry: abs(entry["worst_pct"]))
    assert item["key"] == "bidex*:liberty:sg13g2_nand2_1/typ/present"
    assert item["error"] == f"{worst['worst_pct']:+.1f} %"


def surface_library(kit, tmp_path, monkeypatch, surfaces):
    """A library run on analytic surfaces, with the command's exit status and its build folder."""
    pool = SurfacePool(kit, surfaces)
    monkeypatch.setattr(library, "Pool", lambda kit, build, jobs: pool)
    # The surfaces are not the kit's, so the kit median is given here to keep the corner in.
    monkeypatch.setattr(library, "arc_errors", lambda kit, model, corner: [SimpleNamespace(error=1.0)])
    cells = tmp_path / "cells.txt"
    cells.write_text("".join(f"{name}\n" for name in surfaces))
    build = tmp_path / "build"
    return main(["library", str(cells), "--build", str(build), "--jobs", "1"]), build


def test_the_library_leaves_out_a_cell_that_misses_after_the_last_round(kit, tmp_path, monkeypatch, capsys):
    status, build = surface_library(kit, tmp_path, monkeypatch, {"sg13g2_inv_1": flat, "sg13g2_nand2_1": knee})
    assert status == 0

    folder = build / "lib" / "typ"
    left_out = json.loads((folder / "bidex_typ.leftout.json").read_text())
    assert left_out["cells"] == ["sg13g2_inv_1", "sg13g2_nand2_1"]
    items = {item["key"]: item for item in left_out["left_out"]}
    cell = items["bidex*:liberty:sg13g2_nand2_1/typ/present"]
    assert cell["kind"] == "cell"
    assert cell["reason"].startswith("held-out A_when_B ") and "; held-out B_when_A " in cell["reason"]
    assert set(items) == {"bidex*:liberty:sg13g2_nand2_1/typ/present",
                          "arc:sg13g2_nand2_1/typ/A-Y/unconditional", "arc:sg13g2_nand2_1/typ/B-Y/unconditional"}

    text = (folder / "bidex_typ.lib").read_text()
    assert "cell (sg13g2_inv_1)" in text and "sg13g2_nand2_1" not in text
    assert "sg13g2_nand2_1/typ/present is left out of the library: held-out A_when_B" in capsys.readouterr().err


def test_a_failed_library_run_leaves_no_older_library_behind(kit, tmp_path, monkeypatch):
    status, build = surface_library(kit, tmp_path, monkeypatch, {"sg13g2_inv_1": flat})
    assert status == 0
    folder = build / "lib" / "typ"
    written = [folder / name for name in ("bidex_typ.lib", "bidex_typ.heldout.md", "bidex_typ.leftout.json")]
    assert all(path.is_file() for path in written)

    # The held-out report fails after the left-out list is known, as a constraint table the kit lacks does.
    def missing_table(*args):
        raise library.LibertyError("cell sg13g2_inv_1: the kit has no setup_rising rise table of A to B")

    monkeypatch.setattr(library, "held_out_report", missing_table)
    assert surface_library(kit, tmp_path, monkeypatch, {"sg13g2_inv_1": flat})[0] == 1
    assert not any(path.exists() for path in written)
