import os
import re
import subprocess

import pytest

from bidex.arcs import pin_arcs
from bidex.ecsm import (CONVERGENCE_REFINEMENT, ArcDecks, Point, check_blocks, converged, leakage_deck,
                        leakage_names, read_leakage, read_runs, run_names, time_step)
from bidex.pool import Deck, Pool

SLEW = 0.0966
LOAD = 0.0234
STOP = 2.5e-9


def bidex_runs(kit, tmp_path, cell_name, arc_index=0):
    cell = kit.cell(cell_name)
    arc = pin_arcs(cell)[arc_index].conditional[0]
    decks = ArcDecks(kit, cell, "typ")
    points = [Point(SLEW, LOAD, edge, STOP) for edge in ("rise", "fall")]
    deck = Deck(f"{cell_name}.second", decks.deck(arc, points), check_blocks("run", run_names(), 2))
    text = Pool(kit, tmp_path / "build", jobs=1, quiet=True).run([deck])[0]
    return arc, read_runs(text, arc, points, 1.2)


def hand_deck(kit, tmp_path, body, measures):
    """A deck written out in full, with its own source shapes and .meas lines, run outside the pool."""
    folder = tmp_path / "hand"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text() + "\nset num_threads=1\n")
    text = (f"* second simulation\n.lib \"{kit.models}\" mos_tt\n.include \"{kit.spice}\"\n.temp 25\n"
            f"{body}\n{measures}\n.end\n")
    (folder / "hand.sp").write_text(text)
    environment = dict(os.environ, PDK_ROOT=str(kit.pdk_root), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.MULTILINE):
        values[name.lower()] = float(value)
    return values


# DELAY AND SLEW

def test_nand2_delay_and_slew_against_a_second_deck(kit, tmp_path):
    arc, runs = bidex_runs(kit, tmp_path, "sg13g2_nand2_1")
    assert arc.pin == "A" and arc.when() == "B"

    # Y rises when A falls with B high; the input starts later here and is a PULSE, not a PWL
    ramp = SLEW / 0.6
    body = (f"vdd VDD 0 1.2\nvss VSS 0 0\nvb B 0 1.2\n"
            f"va A 0 pulse(1.2 0 0.4n {ramp}n {ramp}n 4n 10n)\n"
            f"x1 Y A B VDD VSS sg13g2_nand2_1\ncy Y 0 {LOAD}p\n.tran 1p 4n 0 1p")
    measures = "\n".join([
        ".meas tran tin when v(a)=0.6 fall=1",
        ".meas tran tout when v(y)=0.6 rise=1",
        ".meas tran t20 when v(y)=0.24 rise=1",
        ".meas tran t80 when v(y)=0.96 rise=1",
        ".meas tran delay param='tout-tin'",
        ".meas tran slew param='t80-t20'",
    ])
    hand = hand_deck(kit, tmp_path, body, measures)
    run = runs[(SLEW, LOAD, "rise")]
    assert run.delay == pytest.approx(hand["delay"] * 1e9, rel=0.005)
    assert run.transition == pytest.approx(hand["slew"] * 1e9, rel=0.01)
    assert runs[(SLEW, LOAD, "fall")].delay != pytest.approx(run.delay, rel=0.05)


# ENERGY

def test_inverter_energy_against_a_supply_integral(kit, tmp_path):
    arc, runs = bidex_runs(kit, tmp_path, "sg13g2_inv_1")
    run = runs[(SLEW, LOAD, "rise")]

    # Integrate the supply over a longer window and take out the leakage of both states and the load's CV2
    ramp = SLEW / 0.6
    body = (f"vdd VDD 0 1.2\nvss VSS 0 0\nva A 0 pwl(0 1.2 1n 1.2 {1 + ramp}n 0)\n"
            f"x1 Y A VDD VSS sg13g2_inv_1\ncy Y 0 {LOAD}p\n.tran 1p 6n 0 1p")
    measures = "\n".join([
        ".meas tran q integ i(vdd) from=0 to=6n",
        ".meas tran tin when v(a)=0.6 fall=1",
        ".meas tran before find i(vdd) at=0.5n",
        ".meas tran after find i(vdd) at=6n",
    ])
    hand = hand_deck(kit, tmp_path, body, measures)
    leak = -hand["before"] * hand["tin"] - hand["after"] * (6e-9 - hand["tin"])
    energy = 1.2 * (-hand["q"] - leak) - LOAD * 1e-12 * 1.2 ** 2
    assert run.energy == pytest.approx(energy * 1e12, rel=0.02)
    assert 0 < run.energy < 0.5 * LOAD * 1.2 ** 2


# LEAKAGE

def test_leakage_against_operating_point_currents(kit, tmp_path):
    cell = kit.cell("sg13g2_nand2_1")
    corner = kit.corner("typ")
    text, patterns = leakage_deck(kit, cell, corner)
    deck = Deck("leakage.second", text, check_blocks("state", leakage_names(cell), len(patterns)))
    result = Pool(kit, tmp_path / "build", jobs=1, quiet=True).run([deck])[0]
    leakage = read_leakage(result, cell, patterns, 1.2)

    # Both inputs high: the supply and the two input sources all deliver current at 1.2 V
    body = "vdd VDD 0 1.2\nvss VSS 0 0\nva A 0 1.2\nvb B 0 1.2\nx1 Y A B VDD VSS sg13g2_nand2_1"
    measures = ".control\nop\nlet idd = i(vdd)\nlet ia = i(va)\nlet ib = i(vb)\nprint idd ia ib\n.endc"
    hand = hand_deck(kit, tmp_path, body, measures)
    power = -1.2 * (hand["idd"] + hand["ia"] + hand["ib"]) * 1e12
    assert leakage["11"] == pytest.approx(power, rel=1e-3)
    assert -1.2 * hand["idd"] * 1e12 < 0.9 * leakage["11"]


# PIN CAPACITANCE

def test_pin_charge_against_an_input_current_integral(kit, tmp_path):
    arc, runs = bidex_runs(kit, tmp_path, "sg13g2_inv_1")
    ramp = SLEW / 0.6
    body = (f"vdd VDD 0 1.2\nvss VSS 0 0\nva A 0 pwl(0 0 0.3n 0 {0.3 + ramp}n 1.2)\n"
            f"x1 Y A VDD VSS sg13g2_inv_1\ncy Y 0 {LOAD}p\n.tran 1p 3n 0 1p")
    measures = ".meas tran q integ i(va) from=0 to=3n"
    hand = hand_deck(kit, tmp_path, body, measures)
    charge = runs[(SLEW, LOAD, "fall")].input_charge
    assert charge == pytest.approx(-hand["q"] * 1e12, rel=0.01)
    assert 2e-3 < charge / 1.2 < 6e-3


# STEP RULE

def test_the_step_rule_holds_the_convergence_bound_where_slew_over_ten_does_not(kit, tmp_path):
    cell = kit.cell("sg13g2_inv_1")
    arc = pin_arcs(cell)[0].conditional[0]
    decks = ArcDecks(kit, cell, "typ")
    slew, load = decks.slews[0], decks.loads[0]
    points = [Point(slew, load, edge, 0.5e-9) for edge in ("rise", "fall")]
    steps = {"tenth": slew * 1e-9 / 10, "rule": time_step(slew * 1e-9)}
    texts = []
    for name, step in steps.items():
        for refinement in (1, CONVERGENCE_REFINEMENT):
            texts.append(Deck(f"step.{name}.{refinement}", decks.deck(arc, points, refinement=refinement, step=step),
                              check_blocks("run", run_names(), 2)))
    results = Pool(kit, tmp_path / "build", jobs=2, quiet=True).run(texts)
    tenth, tenth_fine, rule, rule_fine = [read_runs(text, arc, points, 1.2) for text in results]
    key = (slew, load, "fall")
    assert not converged(tenth[key].transition, tenth_fine[key].transition)
    for edge in ("rise", "fall"):
        key = (slew, load, edge)
        assert converged(rule[key].transition, rule_fine[key].transition)
        assert converged(rule[key].delay, rule_fine[key].delay)
