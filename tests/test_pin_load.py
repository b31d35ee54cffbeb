import pytest

from bidex.base.decks import check_blocks
from bidex.base.errors import MeasureError
from bidex.base.pool import Deck, Pool
from bidex.timing.arcs import pin_arcs
from bidex.timing.clocked import ClockedDecks, hidden_toggles
from bidex.timing.constraints import Waveforms
from bidex.timing.pinload import (LADDER_FF, arc_pin_load_deck, inverted, ladder_names, matched_capacitance,
                                  pin_capacitance, read_pin_load, run_names)
from bidex.timing.sequential import sequential_cell
from tests.test_second_simulation import hand_deck

# Ladder delays in s that bend a little, as a driver's do, so that no single slope fits every interval.
LADDER = tuple((20.0 + 3.1 * c - 0.02 * c * c) * 1e-12 for c in LADDER_FF)


def result_text(values_per_run):
    lines = []
    for index, (edge, values) in enumerate(values_per_run):
        lines.append(f"run {index} {edge}")
        lines += [f"{name} = {value!r}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def run_values(delay, start=1e-10):
    values = {"t_drive": start, "t_pin": start + delay}
    values.update({name: start + ladder for name, ladder in zip(ladder_names(), LADDER)})
    return values


# INTERPOLATION

def test_a_delay_between_ladder_steps_gives_the_capacitance_by_hand():
    delay = (LADDER[2] + LADDER[3]) / 2 + 0.1e-12
    share = (delay - LADDER[2]) / (LADDER[3] - LADDER[2])
    assert matched_capacitance(delay, LADDER, "case") == pytest.approx((2 + share) * 1e-3, rel=1e-12)


def test_a_delay_in_the_last_interval_and_on_both_ends():
    delay = LADDER[-1] - 0.2e-12
    share = (delay - LADDER[-2]) / (LADDER[-1] - LADDER[-2])
    assert matched_capacitance(delay, LADDER, "case") == pytest.approx((LADDER_FF[-2] + share) * 1e-3, rel=1e-12)
    assert matched_capacitance(LADDER[0], LADDER, "case") == pytest.approx(LADDER_FF[0] * 1e-3)
    assert matched_capacitance(LADDER[-1], LADDER, "case") == pytest.approx(LADDER_FF[-1] * 1e-3)


@pytest.mark.parametrize("delay", [LADDER[0] - 0.01e-12, LADDER[-1] + 0.01e-12])
def test_a_delay_just_outside_the_ladder_fails(delay):
    with pytest.raises(MeasureError, match="outside the ladder"):
        matched_capacitance(delay, LADDER, "case")


@pytest.mark.parametrize("ladder, message", [
    (LADDER[:5] + (LADDER[3],) + LADDER[6:], "does not rise along the ladder"),
    (LADDER[:-1], "16 ladder delays where 17 were run"),
])
def test_a_ladder_that_does_not_rise_or_is_short_fails(ladder, message):
    with pytest.raises(MeasureError, match=message):
        matched_capacitance(LADDER[4], ladder, "case")


# RESULT FILES

def test_a_result_gives_one_figure_per_slew_and_edge():
    slews = (0.0186, 0.0966)
    runs = [("rise", run_values(LADDER[2])), ("fall", run_values(LADDER[3])),
            ("rise", run_values(LADDER[4])), ("fall", run_values(LADDER[5]))]
    figures = read_pin_load(result_text(runs), "case", slews)
    assert figures == {"rise": [pytest.approx(0.002), pytest.approx(0.004)],
                       "fall": [pytest.approx(0.003), pytest.approx(0.005)]}


@pytest.mark.parametrize("change, message", [
    (lambda runs: runs[:3], "3 pin-load runs where 4 were written"),
    (lambda runs: [runs[1], runs[0]] + runs[2:], "run 0 fall where run 0 rise was written"),
    (lambda runs: [(runs[0][0], {k: v for k, v in runs[0][1].items() if k != "t_ladder_7"})] + runs[1:], "t_ladder_7"),
])
def test_a_short_swapped_or_incomplete_result_fails(change, message):
    runs = [(edge, run_values(LADDER[3])) for edge in ("rise", "fall", "rise", "fall")]
    with pytest.raises(MeasureError, match=message):
        read_pin_load(result_text(change(runs)), "case", (0.0186, 0.0966))


def test_a_garbled_value_fails():
    text = result_text([(edge, run_values(LADDER[3])) for edge in ("rise", "fall")]).replace("t_pin = ", "t_pin = x", 1)
    with pytest.raises(MeasureError):
        read_pin_load(text, "case", (0.0186,))


def test_the_pin_figure_is_the_median_over_states_and_slews():
    entries = [{"rise": [0.0026, 0.0030], "fall": [0.0024, 0.0021]}, {"rise": [0.0027], "fall": [0.0029]}]
    assert pin_capacitance(entries) == (pytest.approx(0.0027), pytest.approx(0.0024))
    assert pin_capacitance(entries[::-1]) == pin_capacitance(entries)


# DECKS

def test_the_driven_pin_of_a_sequential_deck_is_turned_over_and_no_other():
    waves = Waveforms(1.2)
    waves.start("CLK", 0)
    waves.start("D", 1)
    waves.edge("CLK", "2e-10", 1e-11, 1)
    turned = inverted(waves, "CLK")
    assert [level for _, level in turned.corners["CLK"]] == [1, 1, 0]
    assert turned.corners["D"] == waves.corners["D"]
    assert turned.lets == waves.lets


def test_a_flop_deck_drives_the_toggled_pin_through_the_inverter(kit):
    cell = sequential_cell(kit, "sg13g2_dfrbp_1", "typ")
    toggle = hidden_toggles(cell)[0]
    text = ClockedDecks(kit, cell, kit.corner("typ")).pin_load_deck(toggle, (0.0186,), 0.002)
    assert f"v{toggle.pin.lower()} driver_in 0 pwl(0 0 1 0)" in text
    assert f"xdriver {toggle.pin} driver_in VDD VSS sg13g2_inv_1" in text
    assert "cload_q Q 0 0.002p" in text and "cload_q_n Q_N 0 0.002p" in text
    assert text.count("xladder_") == len(LADDER_FF)
    assert " m=" not in text


# SECOND SIMULATION

# The two edges of sg13g2_nand2_1 A differ by 0.11 fF, which moves the plain driver's delay by about 1.2 %.
SECOND_BOUND = 0.005

def test_the_matched_capacitance_loads_a_plain_driver_as_the_pin_does(kit, tmp_path):
    cell = kit.cell("sg13g2_nand2_1")
    arc = pin_arcs(cell)[0].conditional[0]
    assert arc.pin == "A" and arc.when() == "B"
    slew, load = 0.0966, 0.001
    corner = kit.corner("typ")
    deck = Deck("nand2.pin_load", arc_pin_load_deck(kit, cell, corner, arc, (slew,), load),
                check_blocks("run", run_names(), 2))
    figures = read_pin_load(Pool(kit, tmp_path / "build", jobs=1, quiet=True).run([deck])[0], "nand2", (slew,))

    # A pulse source that starts 0.4 ns in, the driver's own output left to settle, and no ladder
    ramp = slew / 0.6
    delays = {}
    for edge, (start, end) in (("rise", (1.2, 0)), ("fall", (0, 1.2))):
        source = f"vd DIN 0 pulse({start} {end} 0.4n {ramp}n {ramp}n 4n 10n)"
        loads = {"pin": f"x2 Y P B VDD VSS sg13g2_nand2_1\ncy Y 0 {load}p",
                 "written": f"cp P 0 {figures[edge][0] * 1e3!r}f",
                 "other edge": f"cp P 0 {figures['fall' if edge == 'rise' else 'rise'][0] * 1e3!r}f"}
        for name, element in loads.items():
            body = (f"vdd VDD 0 1.2\nvss VSS 0 0\nvb B 0 1.2\n{source}\nx1 P DIN VDD VSS sg13g2_inv_1\n{element}\n"
                    f".tran 0.2p 2n 0 0.2p")
            measures = "\n".join([f".meas tran tin when v(din)=0.6 {'fall' if edge == 'rise' else 'rise'}=1",
                                  f".meas tran tp when v(p)=0.6 {edge}=1"])
            values = hand_deck(kit, tmp_path, body, measures)
            delays[(edge, name)] = values["tp"] - values["tin"]

    for edge in ("rise", "fall"):
        error = delays[(edge, "written")] / delays[(edge, "pin")] - 1
        print(f"nand2_1 A {edge}: pin {delays[(edge, 'pin')] * 1e12:.3f} ps, written "
              f"{figures[edge][0] * 1e3:.4f} fF {delays[(edge, 'written')] * 1e12:.3f} ps ({error * 100:+.3f} %), "
              f"other edge {delays[(edge, 'other edge')] * 1e12:.3f} ps")
        assert abs(error) <= SECOND_BOUND
        assert abs(delays[(edge, "other edge")] / delays[(edge, "pin")] - 1) > SECOND_BOUND
