"""Times the characterisation of one whole arc on a chain of extracted qserl_inv_1 cells, a
stand-in of qserl_fa_1's size (six cells, 36 transistors) until that cell is drawn."""

import argparse
import sys
import tempfile
import time
from pathlib import Path

from t12.characterise.library import CharacteriseError, Cell, corner, load_cell, parse_function
from t12.characterise.tables import Characteriser
from t12.tech.template import load_template

ROOT = Path(__file__).resolve().parents[2]
PORTS = ["A", "PC", "PCB", "VGND", "VNB", "VPB", "VPWR", "Y"]


def chain_netlist(stages, extracted):
    source = (Path(extracted) / "qserl_inv_1.spice").read_text()
    nets = ["A", *(f"n{stage}" for stage in range(1, stages)), "Y"]
    lines = [source, f".subckt chain {' '.join(PORTS)}"]
    lines += [f"x{stage} {nets[stage]} PC PCB VGND VNB VPB VPWR {nets[stage + 1]} qserl_inv_1" for stage in range(stages)]
    return "\n".join(lines + [".ends chain", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chain_time.py")
    parser.add_argument("--stages", type=int, default=6)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    args = parser.parse_args(argv)
    try:
        inverter = load_cell("qserl_inv_1")
        function = "A" if args.stages % 2 == 0 else "!A"
        cell = Cell("chain", PORTS, ["A"], ["Y"], {"Y": (parse_function(function)[0], function)},
                    dict(inverter.levels), inverter.step_ns, dict(inverter.tables))
        with tempfile.TemporaryDirectory(prefix="chain-") as folder:
            netlists = Path(folder) / "extracted"
            netlists.mkdir()
            (netlists / "chain.spice").write_text(chain_netlist(args.stages, args.extracted))
            start = time.monotonic()
            with Characteriser(cell, corner(args.corner), load_template().liberty, Path(folder) / "run", netlists) as work:
                loaded = time.monotonic() - start
                for edge in ("rise", "fall"):
                    arc = cell.arcs("A", "Y", edge)[0]
                    begin = time.monotonic()
                    runs = work.bench.runs
                    windows, columns = work.column([arc])
                    work.table(arc, windows, columns[arc])
                    spent = time.monotonic() - begin
                    points = work.bench.runs - runs
                    print(f"{args.stages} stages at {args.corner}, Y {edge}: {points} points in {spent:.1f} s, "
                          f"{spent / points:.3f} s a point")
            print(f"model load and netlist: {loaded:.1f} s")
    except (CharacteriseError, OSError) as error:
        print(f"chain_time.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
