import math
import os
import tomllib
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from t12.adiabatic import (
    RUNS, WARMUP_CYCLES, BenchError, Deck, Part, Point, Score, Sequence, check_balance, circuit,
    delivered, energy_window, figures, flatten, iterate, liberty_pins, main, read_waves, score, simulate,
)
from t12.function import parse_function

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def inverter(netlist="qserl_inv_1.spice"):
    return Part("qserl_inv_1", Path(netlist), ["A", "PC", "PCB", "VGND", "VNB", "VPB", "VPWR", "Y"],
                ["A"], ["Y"], {"Y": parse_function("!A", ["A"])})


# input sequences

@pytest.mark.parametrize("count, repeats, pairs", [(2, True, 4), (4, False, 12), (8, False, 56), (8, True, 64)])
def test_circuit_takes_every_ordered_pair_once_and_closes(count, repeats, pairs):
    walk = circuit(count, repeats)
    steps = Counter(zip(walk, walk[1:]))
    expected = {(one, other) for one in range(count) for other in range(count) if repeats or one != other}

    assert walk[0] == walk[-1]
    assert len(walk) == pairs + 1
    assert set(steps) == expected
    assert set(steps.values()) == {1}


def test_circuit_refuses_a_cell_without_inputs():
    with pytest.raises(BenchError):
        circuit(1, True)
    with pytest.raises(BenchError):
        Sequence.of([])


@pytest.mark.parametrize("inputs", [["A"], ["A", "B"], ["A", "B", "C"]])
def test_sequence_warms_up_scores_every_pair_and_changes_in_every_energy_cycle(inputs):
    sequence = Sequence.of(inputs)
    count = 2 ** len(inputs)
    vectors = sequence.vectors

    assert len(set(vectors[:WARMUP_CYCLES])) == 1
    assert len(sequence) - sequence.energy_from >= 4
    assert all(vectors[index] != vectors[index - 1] for index in range(sequence.energy_from, len(sequence)))

    scored = Counter((vectors[index - 1], vectors[index]) for index in range(WARMUP_CYCLES, sequence.energy_from))
    assert set(scored) == {(one, other) for one in range(count) for other in range(count)}


# scoring

PHASE = 1.0
VECTORS = (0, 0, 0, 1, 1, 0, 0, 1, 1)


def wave(vectors, dips=None):
    """Inverter output a cycle at a time: a ramp to the new value over the first phase, then the
    level of dips (if given) at the middle of the cycle."""
    levels = [0.0 if vector else VDD for vector in vectors]
    dips = dips or {}
    time, volts = [], []
    for index, level in enumerate(levels):
        start = 4 * PHASE * index
        time += [start, start + PHASE, start + 2 * PHASE]
        volts += [levels[index - 1] if index else level, level, dips.get(index, level)]
    time.append(4 * PHASE * len(levels))
    volts.append(levels[-1])
    return np.array(time), np.array(volts)


def score_of(dips, vectors=VECTORS):
    time, volts = wave(vectors, dips)
    return score(time, {"Y": volts}, inverter(), Sequence(vectors, len(vectors)), PHASE, VDD)


@pytest.mark.parametrize("first, second", [(0.9, 0.8), (0.8, 0.9)])
def test_high_min_is_the_lowest_held_1_in_either_order(first, second):
    result = score_of({2: first * VDD, 6: second * VDD})
    assert result.high_min == pytest.approx(0.8)
    assert result.errors == 0


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_low_max_is_the_highest_held_0_in_either_order(first, second):
    result = score_of({4: first * VDD, 8: second * VDD})
    assert result.low_max == pytest.approx(0.2)
    assert result.errors == 0


def test_a_changing_output_is_not_scored():
    result = score_of({3: 0.7 * VDD, 5: 0.3 * VDD})
    assert result.errors == 0
    assert result.high_min == pytest.approx(1.0)
    assert result.low_max == pytest.approx(0.0)
    assert result.change_high_min == pytest.approx(0.3)
    assert result.change_low_max == pytest.approx(0.7)


@pytest.mark.parametrize("cycle, level, errors", [
    (2, 0.499, 1), (2, 0.501, 0),
    (4, 0.501, 1), (4, 0.499, 0),
])
def test_errors_are_counted_at_half_vdd(cycle, level, errors):
    assert score_of({cycle: level * VDD}).errors == errors


@pytest.mark.parametrize("vectors", [(0, 0, 0, 1, 0), (1, 1, 1, 0, 1)])
def test_a_sequence_without_both_held_values_fails(vectors):
    with pytest.raises(BenchError):
        score_of({}, vectors)


def test_a_wave_that_ends_before_the_sequence_fails():
    time, volts = wave(VECTORS[:5])
    with pytest.raises(BenchError):
        score(time, {"Y": volts}, inverter(), Sequence(VECTORS, len(VECTORS)), PHASE, VDD)


# printed figures

def point(phase_ns, errors=0, fixed=True, high=0.9, low=0.1, energy=10e-15, kit_energy=None, balance=None):
    own = Score(errors, high, low, math.nan, math.nan)
    return Point(phase_ns, 3, fixed, (low, high), own, energy, 0.4e-15, kit_energy=kit_energy, balance=balance)


def printed(points):
    """Figures as main prints them, under the lowercased names signoff reads."""
    values = {}
    for name, value in figures(points, None):
        text = f"{value:.6g}" if isinstance(value, float) else f"{value}"
        values[name.lower()] = float(text)
    return values


def limit_row(name):
    rows = tomllib.loads((ROOT / "signoff" / "t12.limits.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == name)
    return row["figure"].split(".", 1)[1].lower(), row


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


@pytest.mark.parametrize("high, passes", [(0.700, True), (0.699, False)])
def test_held_1_against_the_70_percent_row(high, passes):
    figure, row = limit_row("qserl_inv_1_high_T25")
    assert row["min"] == 70
    assert meets(row, printed([point(25, high=high)])[figure]) is passes


@pytest.mark.parametrize("low, passes", [(0.300, True), (0.301, False)])
def test_held_0_against_the_30_percent_row(low, passes):
    figure, row = limit_row("qserl_inv_1_low_T25")
    assert row["max"] == 30
    assert meets(row, printed([point(25, low=low)])[figure]) is passes


def test_saving_is_printed_only_for_a_working_t_with_a_known_kit_energy():
    values = printed([point(2.5, errors=1, kit_energy=20e-15), point(12.5), point(25, kit_energy=20e-15)])
    assert values["saving_pct_t25"] == pytest.approx(50)
    assert "kit_energy_fj_t2p5" in values
    assert "saving_pct_t2p5" not in values
    assert "saving_pct_t12p5" not in values


@pytest.mark.parametrize("points, least", [
    ([point(2.5, energy=30e-15), point(25)], 2.5),
    ([point(25), point(2.5, energy=30e-15)], 2.5),
    ([point(1, errors=2), point(25)], 25),
    ([point(25), point(1, errors=2)], 25),
    ([point(1, fixed=False), point(25)], 25),
])
def test_least_t_is_the_least_t_without_errors(points, least):
    values = printed(points)
    assert values["least_t_ns"] == least
    assert values["least_energy_fj"] == pytest.approx(30 if least == 2.5 else 10)


def test_no_least_t_when_no_t_works():
    values = printed([point(2.5, errors=1), point(25, fixed=False)])
    assert "least_t_ns" not in values
    assert "least_energy_fj" not in values


# fixed point of the input levels

def fake_cell(outputs):
    """A cell whose n-th run measures outputs[n - 1] as (low_max, high_min)."""
    fed = []

    def cell(levels):
        fed.append(levels)
        low, high = outputs[len(fed) - 1]
        return Score(0, high, low, math.nan, math.nan), levels
    return cell, fed


def test_iterate_stops_where_the_levels_agree():
    cell, fed = fake_cell([(0.25, 0.75)] * RUNS)
    levels, result, extra, count, fixed = iterate(cell)
    assert (fixed, count, levels, extra) == (True, 2, (0.25, 0.75), (0.25, 0.75))
    assert fed == [(0.0, 1.0), (0.25, 0.75)]


@pytest.mark.parametrize("measured, count", [
    ((0.004, 0.996), 1), ((0.006, 0.996), 2), ((0.004, 0.994), 2),
])
def test_iterate_agrees_within_half_a_percent_of_vdd(measured, count):
    cell, _ = fake_cell([measured] * RUNS)
    assert iterate(cell)[3:] == (count, True)


def test_iterate_that_oscillates_has_no_fixed_point_and_reports_an_error():
    cell, fed = fake_cell([(0.2, 0.8), (0.3, 0.7)] * RUNS)
    levels, result, extra, count, fixed = iterate(cell)
    assert (fixed, count, len(fed)) == (False, RUNS, RUNS)
    assert levels == fed[-1]

    unfixed = Point(25, count, fixed, levels, result, 10e-15, 0.4e-15)
    assert result.errors == 0
    assert unfixed.errors >= 1


@pytest.mark.parametrize("agrees_on, fixed", [(RUNS, True), (RUNS + 1, False)])
def test_iterate_agrees_on_the_last_run_but_not_after(agrees_on, fixed):
    steps = [(0.02 * run, 1 - 0.02 * run) for run in range(1, agrees_on)]
    cell, fed = fake_cell(steps + [steps[-1]] * 2)
    assert iterate(cell)[3:] == (RUNS, fixed)
    assert len(fed) == RUNS


# energy

@pytest.mark.parametrize("ratio", [1.0499, 0.9501])
def test_balance_within_5_percent_passes(ratio):
    check_balance(point(12.5, balance=10e-15 * ratio))


@pytest.mark.parametrize("ratio", [1.0501, 0.9499, math.nan])
def test_balance_past_5_percent_fails(ratio):
    with pytest.raises(BenchError):
        check_balance(point(12.5, balance=10e-15 * ratio))


@pytest.mark.parametrize("amperes, joules", [(-1e-3, 2e-12), (1e-3, -2e-12)])
def test_delivered_energy_of_a_constant_source(amperes, joules):
    time = np.linspace(0, 1e-9, 11)
    energy = delivered(time, np.full(11, 2.0), np.full(11, amperes), 0, 1e-9)
    assert energy == pytest.approx(joules)


@pytest.mark.parametrize("start, stop", [(-1e-10, 1e-9), (0, 1.1e-9), (5e-10, 5e-10)])
def test_delivered_refuses_a_window_outside_the_run(start, stop):
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(BenchError):
        delivered(time, np.full(11, 2.0), np.full(11, -1e-3), start, stop)


def test_delivered_refuses_an_empty_run():
    with pytest.raises(BenchError):
        delivered([], [], [], 0, 1e-9)


# missing and garbled inputs

@pytest.fixture
def bench_environment(monkeypatch):
    known = {"SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"}
    for name in known | {name for name in os.environ if name.startswith("SIGNOFF_")}:
        monkeypatch.delenv(name, raising=False)
    assert os.environ.get("PDK_ROOT")


def refused(capsys, arguments, words):
    assert main(arguments) != 0
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert words in lines[0]


def test_main_refuses_a_missing_netlist(bench_environment, capsys, tmp_path):
    missing = tmp_path / "qserl_inv_1.spice"
    refused(capsys, ["qserl_inv_1", "--netlist", str(missing), "--folder", str(tmp_path)], str(missing))


def test_main_refuses_an_unknown_kit(bench_environment, capsys, tmp_path):
    refused(capsys, ["qserl_inv_1", "--reference", "nokit__inv_1", "--folder", str(tmp_path)], "nokit")


LIBERTY = """library (nokit) {
  cell ("nokit__inv_1") {
    pg_pin ("VPWR") { pg_type : "primary_power"; }
    pin ("A") { direction : "input"; capacitance : 0.002; }
    pin ("Y") {
      direction : "output";
      FUNCTION
      timing () { related_pin : "A"; }
    }
  }
}
"""


def test_liberty_pins_reads_a_cell():
    inputs, outputs, functions = liberty_pins(LIBERTY.replace("FUNCTION", 'function : "(!A)";'), "nokit__inv_1")
    assert (inputs, outputs) == (["A"], ["Y"])
    assert functions["Y"] == parse_function("!A", ["A"])


@pytest.mark.parametrize("function, cell", [
    ("", "nokit__inv_1"),
    ('function : "(!B)";', "nokit__inv_1"),
    ('function : "(!A)";', "nokit__nand2_1"),
])
def test_liberty_pins_refuses_a_garbled_cell(function, cell):
    with pytest.raises(BenchError):
        liberty_pins(LIBERTY.replace("FUNCTION", function), cell)


def waves_deck():
    return Deck("", ["v(a)"], {}, 1e-9)


def test_read_waves_reads_a_whole_run(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a)\n0 0\n5e-10 0.9\n1e-9 1.8\n")
    columns = read_waves(path, waves_deck())
    assert list(columns["v(a)"]) == [0, 0.9, 1.8]


@pytest.mark.parametrize("text", [
    "time v(a)\n0 0\n5e-10 zero\n1e-9 1.8\n",
    "time v(a)\n0 0\n5e-10\n1e-9 1.8\n",
    "time v(a)\n0 0\n5e-10 0.9\n",
    "time v(b)\n0 0\n5e-10 0.9\n1e-9 1.8\n",
    "time v(a)\n0 0\n5e-10 nan\n1e-9 1.8\n",
    "time v(a)\n0 0\n5e-10 0.9\n4e-10 1.0\n1e-9 1.8\n",
])
def test_read_waves_refuses_a_garbled_or_short_run(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_waves(path, waves_deck())


def small_deck(extra=""):
    text = f"* divider\nv1 a 0 1.8\nr1 a 0 1k\n{extra}\n.control\nset wr_singlescale\nset wr_vecnames\ntran 1e-11 1e-9\nwrdata waves.txt v(a)\n.endc\n.end\n"
    return Deck(text, ["v(a)"], {}, 1e-9)


def test_simulate_runs_a_small_deck(tmp_path):
    columns = simulate(small_deck(), tmp_path)
    assert columns["v(a)"] == pytest.approx(1.8)


@pytest.mark.parametrize("extra", ["q1 a 0 0 nomodel", ".include missing_models.spice"])
def test_simulate_refuses_a_garbled_deck(tmp_path, extra):
    with pytest.raises(BenchError):
        simulate(small_deck(extra), tmp_path)


@pytest.mark.parametrize("element", ["L1 A Y 1n", "D1 Y VGND diode"])
def test_flatten_refuses_an_element_it_cannot_read(tmp_path, element):
    netlist = tmp_path / "qserl_inv_1.spice"
    device = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15"
    netlist.write_text(f".subckt qserl_inv_1 A PC PCB VGND VNB VPB VPWR Y\n{device}\n.ends\n")
    assert len(flatten(inverter(netlist), {}, "own").probes) == 4

    netlist.write_text(f".subckt qserl_inv_1 A PC PCB VGND VNB VPB VPWR Y\n{device}\n{element}\n.ends\n")
    with pytest.raises(BenchError):
        flatten(inverter(netlist), {}, "own")


# one short run

def test_a_run_at_25_ns_works(bench_environment, capsys, tmp_path):
    assert main(["qserl_inv_1", "--corner", "tt", "--phases", "25", "--folder", str(tmp_path), "--jobs", "1"]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    values = {name: float(value) for name, value in lines}
    assert values["errors_T25"] == 0
    assert 0 <= values["low_max_pct_T25"] < values["high_min_pct_T25"] <= 100


def test_flatten_reads_ports_in_either_case(tmp_path):
    netlist = tmp_path / "qserl_inv_1.spice"
    netlist.write_text(".subckt qserl_inv_1 A PC PCB VGND VNB VPB VPWR Y\n"
                       "X0 y a vgnd vnb sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    flat = flatten(inverter(netlist), {"Y": "y_own_y", "A": "a_own_a", "VGND": "0", "VNB": "0"}, "own")
    assert [net for _, net in flat.probes] == ["y_own_y", "a_own_a", "0", "0"]


def test_check_balance_refuses_a_cell_that_draws_nothing():
    with pytest.raises(BenchError):
        check_balance(Point(12.5, 1, True, (0.0, 1.0), Score(0, 0.9, 0.1, 0.9, 0.1), 0.0, 0.0, balance=1e-15))


def test_main_refuses_a_garbled_supply_beside_signoff_header(bench_environment, capsys, tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", "one point eight")
    refused(capsys, ["qserl_inv_1", "--folder", str(tmp_path)], "SIGNOFF_VDD")


def test_energy_window_holds_each_energy_cycles_own_input_edge():
    sequence = Sequence.of(["A"])
    phase = 1e-9
    start, stop, cycles = energy_window(sequence, phase)
    edges = [(index - 1) * 4 * phase + 3.5 * phase for index in range(sequence.energy_from, len(sequence) + 1)]

    assert stop - start == pytest.approx(cycles * 4 * phase)
    assert all(start < edge < stop for edge in edges[:-1])
    assert edges[-1] > stop
