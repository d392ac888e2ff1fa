import json

import pytest

from t12 import liberty
from t12.liberty import LibertyError, corners, library_name, library_text
from t12.liberty_tables import read_liberty_text
from t12.tech.template import load_template

TAP_ONLY = {"tapvpwrvgnd_1": {"physical": True}}


@pytest.fixture(scope="module")
def template():
    return load_template()


def test_library_names_follow_the_corners():
    names = {corner["name"]: library_name(corner) for corner in corners()}
    assert names == {"tt": "t12__tt_025C_1v80", "ss": "t12__ss_100C_1v60"}
    assert library_name({"name": "ss", "temp": -40, "vdd": 1.6}) == "t12__ss_n40C_1v60"


def test_header_states_the_thresholds_and_supplies(template):
    corner = {"name": "ss", "process": "ss", "vdd": 1.6, "temp": 100}
    text = library_text(corner, template, described=TAP_ONLY)
    for edge in ("rise", "fall"):
        assert f"input_threshold_pct_{edge} : 50;" in text
        assert f"slew_lower_threshold_pct_{edge} : 30;" in text
        assert f"slew_upper_threshold_pct_{edge} : 70;" in text
    assert "slew_derate_from_library : 1.0;" in text
    for net, volts in (("VPWR", 1.6), ("PC", 1.6), ("VPB", 1.6), ("VGND", 0.0), ("PCB", 0.0), ("VNB", 0.0)):
        assert f'voltage_map ("{net}", {volts});' in text
    assert "temperature : 100;" in text


def test_tap_cell_is_physical(template):
    text = library_text({"name": "tt", "vdd": 1.8, "temp": 25}, template, described=TAP_ONLY)
    cell = text[text.index('cell ("tapvpwrvgnd_1")'):]
    assert "area : 1.8768;" in cell
    assert "\n        pin (" not in cell
    for port, kind in (("PC", "primary_power"), ("PCB", "primary_ground"),
                       ("VGND", "primary_ground"), ("VPWR", "primary_power")):
        assert f'pg_pin ("{port}") {{\n            pg_type : "{kind}";' in cell


def test_a_cell_with_signal_ports_is_refused(template):
    with pytest.raises(LibertyError, match="needs characterising"):
        library_text({"name": "tt", "vdd": 1.8, "temp": 25}, template, described={"inv_1": {"physical": True}})


def test_missing_or_garbled_corners_fail(tmp_path):
    with pytest.raises(LibertyError):
        corners(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(LibertyError):
        corners(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text('kind = "cells"\n')
    with pytest.raises(LibertyError, match="no \\[\\[corner\\]\\]"):
        corners(empty)


def test_missing_views_fail(template, monkeypatch, tmp_path):
    monkeypatch.setattr(liberty, "CELLS", tmp_path)
    with pytest.raises(LibertyError):
        library_text({"name": "tt", "vdd": 1.8, "temp": 25}, template, described=TAP_ONLY)


# characterised cells, from results written here

TT = {"name": "tt", "vdd": 1.8, "temp": 25}
NAND = {"nand2": {"function": {"Y": "!(A&B)"}}}


def result(**changes):
    table = [[0.1, 0.2], [0.3, 0.4]]
    group = {"related": "A", "pin": "Y", "when": "", "sense": "negative_unate"}
    group |= {kind: table for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
    found = {"cell": "nand2", "corner": "tt", "vdd": 1.8, "temp": 25, "slew_ns": [0.1, 1.0], "load_pf": [0.001, 0.01],
             "levels": {}, "pins": {"A": {"rise_capacitance_pf": 0.002, "fall_capacitance_pf": 0.0024}},
             "leakage": [{"state": {"A": 0, "B": 1}, "nw": 1.0}, {"state": {"A": 1, "B": 1}, "nw": 3.0}],
             "timing": [group, group | {"when": "B", "sense": "non_unate"}]}
    return found | changes


@pytest.fixture
def nand_views(tmp_path, monkeypatch, template):
    """A two-input cell whose layout is inv_1's, so that its area can be read."""
    cells = tmp_path / "cells"
    (cells / "nand2").mkdir(parents=True)
    (cells / "nand2" / "nand2.cdl").write_text(
        ".subckt nand2 A B VGND VNB VPB VPWR Y\n*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O\n.ends\n")
    (cells / "nand2" / "nand2.gds").write_bytes((liberty.CELLS / "inv_1" / "inv_1.gds").read_bytes())
    monkeypatch.setattr(liberty, "CELLS", cells)
    return tmp_path / "results"


def write(results, found):
    (results / "tt").mkdir(parents=True, exist_ok=True)
    (results / "tt" / "nand2.json").write_text(json.dumps(found))


def test_a_characterised_cell_reads_back(nand_views, template):
    write(nand_views, result())
    text = library_text(TT, template, nand_views, NAND)
    library, _ = read_liberty_text(text)
    cell = library.get_groups("cell")[0]
    assert cell.args == ["nand2"]
    assert len(cell.get_groups("pin")[1].get_groups("timing")) == 2
    assert "cell_leakage_power : 2;" in text
    assert 'when : "!A & B";' in text and 'when : "A & B";' in text
    assert "capacitance : 0.0022;" in text
    assert 'timing_sense : "non_unate";' in text and 'sdf_cond : "B";' in text
    assert 'function : "!(A&B)";' in text
    assert text.count('lu_table_template ("t12_delay_1")') == 1


@pytest.mark.parametrize("change, message", [
    ({"vdd": 1.6}, "not at corner tt"),
    ({"timing": [{"related": "A", "pin": "Y", "cell_rise": [[0.1]]}]}, "is not a 2 by 2 table"),
    ({"pins": None}, "has no pins"),
])
def test_results_of_the_wrong_corner_or_shape_fail(nand_views, template, change, message):
    found = {key: value for key, value in result(**change).items() if value is not None}
    write(nand_views, found)
    with pytest.raises(LibertyError, match=message):
        library_text(TT, template, nand_views, NAND)


def test_missing_or_garbled_results_fail(nand_views, template):
    with pytest.raises(LibertyError, match="no characterisation of nand2"):
        library_text(TT, template, nand_views, NAND)
    (nand_views / "tt").mkdir(parents=True)
    (nand_views / "tt" / "nand2.json").write_text('{"cell": "nand2", ')
    with pytest.raises(LibertyError, match="nand2.json"):
        library_text(TT, template, nand_views, NAND)
