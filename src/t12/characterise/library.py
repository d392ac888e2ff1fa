"""What the characteriser needs to know of a cell: corners, pins, levels, functions and table indices."""

import ast
import itertools
import operator
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from t12.function import FunctionError, evaluate, parse_function
from t12.cdl import CdlError, read_pins

ROOT = Path(__file__).resolve().parents[3]
CONFIG = ROOT / "signoff" / "t12.toml"
CELLS_FILE = ROOT / "lib" / "t12" / "cells.toml"
CELLS = ROOT / "lib" / "t12"
EXTRACTED = ROOT / "build" / "extracted"

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB", "PC", "PCB")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class CharacteriseError(Exception):
    pass


def read_toml(path, what):
    try:
        with Path(path).open("rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise CharacteriseError(f"cannot read {what} {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None


def volts(text, vdd, where):
    """A level as signoff states it: a number, or arithmetic on vdd."""
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "vdd":
            return vdd
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise CharacteriseError(f"{where}: {text!r} is no voltage; give a number or arithmetic on vdd")

    try:
        return value(ast.parse(str(text), mode="eval"))
    except (SyntaxError, ZeroDivisionError):
        raise CharacteriseError(f"{where}: {text!r} is no voltage; give a number or arithmetic on vdd") from None


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(config=CONFIG):
    """The corners of the configuration, each merged with its entry in the included limits file."""
    data = read_toml(config, "configuration")
    entries = list(data.get("corner", []))
    if "include" in data:
        entries += read_toml(Path(config).parents[1] / data["include"], "limits").get("corner", [])
    merged = {}
    for entry in entries:
        merged.setdefault(entry.get("name"), {}).update(entry)
    if not merged:
        raise CharacteriseError(f"{config} names no [[corner]]")
    try:
        return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in merged.values()]
    except (KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"{config}: a [[corner]] lacks name, process, vdd or temp ({error})") from None


def corner(name, config=CONFIG):
    for found in corners(config):
        if found.name == name:
            return found
    raise CharacteriseError(f"no corner {name} in {config}")


@dataclass(frozen=True)
class Arc:
    """An input to an output, with the output's edge and the side inputs held."""
    related: str
    pin: str
    edge: str  # the output's: rise or fall
    side: tuple  # ((pin, 0 or 1), ...)
    input_rises: bool

    @property
    def sense(self):
        return "positive_unate" if self.input_rises == (self.edge == "rise") else "negative_unate"

    @property
    def when(self):
        return " & ".join(name if value else f"!{name}" for name, value in self.side)

    def label(self):
        held = ",".join(f"{name}={value}" for name, value in self.side)
        return f"{self.related}-{self.pin}/{self.edge}" + (f"/{held}" if held else "")


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    functions: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)  # pin: (low, high) as fractions of vdd
    step_ns: float = 0.0
    tables: dict = field(default_factory=dict)  # slew_ns, load_pf
    physical: bool = False

    def swing(self, pin, vdd):
        low, high = self.levels.get(pin, (0.0, 1.0))
        return low * vdd, high * vdd

    def output(self, pin, state):
        return int(evaluate(self.functions[pin][0], state))

    def states(self):
        """Every input vector, as {pin: 0 or 1}."""
        return [dict(zip(self.inputs, values)) for values in itertools.product((0, 1), repeat=len(self.inputs))]

    def arcs(self, related, pin, edge):
        """Every side state in which a change of related moves pin the given way."""
        found = []
        others = [name for name in self.inputs if name != related]
        for values in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, values))
            low = self.output(pin, dict(side) | {related: 0})
            high = self.output(pin, dict(side) | {related: 1})
            if low == high:
                continue
            rises = (edge == "rise") == (high > low)
            found.append(Arc(related, pin, edge, side, rises))
        return found

    def pairs(self):
        """(related, pin) for every input that can move an output."""
        return [(related, pin) for pin in self.outputs for related in self.inputs
                if self.arcs(related, pin, "rise")]


def load_cell(name, config=CONFIG, cells_file=CELLS_FILE, cells=CELLS):
    data = read_toml(config, "configuration")
    described = read_toml(cells_file, "cell list")
    entry = described.get("cell", {}).get(name)
    if entry is None:
        raise CharacteriseError(f"{cells_file} has no [cell.{name}]")
    try:
        directions = read_pins(Path(cells) / name / f"{name}.cdl", name)
    except CdlError as error:
        raise CharacteriseError(str(error)) from None
    ports = list(directions)
    signals = [port for port in ports if port not in SUPPLIES]
    inputs = [port for port in signals if directions[port] == "INPUT"]
    outputs = [port for port in signals if directions[port] == "OUTPUT"]
    if set(inputs) | set(outputs) != set(signals):
        raise CharacteriseError(f"{name}: every signal port needs a PININFO direction of I or O")
    cell = Cell(name, ports, inputs, outputs)
    if entry.get("physical"):
        if signals:
            raise CharacteriseError(f"{name} is listed as physical but has signal ports {', '.join(signals)}")
        cell.physical = True
        return cell

    for pin in outputs:
        text = entry.get("function", {}).get(pin)
        if text is None:
            raise CharacteriseError(f"{cells_file}: {name} gives no function for {pin}")
        try:
            cell.functions[pin] = (parse_function(text, inputs), text)
        except FunctionError as error:
            raise CharacteriseError(f"{cells_file}: {name}: {error}") from None
    family = entry.get("tables")
    tables = described.get("tables", {}).get(family)
    if tables is None:
        raise CharacteriseError(f"{cells_file}: {name} names tables {family!r}, which are not given")
    for key in ("slew_ns", "load_pf"):
        index = tables.get(key)
        if not index or any(not isinstance(value, (int, float)) or value <= 0 for value in index) or list(index) != sorted(set(index)):
            raise CharacteriseError(f"{cells_file}: tables.{family}.{key} must rise strictly through positive numbers")
        cell.tables[key] = [float(value) for value in index]

    for found in data.get("cell", []):
        if found.get("name") != name:
            continue
        cell.step_ns = float(found.get("step_ns", 0))
        for pin, pair in found.get("levels", {}).items():
            if pin not in signals:
                raise CharacteriseError(f"{config}: levels of {name} name {pin}, which is no signal")
            low, high = (volts(level, 1.0, f"{name} levels.{pin}") for level in pair)
            if not 0 <= low < high <= 1:
                raise CharacteriseError(f"{config}: levels.{pin} of {name} must be 0 <= low < high <= vdd")
            cell.levels[pin] = (low, high)
    return cell


def netlist(name, folder=EXTRACTED):
    """The extracted netlist, checked for its .subckt and ports; signoff extract writes it."""
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise CharacteriseError(f"no extracted netlist {path}; run signoff extract first")
    text = path.read_text(errors="replace")
    header = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not header or not re.search(rf"^\.ends\b", text, re.MULTILINE | re.IGNORECASE):
        raise CharacteriseError(f"{path} holds no whole .subckt {name}")
    devices = [line for line in text.splitlines() if line[:1].upper() == "X" and "sky130_fd_pr__" in line]
    if not devices:
        raise CharacteriseError(f"{path} holds no transistor")
    return path, header.group(1).split()
