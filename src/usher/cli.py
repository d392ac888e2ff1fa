"""The usher command line: usher CHECK PATH [--tech T] [--cell NAME] [--report F]."""

import argparse
import sys
from pathlib import Path

from t12.tech.layers import LayerError
from t12.tech.rules import RuleError

from usher import grid, lefdiff, rails, wells
from usher.library import open_library
from usher.report import UsherError, write_report
from usher.tech import DEFAULT_TECH, load_tech

CHECKS = {"grid": grid, "lefdiff": lefdiff, "wells": wells, "rails": rails}


def _check(module, library):
    """Findings and notes of one check over the library."""
    if hasattr(module, "check_library"):
        return module.check_library(library)
    return [finding for cell in library.cells for finding in module.check_cell(cell)], []


def _fallback_note(library):
    if library.tech.build_record is None:
        return "gdstk fallback: this library keeps no build record"
    used = [f"{cell.name} ({cell.record['gdstk_fallback_shapes']} shapes)"
            for cell in library.cells if cell.record["gdstk_fallback_shapes"]]
    return "gdstk fallback: " + (", ".join(used) if used else "none")


def run(command, path, tech_path=None, cells=(), report=None, stream=None):
    """Run one command or all of them; returns the exit status."""
    stream = stream or sys.stdout
    if report and Path(report).suffix == ".json":
        raise UsherError(f"--report {report}: name the text report; its JSON copy is written beside it")
    tech = load_tech(tech_path)
    library = open_library(path, tech, cells)
    checks = list(CHECKS) if command == "all" else [command]
    findings = list(library.findings)
    notes = [*library.notes, *([_fallback_note(library)] if command == "all" else [])]
    for check in checks:
        found, said = _check(CHECKS[check], library)
        findings += found
        notes += said

    for note in notes:
        print(note, file=stream)
    for finding in findings:
        print(finding, file=stream)
    if report:
        shown = tech.path.resolve()
        if shown.is_relative_to(Path.cwd()):
            shown = shown.relative_to(Path.cwd())
        words = ["usher", command, str(path), "--tech", str(shown), *(f"--cell {cell}" for cell in cells)]
        write_report(report, " ".join(words), path, shown, [cell.name for cell in library.cells],
                     findings, notes)
    return 1 if findings else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="usher", description="Abutment, connection and abstract checks "
                                     "of a standard-cell library.")
    parser.add_argument("command", choices=[*CHECKS, "all"])
    parser.add_argument("path", metavar="LIB", help="a library folder, or one cell folder of a t12-style library")
    parser.add_argument("--tech", default=str(DEFAULT_TECH), help="the library's tech file (default: %(default)s)")
    parser.add_argument("--cell", action="append", default=[], metavar="NAME",
                        help="check only this cell; may be given again")
    parser.add_argument("--report", metavar="FILE", help="also write the findings to FILE and FILE's .json")
    arguments = parser.parse_args(argv)
    try:
        return run(arguments.command, arguments.path, arguments.tech, arguments.cell, arguments.report)
    except (UsherError, RuleError, LayerError) as error:
        print(f"usher: error: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    except Exception as error:  # a crash is never a clean run
        print(f"usher: error: {arguments.command} crashed: {type(error).__name__}: "
              f"{' '.join(str(error).split())}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
