import os
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

import qserl_sizing as sizing
from qserl_sizing import (
    CORNERS, Cycle, FigureError, NoFixedPoint, ProbeError, Session, SimulationError,
    cdl_sizes, fixed_point, parse_cycles, parse_figures, score, size_cdl,
)
from t12.ngspice import start_up

DRAWN = cdl_sizes()
LEAKAGE_CASE = Path(__file__).parent / "cases" / "sizing" / "static_leakage_ss.toml"


class FakeSession:
    """Answers the static deck's commands from a level function instead of ngspice."""

    def __init__(self, cell):
        self.cell = cell
        self.calls = []

    def run(self, parameters, extra=()):
        self.calls.append(parameters)
        low, high = self.cell(parameters["lo"], parameters["hi"])
        text = f"y_low = {low}\ny_high = {high}\n"
        if parameters["timing"]:
            text += "".join(f"{name} = 1.5\n" for name in sizing.TIMING_FIGURES)
        return text


def held(bits):
    """Cycles for an input sequence, with Y flat at a good level for each expected value."""
    cycles = []
    for bit in bits:
        level = 0.9 if bit == 0 else 0.1
        cycles.append(Cycle(bit, level, level, level, level))
    return cycles


# figure lines

def test_figures_are_read_among_other_output():
    text = (
        "ngspice 4 -> print y_low\n"
        "y_low_v             =  3.899978e-01\n"
        "y_low = 2.437486e-01\n"
        "Doing analysis at TEMP = 100.000000 and TNOM = 27.000000\n"
        "y_high = 8.965327e-01\n"
    )
    assert parse_figures(text, ("y_low", "y_high")) == {"y_low": 0.2437486, "y_high": 0.8965327}


@pytest.mark.parametrize("line", ["y_low = 2.4e-01x", "y_low = nan", "y_low =", "y_low = 0.2 0.3"])
def test_a_garbled_figure_fails(line):
    with pytest.raises(FigureError, match="garbled"):
        parse_figures(f"{line}\ny_high = 0.9\n", ("y_low", "y_high"))


def test_a_figure_printed_twice_fails():
    with pytest.raises(FigureError, match="garbled"):
        parse_figures("y_low = 0.2\ny_low = 0.3\ny_high = 0.9\n", ("y_low", "y_high"))


def test_a_missing_figure_fails():
    with pytest.raises(FigureError, match="missing figure lines: y_high"):
        parse_figures("y_low = 0.2\n", ("y_low", "y_high"))


# level iteration

def test_levels_converge_on_a_fake_cell():
    calls = []

    def cell(low, high):
        calls.append((low, high))
        return 0.2 + 0.3 * low, 0.6 + 0.3 * high

    low, high, iterations = fixed_point(cell, 0.001, 15)
    assert calls[0] == (0.0, 1.0)
    assert low == pytest.approx(0.2 / 0.7, abs=0.001)
    assert high == pytest.approx(0.6 / 0.7, abs=0.001)
    assert iterations == len(calls) < 15


def test_levels_that_never_settle_fail_after_the_limit():
    calls = []

    def cell(low, high):
        calls.append((low, high))
        return 1 - low, 1 - high

    with pytest.raises(NoFixedPoint, match="no fixed point in 15 iterations"):
        fixed_point(cell, 0.001, 15)
    assert len(calls) == 15


def test_a_static_probe_without_a_fixed_point_is_a_failure():
    session = FakeSession(lambda low, high: (0.5 - (low - 0.5) * 1.02, 0.5 - (high - 0.5) * 1.02))
    result = sizing.static_probe(session, CORNERS["ss"], DRAWN, 10)
    assert result.status == "no fixed point"
    assert not result.passes()
    assert len(session.calls) == sizing.STATIC_ITERATIONS


def test_a_static_probe_times_the_fixed_point_at_its_own_levels():
    session = FakeSession(lambda low, high: (0.2 + 0.3 * low, 0.6 + 0.3 * high))
    result = sizing.static_probe(session, CORNERS["ss"], DRAWN, 20)
    assert result.status == "fixed point" and result.passes()
    last = session.calls[-1]
    assert last["timing"] == 1 and last["step"] == 20
    assert (last["lo"], last["hi"]) == (result.figures["y_low"], result.figures["y_high"])
    assert all(call["timing"] == 0 for call in session.calls[:-1])


# adiabatic scoring

def test_the_worst_held_levels_are_picked_in_either_order():
    bits = [0, 0, 0, 0, 1, 1, 1, 0]
    for first, second in ((0.80, 0.75), (0.75, 0.80)):
        cycles = held(bits)
        cycles[2] = Cycle(0, first, 0.95, first, 0.95)
        cycles[3] = Cycle(0, second, 0.95, second, 0.95)
        cycles[5] = Cycle(1, 0.05, first - 0.55, 0.05, first - 0.55)
        cycles[6] = Cycle(1, 0.05, second - 0.55, 0.05, second - 0.55)
        result = score(cycles)
        assert result.high_min == pytest.approx(0.75)
        assert result.low_max == pytest.approx(0.25)
        assert result.errors == 0


@pytest.mark.parametrize("bit, level, errors", [
    (0, 0.499, 1), (0, 0.501, 0),
    (1, 0.501, 1), (1, 0.499, 0),
])
def test_an_error_is_counted_just_past_half_vdd(bit, level, errors):
    cycles = held([0, 0, 0, 1, 1, 0])
    index = 2 if bit == 0 else 4
    cycles[index] = Cycle(bit, level, level, level, level)
    assert score(cycles).errors == errors


def test_a_changing_output_is_recorded_but_not_scored():
    cycles = held([0, 0, 0, 1, 1, 0, 0])
    cycles[3] = Cycle(1, 0.1, 0.9, 0.1, 0.6)
    cycles[5] = Cycle(0, 0.1, 0.9, 0.4, 0.9)
    result = score(cycles)
    assert result.errors == 0
    assert result.low_max == pytest.approx(0.1)
    assert result.high_min == pytest.approx(0.9)
    assert result.change_low_max == pytest.approx(0.6)
    assert result.change_high_min == pytest.approx(0.4)


def test_a_sequence_without_a_held_value_fails():
    with pytest.raises(FigureError, match="does not hold and change"):
        score(held([0, 0, 1, 0, 1, 0]))


def test_an_input_bit_that_is_not_0_or_1_fails():
    text = "cycles = 1\na_c0 = 0.5\ny_min_c0 = 0.1\ny_max_c0 = 0.9\ny_min_late_c0 = 0.1\ny_max_late_c0 = 0.9\n"
    with pytest.raises(FigureError, match="neither 0 nor 1"):
        parse_cycles(text)


# CDL substitution

CDL_TEXT = """\
.subckt qserl_inv_1 A PC PCB VGND VNB VPB VPWR Y
XDP VP VP PC VPB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2
XMP Y A VP VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN Y A VN VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
XDN VN VN PCB VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 m=2
.ends
"""


def test_the_cdl_takes_the_sizes_of_each_device():
    text = size_cdl(CDL_TEXT, {"XDP": (0.42, 1), "XMP": (0.65, 1), "XMN": ("{w_mn}", "{m_mn}"), "XDN": (1, 3)})
    lines = text.splitlines()
    assert lines[1].endswith("pfet_01v8_lvt w=0.42 l=0.35 m=1")
    assert lines[2].endswith("pfet_01v8 w=0.65 l=0.15 m=1")
    assert lines[3].endswith("nfet_01v8 w={w_mn} l=0.15 m={m_mn}")
    assert lines[4].endswith("nfet_01v8_lvt w=1 l=0.35 m=3")


def test_an_unknown_device_fails():
    with pytest.raises(ProbeError, match="no device XMQ"):
        size_cdl(CDL_TEXT, {"XMQ": (1, 1)})


def test_the_committed_cdl_has_every_device():
    text = sizing.parametric_cdl()
    for device, name in sizing.DEVICES.items():
        assert f"w={{w_{name}}}" in next(line for line in text.splitlines() if line.startswith(device))


def test_cdl_sizes_are_read_as_drawn(tmp_path):
    cdl = tmp_path / "cell.cdl"
    cdl.write_text(CDL_TEXT.replace("w=1 l=0.15\nXMN", "w=0.65 l=0.15\nXMN")
                   .replace("nfet_01v8_lvt w=1 l=0.35 m=2", "nfet_01v8_lvt w=0.9 l=0.35 m=3"))
    sizes = cdl_sizes(cdl)
    assert (sizes.dp, sizes.mp, sizes.mn, sizes.dn) == (
        sizing.Device(1.0, 2), sizing.Device(0.65), sizing.Device(1.0), sizing.Device(0.9, 3))


@pytest.mark.parametrize("change, message", [
    (("XDN VN VN PCB VNB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 m=2", ""), "no device dn"),
    (("nfet_01v8_lvt w=1 l=0.35", "nfet_01v8_lvt w=1x l=0.35"), "garbled"),
    (("nfet_01v8_lvt w=1 l=0.35", "nfet_01v8_lvt l=0.35"), "no w="),
])
def test_cdl_sizes_refuse_a_missing_or_garbled_device(tmp_path, change, message):
    cdl = tmp_path / "cell.cdl"
    cdl.write_text(CDL_TEXT.replace(*change))
    with pytest.raises(ProbeError, match=message):
        cdl_sizes(cdl)


# ngspice

def test_an_ngspice_error_fails_loudly(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end\n")
    with Session(deck) as session:
        with pytest.raises(SimulationError, match="nowhere"):
            session.send(["print v(nowhere)"])
        with pytest.raises(SimulationError, match="measure"):
            session.send(["meas tran x find v(b) at=1n"])


def independent_inverter(a, y, supply, suffix):
    sizes, vp, vn = DRAWN, f"vp{suffix}", f"vn{suffix}"
    devices = (
        (f"XMP{suffix} {vp} {a} {supply} {supply} sky130_fd_pr__pfet_01v8", sizes.mp, 0.15),
        (f"XDP{suffix} {y} {y} {vp} {supply} sky130_fd_pr__pfet_01v8_lvt", sizes.dp, 0.35),
        (f"XDN{suffix} {y} {y} {vn} 0 sky130_fd_pr__nfet_01v8_lvt", sizes.dn, 0.35),
        (f"XMN{suffix} {vn} {a} 0 0 sky130_fd_pr__nfet_01v8", sizes.mn, 0.15),
    )
    return "\n".join(f"{text} w={device.width} l={length} m={device.fingers}" for text, device, length in devices)


def static_check(folder, levels, corner, step, steps):
    """A deck written apart from the bench: A stepped between the levels in volts, and a second
    inverter held at the high level for the leakage."""
    low, high = (corner.vdd * level for level in levels)
    points = [f"0 {low}"]
    for index in range(1, steps):
        start, end = (low, high) if index % 2 else (high, low)
        points += [f"{index * step}n {start}", f"{index * step + 0.05}n {end}"]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = folder / "check.sp"
    deck.write_text(f"""* qserl_inv_1 netlisted apart from the bench, {steps} steps
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {corner.process}
.temp {corner.temp}
VDD vdd 0 {corner.vdd}
VDDH vddh 0 {corner.vdd}
VA a 0 PWL({" ".join(points)})
VAH ah 0 {high}
{independent_inverter("a", "y", "vdd", "")}
{independent_inverter("ah", "yh", "vddh", "h")}
CY y 0 10f
.control
set num_threads=1
op
let leak_low = -1e9*i(vdd)
let leak_high = -1e9*i(vddh)
print leak_low
print leak_high
tran 5p {steps * step}n
set wr_singlescale
wrdata check.txt v(a) v(y)
.endc
.end
""")
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=start_up(folder), check=True)
    return parse_figures(output.stdout, ("leak_low", "leak_high")), np.loadtxt(folder / "check.txt")


def crossing(time, values, level, after, rising):
    """First time after `after` at which values cross level in the given direction, interpolated."""
    above = values > level
    edges = np.flatnonzero((above[1:] != above[:-1]) & (time[1:] > after))
    for index in edges:
        if above[index + 1] == rising:
            t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"no crossing of {level} after {after}")


@pytest.fixture(scope="module")
def static_point(tmp_path_factory):
    folder = tmp_path_factory.mktemp("static")
    corner, step = CORNERS["ss"], 10
    result = sizing.static_case(corner, DRAWN, step, folder / "probe")
    assert result.status == "fixed point"
    leakage, waveform = static_check(folder, (result.figures["y_low"], result.figures["y_high"]),
                                     corner, step, steps=5)
    return corner, step, result, leakage, waveform


def test_static_levels_hold_in_a_longer_transient(static_point):
    corner, step, result, _, waveform = static_point
    time, y = waveform[:, 0], waveform[:, 2] / corner.vdd
    at = [np.interp(index * step * 1e-9, time, y) for index in (2, 3, 4, 5)]
    assert at[0] == pytest.approx(result.figures["y_low"], abs=0.002)
    assert at[1] == pytest.approx(result.figures["y_high"], abs=0.002)
    assert at[2] == pytest.approx(result.figures["y_low"], abs=0.01)
    assert at[3] == pytest.approx(result.figures["y_high"], abs=0.01)


def test_static_delays_and_slews_match_crossings_in_the_waveform(static_point):
    corner, step, result, _, waveform = static_point
    time, a, y = waveform[:, 0], waveform[:, 1], waveform[:, 2]
    low, high = corner.vdd * result.figures["y_low"], corner.vdd * result.figures["y_high"]
    middle, lower, upper = low + 0.5 * (high - low), low + 0.3 * (high - low), low + 0.7 * (high - low)
    edge = step * 1e-9
    fall = crossing(time, y, middle, edge, False) - crossing(time, a, middle, edge, True)
    rise = crossing(time, y, middle, 2 * edge, True) - crossing(time, a, middle, 2 * edge, False)
    slew_fall = crossing(time, y, lower, edge, False) - crossing(time, y, upper, edge, False)
    slew_rise = crossing(time, y, upper, 2 * edge, True) - crossing(time, y, lower, 2 * edge, True)
    expected = {"t_fall_ns": fall, "t_rise_ns": rise, "slew_fall_ns": slew_fall, "slew_rise_ns": slew_rise}
    for name, seconds in expected.items():
        assert result.figures[name] == pytest.approx(seconds * 1e9, rel=0.02, abs=0.002), name


def test_static_leakage_matches_an_operating_point(static_point):
    _, _, result, leakage, _ = static_point
    case = tomllib.loads(LEAKAGE_CASE.read_text())
    pairs = [(result.figures["leak_a_low_na"], leakage["leak_low"]),
             (result.figures["leak_a_high_na"], leakage["leak_high"])]
    agree = all(bench == pytest.approx(deck, rel=case["tolerance"]) for bench, deck in pairs)
    if "miss" in case:
        assert not agree, f"{LEAKAGE_CASE.stem} now agrees ({pairs}), so it must come off the list of misses"
    else:
        assert agree, f"bench against deck, nA: {pairs}"


def test_adiabatic_levels_match_a_scan_of_the_waveform(tmp_path):
    corner, phase, levels = CORNERS["ss"], 2.5, (0.25, 0.9)
    deck = sizing.prepare_run(tmp_path, "adiabatic", corner)
    parameters = DRAWN.parameters() | {"phase": phase, "lo": levels[0], "hi": levels[1]}
    wave = tmp_path / "wave.txt"
    with Session(deck) as session:
        text = session.run(parameters, extra=["set wr_singlescale", f"wrdata {wave} v(y) v(a)"])
    result = score(parse_cycles(text))

    data = np.loadtxt(wave)
    time, y, a = data[:, 0], data[:, 1] / corner.vdd, data[:, 2] / corner.vdd
    cycle = 4 * phase * 1e-9
    count = round(time[-1] / cycle)

    def extremes(start, end):
        inside = y[(time >= start) & (time <= end)]
        edges = np.interp([start, end], time, y)
        values = np.concatenate([inside, edges])
        return values.min(), values.max()

    bits = [int(np.interp((k + 0.5) * cycle, time, a) > 0.5) for k in range(count)]
    errors, highs, lows, change_highs, change_lows = 0, [], [], [], []
    for k in range(2, count):
        if bits[k] != bits[k - 1]:
            lowest, highest = extremes(k * cycle + phase * 1e-9, (k + 1) * cycle)
            if bits[k] == 0:
                change_highs.append(lowest)
            else:
                change_lows.append(highest)
            continue
        lowest, highest = extremes(k * cycle, (k + 1) * cycle)
        if bits[k] == 0:
            highs.append(lowest)
            errors += lowest < 0.5
        else:
            lows.append(highest)
            errors += highest > 0.5
    assert bits == [0, 0, 0, 1, 1, 1, 0, 0, 1, 0]
    assert result.errors == errors
    assert result.high_min == pytest.approx(min(highs), abs=0.002)
    assert result.low_max == pytest.approx(max(lows), abs=0.002)
    assert result.change_high_min == pytest.approx(min(change_highs), abs=0.002)
    assert result.change_low_max == pytest.approx(max(change_lows), abs=0.002)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(ProbeError, match="no netlist"):
        sizing.prepare_run(tmp_path, "static", CORNERS["ss"], netlist=tmp_path / "absent.spice")


@pytest.mark.parametrize("low, high, passes, margin", [
    (0.30, 0.70, True, False), (0.3005, 0.70, False, False), (0.30, 0.6995, False, False),
    (0.27, 0.75, True, True), (0.2705, 0.75, True, False), (0.27, 0.7495, True, False),
])
def test_static_bounds_just_past_each_limit(low, high, passes, margin):
    result = sizing.StaticResult("ss", 10, DRAWN, "fixed point", 3, {"y_low": low, "y_high": high})
    assert result.passes() == passes
    assert result.with_margin() == margin


@pytest.mark.parametrize("phase, high_min, low_max, errors, passes", [
    (25, 0.70, 0.30, 0, True), (25, 0.6995, 0.30, 0, False), (25, 0.70, 0.3005, 0, False),
    (25, 0.90, 0.10, 1, False), (2.5, 0.60, 0.40, 0, True), (2.5, 0.90, 0.10, 1, False),
])
def test_adiabatic_bounds_just_past_each_limit(phase, high_min, low_max, errors, passes):
    score_ = sizing.Score(errors, high_min, low_max, 0.5, 0.5)
    result = sizing.AdiabaticResult("ss", phase, DRAWN, "fixed point", 2, score_, (0.2, 0.9), score_)
    assert result.passes() == passes
