import re
import shutil

import klayout.db as db
import pytest

import usher_probe as probe
from usher import lefdiff
from usher.library import Cell, open_library
from usher.tech import load_tech

INV_1 = probe.ROOT / "lib" / "t12" / "inv_1"
TAP = probe.ROOT / "lib" / "t12" / "tapvpwrvgnd_1"


@pytest.mark.parametrize("name", probe.names("lefdiff"))
def test_case(name, tmp_path, capfd):
    case = probe.load(name)
    probe.judge(name, case, probe.run_case(case, tmp_path, capfd))


@pytest.mark.parametrize("name", ["port_stray_first", "pin_unlabelled_lowest", "pin_unlabelled_leftmost"])
def test_pick_ignores_rect_order(name, tmp_path, capfd):
    probe.assert_order_free(name, tmp_path, capfd)


def test_obs_missing_by_hand(tmp_path):
    library = probe.build(probe.load("obs_missing"), tmp_path / "lib")
    [cell] = open_library(library, load_tech(probe.TECH)).cells
    [finding] = lefdiff.check_cell(cell)

    # bare internal strip from (1.065, 0.5) to (1.235, 3.5)
    assert (finding.x, finding.y) == pytest.approx((1.065, 0.5))
    size = re.search(r"li1 under no port, (\S+) x (\S+) um", finding.message)
    assert tuple(map(float, size.groups())) == pytest.approx((1.235 - 1.065, 3.5 - 0.5))


def test_obs_dropped_from_inv_1(tmp_path, capfd):
    folder = shutil.copytree(INV_1, tmp_path / "lib" / "inv_1")
    lef = folder / "inv_1.lef"
    text = lef.read_text()

    # the second OBS rectangle, the nmos source strap, as in the obs_dropped fault
    dropped = re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", text[text.index("  OBS"):])[1]
    lef.write_text(text.replace(f"      RECT {' '.join(dropped)} ;\n", "", 1))
    left, bottom, right, top = map(float, dropped)

    # the cell folder alone
    result = probe.run(capfd, tmp_path, "lefdiff", folder)
    assert result.status == 1
    [line] = result.out
    reported = re.fullmatch(r"lefdiff inv_1 \((\S+), (\S+)\) li1 under no port, (\S+) x (\S+) um, "
                            r"is not covered by OBS", line)
    assert tuple(map(float, reported.groups())) == pytest.approx((left, bottom, right - left, top - bottom))


def test_pc_label_dropped_from_tap(tmp_path, capfd):
    folder = shutil.copytree(TAP, tmp_path / "lib" / "tapvpwrvgnd_1")
    gds = folder / "tapvpwrvgnd_1.gds"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("tapvpwrvgnd_1")
    dropped = [(shapes, shape) for index in layout.layer_indexes() for shapes in [top.shapes(index)]
               for shape in shapes.each(db.Shapes.STexts) if shape.text_string == "PC"]
    assert len(dropped) == 1
    for shapes, shape in dropped:
        shapes.erase(shape)
    layout.write(str(gds))

    result = probe.run(capfd, tmp_path, "lefdiff", folder)
    assert result.status == 1
    [line] = result.out
    found = re.fullmatch(r"lefdiff tapvpwrvgnd_1 \((\S+), (\S+)\) pin PC has no label in the layout", line)
    x, y = map(float, found.groups())

    # PC's one port rectangle, from the committed LEF
    port = re.search(r"PIN PC\n.*?RECT (\S+) (\S+) (\S+) (\S+) ;", (folder / "tapvpwrvgnd_1.lef").read_text(),
                     flags=re.DOTALL)
    left, bottom, right, top = map(float, port.groups())
    assert left < x < right and bottom < y < top
    assert (x, y) == pytest.approx(((left + right) / 2, (bottom + top) / 2))


# findings with no label or shape of their own, placed at the cell's corner
def _cell(boxes=None, outline=None):
    """A probe cell held in memory: drawn boxes in um, or None for no layout; a LEF SIZE box, or None."""
    gds = lef = None
    if boxes is not None:
        gds = db.Layout()
        gds.dbu = 0.001
        top = gds.create_cell(probe.CELL)
        for name, *box in boxes:
            top.shapes(gds.layer(*probe.layer(name))).insert(db.DBox(*box))
    if outline is not None:
        lef = db.Layout()
        lef.dbu = 0.001
        lef.create_cell(probe.CELL).shapes(lef.layer(db.LayerInfo("OUTLINE"))).insert(db.DBox(*outline))
    return Cell(probe.CELL, load_tech(probe.TECH), gds, lef)


@pytest.mark.parametrize("boxes, corner", [
    ([["prBoundary.boundary", 0.46, 0.34, 1.84, 4.42], ["li1", 0.605, 1, 0.775, 3]], (0.46, 0.34)),
    ([["li1", 0.605, 1, 0.775, 3], ["li1", 1.065, 0.5, 1.235, 3.5]], (0.605, 0.5)),
    ([], (0, 0)),
])
def test_layout_without_macro(boxes, corner):
    [finding] = lefdiff.check_cell(_cell(boxes))
    assert finding.message == "the layout has no LEF macro"
    assert (finding.x, finding.y) == pytest.approx(corner)


def test_macro_without_layout():
    # the library reports a macro without layout once, for every command
    assert lefdiff.check_cell(_cell(outline=(0.46, 0.34, 1.84, 4.42))) == []


def test_no_boundary_to_set_size_against():
    [finding] = lefdiff.check_cell(_cell([], (0.46, 0.34, 1.84, 4.42)))
    assert finding.message == "no boundary in the layout to set the LEF SIZE against"
    assert (finding.x, finding.y) == pytest.approx((0.46, 0.34))
