import os
import re
import subprocess

import pytest

from bidex.base.decks import check_blocks, time_step
from bidex.base.pool import Deck, Pool
from bidex.timing.arcs import hidden_toggles, pin_arcs
from bidex.timing.clocked import (ClockedArc, ClockedDecks, arc_start_state, read_arc_runs, read_states, start_voltages,
                                  state_deck)
from bidex.timing.constraints import (ConstraintPoint, Search, constraint_deck, read_steps, search_result, start_state,
                                      whole_bracket)
from bidex.timing.ecsm import (CONVERGENCE_REFINEMENT, INPUT_POWER_SETTLE, ArcDecks, RunPoint, converged,
                               input_power_deck, input_power_names, internal_energy, leakage_deck, leakage_names,
                               read_input_power, read_leakage, read_runs, run_names)
from bidex.timing.sequential import sequential_cell

SLEW = 0.0966
LOAD = 0.0234
STOP = 2.5e-9
ENERGY_TOLERANCE = 0.005


def bidex_runs(kit, tmp_path, cell_name, arc_index=0, slew=SLEW, load=LOAD, stop=STOP):
    cell = kit.cell(cell_name)
    arc = pin_arcs(cell)[arc_index].conditional[0]
    decks = ArcDecks(kit, cell, "typ")
    points = [RunPoint(slew, load, edge, stop) for edge in ("rise", "fall")]
    deck = Deck(f"{cell_name}.second", decks.deck(arc, points), check_blocks("run", run_names(), 2))
    text = Pool(kit, tmp_path / "build", jobs=1, quiet=True).run([deck])[0]
    return arc, read_runs(text, arc, points, 1.2)


def hand_deck(kit, tmp_path, body, measures, section="mos_tt", temp=25):
    """A deck written out in full, with its own source shapes and .meas lines, run outside the pool."""
    folder = tmp_path / "hand"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit.read_text() + "\nset num_threads=1\n")
    text = (f"* second simulation\n.lib \"{kit.models}\" {section}\n.include \"{kit.spice}\"\n.temp {temp}\n"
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

# The inverter's hand deck puts both edges in one tran, the first at 1 ns and the second 10 ns later. Every hand
# tran runs 0.1 ns past its last window, because ngspice ends on a tiny step whose currents are off by nA.
EDGE = 1e-9
WINDOW = 10e-9
PAST = 0.1e-9
HEAVY_LOAD = 0.3
SLOW_SLEW = 2.5074
# At 0.3 pF the rising output is still 0.54 mV short of VDD at 5 ns, so the heavy point also tries the covered swing
LONG_STOP = 5e-9


def two_edge_deck(kit, tmp_path, instance, output, pin, load, slew, first):
    ramp = slew / 0.6
    low, high = (0, 1.2) if first == "rise" else (1.2, 0)
    second = "fall" if first == "rise" else "rise"
    body = (f"vdd VDD 0 1.2\nvss VSS 0 0\n"
            f"vpin {pin} 0 pulse({low} {high} {EDGE * 1e9:g}n {ramp:.6g}n {ramp:.6g}n {WINDOW * 1e9 - ramp:.6g}n 40n)\n"
            f"{instance}\ncout {output} 0 {load}p\n.tran 1p {(2 * WINDOW + PAST) * 1e9:.6g}n 0 1p")
    lines = [f".meas tran t_first when v({pin})=0.6 {first}=1", f".meas tran t_second when v({pin})=0.6 {second}=1"]
    for name, begin in (("first", 0.0), ("second", WINDOW)):
        lines += [f".meas tran supply_{name} integ i(vdd) from={begin:g} to={begin + WINDOW:g}",
                  f".meas tran ground_{name} integ i(vss) from={begin:g} to={begin + WINDOW:g}"]
    for name, time in (("start", EDGE / 2), ("middle", WINDOW), ("end", 2 * WINDOW)):
        lines += [f".meas tran supply_{name} find i(vdd) at={time:g}",
                  f".meas tran ground_{name} find i(vss) at={time:g}",
                  f".meas tran output_{name} find v({output}) at={time:g}"]
    return hand_deck(kit, tmp_path, body, "\n".join(lines))


def window_charges(hand, name, begin, before, after):
    """Charge delivered by VDD and received by VSS in one window, each less its own leakage, and the swing."""
    ahead = hand[f"t_{name}"] - begin
    behind = WINDOW - ahead
    delivered = -hand[f"supply_{name}"] + hand[f"supply_{before}"] * ahead + hand[f"supply_{after}"] * behind
    received = hand[f"ground_{name}"] - hand[f"ground_{before}"] * ahead - hand[f"ground_{after}"] * behind
    return delivered, received, abs(hand[f"output_{after}"] - hand[f"output_{before}"])


WINDOWS = (("first", 0.0, "start", "middle"), ("second", WINDOW, "middle", "end"))


def hand_energies(hand, load):
    """Energy in pJ of the first and the second edge: VDD times the mean charge, less C·VDD·swing/2."""
    energies = []
    for window in WINDOWS:
        delivered, received, swing = window_charges(hand, *window)
        energies.append((1.2 * (delivered + received) / 2 - load * 1e-12 * 1.2 * swing / 2) * 1e12)
    return energies


def old_rule_sum(hand, load):
    """The split by VDD charge alone, summed over both edges in pJ."""
    supplied = sum(window_charges(hand, *window)[0] for window in WINDOWS)
    return (1.2 * supplied - load * 1e-12 * 1.2 ** 2) * 1e12


@pytest.mark.parametrize("slew, load, stop", [(SLEW, LOAD, STOP), (SLEW, HEAVY_LOAD, LONG_STOP),
                                              (SLOW_SLEW, LOAD, LONG_STOP)])
def test_inverter_energy_against_both_supply_integrals(kit, tmp_path, slew, load, stop):
    runs = bidex_runs(kit, tmp_path, "sg13g2_inv_1", slew=slew, load=load, stop=stop)[1]
    rise, fall = runs[(slew, load, "rise")].energy, runs[(slew, load, "fall")].energy

    # A falls first, so the first window holds the rising output
    hand = two_edge_deck(kit, tmp_path, "x1 Y A VDD VSS sg13g2_inv_1", "Y", "A", load, slew, "fall")
    hand_rise, hand_fall = hand_energies(hand, load)
    old_sum = old_rule_sum(hand, load)
    print(f"\nsg13g2_inv_1 at {slew} ns, {load} pF, pJ: bidex rise {rise:.7f} fall {fall:.7f} sum {rise + fall:.7f}; "
          f"hand rise {hand_rise:.7f} fall {hand_fall:.7f} sum {hand_rise + hand_fall:.7f}; old rule sum {old_sum:.7f}")
    assert rise == pytest.approx(hand_rise, rel=ENERGY_TOLERANCE)
    assert fall == pytest.approx(hand_fall, rel=ENERGY_TOLERANCE)
    assert fall != pytest.approx(hand_rise, rel=ENERGY_TOLERANCE)
    assert rise != pytest.approx(hand_fall, rel=ENERGY_TOLERANCE)
    assert rise + fall == pytest.approx(old_sum, rel=1e-3)


def test_internal_energy_by_hand():
    vdd = 1.2

    # Leakage in uA so that it counts; the state after the edge leaks more than the state before it
    values = {"q_supply": -30e-15, "q_ground": 8e-15, "i_supply_start": -1e-6, "i_ground_start": 0.5e-6}
    other = {"i_supply_start": -2e-6, "i_ground_start": 1.5e-6}

    # VDD gives 30 - (1 uA x 1 ns + 2 uA x 3 ns) = 23 fC and VSS takes 8 - (0.5 uA x 1 ns + 1.5 uA x 3 ns) = 3 fC,
    # so 1.2 V x 13 fC - 10 fF x 1.2 V x 1.2 V / 2 = 15.6 - 7.2 = 8.4 fJ. A sum for the mean gives 24 fJ,
    # VDD and VSS swapped -22.8 fJ, start and end leakage swapped 10.8 fJ.
    energy = internal_energy(values, other, 1e-9, 4e-9, vdd, 10e-15, 1.2) * 1e15
    assert energy == pytest.approx(8.4, rel=1e-9)

    # HEAVY LOAD

    # 0.3 pF whose output stops 0.25 mV short of VDD; leakage left out
    values = {"q_supply": -364e-15, "q_ground": -0.5e-15, "i_supply_start": 0.0, "i_ground_start": 0.0}
    other = {"i_supply_start": 0.0, "i_ground_start": 0.0}

    # 1.2 V x 181.75 fC - 0.3 pF x 1.2 V x 1.19975 V / 2 = 218.1 - 215.955 = 2.145 fJ, where the full C·VDD²/2
    # of 216 fJ leaves 2.1 fJ, 2 % low and outside the tolerance of the simulated energies
    energy = internal_energy(values, other, 0.2e-9, 5e-9, vdd, 0.3e-12, vdd - 0.25e-3) * 1e15
    assert energy == pytest.approx(2.145, rel=1e-9)
    full = internal_energy(values, other, 0.2e-9, 5e-9, vdd, 0.3e-12, vdd) * 1e15
    assert full == pytest.approx(2.1, rel=1e-9)
    assert full != pytest.approx(energy, rel=ENERGY_TOLERANCE)


# HIDDEN POWER

def select_edge_deck(kit, tmp_path, load, edge, settle):
    """One S edge of sg13g2_mux2_1 with A0 and A1 high, from the settled state before it to settle after the ramp."""
    ramp = SLEW / 0.6
    low, high = (0, 1.2) if edge == "rise" else (1.2, 0)
    stop = EDGE + ramp * 1e-9 + settle
    body = (f"vdd VDD 0 1.2\nvss VSS 0 0\nva0 A0 0 1.2\nva1 A1 0 1.2\n"
            f"vs S 0 pulse({low} {high} {EDGE * 1e9:g}n {ramp:.6g}n {ramp:.6g}n 100n 200n)\n"
            f"x1 X A0 A1 S VDD VSS sg13g2_mux2_1\ncx X 0 {load}p\n.tran 1p {(stop + PAST) * 1e9:.6g}n 0 1p")
    measures = "\n".join([
        f".meas tran t_edge when v(s)=0.6 {edge}=1",
        f".meas tran supply integ i(vdd) from=0 to={stop:.6g}",
        f".meas tran ground integ i(vss) from=0 to={stop:.6g}",
        f".meas tran supply_start find i(vdd) at={EDGE / 2:g}",
        f".meas tran ground_start find i(vss) at={EDGE / 2:g}",
        f".meas tran output_start find v(x) at={EDGE / 2:g}",
        f".meas tran output_end find v(x) at={stop:.6g}",
    ])
    return dict(hand_deck(kit, tmp_path, body, measures), stop=stop)


def select_energies(kit, tmp_path, load, settle):
    """Energy in pJ of the rising and the falling S edge; each edge's end state leaks as the other edge's start."""
    hand = {edge: select_edge_deck(kit, tmp_path, load, edge, settle) for edge in ("rise", "fall")}
    energies = []
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        run, after = hand[edge], hand[other]
        ahead = run["t_edge"]
        behind = run["stop"] - ahead
        delivered = -run["supply"] + run["supply_start"] * ahead + after["supply_start"] * behind
        received = run["ground"] - run["ground_start"] * ahead - after["ground_start"] * behind
        swing = abs(run["output_end"] - run["output_start"])
        energies.append((1.2 * (delivered + received) / 2 - load * 1e-12 * 1.2 * swing / 2) * 1e12)
    return energies


def test_mux2_select_power_against_both_supply_integrals(kit, tmp_path):
    cell = kit.cell("sg13g2_mux2_1")
    toggle = next(toggle for toggle in hidden_toggles(cell) if toggle.pin == "S" and toggle.when() == "A0&A1")
    load = ArcDecks(kit, cell, "typ").loads[0]
    text = input_power_deck(kit, cell, kit.corner("typ"), toggle, [SLEW], load)
    deck = Deck("input_power.second", text, check_blocks("run", input_power_names(), 2))
    result = Pool(kit, tmp_path / "build", jobs=1, quiet=True).run([deck])[0]
    power = read_input_power(result, cell, toggle, [SLEW], load, 1.2)
    rise, fall = power["rise"][0], power["fall"][0]

    hand_rise, hand_fall = select_energies(kit, tmp_path, load, INPUT_POWER_SETTLE)

    print(f"\nsg13g2_mux2_1 S when A0&A1 at {SLEW} ns, {load} pF, pJ: bidex rise {rise:.7f} fall {fall:.7f}; "
          f"hand rise {hand_rise:.7f} fall {hand_fall:.7f}; output excursion {power['excursion'] * 1e3:.4f} mV")
    assert rise == pytest.approx(hand_rise, rel=ENERGY_TOLERANCE)
    assert fall == pytest.approx(hand_fall, rel=ENERGY_TOLERANCE)
    assert fall != pytest.approx(hand_rise, rel=ENERGY_TOLERANCE)
    assert rise != pytest.approx(hand_fall, rel=ENERGY_TOLERANCE)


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


def test_ramp_charge_against_an_integral_over_the_ramp_alone(kit, tmp_path):
    # The ramp window leaves out the Miller charge that flows after the input has settled, so it must be
    # clearly below the whole-run charge at this point and match an integral over the ramp alone
    arc, runs = bidex_runs(kit, tmp_path, "sg13g2_inv_1")
    ramp = SLEW / 0.6
    body = (f"vdd VDD 0 1.2\nvss VSS 0 0\nva A 0 pwl(0 1.2 0.3n 1.2 {0.3 + ramp}n 0)\n"
            f"x1 Y A VDD VSS sg13g2_inv_1\ncy Y 0 {LOAD}p\n.tran 0.5p 3n 0 0.5p")
    measures = f".meas tran q integ i(va) from=0.3n to={0.3 + ramp}n"
    hand = hand_deck(kit, tmp_path, body, measures)
    run = runs[(SLEW, LOAD, "rise")]
    assert run.ramp_charge == pytest.approx(abs(hand["q"]) * 1e12, rel=0.01)
    assert run.ramp_charge < 0.9 * run.input_charge


# STEP RULE

def test_the_step_rule_holds_the_convergence_bound_where_slew_over_ten_does_not(kit, tmp_path):
    cell = kit.cell("sg13g2_inv_1")
    arc = pin_arcs(cell)[0].conditional[0]
    decks = ArcDecks(kit, cell, "typ")
    slew, load = decks.slews[0], decks.loads[0]
    points = [RunPoint(slew, load, edge, 0.5e-9) for edge in ("rise", "fall")]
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


# SEQUENTIAL CELLS

def flop_deck(clock_at, data_at, ramp, load, stop):
    """sg13g2_dfrbp_2 cleared by a RESET_B pulse, then D rising and CLK rising as straight PWL edges."""
    return (f"vdd VDD 0 1.2\nvss VSS 0 0\n"
            f"vreset RESET_B 0 pwl(0 0 0.3n 0 0.35n 1.2)\n"
            f"vd D 0 pwl(0 0 {data_at - ramp / 2:.6g}n 0 {data_at + ramp / 2:.6g}n 1.2)\n"
            f"vclk CLK 0 pwl(0 0 {clock_at - ramp / 2:.6g}n 0 {clock_at + ramp / 2:.6g}n 1.2)\n"
            f"x1 Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_2\ncq Q 0 {load}p\n.tran 1p {stop}n 0 1p")


def test_a_dfrbp_2_setup_point_against_a_plain_deck_at_its_value_and_a_picosecond_under(kit, tmp_path):
    cell = sequential_cell(kit, "sg13g2_dfrbp_2")
    point = ConstraintPoint("setup", "rise", 0.0186, 0.0186)
    pool = Pool(kit, tmp_path / "build", jobs=1, quiet=True)
    states = start_voltages(kit, cell, kit.corner("typ"), pool)
    text, target = constraint_deck(kit, cell, kit.corner("typ"), point, cell.loads[0], states(*start_state(cell, point)))
    steps = read_steps(pool.run([Deck("setup", text)])[0], "setup")
    value = search_result(steps, "setup", target, 1.2, Search(*whole_bracket(point)), "setup")
    assert 0 < value < 0.5e-9

    # The reach rule by hand: Q must cross 50 % within 1.1 times the delay with D 2 ns early, and end high.
    ramp = 0.0186 / 0.6
    measures = "\n".join([".meas tran t_clock when v(clk)=0.6 rise=1",
                          ".meas tran t_q when v(q)=0.6 rise=1 from=3.9n",
                          ".meas tran q_end find v(q) at=5.4n"])
    verdicts = {}
    for name, offset in (("reference", 2e-9), ("value", value), ("under", value - 1e-12)):
        hand = hand_deck(kit, tmp_path, flop_deck(4.0, 4.0 - offset * 1e9, ramp, cell.loads[0], 5.4), measures)
        delay = hand["t_q"] - hand["t_clock"] if "t_q" in hand else float("inf")
        verdicts[name] = (delay, abs(hand["q_end"] - 1.2) <= 0.12)
    reference = verdicts["reference"][0]
    assert verdicts["value"][0] <= 1.1 * reference and verdicts["value"][1]
    assert not (verdicts["under"][0] <= 1.1 * reference and verdicts["under"][1])


def test_a_dfrbp_2_clock_arc_point_against_a_plain_deck_loaded_by_its_reset(kit, tmp_path):
    cell = sequential_cell(kit, "sg13g2_dfrbp_2")
    corner = kit.corner("typ")
    pool = Pool(kit, tmp_path / "build", jobs=1, quiet=True)
    text, states, nets = state_deck(kit, cell, corner)
    voltages = read_states(pool.run([Deck("states", text)])[0], cell, states, nets, 1.2)
    arc = ClockedArc("Q", "CLK", "rising_edge", "non_unate", ("rise", "fall"))
    inputs, stored = arc_start_state(cell, arc, "rise")
    start = voltages[states.index((inputs, stored))]
    slew, load = 0.0966, 0.0468
    deck = ClockedDecks(kit, cell, corner).arc_deck(arc, "rise", [(slew, load)], start)
    run, _ = read_arc_runs(pool.run([Deck("arc", deck)])[0], cell, arc, "rise", [(slew, load)], 1.2)[(slew, load, "rise")]

    measures = "\n".join([".meas tran t_clock when v(clk)=0.6 rise=1",
                          ".meas tran t_q when v(q)=0.6 rise=1",
                          ".meas tran delay param='t_q-t_clock'"])
    hand = hand_deck(kit, tmp_path, flop_deck(3.0, 1.0, slew / 0.6, load, 4.5), measures)
    assert run.delay == pytest.approx(hand["delay"] * 1e9, rel=0.01)
    assert run.delay != pytest.approx(2 * hand["delay"] * 1e9, rel=0.1)
