"""How usher reads a library: merged cells, tap cells, optional pin tracks and tap forms, boundary sources."""

import json
import re
import shutil

import klayout.db as db
import pytest

import usher_probe as probe
from usher.library import open_library
from usher.tech import DEFAULT_TECH, load_tech

LIBRARY = probe.ROOT / "lib" / "t12"
INV = "inv_1"
TAP = "tapvpwrvgnd_1"
GDS = "t12.gds"
LEF_FILE = "t12.lef"

GALLERY_NOTE = f"cells: 1 top-level layouts of {GDS} have no LEF macro and were left out: gallery"
CLASS_NOTE = "cells: 1 LEF macros of no cell class were left out: block_1 (BLOCK)"
GHOST = f"library ghost (0, 0) the LEF macro has no layout in {GDS}"
PIN_NOTE = "grid: the tech file records no pin tracks, so signal pins were not checked on tracks"
TAP_NOTE = (f"wells: the tech file records no implant form for tap cells, so the nsdm and psdm of 1 tap cells "
            f"were not checked: {TAP}")

GHOST_MACRO = """MACRO ghost
  CLASS CORE ;
  FOREIGN ghost ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE t12 ;
END ghost
"""

BLOCK_MACRO = """MACRO block_1
  CLASS BLOCK ;
  FOREIGN block_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.200 BY 8.160 ;
END block_1
"""

# the tap cell's own nsdm and psdm, as the table form of taps.implants states them
TAP_BANDS = {"nsdm": [[0, 0.38], [1.66, 2.04], [2.42, 3.7]], "psdm": [[0.38, 1.66], [2.04, 2.42], [3.7, 4.08]]}


def _stops(result, text):
    return (result.status, result.out, len(result.err)) == (2, [], 1) and text in result.err[0]


def _folder_library(folder, names):
    for name in names:
        probe.copy_cell(name, folder)
    return folder


# merged library
def _macro(name):
    text = (LIBRARY / name / f"{name}.lef").read_text()
    return text[text.index(f"MACRO {name}\n"):text.index(f"END {name}\n") + len(f"END {name}\n")]


def _merged_tech(folder):
    return probe.tech_copy(folder, [(r'^layout = "folders"$', 'layout = "merged"'),
                          (r'^gds = .*$', f'gds = "{GDS}"'),
                          (r'^lef = .*$', f'lef = ["{LEF_FILE}"]'),
                          (r'^build_record = .*\n', "")], name="merged.toml")


def _merged(folder, ghost=True, welltap=None):
    """inv_1 and the tap cell in one GDS and one LEF, a gallery of both, a BLOCK macro, and ghost without layout.

    welltap names a copy of inv_1, layout and macro, whose macro is of class CORE WELLTAP.
    """
    folder.mkdir(parents=True)
    layout = db.Layout()
    layout.dbu = 0.001
    copies = {INV: INV, TAP: TAP, **({welltap: INV} if welltap else {})}
    made = {}
    for name, source in copies.items():
        original = db.Layout()
        original.read(str(LIBRARY / source / f"{source}.gds"))
        made[name] = layout.create_cell(name)
        made[name].copy_tree(original.cell(source))

    gallery = layout.create_cell("gallery")
    gallery.insert(db.CellInstArray(made[INV].cell_index(), db.Trans(0, 0)))
    gallery.insert(db.CellInstArray(made[TAP].cell_index(), db.Trans(1380, 0)))
    layout.write(str(folder / GDS))

    macros = [_macro(INV), _macro(TAP), BLOCK_MACRO]
    if ghost:
        macros.append(GHOST_MACRO)
    if welltap:
        macros.append(_macro(INV).replace(INV, welltap).replace("CLASS CORE ;", "CLASS CORE WELLTAP ;"))
    header = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
    (folder / LEF_FILE).write_text(header + "\n".join(macros) + "\nEND LIBRARY\n")
    shutil.copy(LIBRARY / probe.RECORDED["liberty"], folder)
    return folder


def test_merged_cells_are_the_cell_macros(tmp_path, capfd):
    tech = _merged_tech(tmp_path)
    library = _merged(tmp_path / "lib")

    read = open_library(library, load_tech(tech))
    assert [cell.name for cell in read.cells] == ["ghost", INV, TAP]

    result = probe.run(capfd, tmp_path, "grid", library, "--tech", tech)
    assert (result.status, result.err) == (1, [])
    assert sorted(result.notes) == sorted([GALLERY_NOTE, CLASS_NOTE])
    assert result.out == [GHOST]


@pytest.mark.parametrize("command", ["lefdiff", "wells", "rails", "all"])
def test_ghost_reported_once(command, tmp_path, capfd):
    # the library check names the missing layout, so no check adds its own finding for it
    tech = _merged_tech(tmp_path)
    result = probe.run(capfd, tmp_path, command, _merged(tmp_path / "lib"), "--tech", tech)
    assert (result.status, result.err) == (1, [])
    assert [line for line in result.out if line.split()[1] == "ghost"] == [GHOST]


def test_merged_without_ghost(tmp_path, capfd):
    tech = _merged_tech(tmp_path)
    library = _merged(tmp_path / "lib", ghost=False)
    result = probe.run(capfd, tmp_path, "grid", library, "--tech", tech)
    assert (result.status, result.out, result.err) == (0, [], [])
    assert sorted(result.notes) == sorted([GALLERY_NOTE, CLASS_NOTE])


def test_merged_one_cell(tmp_path, capfd):
    tech = _merged_tech(tmp_path)
    library = _merged(tmp_path / "lib")
    result = probe.run(capfd, tmp_path, "grid", library, "--tech", tech, "--cell", INV)
    assert (result.status, result.out, result.notes, result.err) == (0, [], [], [])


def test_merged_gallery_is_no_cell(tmp_path, capfd):
    tech = _merged_tech(tmp_path)
    library = _merged(tmp_path / "lib")
    result = probe.run(capfd, tmp_path, "grid", library, "--tech", tech, "--cell", "gallery")
    assert _stops(result, "no cell gallery among the LEF macros"), result.err
    assert result.notes == []


# tap cells by LEF class
def test_welltap_class_takes_the_tap_form(tmp_path, capfd):
    tech = _merged_tech(tmp_path)
    library = _merged(tmp_path / "lib", ghost=False, welltap="welltap_1")

    read = open_library(library, load_tech(tech))
    assert read.cell("welltap_1").is_tap
    assert read.cell(TAP).is_tap
    assert not read.cell(INV).is_tap

    result = probe.run(capfd, tmp_path, "wells", library, "--tech", tech)
    assert result.err == []
    implants = [line for line in result.out if re.search(r"\) (nsdm|psdm) ", line)]
    assert {line.split()[1] for line in implants} == {"welltap_1"}
    assert {re.search(r"\) (\S+)", line).group(1) for line in implants} == {"nsdm", "psdm"}
    assert all("under the taps" in line for line in implants)
    assert not [line for line in result.out if line.split()[1] == INV]


# no pin tracks
def _without_pins(folder):
    return probe.tech_copy(folder, [(r"^\[pins\]\n(?:\w.*\n)*\n", ""), (r"^pin_width_rule = .*\n", "")],
                 name="no_pins.toml")


def _inv_off_track(folder):
    """A copy of inv_1 whose pin A stands 0.1 um right of its li1 track."""
    library = _folder_library(folder, [INV])
    lef = library / INV / f"{INV}.lef"
    text = lef.read_text()
    for old, new in (("RECT 0.145 1.445 0.315 2.295", "RECT 0.245 1.445 0.415 2.295"),
                     ("RECT 0.315 1.875 0.615 2.205", "RECT 0.415 1.875 0.715 2.205")):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    lef.write_text(text)
    return library / INV


def test_no_pin_tracks(tmp_path, capfd):
    tech = _without_pins(tmp_path)
    assert load_tech(tech).pin_layer is None
    result = probe.run(capfd, tmp_path, "grid", LIBRARY, "--tech", tech)
    assert (result.status, result.out, result.notes, result.err) == (0, [], [PIN_NOTE], [])


def test_no_pin_tracks_off_track_pin(tmp_path, capfd):
    cell = _inv_off_track(tmp_path / "lib")

    held = probe.run(capfd, tmp_path, "grid", cell)
    assert held.out == ["grid inv_1 (0.69, 1.445) pin A holds no li1 strip 0.17 um wide centred on a track; the "
                        "nearest fits 0.06 um from the track at x = 0.69"]

    result = probe.run(capfd, tmp_path, "grid", cell, "--tech", _without_pins(tmp_path))
    assert (result.status, result.out, result.notes, result.err) == (0, [], [PIN_NOTE], [])


@pytest.mark.parametrize("replace, says", [
    ([(r'^layer = "li1"\n', "")], "pins.layer"),
    ([(r'^layer = "li1"$', 'layer = "nolayer"')], "nolayer"),
    ([(r"^\[pins\]\n(?:\w.*\n)*\n", "")], "usher.pin_width_rule"),
    ([(r'^pin_width_rule = .*$', 'pin_width_rule = "li.99"')], "li.99"),
], ids=["no layer", "no such layer", "rule without pins", "no such rule"])
def test_garbled_pins(replace, says, tmp_path, capfd):
    tech = probe.tech_copy(tmp_path, replace)
    result = probe.run(capfd, tmp_path, "grid", LIBRARY / INV, "--tech", tech)
    assert _stops(result, says), result.err


# tap form
def _bands_text(bands):
    return "".join(f"\n[taps.implants.{layer}]\n{body}\n" for layer, body in bands.items())


def _tap_tech(folder, bands):
    """t12.toml with taps.implants as a table of the given [taps.implants.LAYER] bodies."""
    return probe.tech_copy(folder, [(r'^implants = "swapped"\n', _bands_text(bands))])


def _table(bands):
    return {layer: f"bands = {json.dumps(edges)}" for layer, edges in bands.items()}


def _tap_only(folder):
    return _folder_library(folder, [TAP])


def test_tap_form_table(tmp_path, capfd):
    tech = _tap_tech(tmp_path, _table(TAP_BANDS))
    assert load_tech(tech).taps.implants == {"nsdm": ((0, 380), (1660, 2040), (2420, 3700)),
                                             "psdm": ((380, 1660), (2040, 2420), (3700, 4080))}
    result = probe.run(capfd, tmp_path, "wells", _tap_only(tmp_path / "lib"), "--tech", tech)
    assert (result.status, result.out, result.notes, result.err) == (0, [], [], [])


def test_tap_form_not_known(tmp_path, capfd):
    tech = probe.tech_copy(tmp_path, [(r'^implants = "swapped"$', 'implants = "other"')])
    result = probe.run(capfd, tmp_path, "wells", _tap_only(tmp_path / "lib"), "--tech", tech)
    assert _stops(result, "taps.implants"), result.err


@pytest.mark.parametrize("bands, says", [
    ({"nsdm": "bands = [[0, 0.38, 1.66]]"}, "taps.implants.nsdm must hold only bands"),
    ({"nsdm": "bands = [[0.38]]"}, "taps.implants.nsdm must hold only bands"),
    ({"nsdm": "bands = [[0.38, 0.38]]"}, "taps.implants.nsdm band from 0.38 to 0.38 um does not run upwards"),
    ({"nsdm": "bands = [[1.66, 0.38]]"}, "taps.implants.nsdm band from 1.66 to 0.38 um does not run upwards"),
    ({"nsdm": "bands = []"}, "taps.implants.nsdm must hold only bands"),
    ({"nolayer": "bands = [[0, 0.38]]"}, "layer nolayer.drawing is not in"),
    ({"nsdm": "bands = [[0, 0.38]]\nwidth = 0.46"}, "taps.implants.nsdm must hold only bands"),
    ({"nsdm": 'bands = [[0, "top"]]'}, "taps.implants.nsdm must hold only bands"),
], ids=["three ends", "one end", "empty band", "downwards", "no bands", "no such layer",
        "extra key", "a word"])
def test_garbled_tap_form(bands, says, tmp_path, capfd):
    tech = _tap_tech(tmp_path, bands)
    result = probe.run(capfd, tmp_path, "wells", _tap_only(tmp_path / "lib"), "--tech", tech)
    assert _stops(result, says), result.err


def _bottom_band_to(folder, edge, capfd):
    """wells on the tap cell with its bottom nsdm band recorded up to edge."""
    bands = dict(TAP_BANDS, nsdm=[[0, edge], *TAP_BANDS["nsdm"][1:]])
    tech = _tap_tech(folder, _table(bands))
    return probe.run(capfd, folder, "wells", _tap_only(folder / "lib"), "--tech", tech)


def test_tap_band_at_the_grid(tmp_path, capfd):
    # 0.385 um is a whole number of 0.005 um steps, so the tech file loads and the 5 nm strip is missing
    result = _bottom_band_to(tmp_path, 0.385, capfd)
    assert (result.status, result.err) == (1, [])
    assert result.out == [f"wells {TAP} (0.23, 0.3825) nsdm is missing over (0, 0.38)-(0.46, 0.385); the recorded "
                          "tap-cell form runs nsdm from y 0 to 0.385 and 1.66 to 2.04 and 2.42 to 3.7 um from side "
                          "edge to side edge"]


def test_tap_band_off_the_grid(tmp_path, capfd):
    result = _bottom_band_to(tmp_path, 0.381, capfd)
    assert _stops(result, "taps.implants.nsdm.bands = 0.381 um is off the 0.005 um manufacturing grid"), result.err


def _tap_without_bottom_nsdm(folder):
    """A copy of the tap cell without the nsdm strip along its bottom edge, which holds no tap contact."""
    library = _tap_only(folder)
    path = library / TAP / f"{TAP}.gds"
    layout = db.Layout()
    layout.read(str(path))
    shapes = layout.cell(TAP).shapes(layout.find_layer(*probe.layer("nsdm")))
    [strip] = [shape for shape in shapes.each() if shape.box == db.Box(0, 0, 460, 380)]
    shapes.erase(strip)
    layout.write(str(path))
    return library


def test_tap_form_not_recorded(tmp_path, capfd):
    library = _tap_without_bottom_nsdm(tmp_path / "lib")

    held = probe.run(capfd, tmp_path, "wells", library)
    assert held.out == [f"wells {TAP} (0.23, 0.19) nsdm is missing over (0, 0)-(0.46, 0.38); under the taps the "
                        "bands swap but for a 0.38 um strip at each end"]

    tech = probe.tech_copy(tmp_path, [(r'^implants = "swapped"\n', "")])
    assert load_tech(tech).taps.implants is None
    result = probe.run(capfd, tmp_path, "wells", library, "--tech", tech)
    assert (result.status, result.out, result.notes, result.err) == (0, [], [TAP_NOTE], [])


def test_tap_form_not_recorded_other_bands_held(tmp_path, capfd):
    # hvtp recorded as a band over the nwell half; the tap cell draws none of it
    hvtp = '[implants.hvtp]\nform = "band"\nbottom = "well"\ntop = "top"\nreach = ["hvtp.1"]\n\n[gates]'
    tech = probe.tech_copy(tmp_path, [(r'^implants = "swapped"\n', ""), (r"^\[gates\]", hvtp)])
    result = probe.run(capfd, tmp_path, "wells", _tap_without_bottom_nsdm(tmp_path / "lib"), "--tech", tech)
    assert (result.status, result.notes, result.err) == (1, [TAP_NOTE], [])
    assert result.out == [f"wells {TAP} (0.23, 3.06) hvtp is missing over (0, 2.04)-(0.46, 4.08); the recorded "
                          "band runs from y 2.04 to 4.08 um from side edge to side edge; within the 0.38 um reach "
                          "of the left, right and top edges"]


# boundary sources
ROW = [0, 0, 0.92, 4.08]
TWO_ROWS = [0, 0, 0.92, 8.16]
SOURCE = {"235/4": "prBoundary.boundary", "81/4": "areaid.standardc"}


def _boundary(folder, boxes, sources, size=(0.92, 4.08)):
    """The boundary of a probe cell that draws boxes ({source: box}) under a tech file listing sources."""
    drawn = [[SOURCE[source], *box] for source, box in boxes.items()] + [["nwell", 0, 2.04, 0.92, 4.08]]
    library = probe.build({"layout": {"boxes": drawn}, "lef": {"size": list(size)}}, folder / "lib")
    tech = probe.tech_copy(folder, [(r"^boundary = .*$", f"boundary = {json.dumps(sources)}")])
    [cell] = open_library(library, load_tech(tech)).cells
    return None if cell.boundary is None else (cell.boundary.source, cell.boundary.box)


def _box(box):
    return db.Box(*(round(value * 1000) for value in box))


ORDERS = pytest.mark.parametrize("sources", [["235/4", "81/4"], ["81/4", "235/4"]], ids=["235 first", "81 first"])


@ORDERS
@pytest.mark.parametrize("outer", ["235/4", "81/4"])
def test_boundary_inner_row_passed_over(sources, outer, tmp_path):
    inner = next(source for source in SOURCE if source != outer)
    assert _boundary(tmp_path, {inner: ROW, outer: TWO_ROWS}, sources) == (outer, _box(TWO_ROWS))


@ORDERS
def test_boundary_equal_boxes(sources, tmp_path):
    assert _boundary(tmp_path, {"235/4": ROW, "81/4": ROW}, sources) == (sources[0], _box(ROW))


@ORDERS
def test_boundary_overlap(sources, tmp_path):
    boxes = {"235/4": ROW, "81/4": [0.46, 0, 1.38, 4.08]}
    assert _boundary(tmp_path, boxes, sources, size=(1.38, 4.08)) == (sources[0], _box(boxes[sources[0]]))


@ORDERS
@pytest.mark.parametrize("smaller", [[0.005, 0, 0.92, 4.08], [0, 0, 0.92, 4.075]], ids=["left", "top"])
def test_boundary_one_step_smaller(sources, smaller, tmp_path):
    assert _boundary(tmp_path, {"235/4": ROW, "81/4": smaller}, sources) == ("235/4", _box(ROW))


def test_boundary_from_lef_size(tmp_path):
    assert _boundary(tmp_path, {}, ["235/4", "81/4", "lef"]) == ("LEF SIZE", _box(ROW))


def test_no_boundary(tmp_path, capfd):
    assert _boundary(tmp_path, {}, ["235/4", "81/4"]) is None
    result = probe.run(capfd, tmp_path, "grid", tmp_path / "lib", "--tech", tmp_path / "t12.toml")
    assert result.status == 1
    assert "grid probe (0, 0) no boundary from any of 235/4, 81/4" in result.out


# messages
def test_empty_folder(tmp_path, capfd):
    (tmp_path / "empty").mkdir()
    result = probe.run(capfd, tmp_path, "grid", tmp_path / "empty")
    assert _stops(result, "CELL/CELL.gds"), result.err
    assert str(DEFAULT_TECH) in result.err[0]


@pytest.mark.parametrize("command", ["grid", "all"])
def test_gds_file_for_library(command, tmp_path, capfd):
    gds = LIBRARY / INV / f"{INV}.gds"
    result = probe.run(capfd, tmp_path, command, gds)
    assert _stops(result, f"{gds} is a file, and usher reads a library folder"), result.err
    assert result.err[0].endswith(f"tech file {DEFAULT_TECH} expects to hold a folder a cell with CELL/CELL.gds and "
                                  "CELL/CELL.lef")


def test_gds_file_for_merged_library(tmp_path, capfd):
    tech = _merged_tech(tmp_path)
    gds = _merged(tmp_path / "lib") / GDS
    result = probe.run(capfd, tmp_path, "all", gds, "--tech", tech)
    assert _stops(result, f"{gds} is a file"), result.err
    assert result.err[0].endswith(f"tech file {tech} expects to hold {GDS} and {LEF_FILE}")


def test_folders_without_layout(tmp_path, capfd):
    library = tmp_path / "lib"
    for name in (INV, TAP):
        (library / name).mkdir(parents=True)
        shutil.copy(LIBRARY / name / f"{name}.v", library / name)
    tech = shutil.copy(probe.TECH, tmp_path / "mine.toml")
    result = probe.run(capfd, tmp_path, "grid", library, "--tech", tech)
    assert _stops(result, "CELL/CELL.gds"), result.err
    assert f"tech file {tech} " in result.err[0]


def test_merged_without_gds(tmp_path, capfd):
    tech = _merged_tech(tmp_path)
    library = _folder_library(tmp_path / "lib", [INV, TAP])
    result = probe.run(capfd, tmp_path, "grid", library, "--tech", tech)
    assert _stops(result, f"holds no {GDS}, the merged layout that tech file {tech} expects"), result.err


def test_lone_cell_folder(tmp_path, capfd):
    cell = _folder_library(tmp_path, [INV]) / INV
    result = probe.run(capfd, tmp_path / "out", "all", cell)
    assert _stops(result, f"usher wells needs the library's tap cell {TAP}, which tech file {DEFAULT_TECH} "
                          "names, to measure tap distance:"), result.err
