import re
import shutil

import klayout.db as db
import pytest

import usher_probe as probe
from usher import grid
from usher.library import open_library
from usher.tech import load_tech

INV_1 = probe.ROOT / "lib" / "t12" / "inv_1"


@pytest.mark.parametrize("name", probe.names("grid"))
def test_case(name, tmp_path, capfd):
    case = probe.load(name)
    probe.judge(name, case, probe.run_case(case, tmp_path, capfd))


@pytest.mark.parametrize("name", ["vertex_first", "pin_track_nearest"])
def test_pick_ignores_shape_order(name, tmp_path, capfd):
    probe.assert_order_free(name, tmp_path, capfd)


def test_off_track_offset_by_hand(tmp_path):
    library = probe.build(probe.load("pin_track_past"), tmp_path / "lib")
    [cell] = open_library(library, load_tech(probe.TECH)).cells
    [finding] = grid.check_cell(cell)

    # strip from x = 0.61 to 0.78 and 1 to 3 um up, against li1 track 1
    track = 0.23 + 0.46 * 1
    offset = (0.61 + 0.78) / 2 - track
    assert (finding.x, finding.y) == pytest.approx((track, 1.0))
    reported = re.search(r"fits (\S+) um from the track at x = (\S+)$", finding.message)
    assert tuple(map(float, reported.groups())) == pytest.approx((offset, track))
    assert offset == pytest.approx(0.005)


def test_widened_inv_1(tmp_path, capfd):
    folder = shutil.copytree(INV_1, tmp_path / "lib" / "inv_1")
    layout = db.Layout()
    layout.read(str(folder / "inv_1.gds"))
    shapes = layout.cell("inv_1").shapes(layout.find_layer(*probe.layer("prBoundary.boundary")))
    [boundary] = list(shapes.each())
    box = boundary.dbox
    shapes.replace(boundary, db.DBox(box.left, box.bottom, box.right + 0.005, box.top))
    layout.write(str(folder / "inv_1.gds"))

    result = probe.run(capfd, tmp_path, "grid", folder)
    sites = round(box.width() / 0.46)
    assert result.status == 1
    assert result.out == [f"grid inv_1 ({box.right + 0.005:g}, {box.top:g}) boundary (235/4) width "
                          f"{box.width() + 0.005:g} um is not a whole number of 0.46 um sites (0.005 um over {sites})"]


def test_inv_1_output_at_its_limit():
    # Y's li1 ends at x = 1.235, the right side of a 0.17 um strip on track 2 (x = 1.15)
    [cell] = open_library(INV_1, load_tech(probe.TECH)).cells
    port = cell.pins["Y"]["li1"]
    assert port.bbox().right == 1235
    ranges = grid.strip_centres(port, cell.tech.pin_width)
    assert max(high for _, high, _ in ranges) == 1150
    assert grid.check_cell(cell) == []
