"""Sizing study of qserl_inv_1 in static and adiabatic mode, run on its CDL with ngspice."""

import argparse
import csv
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from t12 import ngspice
from t12.characterise.library import Corner

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parents[1]
CDL = ROOT / "lib" / "t12" / "qserl_inv_1" / "qserl_inv_1.cdl"
RUNS = ROOT / "build" / "sizing"
RESULTS = BENCHES / "results"
SIZED_CDL = "qserl_inv_1_sized.cdl"

# static mode
STEPS_NS = (10, 20)
STATIC_TOLERANCE = 0.001
STATIC_ITERATIONS = 15
LOW_BOUND, HIGH_BOUND = 0.30, 0.70
LOW_MARGIN, HIGH_MARGIN = 0.27, 0.75
MARGIN_STEP_NS = 10

# adiabatic mode
PHASES_NS = (2.5, 25)
BOUND_PHASE_NS = 25
ADIABATIC_TOLERANCE = 0.005
ADIABATIC_ITERATIONS = 10
WARMUP_CYCLES = 2

# cell width model: pfets on the top row, nfets on the bottom, the wider row sets the width
DIODE_FINGER_UM = 0.63
LOGIC_FINGER_UM = 0.70
SITE_UM = 0.46
SITE_AREA_UM2 = 1.8768

DEVICES = {"XDP": "dp", "XMP": "mp", "XMN": "mn", "XDN": "dn"}

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class ProbeError(Exception):
    pass


class SimulationError(ProbeError, ngspice.NgspiceError):
    pass


class FigureError(ProbeError):
    pass


class NoFixedPoint(ProbeError):
    pass


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 25),
    "ss": Corner("ss", "ss", 1.6, 100),
}


@dataclass(frozen=True)
class Device:
    width: float
    fingers: int = 1

    def text(self):
        if self.fingers == 1:
            return f"{self.width:g}"
        return f"{self.fingers}x{self.width:g}"


@dataclass(frozen=True)
class Sizes:
    dp: Device
    mp: Device
    mn: Device
    dn: Device

    def parameters(self):
        values = {}
        for name in DEVICES.values():
            device = getattr(self, name)
            values[f"w_{name}"] = device.width
            values[f"m_{name}"] = device.fingers
        return values

    def sites(self):
        top = DIODE_FINGER_UM * self.dp.fingers + LOGIC_FINGER_UM * self.mp.fingers
        bottom = DIODE_FINGER_UM * self.dn.fingers + LOGIC_FINGER_UM * self.mn.fingers
        return math.ceil(round(max(top, bottom) / SITE_UM, 6))

    def label(self):
        return " ".join(f"{name} {getattr(self, name).text()}" for name in DEVICES.values())

    def columns(self):
        row = {}
        for name in DEVICES.values():
            device = getattr(self, name)
            row[f"{name}_w"] = f"{device.width:g}"
            row[f"{name}_m"] = device.fingers
        row["sites"] = self.sites()
        row["area_um2"] = f"{self.sites() * SITE_AREA_UM2:.2f}"
        return row


def cdl_sizes(cdl=CDL):
    """The sizes written in the CDL, as the layout draws them."""
    found = {}
    for line in Path(cdl).read_text().splitlines():
        words = line.split()
        if words and words[0].upper() in DEVICES:
            width = re.search(r"\bw=(\S+)", line)
            fingers = re.search(r"\bm=(\S+)", line)
            if not width:
                raise ProbeError(f"device {words[0]} has no w= in the CDL")
            try:
                device = Device(float(width.group(1)), int(fingers.group(1)) if fingers else 1)
            except ValueError:
                raise ProbeError(f"device {words[0]} has a garbled size: {line.strip()!r}") from None
            found[DEVICES[words[0].upper()]] = device
    missing = sorted(set(DEVICES.values()) - set(found))
    if missing:
        raise ProbeError(f"no device {', '.join(missing)} in the CDL")
    return Sizes(**found)


DIODES = (Device(0.42), Device(1.0), Device(1.0, 2), Device(1.0, 3))
LOGIC_NFETS = (Device(0.65), Device(1.0))
LOGIC_PFETS = (Device(0.42), Device(0.65), Device(1.0))
REFERENCE = Sizes(dp=Device(0.42), mp=Device(0.42), mn=Device(0.65), dn=Device(0.42))

# a second grid with two-finger logic and up to four diode fingers, to see how far width moves
# the changing outputs at 25 ns
WIDE_DIODES = (Device(1.0, 2), Device(1.0, 3), Device(1.0, 4))
WIDE_LOGIC = (Device(1.0), Device(1.0, 2))


def grid():
    sizes = [
        Sizes(dp=dp, mp=mp, mn=mn, dn=dn)
        for dp in DIODES for dn in DIODES for mn in LOGIC_NFETS for mp in LOGIC_PFETS
    ]
    wide = [
        Sizes(dp=dp, mp=mp, mn=mn, dn=dn)
        for dp in WIDE_DIODES for dn in WIDE_DIODES for mn in WIDE_LOGIC for mp in WIDE_LOGIC
    ]
    drawn = cdl_sizes()
    sizes += [size for size in wide if size not in sizes]
    return sizes + ([drawn] if drawn not in sizes else [])


# netlists

def size_cdl(text, sizes):
    """Return the CDL text with w and m of each named device replaced, as {"XDP": (w, m), ...}."""
    wanted = {name.upper(): value for name, value in sizes.items()}
    found = set()
    lines = []
    for line in text.splitlines():
        words = line.split()
        name = words[0].upper() if words else ""
        if name in wanted:
            if name in found:
                raise ProbeError(f"device {name} appears twice in the CDL")
            found.add(name)
            width, fingers = wanted[name]
            if not re.search(r"\bw=\S+", line):
                raise ProbeError(f"device {name} has no w= in the CDL")
            line = re.sub(r"\bw=\S+", f"w={width}", line)
            if re.search(r"\bm=\S+", line):
                line = re.sub(r"\bm=\S+", f"m={fingers}", line)
            else:
                line = f"{line} m={fingers}"
        lines.append(line)
    missing = sorted(set(wanted) - found)
    if missing:
        raise ProbeError(f"no device {', '.join(missing)} in the CDL")
    return "\n".join(lines) + "\n"


def parametric_cdl(cdl=CDL):
    sizes = {device: (f"{{w_{name}}}", f"{{m_{name}}}") for device, name in DEVICES.items()}
    return size_cdl(Path(cdl).read_text(), sizes)


def set_corner(deck, corner):
    replacements = (
        (r"^(\.lib\s+\S+\s+)\w+\s*$", rf"\g<1>{corner.process}"),
        (r"^\.temp\s+\S+\s*$", f".temp {corner.temp:g}"),
        (r"^(\.param\s+vdd=)\S+", rf"\g<1>{corner.vdd:g}"),
    )
    for pattern, replacement in replacements:
        deck, count = re.subn(pattern, replacement, deck, flags=re.MULTILINE)
        if count != 1:
            raise ProbeError(f"deck line {pattern!r} found {count} times, expected once")
    return deck


def prepare_run(folder, bench, corner, cdl=CDL, netlist=None):
    """A run folder with the deck at the corner, and the parametric CDL or, given one, a fixed
    netlist such as the extracted cell, whose sizes the deck parameters then leave alone."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    template = BENCHES / f"qserl_inv_1_{bench}.sp"
    deck = folder / template.name
    deck.write_text(set_corner(template.read_text(), corner))
    if netlist is None:
        (folder / SIZED_CDL).write_text(parametric_cdl(cdl))
    elif not Path(netlist).is_file():
        raise ProbeError(f"no netlist at {netlist}")
    else:
        (folder / SIZED_CDL).write_text(Path(netlist).read_text())
    return deck


def control_block(deck_text):
    match = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", deck_text, flags=re.MULTILINE | re.DOTALL)
    if not match:
        raise ProbeError("deck has no .control block")
    lines = (line.strip() for line in match.group(1).splitlines())
    return [line for line in lines if line and not line.startswith("*")]


# ngspice

class Session(ngspice.Session):
    """The static or adiabatic deck in one ngspice process; its own control block runs once on loading."""

    error = SimulationError

    def __init__(self, deck):
        self.control = control_block(Path(deck).read_text())
        super().__init__(deck)

    def run(self, parameters, extra=()):
        commands = [f"alterparam {name}={value:.9g}" for name, value in parameters.items()]
        return self.send(commands + ["reset"] + self.control + list(extra) + ["destroy all"])


def parse_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise FigureError(f"garbled figure line: {line.strip()!r}") from None
        if not math.isfinite(value) or name in figures:
            raise FigureError(f"garbled figure line: {line.strip()!r}")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise FigureError(f"missing figure lines: {', '.join(missing)}")
    return figures


def fixed_point(cell, tolerance, limit, start=(0.0, 1.0)):
    """Feed the cell its own output levels until they move by less than tolerance."""
    low, high = start
    for iteration in range(1, limit + 1):
        new_low, new_high = cell(low, high)
        if abs(new_low - low) < tolerance and abs(new_high - high) < tolerance:
            return new_low, new_high, iteration
        low, high = new_low, new_high
    raise NoFixedPoint(f"no fixed point in {limit} iterations, last levels {low:.4f} and {high:.4f}")


# static mode

LEVEL_FIGURES = ("y_low", "y_high")
TIMING_FIGURES = ("t_fall_ns", "t_rise_ns", "slew_fall_ns", "slew_rise_ns", "leak_a_low_na", "leak_a_high_na")


@dataclass
class StaticResult:
    corner: str
    step: float
    sizes: Sizes
    status: str
    iterations: int = 0
    figures: dict = field(default_factory=dict)
    detail: str = ""

    @property
    def point(self):
        return self.step

    def passes(self):
        return (self.status == "fixed point"
                and self.figures["y_low"] <= LOW_BOUND and self.figures["y_high"] >= HIGH_BOUND)

    def with_margin(self):
        return (self.status == "fixed point"
                and self.figures["y_low"] <= LOW_MARGIN and self.figures["y_high"] >= HIGH_MARGIN)

    def row(self):
        row = {"corner": self.corner, "step_ns": f"{self.step:g}", **self.sizes.columns(),
               "status": self.status, "iterations": self.iterations,
               "pass": "yes" if self.passes() else "no"}
        for name in LEVEL_FIGURES + TIMING_FIGURES:
            row[name] = f"{self.figures[name]:.4g}" if name in self.figures else ""
        return row


def static_probe(session, corner, sizes, step, trace=None):
    parameters = sizes.parameters() | {"step": step, "timing": 0}

    def cell(low, high):
        figures = parse_figures(session.run(parameters | {"lo": low, "hi": high}), LEVEL_FIGURES)
        if trace:
            trace(f"A at {low:.4f} / {high:.4f} gives Y at {figures['y_low']:.4f} / {figures['y_high']:.4f}")
        return figures["y_low"], figures["y_high"]

    try:
        low, high, iterations = fixed_point(cell, STATIC_TOLERANCE, STATIC_ITERATIONS)
    except NoFixedPoint as error:
        return StaticResult(corner.name, step, sizes, "no fixed point", STATIC_ITERATIONS, detail=str(error))
    figures = {"y_low": low, "y_high": high}
    if high - low < 0.01:
        return StaticResult(corner.name, step, sizes, "no swing", iterations, figures)

    # delays and leakage at the fixed point, with the levels as the stated swing
    text = session.run(parameters | {"lo": low, "hi": high, "timing": 1})
    figures |= parse_figures(text, TIMING_FIGURES)
    return StaticResult(corner.name, step, sizes, "fixed point", iterations, figures)


def static_unit(unit):
    folder, corner, jobs = unit
    deck = prepare_run(folder, "static", corner)
    with Session(deck) as session:
        return [static_probe(session, corner, sizes, step) for sizes, step in jobs]


def static_case(corner, sizes, step, folder, trace=None, netlist=None):
    deck = prepare_run(folder, "static", corner, netlist=netlist)
    with Session(deck) as session:
        return static_probe(session, corner, sizes, step, trace)


# adiabatic mode

@dataclass(frozen=True)
class Cycle:
    bit: int
    whole_min: float
    whole_max: float
    late_min: float
    late_max: float


@dataclass(frozen=True)
class Score:
    errors: int
    high_min: float
    low_max: float
    change_high_min: float
    change_low_max: float


def parse_cycles(text):
    count = parse_figures(text, ("cycles",))["cycles"]
    names = []
    for k in range(int(count)):
        names += [f"a_c{k}", f"y_min_c{k}", f"y_max_c{k}", f"y_min_late_c{k}", f"y_max_late_c{k}"]
    figures = parse_figures(text, names)
    cycles = []
    for k in range(int(count)):
        bit = figures[f"a_c{k}"]
        if bit not in (0.0, 1.0):
            raise FigureError(f"input bit of cycle {k} is {bit:g}, neither 0 nor 1")
        cycles.append(Cycle(int(bit), figures[f"y_min_c{k}"], figures[f"y_max_c{k}"],
                            figures[f"y_min_late_c{k}"], figures[f"y_max_late_c{k}"]))
    return cycles


def score(cycles, warmup=WARMUP_CYCLES):
    """Errors and worst levels of the held outputs over their whole cycles, in fractions of vdd.

    A changing output is not scored. Its worst level from the end of the PC rise to the end of
    its cycle is returned beside the score, for the record only.
    """
    errors = 0
    highs, lows, change_highs, change_lows = [], [], [], []
    for previous, cycle in zip(cycles[warmup - 1:], cycles[warmup:]):
        expected = 1 - cycle.bit
        if cycle.bit != previous.bit:
            (change_highs if expected else change_lows).append(cycle.late_min if expected else cycle.late_max)
            continue
        if expected:
            errors += cycle.whole_min < 0.5
            highs.append(cycle.whole_min)
        else:
            errors += cycle.whole_max > 0.5
            lows.append(cycle.whole_max)
    if not (highs and lows and change_highs and change_lows):
        raise FigureError("the input sequence does not hold and change both output values")
    return Score(errors, min(highs), max(lows), min(change_highs), max(change_lows))


@dataclass
class AdiabaticResult:
    corner: str
    phase: float
    sizes: Sizes
    status: str
    iterations: int = 0
    score: Score | None = None
    levels: tuple = ()
    rails: Score | None = None

    @property
    def point(self):
        return self.phase

    def passes(self):
        if self.status != "fixed point" or self.score.errors:
            return False
        if self.phase != BOUND_PHASE_NS:
            return True
        return self.score.high_min >= HIGH_BOUND and self.score.low_max <= LOW_BOUND

    def row(self):
        row = {"corner": self.corner, "phase_ns": f"{self.phase:g}", **self.sizes.columns(),
               "status": self.status, "iterations": self.iterations,
               "pass": "yes" if self.passes() else "no"}
        if self.score:
            row |= {"input_lo_pct": f"{100 * self.levels[0]:.2f}", "input_hi_pct": f"{100 * self.levels[1]:.2f}",
                    "errors": self.score.errors,
                    "high_min_pct": f"{100 * self.score.high_min:.2f}",
                    "low_max_pct": f"{100 * self.score.low_max:.2f}",
                    "change_high_min_pct": f"{100 * self.score.change_high_min:.2f}",
                    "change_low_max_pct": f"{100 * self.score.change_low_max:.2f}",
                    "rail_errors": self.rails.errors,
                    "rail_high_min_pct": f"{100 * self.rails.high_min:.2f}",
                    "rail_low_max_pct": f"{100 * self.rails.low_max:.2f}"}
        return row


def adiabatic_probe(session, corner, sizes, phase):
    parameters = sizes.parameters() | {"phase": phase}
    runs = []

    # the input follows the worst held levels
    def cell(low, high):
        result = score(parse_cycles(session.run(parameters | {"lo": low, "hi": high})))
        runs.append(((low, high), result))
        return result.low_max, result.high_min

    try:
        _, _, iterations = fixed_point(cell, ADIABATIC_TOLERANCE, ADIABATIC_ITERATIONS)
        status = "fixed point"
    except NoFixedPoint:
        status, iterations = "no fixed point", ADIABATIC_ITERATIONS

    # the first run, driven from the rails, is kept beside the result for comparison
    levels, result = runs[-1]
    return AdiabaticResult(corner.name, phase, sizes, status, iterations, result, levels, runs[0][1])


def adiabatic_case(corner, sizes, phase, folder):
    deck = prepare_run(folder, "adiabatic", corner)
    with Session(deck) as session:
        return adiabatic_probe(session, corner, sizes, phase)


def adiabatic_unit(unit):
    folder, corner, jobs = unit
    deck = prepare_run(folder, "adiabatic", corner)
    with Session(deck) as session:
        return [adiabatic_probe(session, corner, sizes, phase) for sizes, phase in jobs]


# the study

def split(bench, corners, jobs, workers):
    """One unit a worker, each unit on one corner so that it loads the models once."""
    per_corner = max(1, workers // len(corners))
    units = []
    for corner in corners:
        for index in range(per_corner):
            folder = RUNS / f"{bench}_{corner.name}_{index}"
            units.append((folder, corner, jobs[index::per_corner]))
    return [unit for unit in units if unit[2]]


def run_units(function, units, workers):
    results = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for batch in pool.map(function, units):
            results += batch
    return results


def write_table(path, rows, command):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = []
    for row in rows:
        names += [name for name in row if name not in names]
    with path.open("w", newline="") as stream:
        stream.write(f"# generated by {command}, do not edit\n")
        writer = csv.DictWriter(stream, fieldnames=names, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def misses(results):
    """The bounds that one size misses, from all of its static and adiabatic results."""
    found = []
    for result in results:
        if isinstance(result, StaticResult):
            where = f"static {result.corner} {result.step:g} ns"
            if not result.passes():
                found.append(where)
            elif result.corner == "ss" and result.step == MARGIN_STEP_NS and not result.with_margin():
                found.append(f"{where} margin")
            continue
        where = f"adiabatic {result.corner} {result.phase:g} ns"
        if result.status != "fixed point":
            found.append(f"{where} {result.status}")
        elif result.score.errors:
            found.append(f"{where} errors")
        elif not result.passes():
            found.append(f"{where} levels")
    if sum(isinstance(result, AdiabaticResult) for result in results) < len(CORNERS) * len(PHASES_NS):
        found.append("adiabatic not run")
    return found


def rank(static, adiabatic):
    """Sizes with the fewest bounds missed, then the least area, then the least total device width."""
    by_sizes = {}
    for result in static + adiabatic:
        by_sizes.setdefault(result.sizes, []).append(result)
    ranked = []
    for sizes, results in by_sizes.items():
        width = sum(getattr(sizes, name).width * getattr(sizes, name).fingers for name in DEVICES.values())
        missed = misses(results)
        ranked.append(((len(missed), sizes.sites(), width), sizes, missed))
    return [(sizes, missed) for _, sizes, missed in sorted(ranked, key=lambda item: item[0])]


def study(workers, command):
    corners = list(CORNERS.values())
    started = time.monotonic()

    def run_bench(bench, unit, jobs):
        results = run_units(unit, split(bench, corners, jobs, workers), workers)
        write_table(RESULTS / f"qserl_inv_1_{bench}.csv", [result.row() for result in results], command)
        print(f"{bench}: {len(results)} probes, {time.monotonic() - started:.0f} s from the start")
        for result in results:
            if result.status != "fixed point":
                print(f"{bench} {result.corner} {result.point:g} ns {result.sizes.label()}: {result.status}")
        return results

    static = run_bench("static", static_unit, [(sizes, step) for sizes in grid() for step in STEPS_NS])

    # adiabatic mode for sizes that pass static mode at both corners with the longer step
    passing = {}
    for result in static:
        if result.step == max(STEPS_NS):
            passing.setdefault(result.sizes, []).append(result.passes())
    candidates = [sizes for sizes in grid() if all(passing[sizes]) or sizes == REFERENCE]
    jobs = [(sizes, phase) for phase in sorted(PHASES_NS, reverse=True) for sizes in candidates]
    adiabatic = run_bench("adiabatic", adiabatic_unit, jobs)

    # the width model's site count ranks sizes only; the drawn cell sets the real width
    ranked = rank(static, adiabatic)
    for place, (sizes, missed) in zip(("first", "second"), ranked):
        print(f"ranked {place}: {sizes.label()}, {sizes.sites()} sites by the width model, "
              f"misses: {', '.join(missed) or 'none'}")
    print(f"study: {time.monotonic() - started:.0f} s with {workers} workers")


def parse_device(text):
    fingers, _, width = text.rpartition("x")
    return Device(float(width), int(fingers) if fingers else 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run_study = commands.add_parser("study", help="the whole grid at tt and ss, both modes")
    run_study.add_argument("--jobs", type=int, default=os.cpu_count())
    probe = commands.add_parser("static", help="the static fixed point of one size at one corner")
    probe.add_argument("--process", default="ss")
    probe.add_argument("--vdd", type=float, default=1.6)
    probe.add_argument("--temp", type=float, default=100)
    probe.add_argument("--step", type=float, default=10)
    for name in DEVICES.values():
        probe.add_argument(f"--{name}", type=parse_device, default=None,
                           help="finger width in um, or FINGERSxWIDTH (default: the CDL's)")
    probe.add_argument("--netlist", help="a fixed netlist of the cell, such as build/extracted/qserl_inv_1.spice, "
                                         "in place of the sized CDL")
    arguments = parser.parse_args(argv)
    command = " ".join(["python", "benches/sizing/qserl_sizing.py"] + sys.argv[1:])

    try:
        if arguments.command == "study":
            study(arguments.jobs, command)
            return 0
        corner = Corner("probe", arguments.process, arguments.vdd, arguments.temp)
        drawn = cdl_sizes()
        sizes = Sizes(*(getattr(arguments, name) or getattr(drawn, name) for name in DEVICES.values()))
        folder = RUNS / f"probe_{corner.process}_{corner.temp:g}C_{corner.vdd:g}V_{arguments.step:g}ns"
        drawn_as = f"the netlist {arguments.netlist}" if arguments.netlist else sizes.label()
        print(f"{drawn_as} at {corner.process} {corner.vdd:g} V {corner.temp:g} C, step {arguments.step:g} ns")
        result = static_case(corner, sizes, arguments.step, folder, trace=print, netlist=arguments.netlist)
    except ProbeError as error:
        print(f"qserl_sizing: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")
    if result.status != "fixed point":
        print(f"qserl_sizing: error: {result.detail or result.status}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
