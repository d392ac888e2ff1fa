"""Probe cells of tests/cases/usher, built into a t12-style library folder, and usher run on them."""

import json
import os
import re
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from t12.tech.layers import read_layers
from usher.cli import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "usher"
TECH = ROOT / "tech" / "t12.toml"
CELL = "probe"
RECORDED = tomllib.loads(TECH.read_text())["usher"]
LAYERS = read_layers(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp")


def tech_copy(folder, replace=(), name="t12.toml"):
    """A copy of tech/t12.toml with each (pattern, line) pair replaced exactly once."""
    text = TECH.read_text()
    for pattern, line in replace:
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        assert count == 1, pattern
    path = folder / name
    path.write_text(text)
    return path


def load(name):
    return tomllib.loads((CASES / f"{name}.toml").read_text())


def layer(name):
    """'li1' or 'li1.label' as (layer, datatype); a bare name is the drawing purpose."""
    base, _, purpose = name.partition(".")
    return LAYERS.layer(base, purpose or "drawing")


def reversed_order(case):
    """The same probe with its shapes and port rectangles written in the opposite order."""
    layout = dict(case["layout"], boxes=case["layout"]["boxes"][::-1])
    lef = dict(case["lef"], pins={name: rects[::-1] for name, rects in case["lef"].get("pins", {}).items()},
               obs=case["lef"].get("obs", [])[::-1])
    return dict(case, layout=layout, lef=lef)


def write_gds(case, path, name=CELL):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for name, *box in case["layout"]["boxes"]:
        cell.shapes(layout.layer(*layer(name))).insert(db.DBox(*box))
    for name, text, x, y in case["layout"].get("labels", []):
        cell.shapes(layout.layer(*layer(name))).insert(db.DText(text, x, y))
    layout.write(str(path))


def _rect(layer_name, left, bottom, right, top):
    return f"      LAYER {layer_name} ;\n        RECT {left:.3f} {bottom:.3f} {right:.3f} {top:.3f} ;\n"


def _supply(name):
    return name in RECORDED["power"] or name in RECORDED["ground"]


def liberty_pins(case):
    """The Liberty's signal pins of the probe by direction: the case's, else each LEF signal pin as an input."""
    stated = case.get("liberty", {})
    if "pins" in stated:
        return stated["pins"]
    return {name: "input" for name in case["lef"].get("pins", {}) if not _supply(name)}


def _direction(case, name):
    """The case's DIRECTION of a pin ("" for none), else the tech file's for a supply and the Liberty's for a signal."""
    lef = case["lef"]
    if name in lef.get("direction", {}):
        return lef["direction"][name]
    if _supply(name):
        return RECORDED["supply_direction"]
    return liberty_pins(case).get(name, "input").upper()


def _liberty_cell(case, cell):
    stated = case.get("liberty", {})
    pg_pins = stated.get("pg_pins", [name for name in case["lef"].get("pins", {}) if _supply(name)])
    lines = [f'    cell ("{stated.get("cell", cell)}") {{']
    lines += [f'        pg_pin ("{name}") {{ pg_type : primary_power ; }}' for name in pg_pins]
    lines += [f'        pin ("{name}") {{ direction : {direction} ; }}'
              for name, direction in liberty_pins(case).items()]
    return lines + ["    }"]


def write_liberty(case, library, cell=CELL):
    """The library's Liberty with the probe's cell in it, added to any cells that it holds already.

    The case may give the file's whole text, or have no file written.
    """
    stated = case.get("liberty", {})
    path = library / RECORDED["liberty"]
    if stated.get("absent"):
        return
    if "text" in stated:
        path.write_text(stated["text"])
        return
    lines = path.read_text().splitlines()[:-1] if path.exists() else ["library (probe) {"]
    path.write_text("\n".join(lines + _liberty_cell(case, cell) + ["}", ""]))


def _use(lef, name):
    """The case's USE of a pin ("" for none), else the one that tech/t12.toml records."""
    if name in lef.get("use", {}):
        return lef["use"][name]
    return "POWER" if name in RECORDED["power"] else "GROUND" if name in RECORDED["ground"] else "SIGNAL"


def lef_text(case, cell=CELL):
    lef = case["lef"]
    width, height = lef["size"]
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell}", "  CLASS CORE ;", f"  FOREIGN {cell} ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;"]
    for name, rects in lef.get("pins", {}).items():
        ports = "".join(_rect(*rect) for rect in rects)
        use = _use(lef, name)
        direction = _direction(case, name)
        statements = "".join(f"    {line}\n" for line in [*([f"DIRECTION {direction} ;"] if direction else []),
                                                           *([f"USE {use} ;"] if use else [])])
        lines.append(f"  PIN {name}\n{statements}    PORT\n{ports}    END\n  END {name}")
    if lef.get("obs"):
        lines.append("  OBS\n" + "".join(_rect(*rect) for rect in lef["obs"]) + "  END")
    lines += [f"  {statement}" for statement in lef.get("statements", [])]
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def build(case, library, name=CELL):
    """The probe as library/NAME/NAME.{gds,lef,build.json}, with its cell in the library's Liberty; returns the
    library folder."""
    folder = library / name
    folder.mkdir(parents=True)
    write_liberty(case, library, name)
    write_gds(case, folder / f"{name}.gds", name)
    (folder / f"{name}.lef").write_text(lef_text(case, name))
    (folder / f"{name}.build.json").write_text(json.dumps({"cell": name, "gdstk_fallback_shapes": 0}))
    return library


def copy_cell(name, library):
    """A committed t12 cell folder copied into library, with the t12 Liberty beside it; returns the cell folder."""
    folder = shutil.copytree(ROOT / "lib" / "t12" / name, library / name)
    if not (library / RECORDED["liberty"]).exists():
        shutil.copy(ROOT / "lib" / "t12" / RECORDED["liberty"], library)
    return folder


FINDING = re.compile(r"\S+ \S+ \(-?\d+(?:\.\d+)?, -?\d+(?:\.\d+)?\) \S")


@dataclass
class Run:
    status: int
    out: list[str]
    err: list[str]
    notes: list[str]


def run(capfd, folder, *arguments):
    """usher.cli.main in this process, its output read at the file descriptors so that KLayout's own lines count.

    Lines that are not findings are the run's notes. The findings on stdout must equal those of
    the --report text, and the notes its comment lines.
    """
    report = folder / "report.txt"
    capfd.readouterr()
    status = main([*map(str, arguments), "--report", str(report)])
    captured = capfd.readouterr()
    lines = captured.out.splitlines()
    out = [line for line in lines if FINDING.match(line)]
    notes = [line for line in lines if not FINDING.match(line)]
    if report.exists():
        text = report.read_text().splitlines()
        assert [line for line in text if not line.startswith("#")] == out
        assert [line[2:] for line in text[1:-1] if line.startswith("# ")] == notes
    return Run(status, out, captured.err.splitlines(), notes)


def run_case(case, folder, capfd):
    return run(capfd, folder, case["command"], build(case, folder / "lib"))


def assert_order_free(name, tmp_path, capfd):
    """The case reports the same finding with its shapes written in either order."""
    case = load(name)
    for order, variant in (("written", case), ("reversed", reversed_order(case))):
        (tmp_path / order).mkdir()
        result = run_case(variant, tmp_path / order, capfd)
        assert result.out == case["findings"], order


def meets(case, result):
    """Whether a run gives the case's exit status and findings, and on status 2 exactly one error line.

    The error line must hold the case's error text, where it gives one.
    """
    if "exit" in case:
        return (result.status == case["exit"] and result.out == [] and len(result.err) == 1
                and result.err[0].startswith("usher: error:") and case.get("error", "") in result.err[0])
    return result.status == (1 if case["findings"] else 0) and result.out == case["findings"] and not result.err


def judge(name, case, result):
    if "miss" in case:
        assert not meets(case, result), f"{name} now meets its expectation, so it must come off the list of misses"
    else:
        assert meets(case, result), f"{name}: exit {result.status}, findings {result.out}, stderr {result.err}"


def names(command):
    return sorted(path.stem for path in CASES.glob("*.toml") if load(path.stem)["command"] == command)


def pins_from_text(path):
    """{macro: Macro} read from the LEF text line by line, to hold the Si2 parser's records to."""
    from usher.lefsyntax import Macro, Pin

    macros, classes, macro, name, pin, found = {}, {}, None, None, None, {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        # property definitions name MACRO too, indented and with a type
        if line.startswith("MACRO ") and len(words) == 2:
            name = words[1]
            macro = macros.setdefault(name, {})
        elif words[:1] == ["CLASS"] and macro is not None and pin is None and name not in classes:
            classes[name] = " ".join(words[1:]).rstrip(" ;")
        elif words[:1] == ["PIN"] and macro is not None:
            pin, found = words[1], {}
        elif words[:1] in (["DIRECTION"], ["USE"]) and pin is not None:
            found[words[0]] = words[1]
        elif words[:2] == ["END", pin]:
            macro[pin] = Pin(found.get("DIRECTION"), found.get("USE"))
            pin = None
    return {name: Macro(classes.get(name), pins) for name, pins in macros.items()}
