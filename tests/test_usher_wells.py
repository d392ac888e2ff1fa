import re
import shutil
import tomllib

import klayout.db as db
import pytest

import usher_probe as probe
from usher import wells
from usher.library import open_library
from usher.tech import Taps, load_tech

LIBRARY = probe.ROOT / "lib" / "t12"
CASES = probe.ROOT / "tests" / "cases" / "taps"
TAP = "tapvpwrvgnd_1"
TAP_LINE = re.compile(r"contact with taps every|does not fit between taps|no latchup rule applies")


def _library(case, folder):
    library = folder / "lib"
    for name in [TAP, *case.get("cells", [])]:
        shutil.copytree(LIBRARY / name, library / name)
    for name, layout in case.get("probe", {}).items():
        box = next(box for layer, *box in layout["boxes"] if layer == "prBoundary.boundary")
        probe.build({"layout": layout, "lef": {"size": box[2:]}}, library, name)
    return library


def _run(case, folder, capfd):
    tech = probe.tech_copy(folder, [(r"^pitch = 27.6$", f"pitch = {case['pitch']}")])
    return probe.run(capfd, folder, "wells", _library(case, folder), "--tech", tech)


@pytest.mark.parametrize("name", sorted(path.stem for path in CASES.glob("*.toml")))
def test_case(name, tmp_path, capfd):
    case = tomllib.loads((CASES / f"{name}.toml").read_text())
    result = _run(case, tmp_path, capfd)
    assert result.err == []
    assert [line for line in result.out if TAP_LINE.search(line)] == case["findings"]
    assert [note for note in result.notes if note.startswith("tap distance:")] == case["notes"]


def test_distance_by_hand(tmp_path, capfd):
    case = tomllib.loads((CASES / "probe_below_contacts.toml").read_text())
    result = _run(case, tmp_path, capfd)

    # the tap's p-tap contacts are centred at x = 0.23 um and y = 0.715 and 1.055 um; the one-site
    # probe has one place, from x = 0.46 to 0.92, so its ndiff runs from x = 0.56 to 0.66 and y = 0.1 to 0.2
    tap = open_library(tmp_path / "lib", load_tech(probe.TECH)).cell(TAP)
    centres = sorted({(round(box.center().x), round(box.center().y)) for polygon in
                      (tap.region("licon1") & tap.region("tap") & tap.region("psdm")).each()
                      for box in [polygon.bbox()]})
    assert centres == [(230, 715), (230, 1055)]
    across = max(min(abs(x - 0.23), abs(x - (0.23 + 0.92))) for x in (0.56, 0.66))
    below = 0.715 - 0.1
    by_hand = max(across, below)
    assert (across, below) == pytest.approx((0.43, 0.615))
    reported = re.search(r"lies (\S+) um from a tap contact", result.notes[0])
    assert float(reported.group(1)) == pytest.approx(by_hand, abs=1e-9)


def test_pick_ignores_shape_order(tmp_path, capfd):
    case = tomllib.loads((CASES / "two_cells_first_farther.toml").read_text())
    boxes = case["probe"]["alpha"]["boxes"]
    reversed_case = dict(case, probe=dict(case["probe"], alpha={"boxes": [*boxes, ["diff", 0.1, 0.3, 0.2, 0.4]][::-1]}))
    for order, variant in (("written", case), ("reversed", reversed_case)):
        (tmp_path / order).mkdir()
        result = _run(variant, tmp_path / order, capfd)
        assert [note for note in result.notes if note.startswith("tap distance:")] == case["notes"], order


# inputs that stop the check
def _kit_copy(folder, remove=None, replace=None):
    """A copy of the kit's Magic tech file with one line removed or replaced."""
    source = load_tech(probe.TECH).magic
    text = source.read_text()
    lines = text.splitlines(keepends=True)
    if remove is not None:
        [index] = [number for number, line in enumerate(lines) if remove in line]
        del lines[index]
    if replace is not None:
        old, new = replace
        assert sum(old in line for line in lines) == 1
        lines = [line.replace(old, new) for line in lines]
    path = folder / "sky130A.tech"
    path.write_text("".join(lines))
    return path


def _stops(result, text):
    return (result.status, result.out, len(result.err)) == (2, [], 1) and text in result.err[0]


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_latchup_rule_unusable(damage, tmp_path, capfd):
    if damage == "missing":
        magic = _kit_copy(tmp_path, remove='"P-diff distance to N-tap must be < 15.0um (LU.3)"')
    else:
        magic = _kit_copy(tmp_path, replace=("must be < 15.0um (LU.3)", "must be short (LU.3)"))
    tech = probe.tech_copy(tmp_path, [(r'^magic = .*$', f'magic = "{magic}"')])
    library = _library({"cells": ["inv_1"]}, tmp_path)
    result = probe.run(capfd, tmp_path, "wells", library, "--tech", tech)
    assert _stops(result, "LU.3"), result.err


def test_no_taps_section(tmp_path, capfd):
    tech = probe.tech_copy(tmp_path, [(r"^\[taps\]\n", ""), (r'^cell = "tapvpwrvgnd_1"\n', ""), (r"^pitch = 27.6\n", "")])
    result = probe.run(capfd, tmp_path, "wells", _library({"cells": ["inv_1"]}, tmp_path), "--tech", tech)
    assert _stops(result, "records no [taps]"), result.err


def test_tap_cell_missing(tmp_path, capfd):
    library = tmp_path / "lib"
    shutil.copytree(LIBRARY / "inv_1", library / "inv_1")
    result = probe.run(capfd, tmp_path, "wells", library)
    assert _stops(result, "no cell tapvpwrvgnd_1"), result.err


def test_tap_cell_without_contacts(tmp_path, capfd):
    case = {"cells": ["inv_1"], "probe": {TAP: {"boxes": [["prBoundary.boundary", 0, 0, 0.46, 4.08],
                                                         ["tap", 0.1, 0.5, 0.36, 1.2], ["psdm", 0, 0, 0.46, 2.04]]}}}
    library = tmp_path / "lib"
    shutil.copytree(LIBRARY / "inv_1", library / "inv_1")
    box = [0, 0, 0.46, 4.08]
    probe.build({"layout": case["probe"][TAP], "lef": {"size": box[2:]}}, library, TAP)
    result = probe.run(capfd, tmp_path, "wells", library)
    assert (result.status, result.err) == (1, [])
    assert [line for line in result.out if line.endswith("no tap distance can be measured")] == [
        f"wells {TAP} (0.23, 0.85) the tap cell has no licon on its psdm tap (0.1, 0.5)-(0.36, 1.2), so no tap "
        "distance can be measured",
        f"wells {TAP} (0, 0) the tap cell draws no tap under nsdm, so no tap distance can be measured",
    ]
    assert not [note for note in result.notes if note.startswith("tap distance:")]


@pytest.mark.parametrize("order", ["lower first", "upper first"])
def test_uncontacted_taps_lowest_first(order, tmp_path, capfd):
    taps = [["tap", 0.1, 0.5, 0.36, 0.8], ["tap", 0.1, 1.0, 0.36, 1.3]]
    boxes = [["prBoundary.boundary", 0, 0, 0.46, 4.08], ["psdm", 0, 0, 0.46, 2.04],
             *(taps if order == "lower first" else taps[::-1])]
    library = tmp_path / "lib"
    shutil.copytree(LIBRARY / "inv_1", library / "inv_1")
    probe.build({"layout": {"boxes": boxes}, "lef": {"size": [0.46, 4.08]}}, library, TAP)
    result = probe.run(capfd, tmp_path, "wells", library)
    assert [line for line in result.out if line.endswith("no tap distance can be measured")] == [
        f"wells {TAP} (0.23, 0.65) the tap cell has no licon on its psdm tap (0.1, 0.5)-(0.36, 0.8) (first of 2 "
        "pieces), so no tap distance can be measured",
        f"wells {TAP} (0, 0) the tap cell draws no tap under nsdm, so no tap distance can be measured",
    ]


@pytest.mark.parametrize("section", ["wells", "implants"])
def test_no_recorded_form(section, tmp_path, capfd):
    text = probe.TECH.read_text()
    kept = [block for block in re.split(r"\n(?=\[)", text) if not block.startswith(f"[{section}")]
    tech = tmp_path / "t12.toml"
    tech.write_text("\n".join(kept))
    if section == "wells":
        tech.write_text(tech.read_text().replace('top = "well"', "top = 2.04").replace('bottom = "well"',
                                                                                        "bottom = 2.04"))
    result = probe.run(capfd, tmp_path, "wells", _library({"cells": ["inv_1"]}, tmp_path), "--tech", tech)
    assert _stops(result, f"records no [{section}]"), result.err


@pytest.mark.parametrize("command, old, new, says", [
    ("wells", 'form = "inset"', 'form = "ring"', "implants.lvtn.form"),
    ("wells", "well_boundary_um = 2.04", "well_boundary_um = 4.08", "well_boundary_um"),
    ("wells", "pitch = 27.6", "pitch = -27.6", "taps.pitch"),
    ("wells", "end_clearance = 0.19", "end_clearance = 0.1925", "off the 0.005 um manufacturing grid"),
    ("rails", "met1_track = 10", "met1_track = 12", "power_clock.PC.met1_track"),
    ("grid", "rows = [1]", "rows = [0]", "usher.rows"),
    ("rails", "width = 0.28\n\n[pins]", 'width = "wide"\n\n[pins]', "power_clock.PC.width"),
])
def test_garbled_section(command, old, new, says, tmp_path, capfd):
    text = probe.TECH.read_text()
    assert text.count(old) == 1, old
    tech = tmp_path / "t12.toml"
    tech.write_text(text.replace(old, new))
    result = probe.run(capfd, tmp_path, command, _library({"cells": ["inv_1"]}, tmp_path), "--tech", tech)
    assert _stops(result, says), result.err


# taps of alternate rows, shifted by the recorded row shift
@pytest.mark.parametrize("place, clear", [(460, True), (455, False), (27600 - 1380, True), (27600 - 1375, False)])
def test_cell_clears_the_taps(place, clear):
    # a 1.38 um cell between taps 0.46 um wide every 27.6 um
    assert wells._clear(place, 1380, 0, 27600, 460) is clear


@pytest.mark.parametrize("levels", [[715, 1055], [1055, 715]])
def test_farthest_takes_either_order(levels):
    assert wells._farthest(0, 2000, levels) == (945, 2000)
    assert wells._farthest(800, 900, levels) == (170, 885)


class _Rows:
    """A stand-in for a cell of one or two rows, 0.46 um of ndiff in its bottom row only."""

    def __init__(self, width, rows):
        self.rows = rows
        self.boundary = type("Boundary", (), {"box": db.Box(0, 0, width, rows * 4080)})
        self.row_box = db.Box(0, 0, width, 4080)
        self._diff = db.Region(db.Box(100, 200, 200, 300))

    def row_frames(self):
        return [db.ICplxTrans(1, 0, False, 0, 0), db.ICplxTrans(1, 0, True, 0, 8160)][:self.rows]

    def region(self, name):
        nsdm = db.Region([db.Box(0, 0, 100000, 2040), db.Box(0, 8160 - 2040, 100000, 8160)])
        return {"diff": self._diff, "nsdm": nsdm}.get(name, db.Region())


@pytest.mark.parametrize("width, rows, fits", [
    (27600 - 460, 1, True), (27600, 1, False),
    (13800 - 460, 2, True), (13800, 2, False),
])
def test_taller_cell_clears_the_taps_of_each_row(width, rows, fits):
    taps = Taps("tap", 27600, row_shift=13800)
    contacts = {"ndiff": (230, [715, 1055]), "pdiff": (230, [2500])}
    worst = wells._tap_distance(_Rows(width, rows), contacts, taps, 460, 460)
    assert (worst is not None) is fits


def test_row_shift_moves_the_upper_row_taps():
    # ndiff from x = 0.1 to 0.2 um in the mirrored upper row of a one-site cell. Row 0 has tap
    # contacts at x = 0.23 + k * 27.6 um and row 1, shifted by 13.8 um, at 14.03 + k * 27.6 um. The
    # cell must clear both rows' taps, so it sits from 0.46 to 13.34 um or from 14.26 to 27.14 um,
    # and its worst place is at 0.46 um, the ndiff's left end 13.47 um from 14.03 um. Its y in the
    # row's own frame is 0.2 to 0.3 um, 0.415 um or more from the contacts at 0.715 and 1.055 um.
    contacts = {"ndiff": (230, [715, 1055]), "pdiff": (230, [2500])}
    cell = _Rows(460, 2)
    cell._diff = db.Region(db.Box(100, 8160 - 300, 200, 8160 - 200))
    worst = wells._tap_distance(cell, contacts, Taps("tap", 27600, row_shift=13800), 460, 460)
    assert worst["ndiff"] == (13470, 100, 8160 - 200)

    # unshifted, the cell may sit at any site from 0.46 to 27.14 um; at 13.8 um its ndiff's right end,
    # x = 14.0 um, is 13.77 um from the contact at 0.23 um and 13.83 um from the one at 27.83 um
    unshifted = wells._tap_distance(cell, contacts, Taps("tap", 27600, row_shift=0), 460, 460)
    assert unshifted["ndiff"] == (13770, 200, 8160 - 200)


@pytest.mark.parametrize("shift, says", [
    ("27.6", "is not less than the pitch"), ("-0.46", "must not be negative"), ("13.801", "off the"),
])
def test_row_shift_unusable(shift, says, tmp_path, capfd):
    tech = probe.tech_copy(tmp_path, [(r"^pitch = 27.6$", f"pitch = 27.6\nrow_shift = {shift}")])
    result = probe.run(capfd, tmp_path, "wells", _library({"cells": ["inv_1"]}, tmp_path), "--tech", tech)
    assert _stops(result, says), result.err
