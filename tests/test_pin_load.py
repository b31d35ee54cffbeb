import pytest

from bidex.base.decks import check_blocks
from bidex.base.errors import MeasureError
from bidex.base.pool import Deck, Pool
from bidex.timing.arcs import pin_arcs
from bidex.timing.clocked import ClockedDecks, hidden_toggles
from bidex.timing.constraints import Waveforms
from bidex.timing.ecsm import ArcDecks, RunPoint, read_runs
from bidex.timing.ecsm import run_names as arc_run_names
from bidex.timing.arcs import NEGATIVE
from bidex.timing.model import FRACTIONS, ArcTable, Run
from bidex.timing.pinload import (LADDER_FF, arc_pin_load_deck, arc_points, inverted, ladder_names, ladder_root,
                                  output_matched, pin_capacitance, pin_matched, read_pin_load, run_names, slew_column,
                                  table_delay)
from bidex.timing.sequential import sequential_cell
from tests.test_second_simulation import hand_deck

# Ladder delays and transitions in s that bend a little, as a driver's do, so that no single slope fits every
# interval.
LADDER = tuple((20.0 + 3.1 * c - 0.02 * c * c) * 1e-12 for c in LADDER_FF)
TRANSITIONS = tuple((12.0 + 4.4 * c - 0.03 * c * c) * 1e-12 for c in LADDER_FF)
POINTS = [(0.0186, 0.001, "rise"), (0.0186, 0.001, "fall"), (0.0966, 0.001, "rise"), (0.0966, 0.001, "fall")]


def result_text(values_per_run):
    lines = []
    for index, (edge, values) in enumerate(values_per_run):
        lines.append(f"run {index} {edge}")
        lines += [f"{name} = {value!r}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def run_values(delay, arrival=None, start=1e-10):
    values = {"t_drive": start, "t_pin": start + delay}
    if arrival is not None:
        values["t_out"] = start + arrival
    for level, transition in (("mid", 0.0), ("low", -0.5), ("high", 0.5)):
        values.update({name: start + ladder + transition * slope for name, ladder, slope
                       in zip(ladder_names(level), LADDER, TRANSITIONS)})
    return values


def record(delay=LADDER[3], arrival=None):
    text = result_text([("rise", run_values(delay, arrival))])
    return read_pin_load(text, "case", POINTS[:1], output=arrival is not None)[0]


# INTERPOLATION ALONG THE LADDER

def test_a_delay_between_ladder_steps_gives_the_capacitance_by_hand():
    delay = (LADDER[2] + LADDER[3]) / 2 + 0.1e-12
    share = (delay - LADDER[2]) / (LADDER[3] - LADDER[2])
    assert pin_matched(record(delay)) == pytest.approx((2 + share) * 1e-3, rel=1e-9)


def test_a_delay_in_the_last_interval_and_on_both_ends():
    delay = LADDER[-1] - 0.2e-12
    share = (delay - LADDER[-2]) / (LADDER[-1] - LADDER[-2])
    assert pin_matched(record(delay)) == pytest.approx((LADDER_FF[-2] + share) * 1e-3, rel=1e-9)
    assert pin_matched(record(LADDER[0])) == pytest.approx(LADDER_FF[0] * 1e-3, abs=1e-12)
    assert pin_matched(record(LADDER[-1])) == pytest.approx(LADDER_FF[-1] * 1e-3)


@pytest.mark.parametrize("delay", [LADDER[0] - 0.01e-12, LADDER[-1] + 0.01e-12])
def test_a_delay_just_outside_the_ladder_fails(delay):
    with pytest.raises(MeasureError, match="outside the ladder"):
        pin_matched(record(delay))


@pytest.mark.parametrize("residuals, message", [
    ([k - 5.0 for k in range(5)] + [-2.0] + [k - 5.0 for k in range(6, 17)], "does not rise along the ladder"),
    ([k - 5.0 for k in range(16)], "16 ladder figures where 17 were run"),
])
def test_residuals_that_do_not_rise_or_are_short_fail(residuals, message):
    with pytest.raises(MeasureError, match=message):
        ladder_root(residuals, "case", "delay")


def test_the_output_match_adds_the_cell_delay_at_each_ladder_transition_by_hand():
    # a cell whose delay is 10 ps plus half its input transition
    def cell_delay(transition_ns):
        return 0.010 + 0.5 * transition_ns

    totals = [delay + 10e-12 + 0.5 * transition for delay, transition in zip(LADDER, TRANSITIONS)]
    arrival = 0.3 * totals[4] + 0.7 * totals[5]
    assert output_matched(record(arrival=arrival), cell_delay) == pytest.approx(4.7e-3, rel=1e-9)

    # the same arrival with the cell's delay left out would take a far larger capacitor, off the ladder
    with pytest.raises(MeasureError, match="outside the ladder"):
        output_matched(record(arrival=arrival + 60e-12), cell_delay)


# INTERPOLATION IN THE CELL'S TABLE

def test_a_slew_column_between_points_in_the_last_interval_and_past_both_ends():
    slews, column = (0.0186, 0.0966, 0.174), (0.0201, 0.0312, 0.0405)
    value = slew_column(slews, column)
    assert value(0.05) == pytest.approx(0.0201 + (0.05 - 0.0186) / 0.078 * 0.0111)
    assert value(0.15) == pytest.approx(0.0312 + (0.15 - 0.0966) / 0.0774 * 0.0093)
    assert value(0.01) == pytest.approx(0.0201 - (0.0186 - 0.01) / 0.078 * 0.0111)
    assert value(0.2) == pytest.approx(0.0405 + (0.2 - 0.174) / 0.0774 * 0.0093)


def test_the_table_delay_reads_the_column_of_its_load_and_edge():
    table = ArcTable("A", NEGATIVE, "", "", (0.0186, 0.0966), (0.001, 0.0234))
    delays = {("rise", 0, 0): 0.0244, ("rise", 0, 1): 0.0801, ("rise", 1, 0): 0.0367, ("rise", 1, 1): 0.0952,
              ("fall", 0, 0): 0.0201, ("fall", 0, 1): 0.0655, ("fall", 1, 0): 0.0312, ("fall", 1, 1): 0.0779}
    for (edge, i, j), delay in delays.items():
        times = tuple(delay + (fraction - 0.5) * 0.02 for fraction in FRACTIONS)
        table.runs[(i, j, edge)] = Run(edge, table.slews[i], table.loads[j], times, 0.001, 0.0036, 0.0032, 1.2)
    middle = 0.0186 + 0.039
    assert table_delay(table, "fall", 0.0234)(middle) == pytest.approx((0.0655 + 0.0779) / 2)
    assert table_delay(table, "rise", 0.001)(middle) == pytest.approx((0.0244 + 0.0367) / 2)
    with pytest.raises(MeasureError, match="load 0.01 pF is not in its index"):
        table_delay(table, "rise", 0.01)


# RESULT FILES

def test_a_result_gives_one_record_per_run():
    runs = [("rise", run_values(LADDER[2], 50e-12)), ("fall", run_values(LADDER[3], 51e-12)),
            ("rise", run_values(LADDER[4], 52e-12)), ("fall", run_values(LADDER[5], 53e-12))]
    records = read_pin_load(result_text(runs), "case", POINTS)
    assert [pin_matched(item) for item in records] == [pytest.approx(k * 1e-3) for k in (2, 3, 4, 5)]
    assert [item["arrival"] for item in records] == [pytest.approx(k * 1e-12) for k in (50, 51, 52, 53)]
    assert records[1]["ladder_transition"] == [pytest.approx(value) for value in TRANSITIONS]
    assert (records[2]["slew"], records[2]["load"], records[2]["edge"]) == POINTS[2]


@pytest.mark.parametrize("change, message", [
    (lambda runs: runs[:3], "3 pin-load runs where 4 were written"),
    (lambda runs: [runs[1], runs[0]] + runs[2:], "run 0 fall where run 0 rise was written"),
    (lambda runs: [(runs[0][0], {k: v for k, v in runs[0][1].items() if k != "t_ladder_high_7"})] + runs[1:],
     "t_ladder_high_7"),
    (lambda runs: [(runs[0][0], {k: v for k, v in runs[0][1].items() if k != "t_out"})] + runs[1:], "t_out"),
])
def test_a_short_swapped_or_incomplete_result_fails(change, message):
    runs = [(edge, run_values(LADDER[3], 50e-12)) for _, _, edge in POINTS]
    with pytest.raises(MeasureError, match=message):
        read_pin_load(result_text(change(runs)), "case", POINTS)


def test_a_garbled_value_fails():
    text = result_text([(edge, run_values(LADDER[3])) for edge in ("rise", "fall")]).replace("t_pin = ", "t_pin = x", 1)
    with pytest.raises(MeasureError):
        read_pin_load(text, "case", POINTS[:2], output=False)


def test_the_pin_figure_is_the_median_per_edge_and_needs_both_edges():
    figures = {"rise": [0.0026, 0.0030, 0.0027], "fall": [0.0024, 0.0021, 0.0029]}
    assert pin_capacitance(figures) == (pytest.approx(0.0027), pytest.approx(0.0024))
    assert pin_capacitance({edge: values[::-1] for edge, values in figures.items()}) == pin_capacitance(figures)
    with pytest.raises(MeasureError, match="no pin-load figure for a fall edge"):
        pin_capacitance({"rise": [0.0026], "fall": []})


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

# The two edges of sg13g2_nand2_1 A matched at the pin differ by 0.11 fF, which moves the plain driver's delay by
# about 1.2 %.
PIN_BOUND = 0.005
# The written figure reads the cell's delay interpolated linearly between 0.0186 ns and 0.0966 ns, as a timing
# tool reads the table, while the plain deck runs the cell on the transition itself. A capacitor twice as large
# moves the arrival by about 10 %.
OUTPUT_BOUND = 0.02
SLEW, LOAD = 0.0966, 0.001


@pytest.fixture(scope="module")
def nand2_records(kit, tmp_path_factory):
    cell = kit.cell("sg13g2_nand2_1")
    arc = pin_arcs(cell)[0].conditional[0]
    assert arc.pin == "A" and arc.when() == "B"
    points = arc_points((SLEW,), (LOAD,))
    deck = Deck("nand2.pin_load", arc_pin_load_deck(kit, cell, kit.corner("typ"), arc, (SLEW,), (LOAD,)),
                check_blocks("run", run_names(), len(points)))
    text = Pool(kit, tmp_path_factory.mktemp("pin_load"), jobs=1, quiet=True).run([deck])[0]
    return arc, {item["edge"]: item for item in read_pin_load(text, "nand2", points)}


def plain_driver(kit, tmp_path, edge, element, measures=()):
    """The kit inverter driving P from a pulse that starts 0.4 ns in, no ladder, B of any nand2 held high."""
    ramp = SLEW / 0.6
    start, end = (1.2, 0) if edge == "rise" else (0, 1.2)
    body = (f"vdd VDD 0 1.2\nvss VSS 0 0\nvb B 0 1.2\nvd DIN 0 pulse({start} {end} 0.4n {ramp}n {ramp}n 4n 10n)\n"
            f"x1 P DIN VDD VSS sg13g2_inv_1\n{element}\n.tran 0.2p 2n 0 0.2p")
    lines = [f".meas tran tin when v(din)=0.6 {'fall' if edge == 'rise' else 'rise'}=1",
             f".meas tran tp when v(p)=0.6 {edge}=1"] + list(measures)
    return hand_deck(kit, tmp_path, body, "\n".join(lines))


def test_the_pin_figure_loads_a_plain_driver_as_the_pin_does(kit, tmp_path, nand2_records):
    arc, records = nand2_records
    figures = {edge: pin_matched(item) for edge, item in records.items()}
    for edge in ("rise", "fall"):
        other = figures["fall" if edge == "rise" else "rise"]
        delays = {}
        for name, element in (("pin", f"x2 Y P B VDD VSS sg13g2_nand2_1\ncy Y 0 {LOAD}p"),
                              ("written", f"cp P 0 {figures[edge] * 1e3!r}f"), ("other edge", f"cp P 0 {other * 1e3!r}f")):
            values = plain_driver(kit, tmp_path, edge, element)
            delays[name] = values["tp"] - values["tin"]
        error = delays["written"] / delays["pin"] - 1
        print(f"nand2_1 A {edge} at the pin: {figures[edge] * 1e3:.4f} fF, {error * 100:+.3f} %")
        assert abs(error) <= PIN_BOUND
        assert abs(delays["other edge"] / delays["pin"] - 1) > PIN_BOUND


def test_the_written_figure_gives_the_arrival_at_the_output_of_plain_decks(kit, tmp_path, nand2_records):
    arc, records = nand2_records

    # the cell's delay from its own runs at the first three slews, as its table holds them
    slews = (0.0186, 0.0966, 0.174)
    cell = kit.cell("sg13g2_nand2_1")
    decks = ArcDecks(kit, cell, "typ")
    points = [RunPoint(slew, LOAD, edge, 2.5e-9) for slew in slews for edge in ("rise", "fall")]
    deck = Deck("nand2.delays", decks.deck(arc, points), check_blocks("run", arc_run_names(), len(points)))
    runs = read_runs(Pool(kit, tmp_path / "build", jobs=1, quiet=True).run([deck])[0], arc, points, 1.2)

    for edge in ("rise", "fall"):
        out = "fall" if edge == "rise" else "rise"
        column = slew_column(slews, [runs[(slew, LOAD, out)].delay for slew in slews])
        written = output_matched(records[edge], column)

        # the real pin, then the written capacitor followed by the cell on a straight ramp of its transition
        low, high = (0.24, 0.96) if edge == "rise" else (0.96, 0.24)
        real = plain_driver(kit, tmp_path, edge, f"x2 Y P B VDD VSS sg13g2_nand2_1\ncy Y 0 {LOAD}p",
                            [f".meas tran ty when v(y)=0.6 {out}=1"])
        loaded = plain_driver(kit, tmp_path, edge, f"cp P 0 {written * 1e3!r}f",
                              [f".meas tran ta when v(p)={low} {edge}=1", f".meas tran tb when v(p)={high} {edge}=1"])
        transition = abs(loaded["tb"] - loaded["ta"]) * 1e9
        ramp = transition / 0.6
        start, end = (0, 1.2) if edge == "rise" else (1.2, 0)
        body = (f"vdd VDD 0 1.2\nvss VSS 0 0\nvb B 0 1.2\nva P 0 pulse({start} {end} 0.4n {ramp!r}n {ramp!r}n 4n 10n)\n"
                f"x2 Y P B VDD VSS sg13g2_nand2_1\ncy Y 0 {LOAD}p\n.tran 0.2p 2n 0 0.2p")
        cell_run = hand_deck(kit, tmp_path, body, "\n".join([f".meas tran tp when v(p)=0.6 {edge}=1",
                                                              f".meas tran ty when v(y)=0.6 {out}=1"]))
        arrival = real["ty"] - real["tin"]
        predicted = loaded["tp"] - loaded["tin"] + cell_run["ty"] - cell_run["tp"]
        error = predicted / arrival - 1
        print(f"nand2_1 A {edge} at the output: {written * 1e3:.4f} fF, arrival {arrival * 1e12:.3f} ps, "
              f"predicted {predicted * 1e12:.3f} ps ({error * 100:+.3f} %)")
        assert abs(error) <= OUTPUT_BOUND
