"""usher on a two-row cell built from two inv_1, and non-rectangular missing and extra pieces."""

import re
import shutil
import tomllib

import klayout.db as db
import pytest

import usher_probe as probe
from test_usher_template import CASES as TEMPLATE_CASES
from test_usher_template import CELLS, LIBRARY, apply_edits, edited_library, judge, tech_copy
from usher import wells
from usher.library import open_library
from usher.tech import load_tech

CASES = probe.ROOT / "tests" / "cases" / "rows"
CASE_FILES = sorted(CASES.glob("*.toml"))
TWO_ROW = "inv_1_x2"
SITE_HEIGHT = 4080
HEIGHT = 2 * SITE_HEIGHT

# power-clock ports of inv_1 as (pin, USE, bottom, top) in um; rails wants them in both rows
CLOCK_PORTS = [("PC", "POWER", 3.43, 3.71), ("PCB", "GROUND", 0.37, 0.65)]

FINDING = re.compile(r"^(\S+) (\S+) \((-?[\d.]+), (-?[\d.]+)\) (.*)$")
BOX = r"\((-?[\d.]+), (-?[\d.]+)\)-\((-?[\d.]+), (-?[\d.]+)\)"


def _two_row_lef():
    width, height = 1.38, HEIGHT / 1000
    pins = []
    for name, use, bottom, top in CLOCK_PORTS:
        rects = "".join(f"        RECT 0.000 {low:.3f} {width:.3f} {high:.3f} ;\n"
                        for low, high in ((bottom, top), (height - top, height - bottom)))
        pins.append(f"  PIN {name}\n    DIRECTION INOUT ;\n    USE {use} ;\n    SHAPE ABUTMENT ;\n    PORT\n"
                    f"      LAYER met2 ;\n{rects}    END\n  END {name}\n")
    return ('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
            f"MACRO {TWO_ROW}\n  CLASS CORE ;\n  FOREIGN {TWO_ROW} ;\n  ORIGIN 0.000 0.000 ;\n"
            f"  SIZE {width:.3f} BY {height:.3f} ;\n  SYMMETRY X Y ;\n  SITE t12 ;\n"
            + "".join(pins) + f"END {TWO_ROW}\n\nEND LIBRARY\n")


def two_row_library(folder):
    """A copy of the built library and inv_1_x2: inv_1 upright below, inv_1 mirrored above, flattened."""
    library = folder / "lib"
    for name in CELLS:
        shutil.copytree(LIBRARY / name, library / name)
    cell_folder = library / TWO_ROW
    cell_folder.mkdir()

    layout = db.Layout()
    layout.read(str(LIBRARY / "inv_1" / "inv_1.gds"))
    inverter = layout.cell("inv_1")
    top = layout.create_cell(TWO_ROW)
    top.insert(db.CellInstArray(inverter.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(inverter.cell_index(), db.Trans(db.Trans.M0, db.Vector(0, HEIGHT))))
    top.flatten(True)
    layout.write(str(cell_folder / f"{TWO_ROW}.gds"))

    (cell_folder / f"{TWO_ROW}.lef").write_text(_two_row_lef())
    (cell_folder / f"{TWO_ROW}.build.json").write_text(f'{{"cell": "{TWO_ROW}", "gdstk_fallback_shapes": 0}}\n')
    return library


def run_case(case, folder, capfd):
    """Each of the case's commands on the two-row library with the case's edits."""
    library = two_row_library(folder)
    name = case.get("cell", TWO_ROW)
    apply_edits(case["edit"], library / name / f"{name}.gds")
    options = [word for cell in case.get("cells", []) for word in ("--cell", cell)]
    if "tech" in case:
        options += ["--tech", tech_copy(folder, *case["tech"])]
    commands = case["command"] if isinstance(case["command"], list) else [case["command"]]
    results = []
    for command in commands:
        (folder / command).mkdir()
        results.append(probe.run(capfd, folder / command, command, library, *options))
    return results


def _load(name):
    return tomllib.loads((CASES / f"{name}.toml").read_text())


@pytest.mark.parametrize("case_file", CASE_FILES, ids=[path.stem for path in CASE_FILES])
def test_case(case_file, tmp_path, capfd):
    case = tomllib.loads(case_file.read_text())
    judge(case, case_file.stem, run_case(case, tmp_path, capfd))


def _parse(line):
    check, cell, x, y, message = FINDING.match(line).groups()
    return check, cell, float(x), float(y), message


# the two-row cell
@pytest.fixture
def two_row(tmp_path):
    library = open_library(two_row_library(tmp_path), load_tech(probe.TECH))
    return {cell.name: cell for cell in library.cells}


def test_rows_and_frames(two_row):
    cell = two_row[TWO_ROW]
    assert (cell.boundary.box, cell.boundary.source, cell.boundary.rectangle) == (db.Box(0, 0, 1380, HEIGHT),
                                                                                  "235/4", True)
    assert cell.rows == 2 and two_row["inv_1"].rows == 1
    assert cell.row_box == db.Box(0, 0, 1380, SITE_HEIGHT)

    lower, upper = cell.row_frames()
    point = db.Point(230, 510)
    assert lower * point == point
    assert upper * point == db.Point(230, HEIGHT - 510)
    assert upper * db.Point(0, SITE_HEIGHT) == db.Point(0, SITE_HEIGHT)


def test_rows_draw_the_mirrored_inverter(two_row):
    # the upper row holds exactly the bottom row's shapes brought through its frame
    cell = two_row[TWO_ROW]
    lower, upper = cell.row_frames()
    for layer in ("nwell", "diff", "psdm", "nsdm", "li1", "met2"):
        drawn = cell.region(layer).merged()
        bottom_row = two_row["inv_1"].region(layer).merged()
        assert (drawn ^ (bottom_row.transformed(lower) + bottom_row.transformed(upper)).merged()).is_empty(), layer


def test_edge_rails(two_row):
    depth = site = 460
    rails = wells._edge_rails(load_tech(probe.TECH))
    parity = {(name, edge): edge_parity for name in ("inv_1", TWO_ROW)
              for edge, _, edge_parity, _ in wells._edge_columns(two_row[name], depth, site)}
    assert parity[(TWO_ROW, "top")] == parity[("inv_1", "bottom")] == parity[(TWO_ROW, "bottom")]
    assert parity[("inv_1", "top")] != parity[(TWO_ROW, "top")]
    assert rails[parity[(TWO_ROW, "top")]] == "VGND" and rails[parity[("inv_1", "top")]] == "VPWR"


def test_top_edge_is_a_ground_rail(tmp_path, capfd):
    case = _load("nwell_on_top_edge")
    results = run_case(case, tmp_path, capfd)
    junctions = [line for result in results for line in result.out if "does not join across" in line]
    assert junctions
    for line in junctions:
        _, cell, _, y, message = _parse(line)
        assert "VPWR" not in message and "(VGND)" in message
        if cell == TWO_ROW:
            assert "top rail" in message and "under an upright" in message and y == HEIGHT / 1000
        else:
            assert f"bottom rail (VGND) over an upright {TWO_ROW}" in message and y == 0


@pytest.mark.parametrize("name, says", [("nwell_upper_short", "in each of the cell's 2 rows, mirrored in turn"),
                                        ("psdm_upper_cut", "in each of the cell's 2 rows, mirrored in turn"),
                                        ("pcb_upper_short", "runs from y 7.51 to 7.79 um")])
def test_upper_row_finding_lies_in_upper_row(name, says, tmp_path, capfd):
    results = run_case(_load(name), tmp_path, capfd)
    [line] = [line for result in results for line in result.out]
    _, cell, _, y, message = _parse(line)
    assert cell == TWO_ROW and y > SITE_HEIGHT / 1000 and says in message


def _tap_note(results):
    [note] = [note for result in results for note in result.notes if note.startswith("tap distance:")]
    distance, cell = re.search(r"lies (\S+) um from a tap contact, in (\S+) ", note).groups()
    return float(distance), cell


def test_tap_distance_matches_inverter(tmp_path, capfd):
    # at a 1.84 um pitch inv_1 lies within 0.92 um of a contact, so an upper row measured in the wrong row stands out
    case = _load("tap_distance_narrow")
    (tmp_path / "two_row").mkdir()
    two = run_case(case, tmp_path / "two_row", capfd)
    (tmp_path / "one_row").mkdir()
    one = run_case(dict(case, cells=["inv_1"]), tmp_path / "one_row", capfd)
    assert _tap_note(two) == (_tap_note(one)[0], TWO_ROW)


# non-rectangular pieces
def _l_piece(case):
    """The L-shaped piece of a template case: what its added boxes leave of the recorded nwell, or add past it."""
    added = db.Region([db.DBox(*edit["box"]).to_itype(0.001) for edit in case["edit"] if edit["action"] == "add"])
    form = db.Region(db.Box(-190, 2040, 1570, 4270))
    piece = (form - added) if any(edit["action"] == "remove" for edit in case["edit"]) else (added - form)
    piece = piece.merged()
    assert piece.count() == 1 and not piece[0].is_box() and piece[0].num_points() == 6
    return piece


@pytest.mark.parametrize("name, kind", [("nwell_l_shaped_missing", "is missing over"),
                                        ("nwell_l_shaped_extra", "lies outside its recorded form over")])
def test_l_shaped_piece_is_its_rectangles(name, kind, tmp_path, capfd):
    case = tomllib.loads((TEMPLATE_CASES / f"{name}.toml").read_text())
    piece = _l_piece(case)
    library = edited_library(case, tmp_path)
    result = probe.run(capfd, tmp_path, "wells", library)
    assert result.err == [] and result.out

    rectangles = db.Region()
    area = 0
    for line in result.out:
        _, cell, x, y, message = _parse(line)
        found = re.match(rf"nwell {kind} {BOX}, rectangle (\d+) of (\d+) of one piece;", message)
        assert cell == "inv_1" and found, line
        box = db.DBox(*map(float, found.groups()[:4]))
        point = db.DPoint(x, y)
        assert box.contains(point) and piece[0].to_dtype(0.001).inside(point), line
        assert int(found[6]) == len(result.out)
        rectangles.insert(box.to_itype(0.001))
        area += box.to_itype(0.001).area()
    assert area == piece.area() and (rectangles ^ piece).is_empty()
