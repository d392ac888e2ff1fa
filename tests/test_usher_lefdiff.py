import re
import shutil

import pytest

import usher_probe as probe
from usher import lefdiff
from usher.library import open_library
from usher.tech import load_tech

INV_1 = probe.ROOT / "lib" / "t12" / "inv_1"


@pytest.mark.parametrize("name", probe.names("lefdiff"))
def test_case(name, tmp_path, capfd):
    case = probe.load(name)
    probe.judge(name, case, probe.run_case(case, tmp_path, capfd))


def test_first_stray_piece_ignores_rect_order(tmp_path, capfd):
    probe.assert_order_free("port_stray_first", tmp_path, capfd)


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
