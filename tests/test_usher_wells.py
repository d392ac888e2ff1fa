import re
import shutil
import tomllib

import pytest

import usher_probe as probe
from usher.library import open_library
from usher.tech import load_tech

LIBRARY = probe.ROOT / "lib" / "t12"
CASES = probe.ROOT / "tests" / "cases" / "taps"
TAP = "tapvpwrvgnd_1"
TAP_LINE = re.compile(r"contact with taps every|does not fit between taps|no latchup rule applies")


def _tech(folder, replace=()):
    """A copy of tech/t12.toml with lines replaced by (pattern, line) pairs."""
    text = probe.TECH.read_text()
    for pattern, line in replace:
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        assert count == 1, pattern
    path = folder / "t12.toml"
    path.write_text(text)
    return path


def _library(case, folder):
    library = folder / "lib"
    for name in [TAP, *case.get("cells", [])]:
        shutil.copytree(LIBRARY / name, library / name)
    for name, layout in case.get("probe", {}).items():
        box = next(box for layer, *box in layout["boxes"] if layer == "prBoundary.boundary")
        probe.build({"layout": layout, "lef": {"size": box[2:]}}, library, name)
    return library


def _run(case, folder, capfd):
    tech = _tech(folder, [(r"^pitch = 27.6$", f"pitch = {case['pitch']}")])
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
    tech = _tech(tmp_path, [(r'^magic = .*$', f'magic = "{magic}"')])
    library = _library({"cells": ["inv_1"]}, tmp_path)
    result = probe.run(capfd, tmp_path, "wells", library, "--tech", tech)
    assert _stops(result, "LU.3"), result.err


def test_no_taps_section(tmp_path, capfd):
    tech = _tech(tmp_path, [(r"^\[taps\]\n", ""), (r'^cell = "tapvpwrvgnd_1"\n', ""), (r"^pitch = 27.6\n", "")])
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
