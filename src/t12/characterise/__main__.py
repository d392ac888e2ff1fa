"""python -m t12.characterise: whole tables, or one figure for a check."""

import argparse
import json
import sys
import tempfile
import time

from t12.characterise.bench import Bench
from t12.characterise.library import CharacteriseError, corner, corners, load_cell
from t12.characterise.run import characterise, logic_cells
from t12.tech.template import TemplateError, load_template


def one_arc(cell, related, pin, edge, state):
    held = dict(state)
    for arc in cell.arcs(related, pin, edge):
        if all(held.get(name, value) == value for name, value in arc.side):
            return arc
    raise CharacteriseError(f"{cell.name}: no side state {state or ''} moves {pin} to {edge} from {related}")


def parse_state(text):
    state = {}
    for word in filter(None, (text or "").split(",")):
        name, _, value = word.partition("=")
        if value not in ("0", "1"):
            raise CharacteriseError(f"cannot read the state {text!r}; give PIN=0 or PIN=1, comma-separated")
        state[name.strip()] = int(value)
    return state


def single(args):
    cell, where = load_cell(args.cell), corner(args.corner)
    with tempfile.TemporaryDirectory(prefix="charz-") as folder, \
            Bench(cell, where, load_template().liberty, folder, args.extracted) as bench:
        if args.command == "leakage":
            state = parse_state(args.state)
            if set(state) != set(cell.inputs):
                raise CharacteriseError(f"give every input of {cell.name}: {', '.join(cell.inputs)}")
            return {"nw": bench.leakage(state)}
        if args.command == "point":
            edge = bench.edge(one_arc(cell, args.related, args.pin, args.edge, parse_state(args.state)),
                              args.slew, args.load, args.window)
            return {"delay_ns": edge.delay_ns, "slew_ns": edge.slew_ns, "energy_pj": edge.energy_pj}
        low, high = cell.swing(args.pin, where.vdd)
        found = {}
        for rises, key in ((True, "rise_pf"), (False, "fall_pf")):
            arcs = [arc for output in cell.outputs for edge in ("rise", "fall")
                    for arc in cell.arcs(args.pin, output, edge) if arc.input_rises == rises]
            if not arcs:
                raise CharacteriseError(f"{cell.name}: {args.pin} moves no output")
            edge = bench.edge(arcs[0], args.slew, args.load, args.window)
            found[key] = abs(edge.input_charge_pc) / (high - low)
        return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m t12.characterise")
    commands = parser.add_subparsers(dest="command", required=True)
    every = commands.add_parser("all", help="every logic cell at every corner, into OUT/CORNER/CELL.json")
    every.add_argument("--out", default="build/charz")
    every.add_argument("--cell", action="append", help="only this cell (repeatable)")
    every.add_argument("--corner", action="append", help="only this corner (repeatable)")
    every.add_argument("--jobs", type=int, help="worker processes (default: the cores)")
    every.add_argument("--extracted", help="folder of extracted netlists (default: build/extracted)")
    for name in ("point", "capacitance", "leakage"):
        one = commands.add_parser(name)
        one.add_argument("--cell", required=True)
        one.add_argument("--corner", required=True)
        one.add_argument("--extracted")
        if name == "leakage":
            one.add_argument("--state", required=True, help="PIN=0 or PIN=1, comma-separated")
            continue
        one.add_argument("--pin", required=True)
        one.add_argument("--slew", type=float, required=True, help="ns, 30% to 70%")
        one.add_argument("--load", type=float, required=True, help="pF")
        one.add_argument("--window", type=float, required=True, help="ns")
        if name == "point":
            one.add_argument("--related", required=True)
            one.add_argument("--edge", choices=("rise", "fall"), required=True, help="the output's")
            one.add_argument("--state", help="side inputs, PIN=0 or PIN=1, comma-separated")
    args = parser.parse_args(argv)
    try:
        if args.command != "all":
            print(json.dumps(single(args)))
            return 0
        start = time.monotonic()
        cells = args.cell or logic_cells()
        names = args.corner or [found.name for found in corners()]
        seconds = characterise(cells, names, args.out, args.jobs, args.extracted)
        for (name, corner_name), spent in sorted(seconds.items()):
            print(f"{name} {corner_name}: {spent:.1f} s of worker time")
        print(f"characterised {len(seconds)} cell corners in {time.monotonic() - start:.1f} s")
    except (CharacteriseError, TemplateError) as error:
        print(f"t12.characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
