"""Adiabatic-mode bench of a QSERL cell on its extracted netlist, beside the kit's cell of the same logic."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from t12.characterise.bench import model_lines
from t12.characterise.library import CharacteriseError, corner as read_corner, load_cell
from t12.function import FunctionError, evaluate, parse_function
from t12.ngspice import ERROR, NgspiceError, start_up

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"

PHASES_NS = (0.25, 0.5, 1, 2.5, 5, 12.5, 25, 250)
DRIVEN_NS = (2.5, 12.5, 25)
BALANCE_NS = 12.5
TOLERANCE = 0.005
RUNS = 10
WARMUP_CYCLES = 2
ENERGY_CYCLES = 4
TRIPLES_UP_TO = 64
LOAD_F = 10e-15
INPUT_RAMP_S = 50e-12
STEPS_A_PHASE = 50
BALANCE_LIMIT = 0.05
DRIVER = "qserl_inv_1"
REFERENCE_VDD = 1.8
CHAIN_STAGES = 6

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


class BenchError(Exception):
    pass


def tag(phase_ns):
    return f"{phase_ns:g}".replace(".", "p")


# energy

def delivered(time, volts, amperes, start, stop):
    """Energy in J that a voltage source delivers between start and stop.

    ngspice's branch current flows into the source's positive node, so a source that delivers
    power has v * i below zero."""
    time, volts, amperes = (np.asarray(values, dtype=float) for values in (time, volts, amperes))
    if not time.size or not start < stop or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise BenchError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    power = -np.interp(grid, time, volts) * np.interp(grid, time, amperes)
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid)))


def stored(capacitance, across_start, across_stop):
    return 0.5 * capacitance * (across_stop ** 2 - across_start ** 2)


# input sequences

def closed_walk(start, following):
    """Hierholzer's walk from start that takes every edge of following (node: next nodes) once."""
    pending = {node: list(reversed(nodes)) for node, nodes in following.items()}
    stack, walk = [start], []
    while stack:
        node = stack[-1]
        if pending[node]:
            stack.append(pending[node].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def circuit(count, repeats):
    """A closed walk through the vectors 0 .. count-1 that takes every ordered pair once, with the
    pairs of a vector and itself only where repeats is set."""
    if count < 2:
        raise BenchError("a cell needs at least one input")
    return closed_walk(0, {vector: [other for other in range(count) if repeats or other != vector]
                           for vector in range(count)})


def triples(count):
    """A closed walk that takes every ordered triple of vectors once (a de Bruijn sequence), so
    that each pair is scored both after a hold and after a change."""
    walk = closed_walk((0, 0), {(first, second): [(second, third) for third in range(count)]
                                for first in range(count) for second in range(count)})
    return [walk[0][0]] + [node[1] for node in walk]


@dataclass(frozen=True)
class Sequence:
    """One input vector a cycle: warm-up, the scored walk, then the energy cycles."""
    vectors: tuple
    energy_from: int

    @classmethod
    def of(cls, inputs):
        count = 2 ** len(inputs)
        if count < 2:
            raise BenchError("a cell needs at least one input")
        scored = triples(count) if count ** 3 <= TRIPLES_UP_TO else circuit(count, True)
        changing = circuit(count, False)[1:]
        energy = list(changing)
        while len(energy) < ENERGY_CYCLES:
            energy += changing
        vectors = [scored[0]] * WARMUP_CYCLES + scored[1:] + energy
        return cls(tuple(vectors), len(vectors) - len(energy))

    def __len__(self):
        return len(self.vectors)


# cells

@dataclass
class Part:
    name: str
    netlist: Path
    ports: list
    inputs: list
    outputs: list
    functions: dict = field(default_factory=dict)

    def expected(self, pin, vector):
        width = len(self.inputs)
        values = {name: (vector >> (width - 1 - index)) & 1 for index, name in enumerate(self.inputs)}
        return int(evaluate(self.functions[pin], values))


def subckt_ports(path, name):
    if not Path(path).is_file():
        raise BenchError(f"no extracted netlist {path}")
    for line in Path(path).read_text(errors="replace").splitlines():
        match = SUBCKT.match(line.strip())
        if match and match.group(1) == name:
            return match.group(2).split()
    raise BenchError(f"{path} holds no .subckt {name}")


def our_part(name, netlist):
    try:
        cell = load_cell(name)
    except CharacteriseError as error:
        raise BenchError(str(error)) from None
    ports = subckt_ports(netlist, name)
    if sorted(ports) != sorted(cell.ports):
        raise BenchError(f"{netlist} has ports {' '.join(ports)}, the schematic {' '.join(cell.ports)}")
    functions = {pin: parsed for pin, (parsed, _) in cell.functions.items()}
    return Part(name, Path(netlist), ports, list(cell.inputs), list(cell.outputs), functions)


def kit_liberty(library, pdk_root):
    folder = Path(pdk_root) / "sky130A" / "libs.ref" / library
    if not folder.is_dir():
        raise BenchError(f"no kit library {library} under {folder.parent}")
    path = folder / "lib" / f"{library}__tt_025C_1v80.lib"
    if not path.is_file():
        raise BenchError(f"no Liberty file {path}")
    return path


def liberty_pins(text, cell):
    """Inputs, outputs and functions of one cell of a Liberty file, read from its pin groups."""
    start = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text)
    if not start:
        raise BenchError(f"the kit's Liberty file has no cell {cell}")
    following = re.compile(r'\bcell\s*\(').search(text, start.end())
    block = text[start.end():following.start() if following else len(text)]
    pins = list(re.finditer(r'(?<![\w_])pin\s*\(\s*"?(\w+)"?\s*\)', block))
    inputs, outputs, texts = [], [], {}
    for number, pin in enumerate(pins):
        body = block[pin.end():pins[number + 1].start() if number + 1 < len(pins) else len(block)]
        direction = re.search(r'\bdirection\s*:\s*"?(\w+)', body)
        if not direction:
            raise BenchError(f"pin {pin.group(1)} of {cell} has no direction in the kit's Liberty file")
        if direction.group(1) == "input":
            inputs.append(pin.group(1))
        elif direction.group(1) == "output":
            outputs.append(pin.group(1))
            function = re.search(r'(?<![\w_])function\s*:\s*"([^"]*)"', body)
            if not function:
                raise BenchError(f"output {pin.group(1)} of {cell} has no function in the kit's Liberty file")
            texts[pin.group(1)] = function.group(1)
    try:
        functions = {pin: parse_function(texts[pin], inputs) for pin in outputs}
    except FunctionError as error:
        raise BenchError(f"{cell}: {error}") from None
    return inputs, outputs, functions


def kit_part(reference, extracted, pdk_root):
    library, separator, _ = reference.partition("__")
    if not separator:
        raise BenchError(f"{reference} is no kit cell name (LIBRARY__CELL)")
    liberty = kit_liberty(library, pdk_root)
    netlist = Path(extracted) / f"{reference}.spice"
    ports = subckt_ports(netlist, reference)
    inputs, outputs, functions = liberty_pins(liberty.read_text(errors="replace"), reference)
    missing = [pin for pin in inputs + outputs if pin not in ports]
    if missing:
        raise BenchError(f"{netlist} lacks the pins {' '.join(missing)}")
    return Part(reference, netlist, ports, inputs, outputs, functions)


def same_logic(ours, kit):
    if ours.inputs != kit.inputs or sorted(ours.outputs) != sorted(kit.outputs):
        raise BenchError(f"{kit.name} has pins {' '.join(kit.inputs + kit.outputs)}, "
                         f"{ours.name} {' '.join(ours.inputs + ours.outputs)}")
    for vector in range(2 ** len(ours.inputs)):
        for pin in ours.outputs:
            if ours.expected(pin, vector) != kit.expected(pin, vector):
                raise BenchError(f"{kit.name} and {ours.name} differ at {pin} for input vector {vector}")


# netlist of a probed copy

@dataclass
class Flat:
    """A cell's devices placed at the top level, each terminal fed through a 0 V source."""
    lines: list
    probes: list
    capacitors: list


def flatten(part, nets, prefix):
    text = part.netlist.read_text(errors="replace").splitlines()
    joined = []
    for line in text:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, lines, probes, capacitors = False, [], [], []

    ports = {port.upper(): net for port, net in nets.items()}

    def net(name):
        return ports.get(name.upper(), f"{prefix}_{name}").lower()

    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if SUBCKT.match(line.strip()):
            inside = SUBCKT.match(line.strip()).group(1) == part.name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        kind = words[0][0].upper()
        name = f"{prefix}_{words[0]}".lower()
        if kind == "C" and len(words) >= 4:
            value = words[3]
            try:
                farads = float(value)
            except ValueError:
                raise BenchError(f"{part.netlist}: capacitor value {value!r} is not a plain number") from None
            capacitors.append((net(words[1]), net(words[2]), farads))
            lines.append(f"c{name} {net(words[1])} {net(words[2])} {value}")
        elif kind in ("X", "R"):
            first_parameter = next((index for index, word in enumerate(words) if "=" in word), len(words))
            if kind == "X":
                terminals, rest = words[1:first_parameter - 1], words[first_parameter - 1:]
            else:
                terminals, rest = words[1:3], words[3:]
            if not terminals:
                raise BenchError(f"{part.netlist}: cannot read {line.strip()!r}")
            inner = []
            for number, terminal in enumerate(terminals):
                node = f"{name}_t{number}"
                source = f"vprobe_{name}_{number}"
                lines.append(f"{source} {net(terminal)} {node} 0")
                probes.append((source, net(terminal)))
                inner.append(node)
            lines.append(f"{kind.lower()}{name} {' '.join(inner)} {' '.join(rest)}")
        else:
            raise BenchError(f"{part.netlist}: element {words[0]} is neither a device nor a capacitor")
    if not probes:
        raise BenchError(f"{part.netlist}: no devices in {part.name}")
    return Flat(lines, probes, capacitors)


# the deck

@dataclass
class Group:
    """Sources whose energy is summed, with the outputs and inputs to judge."""
    supplies: list = field(default_factory=list)
    wells: list = field(default_factory=list)
    inputs: list = field(default_factory=list)
    outputs: dict = field(default_factory=dict)
    delay: float = 0.0


@dataclass
class Deck:
    text: str
    probes: list
    groups: dict
    stop: float
    flat: Flat | None = None


def pulse(low, high, phase, delay=0.0):
    return f"PULSE({low:.6g} {high:.6g} {delay:.6g} {phase:.6g} {phase:.6g} {phase:.6g} {4 * phase:.6g})"


def pwl(levels, bits, phase):
    cycle = 4 * phase
    points = [f"0 {levels[bits[0]]:.6g}"]
    for index in range(1, len(bits)):
        at = (index - 1) * cycle + 3.5 * phase
        points.append(f"{at:.9g} {levels[bits[index - 1]]:.6g} {at + INPUT_RAMP_S:.9g} {levels[bits[index]]:.6g}")
    return "PWL(" + " ".join(points) + ")"


def build_deck(part, sequence, phase, vdd, header, levels, driver=None, reference=None, probed=False, own=True):
    """The bench at one phase length: the cell at the held levels, and beside it, where given, the
    cell driven by QSERL inverters and the kit's cell driven from the rails."""
    lines = [f"* {part.name} adiabatic bench, T = {phase * 1e9:g} ns, inputs at "
             f"{levels[0]:.4f} and {levels[1]:.4f} vdd",
             *header]
    included = {part.netlist}
    if not probed:
        lines.append(f".include {part.netlist}")
    for other in (driver, reference):
        if other is not None and other.netlist not in included and not (probed and other is part):
            lines.append(f".include {other.netlist}")
            included.add(other.netlist)
    width = len(part.inputs)
    bits = {pin: [(vector >> (width - 1 - index)) & 1 for vector in sequence.vectors]
            for index, pin in enumerate(part.inputs)}
    held = {0: levels[0] * vdd, 1: levels[1] * vdd}
    rails = {0: 0.0, 1: vdd}
    groups, probes, flat = {}, [], None

    def supplies(group, name, clocks=True):
        nets = {"VGND": "0", "VNB": "0"}
        sources = []
        if clocks:
            nets["PC"], nets["PCB"] = f"pc_{name}", f"pcb_{name}"
            lines.append(f"vpc_{name} pc_{name} 0 {pulse(0, vdd, phase)}")
            lines.append(f"vpcb_{name} pcb_{name} 0 {pulse(vdd, 0, phase)}")
            sources += [(f"vpc_{name}", f"pc_{name}"), (f"vpcb_{name}", f"pcb_{name}")]
        for port in ("VPWR", "VPB"):
            nets[port] = f"{port.lower()}_{name}"
            lines.append(f"v{port.lower()}_{name} {nets[port]} 0 {vdd:.6g}")
            group.wells.append((f"v{port.lower()}_{name}", nets[port]))
        group.supplies += sources + group.wells
        return nets

    def place(instance, cell, nets):
        lines.append(f"x{instance} {' '.join(nets[port] for port in cell.ports)} {cell.name}")

    def loads(group, name, cell, nets):
        for pin in cell.outputs:
            nets[pin] = f"y_{name}_{pin.lower()}"
            lines.append(f"cload_{name}_{pin.lower()} {nets[pin]} 0 {LOAD_F:.6g}")
            group.outputs[pin] = nets[pin]

    # the cell at the held levels
    if own:
        group = Group()
        nets = supplies(group, "own")
        for pin in part.inputs:
            nets[pin] = f"a_own_{pin.lower()}"
            lines.append(f"vin_own_{pin.lower()} {nets[pin]} 0 {pwl(held, bits[pin], phase)}")
            group.inputs.append((f"vin_own_{pin.lower()}", nets[pin]))
        loads(group, "own", part, nets)
        if probed:
            flat = flatten(part, nets, "own")
            lines += flat.lines
        else:
            place("own", part, nets)
        groups["own"] = group

    # the cell driven by QSERL inverters on the same clocks
    if driver is not None:
        drivers = Group()
        driver_nets = supplies(drivers, "driver")
        driven = Group()
        nets = supplies(driven, "driven")
        for pin in part.inputs:
            into, out = f"a_driver_{pin.lower()}", f"a_driven_{pin.lower()}"
            inverted = [1 - bit for bit in bits[pin]]
            lines.append(f"vin_driver_{pin.lower()} {into} 0 {pwl(held, inverted, phase)}")
            place(f"driver_{pin.lower()}", driver, driver_nets | {"A": into, "Y": out})
            nets[pin] = out
            driven.inputs.append((None, out))
        loads(driven, "driven", part, nets)
        place("driven", part, nets)
        groups["driven"] = driven

    # the kit's cell from the rails
    if reference is not None:
        kit = Group()
        nets = supplies(kit, "kit", clocks=False)
        for pin in reference.inputs:
            nets[pin] = f"a_kit_{pin.lower()}"
            lines.append(f"vin_kit_{pin.lower()} {nets[pin]} 0 {pwl(rails, bits[pin], phase)}")
        loads(kit, "kit", reference, nets)
        place("kit", reference, nets)
        groups["kit"] = kit

    for group in groups.values():
        for source, net in group.supplies + [item for item in group.inputs if item[0]]:
            probes += [f"v({net})", f"i({source})"]
        probes += [f"v({net})" for net in group.outputs.values()]
        probes += [f"v({net})" for source, net in group.inputs if source is None]
    if flat is not None:
        nets = {net for _, net in flat.probes} | {net for a, b, _ in flat.capacitors for net in (a, b)}
        nodes = sorted(nets - {"0"})
        probes += [f"v({net})" for net in nodes] + [f"i({source})" for source, _ in flat.probes]
    probes = list(dict.fromkeys(probes))

    stop = len(sequence) * 4 * phase
    return Deck("\n".join(transient(lines, phase, stop, probes)) + "\n", probes, groups, stop, flat)


def transient(lines, phase, stop, probes):
    return lines + [
        ".option method=gear reltol=1e-4 chgtol=1e-16",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran {phase / STEPS_A_PHASE / 10:.6g} {stop:.9g} 0 {phase / STEPS_A_PHASE:.6g}",
        f"wrdata waves.txt {' '.join(probes)}",
        ".endc",
        ".end",
    ]


def chain_deck(part, sequence, phase, vdd, header, reference=None):
    """Copies of a cell of one input in a row, the first driven from the rails: one chain with each
    stage's clocks a phase after those of the stage before, one with every stage on one clock pair,
    and beside them, where given, as many of the kit's cells from the rails."""
    if len(part.inputs) != 1 or len(part.outputs) != 1:
        raise BenchError(f"{part.name} has {len(part.inputs)} inputs and {len(part.outputs)} outputs, "
                         "and a chain is built of cells with one of each")
    lines = [f"* {part.name} chain of {CHAIN_STAGES}, T = {phase * 1e9:g} ns, from the rails", *header,
             f".include {part.netlist}"]
    if reference is not None and reference.netlist != part.netlist:
        lines.append(f".include {reference.netlist}")
    rails = pwl({0: 0.0, 1: vdd}, [vector & 1 for vector in sequence.vectors], phase)
    groups, probes = {}, []

    def source(name, net, wave):
        lines.append(f"v{name} {net} 0 {wave}")
        probes.extend([f"v({net})", f"i(v{name})"])
        return (f"v{name}", net)

    chains = [("phases", part, phase), ("pair", part, 0.0)]
    if reference is not None:
        chains.append(("kit", reference, 0.0))
    for way, cell, step in chains:
        into = f"a_{way}"
        source(f"in_{way}", into, rails)
        kit = Group()
        for stage in range(CHAIN_STAGES):
            name = f"{way}{stage}"
            group = kit if way == "kit" else Group(delay=stage * step)

            # every stage has its own wells, so that its energy is read in its own frame
            nets = {"VGND": "0", "VNB": "0", cell.inputs[0]: into}
            for port in ("VPWR", "VPB"):
                nets[port] = f"{port.lower()}_{name}"
                group.supplies.append(source(f"{port.lower()}_{name}", nets[port], f"{vdd:.6g}"))
            if way != "kit":
                clocks = name if step else way
                nets["PC"], nets["PCB"] = f"pc_{clocks}", f"pcb_{clocks}"
                if step or not stage:
                    group.supplies += [source(f"pc_{clocks}", nets["PC"], pulse(0, vdd, phase, stage * step)),
                                       source(f"pcb_{clocks}", nets["PCB"], pulse(vdd, 0, phase, stage * step))]

            out = cell.outputs[0]
            nets[out] = f"y_{name}"
            lines.append(f"cload_{name} {nets[out]} 0 {LOAD_F:.6g}")
            lines.append(f"x{name} {' '.join(nets[port] for port in cell.ports)} {cell.name}")
            probes.append(f"v({nets[out]})")
            if way != "kit":
                group.outputs[out] = nets[out]
                groups[name] = group
            into = nets[out]
        if way == "kit":
            groups["kit"] = kit

    probes = list(dict.fromkeys(probes))
    stop = (len(sequence) * 4 + CHAIN_STAGES - 1) * phase
    return Deck("\n".join(transient(lines, phase, stop, probes)) + "\n", probes, groups, stop)


# one run

def simulate(deck, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.sp").write_text(deck.text)
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    try:
        environment = start_up(folder)
    except NgspiceError as problem:
        raise BenchError(str(problem)) from None
    try:
        done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except OSError as problem:
        raise BenchError(f"cannot start ngspice: {problem}") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    for line in log.splitlines():
        if ERROR.search(line) and "warning" not in line.lower():
            raise BenchError(f"{folder / 'bench.sp'}: {line.strip()}")
    if done.returncode != 0:
        raise BenchError(f"{folder / 'bench.sp'}: ngspice exited with {done.returncode}")
    return read_waves(waves, deck)


def read_waves(path, deck):
    try:
        with Path(path).open() as stream:
            names = stream.readline().split()
            rows = stream.read()
    except OSError as problem:
        raise BenchError(f"cannot read {path}: {problem}") from None
    if not rows.strip():
        raise BenchError(f"{path} holds no rows")
    try:
        table = np.loadtxt(rows.splitlines(), ndmin=2)
    except ValueError as problem:
        raise BenchError(f"cannot read {path}: {problem}") from None
    expected = ["time"] + [probe.lower() for probe in deck.probes]
    if [name.lower() for name in names] != expected or table.shape[1] != len(names):
        raise BenchError(f"{path}: the columns are not the {len(expected)} that the bench wrote")
    if not np.isfinite(table).all():
        raise BenchError(f"{path}: a value is not a number")
    if not (np.diff(table[:, 0]) > 0).all():
        raise BenchError(f"{path}: time does not rise through every row")
    if table.shape[0] < 2 or abs(table[-1, 0] - deck.stop) > 1e-6 * deck.stop:
        raise BenchError(f"{path}: the run stops at {table[-1, 0]:.6g} s, not {deck.stop:.6g} s")
    columns = {"time": table[:, 0]}
    for probe, index in zip(deck.probes, range(1, len(names))):
        columns[probe] = table[:, index]
    return columns


# scoring

@dataclass
class Score:
    errors: int
    high_min: float
    low_max: float
    change_high_min: float
    change_low_max: float


def extremes(time, volts, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise BenchError(f"no sample between {start:.4g} and {stop:.4g} s")
    window = np.concatenate([volts[inside], np.interp([start, stop], time, volts)])
    return float(window.min()), float(window.max())


def expected(part, pin, vector, depth=1):
    """The value of pin at the end of depth copies of a cell of one input in a row."""
    for _ in range(depth - 1):
        vector = part.expected(pin, vector)
    return part.expected(pin, vector)


def score(time, outputs, part, sequence, phase, vdd, delay=0.0, depth=1):
    """Errors and worst held levels over whole cycles, in fractions of vdd, for outputs {pin: volts}.

    A held output is one whose value equals that of the cycle before. A changing output is not
    scored; its worst level from the end of the PC rise to the end of its cycle is kept beside
    the score. The cycles of a stage depth deep in a chain begin delay after those of the first."""
    cycle = 4 * phase
    errors = 0
    highs, lows, change_highs, change_lows = [], [], [], []
    for pin, volts in outputs.items():
        for index in range(WARMUP_CYCLES, len(sequence)):
            value = expected(part, pin, sequence.vectors[index], depth)
            before = expected(part, pin, sequence.vectors[index - 1], depth)
            start = index * cycle + delay
            if value != before:
                low, high = extremes(time, volts, start + phase, start + cycle)
                (change_highs if value else change_lows).append(low / vdd if value else high / vdd)
                continue
            low, high = extremes(time, volts, start, start + cycle)
            if value:
                errors += low < vdd / 2
                highs.append(low / vdd)
            else:
                errors += high > vdd / 2
                lows.append(high / vdd)
    if not (highs and lows):
        raise BenchError("the input sequence does not hold both output values")
    return Score(errors, min(highs), max(lows), min(change_highs, default=math.nan),
                 max(change_lows, default=math.nan))


def energy_window(sequence, phase):
    """Whole cycles, each begun a quarter of PC-low ahead of its own input edge, because a kit
    cell switches at that edge and a QSERL cell only on the PC rise after it."""
    start = (sequence.energy_from * 4 - 0.75) * phase
    stop = (len(sequence) * 4 - 0.75) * phase
    return start, stop, len(sequence) - sequence.energy_from


def group_energy(columns, sources, sequence, phase, delay=0.0):
    start, stop, cycles = energy_window(sequence, phase)
    time = columns["time"]
    return sum(delivered(time, columns[f"v({net})"], columns[f"i({source})"], start + delay, stop + delay)
               for source, net in sources) / cycles


def balance(columns, deck, sequence, phase):
    """Energy a cycle from the devices' terminals and the change in stored energy, less what the
    inputs delivered: the second measure of the supplies' energy."""
    time = columns["time"]
    start, stop, cycles = energy_window(sequence, phase)
    devices = -sum(delivered(time, columns[f"v({net})"], columns[f"i({source})"], start, stop)
                   for source, net in deck.flat.probes if net != "0")

    def across(net, at):
        return 0.0 if net == "0" else float(np.interp(at, time, columns[f"v({net})"]))

    capacitors = deck.flat.capacitors + [(net, "0", LOAD_F) for net in deck.groups["own"].outputs.values()]
    charge = sum(stored(farads, across(a, start) - across(b, start), across(a, stop) - across(b, stop))
                 for a, b, farads in capacitors)
    inputs = group_energy(columns, deck.groups["own"].inputs, sequence, phase) * cycles
    return (devices + charge - inputs) / cycles


# the sweep

@dataclass
class Point:
    phase_ns: float
    runs: int
    fixed: bool
    levels: tuple
    own: Score
    energy: float
    wells: float
    driven: Score | None = None
    driven_energy: float | None = None
    kit_energy: float | None = None
    balance: float | None = None

    @property
    def errors(self):
        """A phase length with no fixed point has no input levels at which the cell works, so it
        never reports zero errors."""
        return self.own.errors if self.fixed else max(self.own.errors, 1)


def iterate(cell, runs=RUNS, tolerance=TOLERANCE):
    """Feed the cell the worst held levels of its previous run, from the rails, until they agree.

    cell(levels) returns (score, anything); the last run's levels, score and extra are returned
    with the count of runs and whether they agreed."""
    levels = (0.0, 1.0)
    for count in range(1, runs + 1):
        result, extra = cell(levels)
        measured = (result.low_max, result.high_min)
        if all(abs(new - old) <= tolerance for new, old in zip(measured, levels)):
            return levels, result, extra, count, True
        if count < runs:
            levels = measured
    return levels, result, extra, runs, False


def run_point(task):
    part, driver, reference, sequence, phase_ns, vdd, header, folder, runs, with_balance = task
    phase = phase_ns * 1e-9
    count = 0

    def cell(levels):
        nonlocal count
        count += 1
        deck = build_deck(part, sequence, phase, vdd, header, levels,
                          driver if phase_ns in DRIVEN_NS else None, reference)
        columns = simulate(deck, Path(folder) / f"run{count}")
        outputs = {pin: columns[f"v({net})"] for pin, net in deck.groups["own"].outputs.items()}
        return score(columns["time"], outputs, part, sequence, phase, vdd), (deck, columns)

    levels, own, (deck, columns), count, fixed = iterate(cell, runs)
    point = Point(phase_ns, count, fixed, levels, own,
                  group_energy(columns, deck.groups["own"].supplies, sequence, phase),
                  group_energy(columns, deck.groups["own"].wells, sequence, phase))
    if "driven" in deck.groups:
        outputs = {pin: columns[f"v({net})"] for pin, net in deck.groups["driven"].outputs.items()}
        point.driven = score(columns["time"], outputs, part, sequence, phase, vdd)
        point.driven_energy = group_energy(columns, deck.groups["driven"].supplies, sequence, phase)
    if "kit" in deck.groups:
        point.kit_energy = group_energy(columns, deck.groups["kit"].supplies, sequence, phase)
    if with_balance:
        deck = build_deck(part, sequence, phase, vdd, header, levels, probed=True)
        columns = simulate(deck, Path(folder) / "balance")
        point.balance = balance(columns, deck, sequence, phase)
    return point


def kit_point(task):
    """Energy a cycle of a kit cell alone, from the rails, with the sequence that our cell of the same
    logic is scored and measured with."""
    kit, sequence, phase_ns, vdd, header, folder = task
    phase = phase_ns * 1e-9
    deck = build_deck(kit, sequence, phase, vdd, header, (0.0, 1.0), reference=kit, own=False)
    columns = simulate(deck, folder)
    return group_energy(columns, deck.groups["kit"].supplies, sequence, phase)


@dataclass
class Chain:
    phase_ns: float
    stages: list
    pair: list
    energy: float
    kit_energy: float | None = None

    @property
    def errors(self):
        return sum(stage.errors for stage in self.stages)

    @property
    def depth(self):
        return pair_depth(self.pair)


def pair_depth(scores):
    """Stages from the first that hold with no wrong held output."""
    depth = 0
    for stage in scores:
        if stage.errors:
            break
        depth += 1
    return depth


def chain_point(task):
    part, reference, sequence, phase_ns, vdd, header, folder = task
    phase = phase_ns * 1e-9
    deck = chain_deck(part, sequence, phase, vdd, header, reference)
    columns = simulate(deck, folder)

    def stages(way):
        return [deck.groups[f"{way}{stage}"] for stage in range(CHAIN_STAGES)]

    def scores(way):
        return [score(columns["time"], {pin: columns[f"v({net})"] for pin, net in group.outputs.items()},
                      part, sequence, phase, vdd, group.delay, depth)
                for depth, group in enumerate(stages(way), 1)]

    energy = sum(group_energy(columns, group.supplies, sequence, phase, group.delay) for group in stages("phases"))
    chain = Chain(phase_ns, scores("phases"), scores("pair"), energy)
    if "kit" in deck.groups:
        chain.kit_energy = group_energy(columns, deck.groups["kit"].supplies, sequence, phase)
    return chain


def check_balance(point):
    if point.balance is None:
        return
    if not point.energy > 0:
        raise BenchError(f"T = {point.phase_ns:g} ns: the supplies give {point.energy * 1e15:.3f} fJ a cycle, "
                         "so the second measure has nothing to agree with")
    if not abs(point.balance / point.energy - 1) <= BALANCE_LIMIT:
        raise BenchError(f"T = {point.phase_ns:g} ns: the supplies give {point.energy * 1e15:.3f} fJ a cycle "
                         f"and the devices and stored energy {point.balance * 1e15:.3f} fJ, "
                         f"more than {100 * BALANCE_LIMIT:g}% apart")


def saving(energy, kit_energy):
    return 100 * (1 - energy / kit_energy)


def figures(points, reference, chains=()):
    """The printed figures, in fJ a cycle and % of vdd."""
    lines = []
    for point in points:
        suffix = f"T{tag(point.phase_ns)}"
        lines += [(f"errors_{suffix}", point.errors),
                  (f"high_min_pct_{suffix}", 100 * point.own.high_min),
                  (f"low_max_pct_{suffix}", 100 * point.own.low_max),
                  (f"energy_fj_{suffix}", point.energy * 1e15),
                  (f"wells_fj_{suffix}", point.wells * 1e15),
                  (f"input_low_pct_{suffix}", 100 * point.levels[0]),
                  (f"input_high_pct_{suffix}", 100 * point.levels[1]),
                  (f"runs_{suffix}", point.runs),
                  (f"fixed_point_{suffix}", int(point.fixed))]
        if point.kit_energy is not None:
            lines.append((f"kit_energy_fj_{suffix}", point.kit_energy * 1e15))
            if point.errors == 0:
                lines.append((f"saving_pct_{suffix}", saving(point.energy, point.kit_energy)))
        if point.driven is not None:
            lines += [(f"errors_{suffix}_driven", point.driven.errors),
                      (f"high_min_pct_{suffix}_driven", 100 * point.driven.high_min),
                      (f"low_max_pct_{suffix}_driven", 100 * point.driven.low_max),
                      (f"energy_fj_{suffix}_driven", point.driven_energy * 1e15)]
            if point.kit_energy is not None and point.driven.errors == 0:
                lines.append((f"saving_pct_{suffix}_driven", saving(point.driven_energy, point.kit_energy)))
        if point.balance is not None and point.energy > 0:
            lines += [(f"energy_check_fj_{suffix}", point.balance * 1e15),
                      (f"energy_check_pct_{suffix}", 100 * (point.balance / point.energy - 1))]

    working = [point for point in points if point.errors == 0]
    if working:
        least = min(working, key=lambda point: point.phase_ns)
        lines += [("least_t_ns", least.phase_ns), ("least_energy_fj", least.energy * 1e15)]
        if least.kit_energy is not None:
            lines.append(("least_saving_pct", saving(least.energy, least.kit_energy)))
    driven = [point for point in points if point.driven is not None and point.driven.errors == 0]
    if driven:
        least = min(driven, key=lambda point: point.phase_ns)
        lines += [("least_t_ns_driven", least.phase_ns), ("least_energy_fj_driven", least.driven_energy * 1e15)]
        if least.kit_energy is not None:
            lines.append(("least_saving_pct_driven", saving(least.driven_energy, least.kit_energy)))
    return lines + chain_figures(chains)


def chain_figures(chains):
    lines = []
    for chain in chains:
        suffix = f"T{tag(chain.phase_ns)}"
        lines += [(f"chain_errors_{suffix}", chain.errors),
                  (f"chain_pair_depth_{suffix}", chain.depth),
                  (f"chain_high_min_pct_{suffix}", 100 * min(stage.high_min for stage in chain.stages)),
                  (f"chain_low_max_pct_{suffix}", 100 * max(stage.low_max for stage in chain.stages)),
                  (f"chain_energy_fj_{suffix}", chain.energy * 1e15)]
        if chain.kit_energy is not None:
            lines.append((f"chain_kit_energy_fj_{suffix}", chain.kit_energy * 1e15))
            if chain.errors == 0:
                lines.append((f"chain_saving_pct_{suffix}", saving(chain.energy, chain.kit_energy)))
    working = [chain for chain in chains if chain.errors == 0]
    if working:
        lines.append(("chain_least_t_ns", min(chain.phase_ns for chain in working)))
    return lines


def header_lines(corner_name, pdk_root):
    """signoff's header where signoff runs the bench, else the corner's models from the kit."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        if not Path(given).is_file():
            raise BenchError(f"no header {given}")
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise BenchError(f"SIGNOFF_VDD is {os.environ.get('SIGNOFF_VDD')!r} beside the header {given}") from None
        return [f".include {given}"], vdd, os.environ.get("SIGNOFF_CORNER", "")
    try:
        corner = read_corner(corner_name)
    except CharacteriseError as error:
        raise BenchError(str(error)) from None
    return kit_models(pdk_root, corner.process, corner.temp), corner.vdd, corner.name


def kit_models(pdk_root, process, temp):
    """The kit's models of one process at one temperature, as header lines."""
    try:
        models = model_lines(Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice", process)
    except CharacteriseError as error:
        raise BenchError(str(error)) from None
    return [*models, f".temp {temp:g}"]


def workers(count):
    return max(1, min(count, len(os.sched_getaffinity(0))))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--reference", help="the kit's matching cell, measured at the corner named by --reference-at")
    parser.add_argument("--reference-at", default="tt")
    parser.add_argument("--reference-only", action="store_true", help="CELL is a kit cell, measured alone")
    parser.add_argument("--corner", default="tt", help="outside signoff: a corner of signoff/t12.toml")
    parser.add_argument("--netlist", help="outside signoff: the extracted netlist (default build/extracted/CELL.spice)")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="where the kit cells' extracted netlists are")
    parser.add_argument("--phases", type=float, nargs="+", default=list(PHASES_NS))
    parser.add_argument("--runs", type=int, default=RUNS)
    parser.add_argument("--folder", help="outside signoff: the run folder (default build/adiabatic/CELL/CORNER)")
    parser.add_argument("--jobs", type=int)
    arguments = parser.parse_args(argv)

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise BenchError("PDK_ROOT is not set")
        if not 1 <= arguments.runs <= RUNS:
            raise BenchError(f"--runs must lie between 1 and {RUNS}")
        header, vdd, corner = header_lines(arguments.corner, pdk_root)
        folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.folder
                      or ROOT / "build" / "adiabatic" / arguments.cell / corner)
        phases = sorted(arguments.phases)
        if arguments.reference_only:
            return kit_sweep(arguments, pdk_root, header, vdd, corner, folder, phases)

        netlist = Path(os.environ.get("SIGNOFF_NETLIST") or arguments.netlist
                       or EXTRACTED / f"{arguments.cell}.spice")
        part = our_part(arguments.cell, netlist)
        if arguments.cell == DRIVER:
            driver = part
        else:
            driver = our_part(DRIVER, Path(arguments.extracted) / f"{DRIVER}.spice")
        reference = None
        if arguments.reference:
            kit = kit_part(arguments.reference, arguments.extracted, pdk_root)
            same_logic(part, kit)
            if corner == arguments.reference_at:
                reference_vdd(vdd, corner)
                reference = kit
        sequence = Sequence.of(part.inputs)
        tasks = [(part, driver, reference, sequence, phase, vdd, header, folder / f"T{tag(phase)}",
                  arguments.runs, phase == BALANCE_NS and corner == arguments.reference_at)
                 for phase in phases]
        chained = len(part.inputs) == 1 and len(part.outputs) == 1
        chain_tasks = [(part, reference, sequence, phase, vdd, header, folder / f"T{tag(phase)}" / "chain")
                       for phase in phases if chained]
        with ProcessPoolExecutor(max_workers=arguments.jobs or workers(len(tasks) + len(chain_tasks))) as pool:
            point_runs = [pool.submit(run_point, task) for task in tasks]
            chain_runs = [pool.submit(chain_point, task) for task in chain_tasks]
            points = [run.result() for run in point_runs]
            chains = [run.result() for run in chain_runs]
        for point in points:
            check_balance(point)
    except BenchError as error:
        print(f"adiabatic: error: {error}", file=sys.stderr)
        return 1

    kit = reference.name if reference else "none at this corner"
    print(f"# {part.name} at {corner}, {len(sequence)} cycles a run, energy over the last "
          f"{len(sequence) - sequence.energy_from}; kit cell: {kit}; "
          + (f"chain of {CHAIN_STAGES}" if chained else "no chain, the cell has more than one input or output"))
    for name, value in figures(points, reference, chains):
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for chain in chains:
        for way, stages in (("successive phases", chain.stages), ("one pair", chain.pair)):
            print(f"# chain at T = {chain.phase_ns:g} ns on {way}, held 1 / held 0 (% of vdd) and errors, stage by "
                  "stage: " + ", ".join(stage_levels(stage) for stage in stages))
    return 0


def stage_levels(stage):
    return f"{100 * stage.high_min:.1f} / {100 * stage.low_max:.1f} ({stage.errors})"


def reference_vdd(vdd, corner):
    if abs(vdd - REFERENCE_VDD) > 1e-9:
        raise BenchError(f"the kit's cell is measured at {REFERENCE_VDD:g} V, and {corner} is at {vdd:g} V")


def kit_sweep(arguments, pdk_root, header, vdd, corner, folder, phases):
    kit = kit_part(arguments.cell, arguments.extracted, pdk_root)
    reference_vdd(vdd, corner)
    sequence = Sequence.of(kit.inputs)
    tasks = [(kit, sequence, phase, vdd, header, folder / f"T{tag(phase)}") for phase in phases]
    with ProcessPoolExecutor(max_workers=arguments.jobs or workers(len(tasks))) as pool:
        energies = list(pool.map(kit_point, tasks))
    print(f"# {kit.name} at {corner} from the rails, {len(sequence)} cycles a run, energy over the last "
          f"{len(sequence) - sequence.energy_from}")
    for phase, energy in zip(phases, energies):
        print(f"kit_energy_fj_T{tag(phase)} = {energy * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
