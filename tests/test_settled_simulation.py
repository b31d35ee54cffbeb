import os
import re
import subprocess

import pytest

from bidex.base.pool import Deck, Pool
from bidex.timing.clocked import (ARC_START, ClockedArc, ClockedDecks, arc_end_state, arc_energies,
                                  arc_start_state, leakage_when, read_arc_runs, read_leakage, read_states,
                                  read_unloaded, shared_edges, start_voltages, state_deck, static_deck,
                                  window_energy)
from bidex.timing.constraints import (ConstraintPoint, constraint_deck, loaded_deck, loading_state, predicted_search,
                                      read_loaded, read_steps, search_result, start_state, whole_bracket)
from bidex.timing.sequential import sequential_cell

# The plain decks below restate the rules of doc/sequential.md with numbers of their own, so that they share no
# code and no constant with the project's decks. Each loads its state by pulses in a first deck, waits there until
# every node has settled, and starts a second deck from the first one's end voltages by .ic.
# At 25 C a stack node of the flop was still 50 mV from its end after 2 us, and the typical hold at (1.8852,
# 0.26748) ns lay 2 ps off; after 20 us, 200 us and 2 ms it agreed within 0.5 ps.
WAIT = 20e-6
WAIT_STEPS = 4000
PLAIN_STEP = 1e-12
LOADING_EDGE = 0.031e-9
EVENT = 0.1e-9
PAST = 1e-9
RESOLUTION = 0.1e-12
BRACKET = 5e-12
PUSHOUT = 1.1
SHARE = 0.1
FLOP_PORTS = ("Q", "Q_N", "CLK", "D", "RESET_B")
LOADED_EVENT = 3.8e-9
LEAD = 3e-9


def ramp(slew):
    """The 0 to 100 % time of a straight edge whose 20 % to 80 % time is the slew in ns."""
    return slew * 1e-9 / 0.6


def pwl(vdd, start, edges):
    """A straight-ramp PWL source from a start level through edges of (50 % time, full ramp time, new level)."""
    corners = [(0.0, start)]
    for middle, width, level in edges:
        corners += [(middle - width / 2, corners[-1][1]), (middle + width / 2, level)]
    return "pwl(" + " ".join(f"{moment:.12g} {level * vdd:.6g}" for moment, level in corners) + ")"


def cell_nets(kit, name):
    """The nets of a cell's subcircuit in the kit SPICE netlist, ports first."""
    text = kit.spice.read_text()
    body = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    ports = body.group(1).split()
    nets = list(ports)
    for line in body.group(2).splitlines():
        if line.upper().startswith("X"):
            for net in line.split()[1:5]:
                if net not in nets:
                    nets.append(net)
    return ports, [net for net in nets if net not in ("VDD", "VSS")]


class Plain:
    """Plain decks of one cell at one corner, run outside the project's pool."""

    def __init__(self, kit, tmp_path, name, corner):
        self.kit = kit
        self.name = name
        self.corner = kit.corner(corner)
        self.vdd = self.corner.vdd
        self.ports, self.nets = cell_nets(kit, name)
        self.folder = tmp_path / "plain"
        self.folder.mkdir(exist_ok=True)
        (self.folder / ".spiceinit").write_text(kit.spiceinit.read_text() + "\nset num_threads=1\n")
        self.runs = 0

    def node(self, net):
        return net.lower() if net in self.ports else f"x1.{net.lower()}"

    def run(self, body, measures):
        text = (f"* plain deck\n.lib \"{self.kit.models}\" {self.corner.section}\n.include \"{self.kit.spice}\"\n"
                f".temp {self.corner.temp:g}\nvdd VDD 0 {self.vdd:g}\nvss VSS 0 0\n"
                f"x1 {' '.join(self.ports)} {self.name}\n{body}\n{measures}\n.end\n")
        (self.folder / "plain.sp").write_text(text)
        environment = dict(os.environ, PDK_ROOT=str(self.kit.pdk_root), PDK="ihp-sg13g2")
        done = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=self.folder, env=environment, capture_output=True,
                              text=True)
        assert done.returncode == 0 and "too small" not in done.stdout, done.stdout[-2000:]
        self.runs += 1
        return {name.lower(): float(value)
                for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.MULTILINE)}

    def settle(self, sources, loads):
        """The end voltage of every net after the loading pulses and the long wait."""
        stop = WAIT
        body = sources + loads + f"\n.tran 1p {stop:.6g} 0 {stop / WAIT_STEPS:.6g}"
        measures = "\n".join(f".meas tran n_{index} find v({self.node(net)}) at={stop:.6g}"
                             for index, net in enumerate(self.nets) if net not in self.inputs)
        values = self.run(body, measures)
        return {net: values[f"n_{index}"] for index, net in enumerate(self.nets) if net not in self.inputs}

    @property
    def inputs(self):
        return [port for port in self.ports if port not in ("Q", "Q_N", "VDD", "VSS")]

    def started(self, settled, sources, loads, stop, measures):
        ic = ".ic " + " ".join(f"v({self.node(net)})={value:.6g}" for net, value in settled.items())
        body = sources + loads + f"\n{ic}\n.tran {PLAIN_STEP:g} {stop + PLAIN_STEP:.12g} 0 {PLAIN_STEP:g}"
        return self.run(body, measures)


# CONSTRAINTS

def flop_loading(plain, kind):
    """Loading pulses, from a clear, for the start state of each kind's rising table, and the levels left."""
    vdd = plain.vdd
    clear = (0.3e-9, LOADING_EDGE, 1)
    if kind == "setup":
        levels, sources = {"CLK": 0, "D": 0, "RESET_B": 1}, {"RESET_B": (0, [clear])}
    elif kind == "hold":
        levels = {"CLK": 0, "D": 0, "RESET_B": 1}
        sources = {"RESET_B": (0, [clear]), "D": (1, [(1.5e-9, LOADING_EDGE, 0)]),
                   "CLK": (0, [(0.7e-9, LOADING_EDGE, 1), (1.1e-9, LOADING_EDGE, 0)])}
    elif kind in ("recovery", "removal"):
        levels, sources = {"CLK": 0, "D": 1, "RESET_B": 0}, {"D": (1, [])}
    else:
        levels, sources = {"CLK": 0, "D": 1, "RESET_B": 1}, {"RESET_B": (0, [clear]), "D": (1, [])}
    lines = [f"v{pin.lower()} {pin} 0 {pwl(vdd, *sources.get(pin, (level, [])))}" for pin, level in levels.items()]
    return levels, "\n".join(lines) + "\n"


def flop_event(plain, point, levels, offset, event=EVENT):
    """Sources of one offset: the clock edge at a fixed time and the constrained edge the offset before it (setup,
    recovery) or after it (hold, removal), or a CLK pulse of that width."""
    constrained, related = ramp(point.constrained_slew), ramp(point.related_slew)
    edges = {pin: [] for pin in levels}
    if point.kind == "pulse_high":
        first = event + constrained / 2
        edges["CLK"] = [(first, constrained, 1), (first + offset, constrained, 0)]
        return edges, first, first + offset + constrained / 2
    after = point.kind in ("hold", "removal")
    clock = event + max(related / 2, constrained / 2 - offset if after else constrained / 2 + offset)
    moved = clock + offset if after else clock - offset
    pin, level = ("RESET_B", 1) if point.kind in ("recovery", "removal") else ("D", 1)
    edges["CLK"] = [(clock, related, 1)]
    edges[pin] = [(moved, constrained, level)]
    return edges, clock, max(clock + related / 2, moved + constrained / 2)


class PlainSearch:
    """A bisection to 0.1 ps of one rising constraint of sg13g2_dfrbp_1 from a settled state."""

    def __init__(self, kit, tmp_path, corner, point):
        self.plain = Plain(kit, tmp_path, "sg13g2_dfrbp_1", corner)
        self.point = point
        self.levels, sources = flop_loading(self.plain, point.kind)
        self.loads = f"cq Q 0 0.001p\ncqn Q_N 0 0.001p\n"
        self.settled = self.plain.settle(sources, self.loads)
        # Q starts low except in the hold, where it must fall back to the old data.
        self.start = 1 if point.kind == "hold" else 0
        self.end = {"hold": 0, "removal": 0}.get(point.kind, 1)
        self.reference = None

    def event(self, offset):
        """Every source's start level and edges for one offset, the related edge's time, the last edge's end and
        the time from which Q is watched."""
        edges, related, last = flop_event(self.plain, self.point, self.levels, offset)
        return self.levels, edges, related, last, 0.0

    def passes(self, offset):
        vdd = self.plain.vdd
        levels, edges, related, last, watched = self.event(offset)
        sources = "\n".join(f"v{pin.lower()} {pin} 0 {pwl(vdd, level, edges[pin])}"
                            for pin, level in levels.items()) + "\n"
        stop = last + PAST
        direction = "rise" if self.end else "fall"
        measures = "\n".join([f".meas tran q_end find v(q) at={stop:.12g}",
                              f".meas tran q_far {'max' if self.start == 0 else 'min'} v(q) from={watched:.12g} "
                              f"to={stop:.12g}"])
        if self.end != self.start:
            measures += f"\n.meas tran t_q when v(q)={vdd / 2:g} {direction}=1 td={watched:.12g}"
        values = self.plain.started(self.settled, sources, self.loads, stop, measures)
        if abs(values["q_end"] - self.end * vdd) > SHARE * vdd:
            return False
        if self.end == self.start:
            return abs(values["q_far"] - self.start * vdd) <= SHARE * vdd
        if "t_q" not in values:
            return False
        delay = values["t_q"] - related
        if self.reference is None:
            self.reference = delay
        return delay <= PUSHOUT * self.reference

    def value(self, near):
        """The boundary, bisected within 5 ps either side of a value that it must hold, so that a value further off
        fails at the bracket."""
        ramp_end = ramp(self.point.constrained_slew)
        safe = ramp_end + 2e-9 if self.point.kind == "pulse_high" else 2e-9
        assert self.passes(safe), f"{self.point.label()}: the safe end fails"
        low, high = near - BRACKET, near + BRACKET
        if self.point.kind == "pulse_high" and low <= ramp_end:
            low = ramp_end
            if self.passes(low):
                return low
        assert self.passes(high), f"{self.point.label()}: passes nowhere within {BRACKET * 1e12:g} ps above {near!r}"
        assert not self.passes(low), f"{self.point.label()}: fails nowhere within {BRACKET * 1e12:g} ps under {near!r}"
        while high - low > RESOLUTION:
            middle = (low + high) / 2
            if self.passes(middle):
                high = middle
            else:
                low = middle
        return high


class PlainLoadedSearch(PlainSearch):
    """The same bisection from a flop loaded through its pins: Q is stored by a clock pulse after the long wait,
    and the old data or the clear comes 3 ns before the clock edge, as in a synchronous design whose D changes
    every few cycles."""

    def __init__(self, kit, tmp_path, corner, point):
        self.plain = Plain(kit, tmp_path, "sg13g2_dfrbp_1", corner)
        self.point = point
        vdd = self.plain.vdd
        # Q = 1 stored from a clear through D and a clock pulse, with the clock low and D high at the end.
        self.loading = {"CLK": 0, "D": 1, "RESET_B": 1}
        sources = (f"vreset_b RESET_B 0 {pwl(vdd, 0, [(0.3e-9, LOADING_EDGE, 1)])}\n"
                   f"vd D 0 {vdd:g}\n"
                   f"vclk CLK 0 {pwl(vdd, 0, [(0.7e-9, LOADING_EDGE, 1), (1.1e-9, LOADING_EDGE, 0)])}\n")
        self.loads = "cq Q 0 0.001p\ncqn Q_N 0 0.001p\n"
        self.settled = self.plain.settle(sources, self.loads)
        self.start = 1 if point.kind == "hold" else 0
        self.end = 0
        self.reference = None

    def event(self, offset):
        levels = {"CLK": 0, "D": 0, "RESET_B": 1} if self.point.kind == "hold" else {"CLK": 0, "D": 1, "RESET_B": 0}
        edges, related, last = flop_event(self.plain, self.point, levels, offset, event=LOADED_EVENT)
        pin = "D" if self.point.kind == "hold" else "RESET_B"
        edges["CLK"] = [(0.3e-9, LOADING_EDGE, 1), (0.7e-9, LOADING_EDGE, 0)] + edges["CLK"]
        edges[pin] = [(related - LEAD, LOADING_EDGE, 0)] + edges[pin]
        return self.loading, edges, related, last, related - LEAD / 2


def project_value(kit, tmp_path, corner, point, prediction):
    """The project's search of one point from the pair around a prediction, as its held-out check runs it."""
    cell = sequential_cell(kit, "sg13g2_dfrbp_1")
    pool = Pool(kit, tmp_path / "build", jobs=1, quiet=True)
    states = start_voltages(kit, cell, kit.corner(corner), pool)
    search = predicted_search(*whole_bracket(point), prediction)
    text, target = constraint_deck(kit, cell, kit.corner(corner), point, cell.loads[0],
                                   states(*start_state(cell, point)), search)
    steps = read_steps(pool.run([Deck(point.kind, text)])[0], point.kind)
    return search_result(steps, point.kind, target, kit.corner(corner).vdd, search, point.kind)


# The kit's midpoints of the constraint axis, one rising table of each kind at typ, and the slow hold at the
# smallest slews where the former start wrote +2.11 ps. The pulse point lies between the kit's first two slews
# refined twice, because at the kit's midpoints the narrowest pulse already passes.
POINTS = [
    ("typ", ConstraintPoint("setup", "rise", 0.26748, 1.8852), 60e-12),
    ("typ", ConstraintPoint("hold", "rise", 1.8852, 0.26748), -270e-12),
    ("typ", ConstraintPoint("recovery", "rise", 0.88968, 0.88968), 240e-12),
    ("typ", ConstraintPoint("removal", "rise", 1.8852, 0.88968), -360e-12),
    ("typ", ConstraintPoint("pulse_high", "rise", 0.04971, 0.04971), 110e-12),
    ("slow", ConstraintPoint("hold", "rise", 0.034155, 0.034155), -60e-12),
]
# Both searches stop within 0.1 ps. The project's step of 4.925 ps moved a hold by about 0.2 ps against a finer
# one, and the plain deck steps 1 ps.
TOLERANCE = 1e-12


@pytest.mark.parametrize("corner, point, prediction", POINTS, ids=[f"{corner}-{point.kind}" for corner, point, _ in POINTS])
def test_a_dfrbp_1_constraint_against_a_settled_plain_search(kit, tmp_path, corner, point, prediction):
    project = project_value(kit, tmp_path, corner, point, prediction)
    plain = PlainSearch(kit, tmp_path, corner, point)
    value = plain.value(project)
    print(f"\n{corner} {point.label()}: project {project * 1e12:.3f} ps, plain {value * 1e12:.3f} ps in "
          f"{plain.plain.runs} runs")
    assert value == pytest.approx(project, abs=TOLERANCE)
    assert value != pytest.approx(2 * project, abs=TOLERANCE)
    if point.kind != "pulse_high":
        assert value != pytest.approx(-project, abs=TOLERANCE)


# Both starts of the project's search, and the written value, the greater of the two.
def project_written(kit, tmp_path, corner, point, prediction):
    cell = sequential_cell(kit, "sg13g2_dfrbp_1")
    corner = kit.corner(corner)
    pool = Pool(kit, tmp_path / "build", jobs=2, quiet=True)
    states = start_voltages(kit, cell, corner, pool)
    levels, stored = start_state(cell, point)
    text, nets = loaded_deck(kit, cell, corner, levels, stored, cell.loads[0],
                             states(*loading_state(cell, levels, stored)))
    loading = read_loaded(pool.run([Deck("loading", text)])[0], cell, nets, levels, stored, corner.vdd, "loading")
    search = predicted_search(*whole_bracket(point), prediction)
    decks, target = [], None
    for voltages, start in ((states(levels, stored), False), (loading, True)):
        text, target = constraint_deck(kit, cell, corner, point, cell.loads[0], voltages, search, start)
        decks.append(Deck(f"{point.kind}.{start}", text))
    settled, loaded = (search_result(read_steps(result, point.kind), point.kind, target, corner.vdd, search,
                                     point.kind) for result in pool.run(decks))
    return max(settled, loaded), settled, loaded


# The hold and removal points of the typical library where a table written from the settled start alone was
# optimistic for a flop loaded through its pins: 1.6 and 1.09 times the allowance.
LOADED_POINTS = [ConstraintPoint("hold", "rise", 0.0186, 0.0186), ConstraintPoint("removal", "rise", 0.118, 0.168)]
PREDICTIONS = {"hold": -45e-12, "removal": -110e-12}


@pytest.mark.parametrize("point", LOADED_POINTS, ids=[point.kind for point in LOADED_POINTS])
def test_a_written_dfrbp_1_constraint_holds_for_the_flop_loaded_through_its_pins(kit, tmp_path, point):
    written, settled, loaded = project_written(kit, tmp_path, "typ", point, PREDICTIONS[point.kind])
    plain = PlainLoadedSearch(kit, tmp_path, "typ", point)
    value = plain.value(loaded)
    allowance = max(0.05 * abs(value), 2e-12)
    print(f"\ntyp {point.label()}: written {written * 1e12:.3f} ps (settled start {settled * 1e12:.3f} ps, loaded "
          f"start {loaded * 1e12:.3f} ps), plain search loaded through the pins {value * 1e12:.3f} ps in "
          f"{plain.plain.runs} runs, allowance {allowance * 1e12:.2f} ps")
    assert written == pytest.approx(value, abs=allowance)
    # The project's loaded start makes its last change 2 ns before the event and the plain deck 3 ns before the
    # clock edge, so the two are held to the settled decks' 1 ps and not to the 0.1 ps of either search.
    assert loaded == pytest.approx(value, abs=TOLERANCE)
    assert loaded != pytest.approx(2 * value, abs=TOLERANCE) and loaded != pytest.approx(-value, abs=TOLERANCE)


# ARCS

def project_states(kit, tmp_path, name, corner, jobs=1):
    """The cell, its corner and pool, and every state's start voltages and leakage, as the project finds them."""
    cell = sequential_cell(kit, name)
    corner = kit.corner(corner)
    pool = Pool(kit, tmp_path / "build", jobs=jobs, quiet=True)
    text, states, nets = state_deck(kit, cell, corner)
    voltages = read_states(pool.run([Deck("states", text)])[0], cell, states, nets, corner.vdd)
    leakage = read_leakage(pool.run([Deck("leakage", static_deck(kit, cell, corner, states, voltages, nets))])[0],
                           cell, states, corner.vdd)
    return cell, corner, pool, states, voltages, leakage


def project_arc(kit, tmp_path, name, corner, arc, edge, slew, load):
    """The project's record of one arc point, with its energy from the end state's leakage."""
    cell, corner, pool, states, voltages, leakage = project_states(kit, tmp_path, name, corner)
    start = voltages[states.index(arc_start_state(cell, arc, edge))]
    deck = ClockedDecks(kit, cell, corner).arc_deck(arc, edge, [(slew, load)], start)
    run, values = read_arc_runs(pool.run([Deck("arc", deck)])[0], cell, arc, edge, [(slew, load)],
                                corner.vdd)[(slew, load, edge)]
    energy = window_energy(values, load, corner.vdd, leakage[leakage_when(cell, *arc_end_state(cell, arc, edge))],
                           ARC_START)
    return run, energy


def test_the_latch_gate_to_q_rise_at_slow_against_a_settled_plain_deck(kit, tmp_path):
    slew, load = 0.0186, 0.001
    arc = ClockedArc("Q", "GATE", "rising_edge", "non_unate", ("rise", "fall"))
    run, _ = project_arc(kit, tmp_path, "sg13g2_dlhq_1", "slow", arc, "rise", slew, load)

    plain = Plain(kit, tmp_path, "sg13g2_dlhq_1", "slow")
    vdd = plain.vdd
    loads = f"cq Q 0 {load:g}p\n"
    # Q = 0 through the open latch, the latch closed, then D high for the edge to take.
    loading = (f"vgate GATE 0 {pwl(vdd, 0, [(0.3e-9, LOADING_EDGE, 1), (0.7e-9, LOADING_EDGE, 0)])}\n"
               f"vd D 0 {pwl(vdd, 0, [(1.1e-9, LOADING_EDGE, 1)])}\n")
    settled = plain.settle(loading, loads)
    edge = 0.2e-9 + ramp(slew) / 2
    sources = f"vgate GATE 0 {pwl(vdd, 0, [(edge, ramp(slew), 1)])}\nvd D 0 {vdd:g}\n"
    measures = "\n".join([f".meas tran t_gate when v(gate)={vdd / 2:g} rise=1",
                          f".meas tran t_q when v(q)={vdd / 2:g} rise=1",
                          ".meas tran delay param='t_q-t_gate'"])
    values = plain.started(settled, sources, loads, edge + PAST, measures)
    print(f"\nsg13g2_dlhq_1 GATE to Q rise at slow: project {run.delay * 1e3:.4f} ps, plain "
          f"{values['delay'] * 1e12:.4f} ps")
    assert run.delay == pytest.approx(values["delay"] * 1e9, rel=0.005)
    assert run.delay != pytest.approx(2 * values["delay"] * 1e9, rel=0.005)


def plain_energy(plain, settled, sources, loads, edge, stop):
    """The supply's charge over the whole run, less the start state's leakage up to the input's 50 % point and the
    end state's after it, split evenly between VDD and VSS, less each load's share of its output's swing."""
    measures = [f".meas tran q_vdd integ i(vdd) from=0 to={stop:.12g}",
                f".meas tran q_vss integ i(vss) from=0 to={stop:.12g}",
                ".meas tran i_vdd_start find i(vdd) at=1e-10",
                ".meas tran i_vss_start find i(vss) at=1e-10",
                f".meas tran i_vdd_end find i(vdd) at={stop:.12g}",
                f".meas tran i_vss_end find i(vss) at={stop:.12g}"]
    for output in loads:
        measures += [f".meas tran {output.lower()}_start find v({output.lower()}) at=1e-10",
                     f".meas tran {output.lower()}_stop find v({output.lower()}) at={stop:.12g}"]
    lines = "".join(f"c{output.lower()} {output} 0 {load:g}p\n" for output, load in loads.items())
    values = plain.started(settled, sources, lines, stop, "\n".join(measures))
    vdd = plain.vdd
    before, after = edge, stop - edge
    delivered = -values["q_vdd"] + values["i_vdd_start"] * before + values["i_vdd_end"] * after
    received = values["q_vss"] - values["i_vss_start"] * before - values["i_vss_end"] * after
    energy = vdd * (delivered + received) / 2
    for output, load in loads.items():
        swing = abs(values[f"{output.lower()}_stop"] - values[f"{output.lower()}_start"])
        energy -= load * 1e-12 * vdd * swing / 2
    return energy * 1e12


def clear_loading(vdd):
    """Q = 1 loaded through D and a clock pulse, then D low with the clock low."""
    return (f"vreset_b RESET_B 0 {pwl(vdd, 0, [(0.3e-9, LOADING_EDGE, 1)])}\n"
            f"vd D 0 {pwl(vdd, 1, [(5e-9, LOADING_EDGE, 0)])}\n"
            f"vclk CLK 0 {pwl(vdd, 0, [(1e-9, LOADING_EDGE, 1), (3e-9, LOADING_EDGE, 0)])}\n")


def test_the_slow_clear_energy_of_dfrbp_1_against_a_settled_plain_deck(kit, tmp_path):
    slew, load = 2.5074, 0.3
    arc = ClockedArc("Q", "RESET_B", "clear", "positive_unate", ("fall",), (("CLK", 0), ("D", 0)))
    _, energy = project_arc(kit, tmp_path, "sg13g2_dfrbp_1", "slow", arc, "fall", slew, load)

    plain = Plain(kit, tmp_path, "sg13g2_dfrbp_1", "slow")
    vdd = plain.vdd
    settled = plain.settle(clear_loading(vdd), f"cq Q 0 {load:g}p\n")
    edge, width = 0.2e-9 + ramp(slew) / 2, ramp(slew)
    stop = edge + width / 2 + 20e-9
    sources = f"vreset_b RESET_B 0 {pwl(vdd, 1, [(edge, width, 0)])}\nvd D 0 0\nvclk CLK 0 0\n"
    plain_value = plain_energy(plain, settled, sources, {"Q": load}, edge, stop)
    print(f"\nsg13g2_dfrbp_1 clear of Q at slow, CLK=0, D=0, {slew} ns, {load} pF: project {energy:.6f} pJ, plain "
          f"{plain_value:.6f} pJ")
    assert energy == pytest.approx(plain_value, rel=0.02)
    assert energy != pytest.approx(2 * plain_value, rel=0.02)


# ENERGY OF AN EDGE THAT SWITCHES BOTH OUTPUTS

def project_groups(kit, tmp_path, name, corner, arcs, slew, load):
    """The energy that each output's internal_power group holds for one edge at one point, from the arc runs
    and the unloaded runs that the library is written from."""
    cell, corner, pool, states, voltages, leakage = project_states(kit, tmp_path, name, corner, jobs=2)
    decks = ClockedDecks(kit, cell, corner)
    start = {(arc, arc.edges[0]): voltages[states.index(arc_start_state(cell, arc, arc.edges[0]))] for arc in arcs}
    texts = pool.run([Deck(f"arc{index}", decks.arc_deck(arc, arc.edges[0], [(slew, load)], start[(arc, arc.edges[0])]))
                      for index, arc in enumerate(arcs)])
    runs = [read_arc_runs(text, cell, arc, arc.edges[0], [(slew, load)], corner.vdd) for text, arc in zip(texts, arcs)]
    shared = list(shared_edges(cell, arcs).items())
    texts = pool.run([Deck(f"unloaded{index}", decks.unloaded_deck(arc, edge, [slew], start[(arc, edge)]))
                      for index, (_, ((arc, edge), *_)) in enumerate(shared)])
    unloaded = {(key, slew): read_unloaded(text, cell, arc, edge, [slew], corner.vdd)[slew]
                for text, (key, ((arc, edge), *_)) in zip(texts, shared)}
    arc_energies(cell, arcs, runs, unloaded, leakage, corner.vdd)
    return [own[(slew, load, arc.edges[0])][0].energy for own, arc in zip(runs, arcs)]


# A capturing clock edge and a clear, each of which switches Q and Q_N, at a point of the case.
BOTH_SLEW = 0.0966
BOTH_LOAD = 0.0045
BOTH_STOP = 20e-9


def test_the_groups_of_a_capturing_clock_edge_of_dfrbp_1_add_up_to_the_edge(kit, tmp_path):
    arcs = [ClockedArc("Q", "CLK", "rising_edge", "non_unate", ("rise",)),
            ClockedArc("Q_N", "CLK", "rising_edge", "non_unate", ("fall",))]
    groups = project_groups(kit, tmp_path, "sg13g2_dfrbp_1", "typ", arcs, BOTH_SLEW, BOTH_LOAD)

    plain = Plain(kit, tmp_path, "sg13g2_dfrbp_1", "typ")
    vdd = plain.vdd
    loads = {"Q": BOTH_LOAD, "Q_N": BOTH_LOAD}
    lines = "".join(f"c{output.lower()} {output} 0 {load:g}p\n" for output, load in loads.items())
    # Q = 0 from a clear, with D high and the clock low.
    loading = (f"vreset_b RESET_B 0 {pwl(vdd, 0, [(0.3e-9, LOADING_EDGE, 1)])}\n"
               f"vd D 0 {pwl(vdd, 0, [(1.1e-9, LOADING_EDGE, 1)])}\nvclk CLK 0 0\n")
    settled = plain.settle(loading, lines)
    edge = 0.2e-9 + ramp(BOTH_SLEW) / 2
    sources = f"vclk CLK 0 {pwl(vdd, 0, [(edge, ramp(BOTH_SLEW), 1)])}\nvd D 0 {vdd:g}\nvreset_b RESET_B 0 {vdd:g}\n"
    value = plain_energy(plain, settled, sources, loads, edge, edge + BOTH_STOP)
    print(f"\nsg13g2_dfrbp_1 CLK rise capturing 1 at typ, {BOTH_SLEW} ns, {BOTH_LOAD} pF on Q and Q_N: groups "
          f"{' + '.join(f'{group * 1e3:.3f}' for group in groups)} fJ, plain deck {value * 1e3:.3f} fJ")
    assert sum(groups) == pytest.approx(value, rel=0.05)
    assert sum(groups) != pytest.approx(2 * value, rel=0.05)


def test_the_groups_of_a_clear_of_dfrbp_1_add_up_to_the_edge(kit, tmp_path):
    side = (("CLK", 0), ("D", 0))
    arcs = [ClockedArc("Q", "RESET_B", "clear", "positive_unate", ("fall",), side),
            ClockedArc("Q_N", "RESET_B", "preset", "negative_unate", ("rise",), side)]
    groups = project_groups(kit, tmp_path, "sg13g2_dfrbp_1", "typ", arcs, BOTH_SLEW, BOTH_LOAD)

    plain = Plain(kit, tmp_path, "sg13g2_dfrbp_1", "typ")
    vdd = plain.vdd
    loads = {"Q": BOTH_LOAD, "Q_N": BOTH_LOAD}
    settled = plain.settle(clear_loading(vdd), "".join(f"c{output.lower()} {output} 0 {load:g}p\n"
                                                      for output, load in loads.items()))
    edge = 0.2e-9 + ramp(BOTH_SLEW) / 2
    sources = f"vreset_b RESET_B 0 {pwl(vdd, 1, [(edge, ramp(BOTH_SLEW), 0)])}\nvd D 0 0\nvclk CLK 0 0\n"
    value = plain_energy(plain, settled, sources, loads, edge, edge + BOTH_STOP)
    print(f"\nsg13g2_dfrbp_1 clear at typ, CLK=0, D=0, {BOTH_SLEW} ns, {BOTH_LOAD} pF on Q and Q_N: groups "
          f"{' + '.join(f'{group * 1e3:.3f}' for group in groups)} fJ, plain deck {value * 1e3:.3f} fJ")
    assert sum(groups) == pytest.approx(value, rel=0.05)
    assert sum(groups) != pytest.approx(2 * value, rel=0.05)
