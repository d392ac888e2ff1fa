"""usher on a few cells of the kit's sky130_fd_sc_hd library, and the kit's cells through each boundary source."""

import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from usher import lefsyntax
from usher.library import open_library
from usher.tech import load_tech
from usher_probe import pins_from_text

ROOT = Path(__file__).resolve().parents[1]
TECH = ROOT / "tech" / "sky130_fd_sc_hd.toml"
USHER = Path(sys.executable).parent / "usher"

HD = "sky130_fd_sc_hd__"
INV = HD + "inv_1"
TAP = HD + "tapvpwrvgnd_1"
EF_FILL = "sky130_ef_sc_hd__fill_2"
EF_FILL_4 = "sky130_ef_sc_hd__fill_4"
ISOWELL = HD + "lpflow_lsbuf_lh_isowell_4"

# conb_1 is also placed inside macro_sparecell, so it is not a top cell of the kit GDS
CELLS = [HD + name for name in ("inv_1", "nand2_1", "mux2_1", "fa_1", "conb_1", "dfxtp_1", "dfrtp_1",
                                "tapvpwrvgnd_1", "fill_1", "decap_4")] + [EF_FILL_4]

NOTES = {
    "grid": ["grid: the tech file records no pin tracks, so signal pins were not checked on tracks"],
    "lefdiff": [],
    "wells": ["tap distance: the farthest diffusion lies 12.88 um from a tap contact, in sky130_ef_sc_hd__fill_4 "
              "(LU.2, taps every 25.76 um)",
              "wells: the tech file records no gate clearance, so gates were not checked",
              "wells: the tech file records no threshold layer for clamp diodes, so diode-connected gates were not "
              "checked"],
    "rails": ["rails: this library has no power clocks to check"],
}

FINDING = re.compile(r"(?P<check>\S+) (?P<cell>\S+) \((?P<x>-?\d+(?:\.\d+)?), (?P<y>-?\d+(?:\.\d+)?)\) "
                     r"(?P<message>\S.*)")


@pytest.fixture(scope="module")
def kit():
    """The kit library folder; a missing kit fails every test here rather than skipping it."""
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    folder = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    data = tomllib.loads(TECH.read_text())["usher"]
    for name in [data["gds"], *data["lef"]]:
        assert (folder / name).is_file(), f"no {name} in {folder}"
    return folder


def _usher(home, *arguments):
    home.mkdir(exist_ok=True)
    environment = {"HOME": str(home), "PATH": os.environ["PATH"], "PDK_ROOT": os.environ["PDK_ROOT"]}
    return subprocess.run([str(USHER), *map(str, arguments)], capture_output=True, text=True, env=environment,
                          cwd=home)


def _tech_with_boundary(folder, sources):
    """A copy of the kit's tech file with another list of boundary sources."""
    text, count = re.subn(r"^boundary = .*$", f"boundary = {json.dumps(list(sources))}", TECH.read_text(),
                          flags=re.MULTILINE)
    assert count == 1
    path = folder / f"boundary_{'_'.join(source.replace('/', '-') for source in sources)}.toml"
    path.write_text(text)
    assert tomllib.loads(text)["usher"]["boundary"] == list(sources)
    return path


def _cells(kit, tech, names):
    return {cell.name: cell for cell in open_library(kit, load_tech(tech), names).cells}


# each check on the listed cells
@pytest.mark.parametrize("check", ["grid", "lefdiff", "wells", "rails"])
def test_listed_cells(check, kit, tmp_path):
    report = tmp_path / "out" / f"{check}.txt"
    cells = [word for name in CELLS for word in ("--cell", name)]
    result = _usher(tmp_path / "home", check, kit, "--tech", TECH, *cells, "--report", report)

    assert result.returncode in (0, 1), result.stderr
    assert result.stderr == ""
    printed = result.stdout.splitlines()
    lines = [line for line in printed if FINDING.fullmatch(line)]
    notes = [line for line in printed if not FINDING.fullmatch(line)]
    assert notes == NOTES[check]
    assert result.returncode == (1 if lines else 0)
    found = [FINDING.fullmatch(line) for line in lines]
    assert {match["check"] for match in found} <= {check}
    assert {match["cell"] for match in found} <= set(CELLS)

    text = report.read_text().splitlines()
    assert text[0].startswith(f"# usher {check} {kit} --tech ")
    assert text[1:-1] == [f"# {note}" for note in notes] + lines
    assert text[-1] == f"# {len(lines)} findings in {len(CELLS)} cells"

    record = json.loads(report.with_suffix(".json").read_text())
    assert record["cells"] == sorted(CELLS)
    assert record["command"] == text[0][2:]
    assert [(item["check"], item["cell"], item["message"]) for item in record["findings"]] == [
        (match["check"], match["cell"], match["message"]) for match in found]
    assert [(item["x"], item["y"]) for item in record["findings"]] == [
        (pytest.approx(float(match["x"])), pytest.approx(float(match["y"]))) for match in found]


# the cells are the LEF macros; ef fill_2 is a top-level layout of the GDS without one
def test_layout_without_macro_left_out(kit, tmp_path):
    library = open_library(kit, load_tech(TECH))
    assert EF_FILL not in [cell.name for cell in library.cells]
    assert library.notes == [f"cells: 1 top-level layouts of gds/sky130_fd_sc_hd.gds have no LEF macro and were "
                             f"left out: {EF_FILL}"]
    assert library.findings == []
    assert len(library.cells) == 445

    result = _usher(tmp_path / "home", "lefdiff", kit, "--tech", TECH, "--cell", EF_FILL)
    assert (result.returncode, result.stdout) == (2, "")
    assert result.stderr == f"usher: error: no cell {EF_FILL} among the LEF macros of {kit}\n"


# the seven isowell cells are two rows tall, and only 81/4 covers both
def test_two_row_boundary(kit):
    cell = _cells(kit, TECH, [ISOWELL])[ISOWELL]
    assert (cell.boundary.source, cell.boundary.box) == ("81/4", db.Box(0, 0, 7360, 5440))
    assert cell.rows == 2
    assert cell.numbered_region((236, 0)).merged().bbox() == db.Box(0, 0, 7360, 2720)


# boundary sources, in the tech file's order
def test_boundary_full_list(kit):
    cells = _cells(kit, TECH, [INV, TAP])
    inverter, tap = cells[INV], cells[TAP]
    assert inverter.numbered_region((235, 4)).is_empty()
    assert (inverter.boundary.source, inverter.boundary.box) == ("236/0", db.Box(0, 0, 1380, 2720))
    assert inverter.boundary.rectangle

    assert tap.numbered_region((235, 4)).is_empty() and tap.numbered_region((236, 0)).is_empty()
    assert (tap.boundary.source, tap.boundary.box) == ("81/4", db.Box(0, 0, 460, 2720))


def test_boundary_from_area_id(kit, tmp_path):
    inverter = _cells(kit, _tech_with_boundary(tmp_path, ["235/4", "81/4", "lef"]), [INV])[INV]
    assert (inverter.boundary.source, inverter.boundary.box) == ("81/4", db.Box(0, 0, 1380, 2720))


def test_boundary_from_lef_size(kit, tmp_path):
    inverter = _cells(kit, _tech_with_boundary(tmp_path, ["235/4", "lef"]), [INV])[INV]
    assert (inverter.boundary.source, inverter.boundary.box) == ("LEF SIZE", db.Box(0, 0, 1380, 2720))
    assert inverter.boundary.box == inverter.outline


def test_no_boundary(kit, tmp_path):
    tech = _tech_with_boundary(tmp_path, ["235/4"])
    assert _cells(kit, tech, [INV])[INV].boundary is None

    result = _usher(tmp_path / "home", "grid", kit, "--tech", tech, "--cell", INV)
    assert (result.returncode, result.stderr) == (1, "")
    assert f"grid {INV} (0, 0) no boundary from any of 235/4" in result.stdout.splitlines()


# the Si2 LEF parser over the kit's LEF files, read where they lie
@pytest.mark.parametrize("name", ["sky130_fd_sc_hd.lef", "sky130_ef_sc_hd.lef"])
def test_lef_syntax(name, kit):
    path = kit / "lef" / name
    assert list(lefsyntax.check(path)) == re.findall(r"^MACRO (\S+)", path.read_text(), flags=re.MULTILINE)


# every pin's DIRECTION and USE as the LEF text states them, in the kit's hd LEF files and the hdll one
@pytest.mark.parametrize("name", ["sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef", "sky130_fd_sc_hd/lef/sky130_ef_sc_hd.lef",
                                  "sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef"])
def test_pins_as_the_text_says(name, kit):
    path = kit.parent / name if name.startswith("sky130_fd_sc_hd/") else kit.parents[2] / name
    assert path.is_file(), path
    read = lefsyntax.check(path)
    assert read == pins_from_text(path)
    uses = {pin.use for macro in read.values() for pin in macro.pins.values()}
    assert {"POWER", "GROUND"} <= uses


def test_truncated_kit_lef(kit, tmp_path):
    # the merged library in tmp_path: the kit's GDS and ef LEF linked, its hd LEF cut before inv_1's first pin
    library = tmp_path / "lib"
    (library / "gds").mkdir(parents=True)
    (library / "lef").mkdir()
    (library / "gds" / "sky130_fd_sc_hd.gds").symlink_to(kit / "gds" / "sky130_fd_sc_hd.gds")
    (library / "lef" / "sky130_ef_sc_hd.lef").symlink_to(kit / "lef" / "sky130_ef_sc_hd.lef")
    text = (kit / "lef" / "sky130_fd_sc_hd.lef").read_text()
    cut = text.index(f"MACRO {INV}\n")
    cut = text.index("\n  PIN ", cut) + 1
    (library / "lef" / "sky130_fd_sc_hd.lef").write_text(text[:cut])

    result = _usher(tmp_path / "home", "grid", library, "--tech", TECH, "--cell", INV)
    assert (result.returncode, result.stdout) == (2, "")
    line = text[:cut].count("\n") + 1
    assert re.fullmatch(rf"usher: error: LEF {library}/lef/sky130_fd_sc_hd.lef line {line}, token \S+: "
                        rf"Si2 LEF parser error LEFPARS-1: .*\n", result.stderr)


# the README's commands on both kit libraries, whole
README_NOTES = {
    "sky130_fd_sc_hd": [
        "cells: 1 top-level layouts of gds/sky130_fd_sc_hd.gds have no LEF macro and were left out: "
        "sky130_ef_sc_hd__fill_2",
    ],
    "sky130_fd_sc_hdll": [
        "cells: 2 top-level layouts of gds/sky130_fd_sc_hdll.gds have no LEF macro and were left out: "
        "sky130_fd_sc_hdll__muxb, sky130_fd_sc_hdll__tap",
    ],
}


def _readme_commands():
    lines = (ROOT / "README.md").read_text().splitlines()
    return [line.split() for line in lines if line.startswith("usher all $PDK_ROOT/")]


@pytest.mark.parametrize("words", _readme_commands(), ids=lambda words: words[4].split("/")[-1])
def test_readme_kit_command(words, kit, tmp_path):
    library = words[2].replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    tech = ROOT / words[4]
    name = tomllib.loads(tech.read_text())["name"]
    report = tmp_path / "out" / "kit.txt"
    result = _usher(tmp_path / "home", "all", library, "--tech", tech, "--report", report)
    assert (result.returncode, result.stderr) == (1, "")

    record = json.loads(report.with_suffix(".json").read_text())
    macros = set()
    for pattern in tomllib.loads(tech.read_text())["usher"]["lef"]:
        macros |= set(re.findall(r"^MACRO (\S+)", (Path(library) / pattern).read_text(), flags=re.MULTILINE))
    assert set(record["cells"]) == macros
    assert {finding["cell"] for finding in record["findings"]} <= macros
    assert record["notes"][0] == README_NOTES[name][0]
    assert "grid: the tech file records no pin tracks, so signal pins were not checked on tracks" in record["notes"]
    assert not any(finding["check"] == "grid" and "track" in finding["message"] for finding in record["findings"])


def test_readme_names_both_kit_libraries():
    assert sorted(words[4] for words in _readme_commands()) == ["tech/sky130_fd_sc_hd.toml",
                                                                 "tech/sky130_fd_sc_hdll.toml"]
