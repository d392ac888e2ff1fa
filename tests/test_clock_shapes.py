import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

PROBE = Path(__file__).resolve().parents[1] / "benches" / "clock_shapes"
if str(PROBE) not in sys.path:
    sys.path.insert(0, str(PROBE))

import clock_shapes
from clock_shapes import (
    CELL, CONTROL, CONTROL_NS, NETLIST, SHAPES, clock, probe, row, shaped_deck, status, stretched, trapezoid,
)
from t12.adiabatic import (
    INPUT_RAMP_S, RUNS, BenchError, Deck, Point, Score, Sequence, expected, header_lines, our_part, run_point, tag,
)
from test_adiabatic_decks import outside_signoff, pdk_root

VDD = 1.8
LOAD_F = 10e-15
BY_NAME = {shape.name: shape for shape in SHAPES}

# rise, high, fall and low, then the input edge, as fractions of the cycle from the README's table
TABLE = {
    "trapezoid": ("1/4 1/4 1/4 1/4", "7/8"),
    "long_ramps": ("3/8 1/8 3/8 1/8", "15/16"),
    "short_ramps": ("1/8 3/8 1/8 3/8", "13/16"),
    "slow_rise": ("3/8 1/4 1/8 1/4", "7/8"),
}
SINE_RISE, SINE_EDGE = Fraction(1, 2), Fraction(1)


def parts(name):
    return [Fraction(word) for word in TABLE[name][0].split()]


def rise_and_edge(name):
    if name == "sinusoid":
        return SINE_RISE, SINE_EDGE
    return parts(name)[0], Fraction(TABLE[name][1])


def pwl(text):
    """Times and levels of a PWL source."""
    words = text[text.index("PWL(") + 4:text.rindex(")")].split()
    numbers = np.array([float(word) for word in words])
    return numbers[0::2], numbers[1::2]


def source(deck_text, name):
    return pwl(next(line for line in deck_text.splitlines() if line.split()[:1] == [name]))


@pytest.fixture(scope="module")
def bench():
    """The cell, its sequence and the tt header, read outside signoff."""
    with pytest.MonkeyPatch.context() as patch:
        outside_signoff(patch, LOAD_F)
        header, vdd, corner = header_lines("tt", pdk_root())
    assert vdd == VDD
    part = our_part(CELL, NETLIST)
    return part, Sequence.of(part.inputs), header, corner


# shapes

@pytest.mark.parametrize("given", [
    ("1/4", "1/4", "1/4", "5/16"), ("1/4", "1/4", "1/4", "3/16"), ("5/16", "1/4", "1/4", "1/4"),
])
def test_a_trapezoid_that_misses_one_cycle_is_refused(given):
    with pytest.raises(ValueError, match="add up to"):
        trapezoid("odd", *given)


@pytest.mark.parametrize("given", [("0", "1/2", "1/4", "1/4"), ("1/2", "1/2", "1/4", "-1/4")])
def test_a_trapezoid_with_a_part_of_no_length_is_refused(given):
    with pytest.raises(ValueError, match="longer than zero"):
        trapezoid("odd", *given)


def test_a_trapezoid_of_one_cycle_is_accepted():
    shape = trapezoid("odd", "1/8", "1/2", "1/4", "1/8")
    assert shape.label == "1/8 1/2 1/4 1/8"
    assert (shape.rise, shape.edge) == (Fraction(1, 8), Fraction(15, 16))


@pytest.mark.parametrize("name", list(TABLE))
def test_each_input_edge_is_in_the_middle_of_pc_low(name):
    shape = BY_NAME[name]
    rise, edge = rise_and_edge(name)
    assert (shape.label, shape.rise, shape.edge) == (TABLE[name][0], rise, edge)

    times, levels = pwl(clock(shape, 2, 1.0, 0.0, 1.0))
    half = parts(name)[3] / 2
    inside = np.interp([float(edge - half), float(edge), float(edge + half)], times, levels)
    outside = np.interp([float(edge - half) - 1 / 64, float(edge + half) + 1 / 64], times, levels)
    assert inside.tolist() == [0, 0, 0]
    assert (outside > 0).all()


def test_the_sinusoid_input_edge_is_at_pc_minimum():
    shape = BY_NAME["sinusoid"]
    assert (shape.rise, shape.edge) == (SINE_RISE, SINE_EDGE)
    times, levels = pwl(clock(shape, 2, 1.0, 0.0, 1.0))
    assert np.interp(float(shape.edge), times, levels) == levels.min() == 0
    assert np.interp([0.25, 0.5, 0.75], times, levels) == pytest.approx([0.5, 1.0, 0.5])

    # A is still moving for 50 ps into the rise, so PC must stay under 0.1% of vdd there at 2.5 ns
    cycle = 10e-9
    times, levels = pwl(clock(shape, 2, cycle, 0.0, VDD))
    assert np.interp(cycle + INPUT_RAMP_S, times, levels) < 0.001 * VDD


@pytest.mark.parametrize("name, points", [
    ("trapezoid", [(0, 0), (2.5, 0.9), (5, 1.8), (10, 1.8), (12.5, 0.9), (15, 0), (17.5, 0), (45, 1.8), (60, 0)]),
    ("slow_rise", [(0, 0), (5, 1.2), (7.5, 1.8), (12.5, 1.8), (13.75, 0.9), (15, 0), (47.5, 1.8), (60, 0)]),
])
def test_the_clocks_at_5_ns(name, points):
    shape = BY_NAME[name]
    pc_times, pc = pwl(clock(shape, 3, 20e-9, 0.0, VDD))
    pcb_times, pcb = pwl(clock(shape, 3, 20e-9, VDD, 0.0))
    for at_ns, volts in points:
        assert np.interp(at_ns * 1e-9, pc_times, pc) == pytest.approx(volts, abs=1e-6), f"PC at {at_ns} ns"
        assert np.interp(at_ns * 1e-9, pcb_times, pcb) == pytest.approx(VDD - volts, abs=1e-6), f"PCB at {at_ns} ns"


# the deck

@pytest.mark.parametrize("name", list(BY_NAME))
def test_the_deck_takes_our_clocks_and_input(bench, name):
    part, sequence, header, _ = bench
    shape, phase, levels = BY_NAME[name], 5e-9, (0.2, 0.85)
    cycle = 4 * phase
    deck = shaped_deck(part, sequence, shape, phase, VDD, header, levels)
    assert deck.text.startswith(f"* {CELL} with {name} clocks, T = 5 ns, inputs at 0.2000 and 0.8500 vdd\n")
    assert "PULSE" not in deck.text

    pc_times, pc = source(deck.text, "vpc_own")
    pcb_times, pcb = source(deck.text, "vpcb_own")
    assert pc_times[-1] == pytest.approx(deck.stop) == len(sequence) * cycle
    assert np.interp(pc_times, pcb_times, pcb) == pytest.approx(VDD - pc, abs=1e-5)

    # every change of A ramps over 50 ps from the table's edge, with PC down
    a_times, a = source(deck.text, "vin_own_a")
    _, edge = rise_and_edge(name)
    starts = (np.arange(len(sequence) - 1) + float(edge)) * cycle
    bits = [vector & 1 for vector in sequence.vectors]
    assert a_times[1::2] == pytest.approx(starts)
    assert a_times[2::2] == pytest.approx(starts + INPUT_RAMP_S)
    assert np.interp(starts - 1e-12, a_times, a) == pytest.approx([VDD * levels[bit] for bit in bits[:-1]])
    assert np.interp(starts + INPUT_RAMP_S, a_times, a) == pytest.approx([VDD * levels[bit] for bit in bits[1:]])
    assert np.interp(np.concatenate([starts, starts + INPUT_RAMP_S]), pc_times, pc).max() < 0.001 * VDD


def test_a_bench_deck_without_our_sources_is_refused(bench, monkeypatch):
    part, sequence, header, _ = bench
    build = clock_shapes.build_deck

    def without_pcb(*arguments):
        deck = build(*arguments)
        text = "\n".join(line for line in deck.text.splitlines() if not line.startswith("vpcb_own "))
        return Deck(text, deck.probes, deck.groups, deck.stop)

    monkeypatch.setattr(clock_shapes, "build_deck", without_pcb)
    with pytest.raises(BenchError, match="no source vpcb_own"):
        shaped_deck(part, sequence, BY_NAME["trapezoid"], 5e-9, VDD, header, (0.0, 1.0))


# time axis

@pytest.mark.parametrize("name", ["short_ramps", "slow_rise"])
def test_the_end_of_each_rise_moves_to_t_into_its_cycle(name):
    rise, _ = rise_and_edge(name)
    phase, cycle = 5e-9, 20e-9
    starts = np.arange(3) * cycle
    within = [0, rise / 2, rise, (1 + rise) / 2]
    moved = [0, phase / 2, phase, 2.5 * phase]
    times = np.concatenate([starts + float(at) * cycle for at in within])
    assert stretched(times, cycle, BY_NAME[name].rise) == pytest.approx(
        np.concatenate([starts + at for at in moved]), rel=1e-9)


def test_the_bench_trapezoid_keeps_its_time_axis():
    times = np.linspace(0, 60e-9, 241)
    assert stretched(times, 20e-9, BY_NAME["trapezoid"].rise) == pytest.approx(times, rel=1e-9, abs=1e-21)


# figures of one point on hand-made waves

HELD = {1: 0.85, 0: 0.2}
CHANGE = {1: 0.7, 0: 0.35}
PULSES_J = (1e-15, 2e-15, 4e-15, 8e-15)
LEAK_A = 1e-9

# At T = 5 ns the window holds the 2 and 4 fJ pulses over 4 cycles, 1.5 fJ a cycle, and the two
# wells give 2 x 1.8 V x 1 nA x 20 ns = 0.072 fJ a cycle.


def hand_waves(deck, part, sequence, name, phase):
    """Columns in place of a run. Y sits at CHANGE for a moment around the end of each changing rise,
    and PC and PCB each give a charge pulse just outside and just inside the energy window, which we
    place 1/16 of a cycle ahead of the table's input edge."""
    cycle = 4 * phase
    width = cycle / 200
    rise, edge = rise_and_edge(name)
    start = (sequence.energy_from - 1 + float(edge) - 1 / 16) * cycle
    stop = start + (len(sequence) - sequence.energy_from) * cycle

    values = [expected(part, "Y", vector) for vector in sequence.vectors]
    knots = [(0.0, HELD[values[0]])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            end = (index + float(rise)) * cycle
            knots += [(end - 2 * width, HELD[values[index - 1]]), (end - width, CHANGE[values[index]]),
                      (end + width, CHANGE[values[index]]), (end + 2 * width, HELD[values[index]])]
    knots.append((len(values) * cycle, HELD[values[-1]]))
    knot_times, knot_levels = zip(*knots)

    centres = (start - 4 * width, start + 4 * width, stop - 4 * width, stop + 4 * width)
    vertices = [centre + offset * width for centre in centres for offset in (-1, 0, 1)]
    time = np.union1d(np.linspace(0, len(values) * cycle, 100 * len(values) + 1), list(knot_times) + vertices)

    def pulse(centre, joules):
        return np.interp(time, [centre - width, centre, centre + width], [0, joules / (VDD * width), 0])

    group = deck.groups["own"]
    columns = {probe_name: np.zeros_like(time) for probe_name in deck.probes}
    columns["time"] = time
    for _, net in group.supplies:
        columns[f"v({net})"] = np.full_like(time, VDD)
    for well, _ in group.wells:
        columns[f"i({well})"] = np.full_like(time, -LEAK_A)
    columns["i(vpc_own)"] = -(pulse(centres[0], PULSES_J[0]) + pulse(centres[1], PULSES_J[1]))
    columns["i(vpcb_own)"] = -(pulse(centres[2], PULSES_J[2]) + pulse(centres[3], PULSES_J[3]))
    columns["v(y_own_y)"] = VDD * np.interp(time, knot_times, knot_levels)
    return columns


@pytest.mark.parametrize("name", list(BY_NAME))
def test_probe_figures_on_hand_made_waves(bench, monkeypatch, tmp_path, name):
    part, sequence, header, corner = bench
    phase_ns = 5
    decks = []

    def fake(deck, folder):
        decks.append(deck)
        return hand_waves(deck, part, sequence, name, phase_ns * 1e-9)

    monkeypatch.setattr(clock_shapes, "simulate", fake)
    _, _, shape, point = probe((part, sequence, corner, VDD, header, BY_NAME[name], phase_ns, tmp_path))

    # first energy cycle's edge in the deck
    cycle = 4 * phase_ns * 1e-9
    a_times, _ = source(decks[-1].text, "vin_own_a")
    _, edge = rise_and_edge(name)
    first = sequence.energy_from - 1
    assert a_times[1 + 2 * first] == pytest.approx((first + float(edge)) * cycle)

    assert len(decks) == 2
    assert "inputs at 0.2000 and 0.8500 vdd" in decks[-1].text.splitlines()[0]
    assert row(corner, VDD, shape, point) == {
        "corner": "tt", "vdd": "1.8", "t_ns": "5", "shape": name, "rise_high_fall_low": shape.label,
        "errors": 0, "fixed_point": "yes", "runs": 2, "input_low_pct": "20.00", "input_high_pct": "85.00",
        "high_min_pct": "85.00", "low_max_pct": "20.00", "change_high_min_pct": "70.00", "change_low_max_pct": "35.00",
        "clock_energy_fj": "1.500", "wells_fj": "0.0720",
    }


def test_a_change_never_seen_is_left_blank():
    point = Point(5, 3, True, (0.2, 0.85), Score(0, 0.85, 0.2, float("nan"), 0.35), 1e-15, 0.0)
    figures = row("tt", VDD, BY_NAME["trapezoid"], point)
    assert (figures["change_high_min_pct"], figures["change_low_max_pct"]) == ("", "35.00")


# the control against the bench

def test_the_trapezoid_control_matches_the_bench(monkeypatch, tmp_path):
    outside_signoff(monkeypatch, LOAD_F)
    header, vdd, corner = header_lines("tt", pdk_root())
    part = our_part(CELL, NETLIST)
    sequence = Sequence.of(part.inputs)
    shape = BY_NAME[CONTROL]
    _, _, _, ours = probe((part, sequence, corner, vdd, header, shape, CONTROL_NS,
                           tmp_path / corner / shape.name / f"T{tag(CONTROL_NS)}"))

    # The bench runs without its driven copy, so its deck holds the cell alone as ours does.
    theirs = run_point((part, None, None, sequence, CONTROL_NS, vdd, header, tmp_path / "bench", RUNS, False))

    assert (ours.errors, ours.fixed, ours.runs) == (theirs.errors, theirs.fixed, theirs.runs)
    assert ours.levels == pytest.approx(theirs.levels, abs=0.005)
    for figure in ("high_min", "low_max", "change_high_min", "change_low_max"):
        assert getattr(ours.own, figure) == pytest.approx(getattr(theirs.own, figure), abs=0.005), figure
    assert ours.energy - ours.wells == pytest.approx(theirs.energy - theirs.wells, rel=0.01)
    assert ours.wells == pytest.approx(theirs.wells, rel=0.01)


# status

@pytest.mark.parametrize("fixed, levels, expected_status", [
    (True, (0.28, 0.87), "yes"), (True, (0.87, 0.28), "inverted"),
    (True, (0.500, 0.501), "yes"), (True, (0.501, 0.500), "inverted"),
    (False, (0.28, 0.87), "no"), (False, (0.87, 0.28), "no"),
])
def test_status(fixed, levels, expected_status):
    point = Point(12.5, 4, fixed, levels, Score(0, 0.87, 0.28, 0.41, 0.51), 1e-14, 4e-17)
    assert status(point) == expected_status


# the command

@pytest.fixture
def results(monkeypatch, tmp_path):
    """The table and run folders moved under tmp_path, outside signoff."""
    outside_signoff(monkeypatch, LOAD_F)
    monkeypatch.setenv("PDK_ROOT", pdk_root())
    monkeypatch.setattr(clock_shapes, "RESULTS", tmp_path / "results" / "clock_shapes.csv")
    monkeypatch.setattr(clock_shapes, "RUNS", tmp_path / "runs")
    return tmp_path / "results" / "clock_shapes.csv"


def one_error_line(capsys, *words):
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith("clock_shapes: error: "), error
    for word in words:
        assert word in error[0]


def test_a_missing_netlist_fails(results, tmp_path, capsys):
    missing = tmp_path / "absent.spice"
    assert clock_shapes.main(["--netlist", str(missing), "--corner", "tt"]) != 0
    one_error_line(capsys, "no extracted netlist", str(missing))
    assert not results.exists()


@pytest.mark.parametrize("text, words", [
    (".subckt qserl_inv_2 A PC PCB VGND VNB VPB VPWR Y\n.ends\n", ["no .subckt qserl_inv_1"]),
    (".subckt qserl_inv_1 A PC PCB VGND VNB VPB VPWR\n.ends\n", ["has ports"]),
])
def test_a_garbled_netlist_fails(results, tmp_path, capsys, text, words):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(text)
    assert clock_shapes.main(["--netlist", str(netlist), "--corner", "tt"]) != 0
    one_error_line(capsys, *words)
    assert not results.exists()


def test_a_run_under_signoff_fails(results, monkeypatch, capsys, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert clock_shapes.main(["--corner", "tt"]) != 0
    one_error_line(capsys, "SIGNOFF_HEADER")
    assert not results.exists()


def test_an_unknown_corner_or_no_pdk_fails(results, monkeypatch, capsys):
    assert clock_shapes.main(["--corner", "fast"]) != 0
    one_error_line(capsys, "no corner fast")
    monkeypatch.delenv("PDK_ROOT")
    assert clock_shapes.main(["--corner", "tt"]) != 0
    one_error_line(capsys, "PDK_ROOT is not set")
    assert not results.exists()


def test_an_ngspice_failure_stops_the_sweep(results, tmp_path, capsys):
    netlist = tmp_path / "unknown_model.spice"
    netlist.write_text(NETLIST.read_text().replace("sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__pfet_absent "))
    assert clock_shapes.main(["--netlist", str(netlist), "--corner", "tt", "--jobs", "2"]) != 0
    one_error_line(capsys, "bench.sp")
    assert not results.exists()


def fake_probe(control_errors):
    """probe without a simulator: the control has control_errors at ss, every other point 3."""
    def fake(task):
        _, _, corner, vdd, _, shape, phase_ns, folder = task
        assert Path(folder) == clock_shapes.RUNS / corner / shape.name / f"T{tag(phase_ns)}"
        control = shape.name == CONTROL and phase_ns == CONTROL_NS
        errors = (control_errors if corner == "ss" else 0) if control else 3
        point = Point(phase_ns, 4, True, (0.28, 0.87), Score(errors, 0.87, 0.28, 0.41, 0.51), 1.2e-14, 5e-17)
        return corner, vdd, shape, point
    return fake


@pytest.mark.parametrize("corners, control_errors, code", [(["ss", "tt"], 1, 1), (["tt", "ss"], 0, 0)])
def test_main_orders_the_table_and_judges_the_control(results, monkeypatch, capsys, corners, control_errors, code):
    monkeypatch.setattr(clock_shapes, "probe", fake_probe(control_errors))
    monkeypatch.setattr(clock_shapes, "ProcessPoolExecutor", ThreadPoolExecutor)
    assert clock_shapes.main(["--corner", *corners, "--jobs", "2"]) == code

    table = csv.DictReader(results.read_text().splitlines()[1:])
    order = [(line["corner"], line["t_ns"], line["shape"]) for line in table]
    assert order == [(corner, t_ns, shape.name) for corner in ("tt", "ss") for t_ns in ("2.5", "5", "12.5")
                     for shape in SHAPES if t_ns != "12.5" or shape.name == CONTROL]
    error = capsys.readouterr().err
    if code:
        assert error == "clock_shapes: error: the control (trapezoid, 12.5 ns) fails at ss 12.5 ns\n"
    else:
        assert error == ""


def test_the_table_names_the_command_it_was_made_with(results, monkeypatch):
    monkeypatch.setattr(clock_shapes, "probe", fake_probe(0))
    monkeypatch.setattr(clock_shapes, "ProcessPoolExecutor", ThreadPoolExecutor)
    assert clock_shapes.main(["--corner", "tt"]) == 0
    header = results.read_text().splitlines()[0]
    assert header == "# generated by python benches/clock_shapes/clock_shapes.py --corner tt, do not edit"
