"""usher wells holds the recorded forms only within the reach of the deck's rules from the cell edges."""

import json
import shutil
import tomllib

import pytest

import usher_probe as probe
from usher.tech import load_tech

LIBRARY = probe.ROOT / "lib" / "t12"
CASES = probe.ROOT / "tests" / "cases" / "wells_reach"
TAP = "tapvpwrvgnd_1"
DECKS = 'klayout = ["klayout/drc/sky130A_mr.drc", "klayout/drc/sky130A.lydrc"]'
PSDM_REACH = 'reach = ["psdm.1", "psdm.2", "n/psdm.1", "n/psdm.5a", "n/psdm.5b", "n/psdm.7"]'
WELLS_REACH = 'reach = ["nwell.1", "nwell.2a", "difftap.8", "difftap.9", "difftap.10", "difftap.11"]'


def _case(name):
    return tomllib.loads((CASES / f"{name}.toml").read_text())


def _library(case, folder):
    """The t12 tap cell and the case's probe, its boundary from the case's size."""
    library = folder / "lib"
    shutil.copytree(LIBRARY / TAP, library / TAP)
    boxes = [["prBoundary.boundary", 0, 0, *case["size"]], *case["boxes"]]
    return probe.build({"layout": {"boxes": boxes}, "lef": {"size": case["size"]}}, library)


def _tech(folder, replace):
    """A copy of tech/t12.toml with each (old, new) text replaced once."""
    text = probe.TECH.read_text()
    for old, new in replace:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = folder / "t12.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("name", sorted(path.stem for path in CASES.glob("*.toml")))
def test_case(name, tmp_path, capfd):
    case = _case(name)
    result = probe.run(capfd, tmp_path, "wells", _library(case, tmp_path))
    probe.judge(name, case, result)


# the reach is the largest of its rules, whatever their order
@pytest.mark.parametrize("rules", [["n/psdm.5a", "psdm.1"], ["psdm.1", "n/psdm.5a"]])
def test_reach_takes_the_largest_rule(rules, tmp_path, capfd):
    tech = _tech(tmp_path, [(PSDM_REACH, f"reach = {json.dumps(rules)}")])
    loaded = load_tech(tech)
    assert [loaded.rules.value(name) for name in ("n/psdm.5a", "psdm.1")] == [0.125, 0.38]
    assert loaded.implants["psdm"].reach == 380

    case = _case("psdm_notch_past_smaller_rule")
    result = probe.run(capfd, tmp_path, "wells", _library(case, tmp_path), "--tech", tech)
    assert (result.status, result.out, result.err) == (1, case["findings"], [])


@pytest.mark.parametrize("name, reaches", [
    ("t12", {"nwell": 1270, "nsdm": 380, "psdm": 380, "lvtn": 0}),
    ("sky130_fd_sc_hd", {"nwell": 1270, "nsdm": 380, "psdm": 380, "hvtp": 380}),
    ("sky130_fd_sc_hdll", {"nwell": 1270, "nsdm": 380, "psdm": 380, "hvtp": 380}),
])
def test_reach_of_each_recorded_form(name, reaches):
    tech = load_tech(probe.ROOT / "tech" / f"{name}.toml")
    found = {"nwell": tech.wells.reach, **{layer: implant.reach for layer, implant in tech.implants.items()}}
    assert found == reaches


# reach rules that cannot be read
def _stops(result, *texts):
    return (result.status, result.out, len(result.err)) == (2, [], 1) and all(text in result.err[0] for text in texts)


def _lydrc_copy(folder, old, new):
    """A copy of the kit's sky130A.lydrc with one text replaced."""
    [source] = [deck for deck in load_tech(probe.TECH).rules.decks if deck.name == "sky130A.lydrc"]
    text = source.read_text()
    assert text.count(old) == 1, old
    path = folder / "sky130A.lydrc"
    path.write_text(text.replace(old, new))
    return path


def _run(tmp_path, capfd, tech):
    case = _case("psdm_notch_interior")
    return probe.run(capfd, tmp_path, "wells", _library(case, tmp_path), "--tech", tech)


def test_garbled_deck_value(tmp_path, capfd):
    message = "n/psdm enclosure diff except butting edge : "
    deck = _lydrc_copy(tmp_path, f"{message}0.125um", f"{message}0.l25um")
    tech = _tech(tmp_path, [(DECKS, f'klayout = ["klayout/drc/sky130A_mr.drc", "{deck}"]')])
    result = _run(tmp_path, capfd, tech)
    assert _stops(result, str(tech), "n/psdm.5a", "unreadable"), result.err


@pytest.mark.parametrize("old, new, says", [
    (PSDM_REACH, 'reach = ["psdm.1", "psdm.99"]', ["implants.psdm.reach", "psdm.99 is not in"]),
    (WELLS_REACH, 'reach = ["nwell.99", "nwell.1"]', ["wells.reach", "nwell.99 is not in"]),
    (PSDM_REACH, 'reach = ["psdm.1", "n/psdm.10b"]', ["implants.psdm.reach", "n/psdm.10b", "not a length"]),
    (PSDM_REACH, "", ["missing key implants.psdm.reach"]),
    (WELLS_REACH, "", ["missing key wells.reach"]),
    (PSDM_REACH, "reach = []", ["implants.psdm.reach must be a non-empty list"]),
])
def test_reach_rule_unusable(old, new, says, tmp_path, capfd):
    tech = _tech(tmp_path, [(old, new)])
    result = _run(tmp_path, capfd, tech)
    assert _stops(result, str(tech), *says), result.err
