"""Verilog models of t12 cells, with the logic and path delays that the Liberty files give."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from t12.lef import LefError, read_cdl_pins
from t12.liberty_reader import LibertyReadError, read_liberty

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "lib" / "t12"
TYPICAL = "__tt_"
POLARITIES = {"negative_unate": "-", "positive_unate": "+"}

CDL_DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
SEQUENTIAL = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|([!'^&*|+()]))")


class VerilogError(Exception):
    pass


@dataclass(frozen=True)
class Delay:
    least: float
    typical: float
    greatest: float

    def __str__(self):
        # rounded outwards to the ps, so that no figure leaves its tables' range; a path
        # delay is never negative, though a table may be where a slow input meets a light load
        least = max(0.0, math.floor(self.least * 1000 + 1e-9) / 1000)
        greatest = math.ceil(self.greatest * 1000 - 1e-9) / 1000
        typical = min(max(self.typical, least), greatest)
        return f"{least:.3f}:{typical:.3f}:{greatest:.3f}"


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    polarity: str
    rise: Delay
    fall: Delay


# function translation

def parse_function(text, pins=None):
    """Tree of a Liberty function: ("pin", name), ("const", bit), ("not", node) or (operator, [nodes])."""
    tokens = []
    position = 0
    while text[position:].strip():
        match = TOKEN.match(text, position)
        if not match:
            raise VerilogError(f"function '{text}': cannot read '{text[position:].strip()}'")
        tokens.append(next(word for word in match.groups() if word is not None))
        position = match.end()
    cursor = 0

    def peek():
        return tokens[cursor] if cursor < len(tokens) else None

    def take():
        nonlocal cursor
        cursor += 1
        return tokens[cursor - 1] if cursor <= len(tokens) else None

    def chain(operator, symbols, term, implicit=False):
        nodes = [term()]
        while True:
            if peek() in symbols:
                take()
            elif not (implicit and starts_operand(peek())):
                break
            nodes.append(term())
        return nodes[0] if len(nodes) == 1 else (operator, nodes)

    # Liberty binds ! and ' first, then ^, then &, then |; juxtaposition is &
    def or_terms():
        return chain("or", ("|", "+"), and_terms)

    def and_terms():
        return chain("and", ("&", "*"), xor_terms, implicit=True)

    def xor_terms():
        return chain("xor", ("^",), factor)

    def factor():
        if peek() == "!":
            take()
            return ("not", factor())
        node = operand()
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def operand():
        token = take()
        if token == "(":
            node = or_terms()
            if take() != ")":
                raise VerilogError(f"function '{text}': unbalanced parentheses")
            return node
        if token in ("0", "1"):
            return ("const", token)
        if token is None or not (token[0].isalpha() or token[0] == "_"):
            raise VerilogError(f"function '{text}': expected a pin, found {token or 'the end'}")
        if pins is not None and token not in pins:
            raise VerilogError(f"function '{text}': {token} is not an input of the cell")
        return ("pin", token)

    def starts_operand(token):
        return token is not None and token not in ("|", "+", "&", "*", "^", "'", ")")

    tree = or_terms()
    if peek() is not None:
        raise VerilogError(f"function '{text}': unexpected '{peek()}'")
    return tree


def verilog_expression(node, parent=None):
    kind = node[0]
    if kind == "pin":
        return node[1]
    if kind == "const":
        return f"1'b{node[1]}"
    if kind == "not":
        return "~" + verilog_expression(node[1], "not")

    # parenthesise every mixed operator: Verilog ranks & above ^, Liberty the reverse
    symbol = {"and": " & ", "xor": " ^ ", "or": " | "}[kind]
    text = symbol.join(verilog_expression(child, kind) for child in node[1])
    return text if parent in (None, kind) else f"({text})"


def verilog_function(text, pins=None):
    return verilog_expression(parse_function(text, pins))


# cell views

def cell_pins(cell, source):
    """Liberty direction of every pin and pg_pin of a cell."""
    directions = {}
    for group in cell.groups:
        if group.kind in ("bus", "bundle") + SEQUENTIAL:
            raise VerilogError(f"{source}: {cell.name}: {group.kind} groups are not supported yet")
        if group.kind not in ("pin", "pg_pin"):
            continue
        if len(group.args) != 1:
            raise VerilogError(f"{source}:{group.line}: {group.kind} must name one pin")
        if group.name in directions:
            raise VerilogError(f"{source}:{group.line}: {cell.name} has pin {group.name} twice")
        direction = "inout" if group.kind == "pg_pin" else group.attributes.get("direction")
        if direction not in CDL_DIRECTIONS:
            raise VerilogError(f"{source}:{group.line}: pin {group.name} has direction {direction}")
        directions[group.name] = direction
    return directions


def middle(table):
    return table[(len(table) - 1) // 2][(len(table[0]) - 1) // 2]


def cell_arcs(name, corners, typical, signals):
    """One Arc for each related pin and output pin, over every timing group and corner."""
    tables = {}
    senses = {}
    for source, cell in corners.items():
        for pin in cell.groups_of("pin"):
            for timing in pin.groups_of("timing"):
                kind = timing.attributes.get("timing_type", "combinational")
                if kind != "combinational":
                    raise VerilogError(f"{source}:{timing.line}: timing_type {kind} is not supported yet")
                related = timing.attributes.get("related_pin", "").split()
                if not related:
                    raise VerilogError(f"{source}:{timing.line}: timing group has no related_pin")
                for other in related:
                    if other not in signals:
                        raise VerilogError(f"{source}:{timing.line}: related_pin {other} is no signal pin of {name}")
                    found = tables.setdefault((other, pin.name), {"cell_rise": {}, "cell_fall": {}})
                    senses.setdefault((other, pin.name), set()).add(timing.attributes.get("timing_sense"))
                    for edge, by_corner in found.items():
                        by_corner.setdefault(source, []).extend(
                            table.table for table in timing.groups_of(edge))

    arcs = []
    for related, pin in sorted(tables, key=lambda pair: (signals.index(pair[1]), signals.index(pair[0]))):
        delays = []
        for edge, by_corner in tables[related, pin].items():
            missing = [source for source in corners if not by_corner.get(source)]
            if missing:
                raise VerilogError(f"{name}: no {edge} for {related} => {pin} in {', '.join(missing)}")
            values = [value for group in by_corner.values() for table in group for row in table for value in row]
            delays.append(Delay(min(values), max(middle(table) for table in by_corner[typical]), max(values)))

        # a polarity only where every group of the pair agrees on it
        sense = senses[related, pin]
        polarity = POLARITIES.get(sense.pop(), "") if len(sense) == 1 else ""
        arcs.append(Arc(related, pin, polarity, *delays))
    return arcs


def module_text(cell, ports, assigns, arcs, sources):
    lines = [f"// Generated by python -m t12.verilog from the Liberty files {' and '.join(sources)}; do not edit.",
             "`timescale 1ns / 1ps",
             "`default_nettype none",
             "",
             f"module {cell} (",
             ",\n".join(f"    {direction} wire {port}" for port, direction in ports.items()),
             ");"]
    lines += [f"    assign {pin} = {expression};" for pin, expression in assigns]
    if arcs:
        if assigns:
            lines.append("")
        lines.append("    specify")
        lines += [f"        ({arc.related} {arc.polarity}=> {arc.pin}) = ({arc.rise}, {arc.fall});" for arc in arcs]
        lines.append("    endspecify")
    lines += ["endmodule", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def cell_module(name, corners, typical, cdl_path, sources):
    """Verilog text of one cell from its group in each corner's library."""
    directions = {source: cell_pins(cell, source) for source, cell in corners.items()}
    pins = directions[typical]
    for source, found in directions.items():
        if found != pins:
            raise VerilogError(f"{name}: pins differ between {typical} and {source}")

    try:
        cdl = read_cdl_pins(cdl_path, name)
    except LefError as error:
        raise VerilogError(str(error)) from None
    if set(cdl) != set(pins):
        raise VerilogError(f"{name}: Liberty pins {', '.join(sorted(pins))} are not the ports "
                           f"{', '.join(cdl)} of {cdl_path}")
    for port, direction in cdl.items():
        if CDL_DIRECTIONS[pins[port]] != direction:
            raise VerilogError(f"{name}: {port} is {pins[port]} in Liberty but {direction} in {cdl_path}")
    ports = {port: pins[port] for port in cdl}

    signals = [port for port in cdl if port in {pin.name for pin in corners[typical].groups_of("pin")}]
    inputs = [port for port in signals if pins[port] != "output"]
    assigns = []
    for pin in corners[typical].groups_of("pin"):
        if pins[pin.name] == "input":
            continue
        functions = {cell_pin.attributes.get("function") for cell in corners.values()
                     for cell_pin in cell.groups_of("pin") if cell_pin.name == pin.name}
        if len(functions) > 1:
            raise VerilogError(f"{name}: function of {pin.name} differs between corners")
        if "three_state" in pin.attributes:
            raise VerilogError(f"{name}: three-state pin {pin.name} is not supported yet")
        function = functions.pop()
        if function is None:
            if pins[pin.name] == "output":
                raise VerilogError(f"{name}: output {pin.name} has no function")
            continue
        assigns.append((pin.name, verilog_function(function, inputs)))

    return module_text(name, ports, assigns, cell_arcs(name, corners, typical, signals), sources)


def library_modules(lib_paths, cells_dir=CELLS):
    """Text of CELL.v for every cell of the libraries, one library a corner."""
    lib_paths = [Path(path) for path in lib_paths]
    if not lib_paths:
        raise VerilogError("no Liberty files given")
    typicals = [str(path) for path in lib_paths if TYPICAL in path.name]
    if len(typicals) != 1:
        raise VerilogError(f"need exactly one typical Liberty file (*{TYPICAL}*), found {len(typicals)}")
    typical = typicals[0]

    by_corner = {}
    for path in lib_paths:
        cells = {}
        for cell in read_liberty(path).groups_of("cell"):
            if cell.name in cells:
                raise VerilogError(f"{path}:{cell.line}: cell {cell.name} is given twice")
            cells[cell.name] = cell
        by_corner[str(path)] = cells

    names = sorted(set().union(*by_corner.values()))
    for name in names:
        missing = [source for source, cells in by_corner.items() if name not in cells]
        if missing:
            raise VerilogError(f"cell {name} is missing from {', '.join(missing)}")

    sources = sorted(path.name for path in lib_paths)
    return {name: cell_module(name, {source: cells[name] for source, cells in by_corner.items()},
                              typical, Path(cells_dir) / name / f"{name}.cdl", sources)
            for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m t12.verilog",
                                     description="Write CELL.v for every cell of the Liberty files in LIB.")
    parser.add_argument("--lib", default="build/lib", help="folder of Liberty files, one a corner")
    parser.add_argument("--out", default="build/verilog", help="folder for CELL.v")
    parser.add_argument("--cells", default=str(CELLS), help="folder of CELL/CELL.cdl")
    arguments = parser.parse_args(argv)

    try:
        folder = Path(arguments.lib)
        if not folder.is_dir():
            raise VerilogError(f"no Liberty folder {folder}")
        paths = sorted(folder.glob("*.lib"))
        if not paths:
            raise VerilogError(f"no *.lib in {folder}")
        modules = library_modules(paths, arguments.cells)

        # nothing is written unless every cell is
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        for name, text in modules.items():
            path = out / f"{name}.v"
            path.write_text(text)
            print(path)
    except (VerilogError, LibertyReadError) as error:
        print(f"t12.verilog: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
