"""usher wells, rails and grid on copies of the built t12 cells, each edited as a case of tests/cases/template says."""

import json
import tomllib
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import pytest

import usher_probe as probe
from usher.library import open_library
from usher.report import number, span
from usher.tech import load_tech
from usher.wells import diode_gates

LIBRARY = probe.ROOT / "lib" / "t12"
CASES = probe.ROOT / "tests" / "cases" / "template"
CASE_FILES = sorted(CASES.glob("*.toml"))
CELLS = sorted(path.parent.name for path in LIBRARY.glob("*/*.py") if path.stem == path.parent.name)
EDGES = ("left", "bottom", "right", "top")


def _selected(shapes, edit, unit):
    """Shapes of one layer that touch the edit's select box (all without one), optionally by label text."""
    select = edit.get("select")
    box = db.DBox(*select).to_itype(unit) if select else None
    chosen = []
    for shape in shapes.each():
        if box is not None and not shape.bbox().touches(box):
            continue
        if "text" in edit and not (shape.is_text() and shape.text_string == edit["text"]):
            continue
        chosen.append(shape)
    return chosen


def _moved_edge(box, edge, by):
    left, bottom, right, top = box.left, box.bottom, box.right, box.top
    if edge == "left":
        left += by
    elif edge == "right":
        right += by
    elif edge == "bottom":
        bottom += by
    else:
        top += by
    return db.Box(left, bottom, right, top)


def apply_edits(edits, path):
    """The cell's GDS at path with the edits applied in place."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    unit = layout.dbu
    for edit in edits:
        names = edit["layer"] if isinstance(edit["layer"], list) else [edit["layer"]]
        purpose = edit.get("purpose", "drawing")
        action = edit["action"]
        for name in names:
            shapes = cell.shapes(layout.layer(*probe.LAYERS.layer(name, purpose)))
            if action == "add":
                shapes.insert(db.DBox(*edit["box"]).to_itype(unit))
                continue
            chosen = _selected(shapes, edit, unit)
            assert chosen, f"edit {edit} selects no {name} shape"
            for shape in chosen:
                if action == "remove":
                    shapes.erase(shape)
                elif action == "move":
                    shape.transform(db.Trans(round(edit.get("dx", 0) / unit), round(edit.get("dy", 0) / unit)))
                elif action == "edge":
                    assert edit["edge"] in EDGES, edit
                    assert shape.is_box() or shape.is_polygon() and shape.polygon.is_box(), shape
                    box = _moved_edge(shape.bbox(), edit["edge"], round(edit["by"] / unit))
                    shapes.erase(shape)
                    shapes.insert(box)
                else:
                    raise AssertionError(f"unknown action {action}")
    layout.write(str(path))


def edited_library(case, folder):
    """A copy of the built library with the case's cell edited."""
    library = folder / "lib"
    for name in CELLS:
        probe.copy_cell(name, library)
    apply_edits(case["edit"], library / case["cell"] / f"{case['cell']}.gds")
    return library


def run(case, folder, capfd):
    """Each of the case's commands on the edited library; findings in command order."""
    library = edited_library(case, folder)
    commands = case["command"] if isinstance(case["command"], list) else [case["command"]]
    results = []
    for command in commands:
        (folder / command).mkdir()
        results.append(probe.run(capfd, folder / command, command, library))
    return results


def test_cells_are_found():
    assert {"inv_1", "qserl_inv_1", "tapvpwrvgnd_1"} <= set(CELLS)


@pytest.mark.parametrize("command", ["grid", "wells", "rails"])
def test_built_library_is_clean(command, tmp_path, capfd):
    result = probe.run(capfd, tmp_path, command, LIBRARY)
    assert (result.status, result.out, result.err) == (0, [], [])


def meets(case, results):
    """Whether the runs give the case's findings in command order, and its notes where it lists them."""
    found = [line for result in results for line in result.out]
    notes = [note for result in results for note in result.notes]
    return (all(result.err == [] and result.status == (1 if result.out else 0) for result in results)
            and found == case["findings"] and notes == case.get("notes", notes))


def judge(case, name, results):
    """A listed miss must still miss; any other case must meet its expectation."""
    if "miss" in case:
        assert not meets(case, results), f"{name} now meets its expectation, so it must come off the list of misses"
    else:
        assert meets(case, results), "\n".join(f"exit {result.status}: {result.out} {result.notes} {result.err}"
                                               for result in results)


@pytest.mark.parametrize("case_file", CASE_FILES, ids=[path.stem for path in CASE_FILES])
def test_case(case_file, tmp_path, capfd):
    case = tomllib.loads(case_file.read_text())
    judge(case, case_file.stem, run(case, tmp_path, capfd))


def tech_copy(folder, old, new):
    """tech/t12.toml in folder, with one line of it replaced."""
    text = probe.TECH.read_text()
    assert text.count(old) == 1, old
    path = folder / "t12.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("top", [1.135, 1.14])
def test_tap_band_holds_its_strips(top, tmp_path, capfd):
    # two kept 0.38 um strips of nsdm and a swapped part as high need 1.14 um of band
    tech = tech_copy(tmp_path, 'top = "well"', f"top = {top}")
    result = probe.run(capfd, tmp_path, "wells", LIBRARY, "--tech", tech)
    if top < 1.14:
        assert (result.status, result.out, len(result.err)) == (2, [], 1)
        assert result.err[0].startswith("usher: error:") and "cannot hold two 0.38 um strips" in result.err[0]
    else:
        assert (result.status, result.err) == (1, [])
        assert any(line.startswith("wells tapvpwrvgnd_1 ") and " nsdm " in line for line in result.out)


def test_missing_layer_entry(tmp_path, capfd):
    tree = ElementTree.parse(probe.LAYERS.path)
    for parent in list(tree.getroot().iter()):
        for entry in parent.findall("properties"):
            if entry.findtext("name", "").startswith("lvtn.drawing "):
                parent.remove(entry)
    layers = tmp_path / "no_lvtn.lyp"
    tree.write(layers)
    tech = tech_copy(tmp_path, 'layers = "klayout/tech/sky130A.lyp"', f'layers = "{layers}"')

    result = probe.run(capfd, tmp_path, "wells", LIBRARY, "--tech", tech)
    assert (result.status, result.out, len(result.err)) == (2, [], 1)
    assert result.err[0].startswith("usher: error:") and "lvtn" in result.err[0]


def test_finding_prints_on_one_line(tmp_path, capfd):
    case = tomllib.loads((CASES / "boundary_wider.toml").read_text())
    results = run(case, tmp_path, capfd)
    for command, result in zip(case["command"], results):
        recorded = json.loads((tmp_path / command / "report.json").read_text())["findings"]
        assert recorded and len(result.out) == len(recorded)
        for line, finding in zip(result.out, recorded):
            x, y = number(finding["x"]), number(finding["y"])
            assert line == f"{command} {finding['cell']} ({x}, {y}) {finding['message']}"


def _into_child(library, name, dx=0, dy=0):
    """The cell's drawn shapes moved into a child cell placed at (dx, dy) nm, labels left in the top cell."""
    path = library / name / f"{name}.gds"
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    child = layout.create_cell(f"{name}_body")
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if not shape.is_text():
                child.shapes(index).insert(shape.polygon.moved(-dx, -dy))
                top.shapes(index).erase(shape)
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(dx, dy))))
    layout.write(str(path))
    return path, layout, top


def test_hierarchy_is_flattened(tmp_path, capfd):
    """inv_1 with every drawn shape in a child cell is read with the child's shapes, and its own."""
    library = edited_library({"cell": "inv_1", "edit": []}, tmp_path)
    path, layout, top = _into_child(library, "inv_1")
    for command in ("wells", "rails"):
        (tmp_path / command).mkdir()
        result = probe.run(capfd, tmp_path / command, command, library)
        assert (result.status, result.out, result.err) == (0, [], []), command

    top.shapes(layout.layer(*probe.LAYERS.layer("lvtn", "drawing"))).insert(db.DBox(0.3, 0.5, 1.0, 3.895))
    layout.write(str(path))
    (tmp_path / "lvtn").mkdir()
    result = probe.run(capfd, tmp_path / "lvtn", "wells", library)
    assert result.out == ["wells inv_1 (0.65, 3.895) lvtn (0.3, 0.5)-(1, 3.895) is 0.185 um inside the top edge, "
                          "below the recorded 0.19 um"]


# clamp diodes
TAP_NOTE = "tap distance: the farthest diffusion lies 13.8 um from a tap contact, in inv_1 (LU.2, taps every 27.6 um)"
DIODE_NOTE = ("wells: the tech file records no threshold layer for clamp diodes, so diode-connected gates were "
              "not checked")


def test_diode_gates_of_built_cells():
    # the four fingers of XDN and XDP; the logic gates at x 0.405 to 0.555 carry no lvtn and tie to no drain
    cells = {cell.name: cell for cell in open_library(LIBRARY, load_tech(probe.TECH)).cells}
    found = {name: [span(gate.bbox()) for gate in diode_gates(cell)] for name, cell in cells.items()}
    assert found == {
        "inv_1": [],
        "qserl_inv_1": ["(1.5, 0.37)-(1.85, 1.27)", "(2.13, 0.37)-(2.48, 1.27)",
                        "(1.5, 2.71)-(1.85, 3.71)", "(2.13, 2.71)-(2.48, 3.71)"],
        "tapvpwrvgnd_1": [],
    }


def test_diode_gates_in_a_child_cell(tmp_path):
    """qserl_inv_1 with every drawn shape in a child cell placed off the origin gives the same diode gates."""
    library = edited_library({"cell": "qserl_inv_1", "edit": []}, tmp_path)
    _into_child(library, "qserl_inv_1", 1000, 500)
    [cell] = open_library(library, load_tech(probe.TECH), ["qserl_inv_1"]).cells
    assert [span(gate.bbox()) for gate in diode_gates(cell)] == [
        "(1.5, 0.37)-(1.85, 1.27)", "(2.13, 0.37)-(2.48, 1.27)", "(1.5, 2.71)-(1.85, 3.71)",
        "(2.13, 2.71)-(2.48, 3.71)"]


def test_diode_threshold_checked_on_built_library(tmp_path, capfd):
    result = probe.run(capfd, tmp_path, "wells", LIBRARY)
    assert (result.status, result.out, result.notes, result.err) == (0, [], [TAP_NOTE], [])


def test_no_diode_threshold(tmp_path, capfd):
    case = tomllib.loads((CASES / "qserl_diode_lvtn_removed.toml").read_text())
    library = edited_library(case, tmp_path)
    tech = tech_copy(tmp_path, 'diode_threshold = "lvtn"\n', "")
    result = probe.run(capfd, tmp_path, "wells", library, "--tech", tech)
    assert (result.status, result.out, result.notes, result.err) == (0, [], [TAP_NOTE, DIODE_NOTE], [])


@pytest.mark.parametrize("old, new, says", [
    ('diode_threshold = "lvtn"', 'diode_threshold = "lvtx"', "lvtx"),
    ('diode_threshold = "lvtn"', "diode_threshold = 0.19", "gates.diode_threshold"),
    ('cut_by = {diff = "poly"}', "cut_by = {}", "diode_threshold needs"),
])
def test_diode_threshold_unusable(old, new, says, tmp_path, capfd):
    tech = tech_copy(tmp_path, old, new)
    result = probe.run(capfd, tmp_path, "wells", LIBRARY, "--tech", tech)
    assert (result.status, result.out, len(result.err)) == (2, [], 1)
    assert result.err[0].startswith("usher: error:") and says in result.err[0], result.err


def test_diode_nets_need_nanometre_gds(tmp_path, capfd):
    library = edited_library({"cell": "qserl_inv_1", "edit": []}, tmp_path)
    path = library / "qserl_inv_1" / "qserl_inv_1.gds"
    layout = db.Layout()
    layout.read(str(path))
    layout.dbu = 0.0005
    layout.transform(db.ICplxTrans(2))
    layout.write(str(path))
    result = probe.run(capfd, tmp_path, "wells", library)
    assert (result.status, result.out, len(result.err)) == (2, [], 1)
    assert "0.001 um only" in result.err[0], result.err
