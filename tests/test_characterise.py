import json
from pathlib import Path

import numpy as np
import pytest

from t12.characterise import __main__ as command
from t12.characterise import run, tables
from t12.characterise.bench import Bench, model_lines
from t12.characterise.library import CharacteriseError, corner, load_cell, netlist, volts
from t12.characterise.tables import slowest, step_rule
from t12.characterise.waves import PointError, Thresholds, charge, crossings, output_edge
from t12 import liberty
from t12.liberty import library_text
from t12.function import FunctionError, evaluate, parse_function
from t12.tech.template import load_template

POINTS = load_template().liberty


# side states

def test_slowest_side_state_in_either_order():
    fast, slow = [1.0, 2.0, 3.0, 4.0], [1.1, 2.2, 3.3, 4.4]
    assert slowest({"fast": fast, "slow": slow}) == "slow"
    assert slowest({"slow": slow, "fast": fast}) == "slow"


def test_side_states_that_trade_places_get_their_own_arcs():
    one, other = [1.0, 2.0, 3.0, 4.4], [1.1, 2.2, 3.3, 4.0]
    assert slowest({"one": one, "other": other}) is None
    assert slowest({"other": other, "one": one}) is None


def test_a_state_within_a_hundredth_of_the_slowest_counts_as_slowest():
    assert slowest({"near": [1.0, 1.0, 1.0, 0.991], "far": [0.9, 0.9, 0.9, 1.0]}) == "near"
    assert slowest({"near": [1.0, 1.0, 1.0, 0.989], "far": [0.9, 0.9, 0.9, 1.0]}) is None


def test_side_state_choice_refuses_bad_input():
    with pytest.raises(CharacteriseError):
        slowest({})
    with pytest.raises(CharacteriseError):
        slowest({"a": [1.0, 2.0], "b": [1.0]})


class Result:
    def __init__(self, delay_ns, slew_ns):
        self.delay_ns, self.slew_ns = delay_ns, slew_ns


def test_window_takes_the_slowest_arc_in_either_order():
    quick, slow = Result(1.0, 1.0), Result(3.0, 2.0)
    assert step_rule(5.0, [quick, slow]) == step_rule(5.0, [slow, quick]) == 22.0
    assert step_rule(30.0, [quick, slow]) == 30.0
    assert step_rule(5.0, [quick], scale=2.0) == 18.0


# functions, levels and netlists

@pytest.mark.parametrize("text, truth", [
    ("!A", lambda a, b, c: not a),
    ("!(A&B)", lambda a, b, c: not (a and b)),
    ("A^B^C", lambda a, b, c: a ^ b ^ c),
    ("(A&B)|(C&(A^B))", lambda a, b, c: (a and b) or (c and (a ^ b))),
    ("A | B & C", lambda a, b, c: a or (b and c)),
    # Liberty takes ^ before &, and Verilog the other way round
    ("A ^ B & C", lambda a, b, c: (a ^ b) and c),
])
def test_functions_read_as_written(text, truth):
    function = parse_function(text)
    for a, b, c in np.ndindex(2, 2, 2):
        assert evaluate(function, {"A": a, "B": b, "C": c}) == bool(truth(a, b, c)), (text, a, b, c)


@pytest.mark.parametrize("text", ["", "A &", "(A", "A)", "A -", "&A"])
def test_garbled_functions_fail(text):
    with pytest.raises(FunctionError):
        parse_function(text)


def test_a_function_of_no_input_fails(tmp_path):
    cells = tmp_path / "cells.toml"
    cells.write_text('[tables.t]\nslew_ns = [0.1, 1]\nload_pf = [0.001, 0.01]\n[cell.inv]\nfunction = {Y = "!B"}\ntables = "t"\n')
    (tmp_path / "inv").mkdir()
    (tmp_path / "inv" / "inv.cdl").write_text(".subckt inv A VGND VPWR Y\n*.PININFO A:I VGND:B VPWR:B Y:O\n.ends\n")
    with pytest.raises(CharacteriseError, match="B is not an input"):
        load_cell("inv", cells_file=cells, cells=tmp_path)


def test_levels_read_as_signoff_states_them():
    assert volts("0.23 * vdd", 1.6, "A") == pytest.approx(0.368)
    assert volts("vdd - 0.3", 1.8, "A") == pytest.approx(1.5)
    assert volts(0.9, 1.8, "A") == 0.9
    for text in ("vcc", "__import__('os')", "0.3 *"):
        with pytest.raises(CharacteriseError):
            volts(text, 1.8, "A")


def test_the_cells_read_from_their_views():
    cell = load_cell("qserl_inv_1")
    assert (cell.inputs, cell.outputs) == (["A"], ["Y"])
    assert cell.levels == {"A": (0.23, 0.905), "Y": (0.23, 0.905)}
    assert cell.step_ns == 20
    assert [arc.input_rises for arc in cell.arcs("A", "Y", "fall")] == [True]
    assert cell.arcs("A", "Y", "rise")[0].sense == "negative_unate"
    assert load_cell("inv_1").levels == {}


def test_side_states_of_a_two_input_gate(tmp_path):
    cells = tmp_path / "cells.toml"
    cells.write_text('[tables.t]\nslew_ns = [0.1, 1]\nload_pf = [0.001, 0.01]\n'
                     '[cell.nand]\nfunction = {Y = "!(A&B)"}\ntables = "t"\n')
    (tmp_path / "nand").mkdir()
    (tmp_path / "nand" / "nand.cdl").write_text(".subckt nand A B VGND VPWR Y\n*.PININFO A:I B:I VGND:B VPWR:B Y:O\n.ends\n")
    cell = load_cell("nand", cells_file=cells, cells=tmp_path)
    arcs = cell.arcs("A", "Y", "fall")
    assert [(arc.side, arc.input_rises, arc.when) for arc in arcs] == [((("B", 1),), True, "B")]
    assert cell.pairs() == [("A", "Y"), ("B", "Y")]


def test_missing_or_garbled_netlists_fail(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        netlist("qserl_inv_1", tmp_path)
    for name, text in (("no_subckt", "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"),
                       ("no_ends", ".subckt no_ends A Y\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"),
                       ("no_devices", ".subckt no_devices A Y\nR1 A Y 1k\n.ends\n")):
        (tmp_path / f"{name}.spice").write_text(text)
        with pytest.raises(CharacteriseError):
            netlist(name, tmp_path)


def test_a_netlist_with_other_ports_fails(tmp_path):
    source = netlist("qserl_inv_1")[0].read_text()
    (tmp_path / "qserl_inv_1.spice").write_text(source.replace(".subckt qserl_inv_1 A PC", ".subckt qserl_inv_1 PC A"))
    with pytest.raises(CharacteriseError, match="has ports"):
        Bench(load_cell("qserl_inv_1"), corner("tt"), POINTS, tmp_path / "run", tmp_path)


def test_a_missing_model_section_fails(tmp_path):
    library = tmp_path / "models.spice"
    library.write_text(".lib tt\n.include a.spice\n.endl tt\n")
    assert model_lines(library, "tt") == [f".include {tmp_path / 'a.spice'}"]
    with pytest.raises(CharacteriseError, match="no whole section"):
        model_lines(library, "nokit")
    with pytest.raises(CharacteriseError, match="no model library"):
        model_lines(tmp_path / "absent.spice", "tt")


# waveform measures

def ramp(start, stop, low, high):
    time = np.linspace(0, 10e-9, 10001)
    return time, np.interp(time, [start, stop], [low, high])


def test_a_straight_edge_measures_by_hand():
    # 1 V falling linearly from 2 to 4 ns: 50% at 3 ns, 70% to 30% in 0.8 ns
    time, volts_ = ramp(2e-9, 4e-9, 1.0, 0.0)
    marks = Thresholds.of(0.0, 1.0, POINTS)
    delay, slew = output_edge(time, volts_, False, (0, 10e-9), 2.5e-9, marks, marks, 1.0, "test")
    assert delay == pytest.approx(0.5e-9, rel=1e-6)
    assert slew == pytest.approx(0.8e-9, rel=1e-6)


def test_an_output_that_stops_short_of_its_band_fails():
    marks = Thresholds.of(0.0, 1.0, POINTS)
    time, volts_ = ramp(2e-9, 4e-9, 1.0, 0.301)
    with pytest.raises(PointError, match="does not fall past"):
        output_edge(time, volts_, False, (0, 10e-9), 2.5e-9, marks, marks, 1.0, "test")
    time, volts_ = ramp(2e-9, 4e-9, 1.0, 0.3)
    output_edge(time, volts_, False, (0, 10e-9), 2.5e-9, marks, marks, 1.0, "test")


def test_an_output_that_never_moves_fails():
    marks = Thresholds.of(0.0, 1.0, POINTS)
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(PointError):
        output_edge(time, np.full(11, 0.0), True, (0, 1e-9), 0.0, marks, marks, 1.0, "test")


def test_crossings_and_charge_by_hand():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert list(crossings(time, np.array([0.0, 1.0, 0.0, 1.0]), 0.5, True)) == [0.5, 2.5]
    assert list(crossings(time, np.array([0.0, 1.0, 0.0, 1.0]), 0.5, False)) == [1.5]
    # 2 A above the 1 A flowing at the end, ramped in and out over 0.5 s each: 3 C
    amperes = np.array([1.0, 3.0, 3.0, 1.0])
    steps = np.array([0.0, 0.5, 1.5, 2.0])
    assert charge(steps, amperes, 0.0, 2.0) == pytest.approx(3.0)

    # a given standing current in place of the current at the end: 5 C in all, less 1.5 A for 2 s
    assert charge(steps, amperes, 0.0, 2.0, standing=0.0) == pytest.approx(5.0)
    assert charge(steps, amperes, 0.0, 2.0, standing=1.5) == pytest.approx(2.0)
    with pytest.raises(PointError):
        charge(time, amperes, 0.5, 0.6)


# real runs on the extracted cells

def test_a_point_that_never_crosses_within_its_window_fails(capsys):
    code = command.main(["point", "--cell", "qserl_inv_1", "--corner", "ss", "--related", "A", "--pin", "Y",
                         "--edge", "rise", "--slew", "0.05", "--load", "0.05", "--window", "0.2"])
    assert code == 1
    assert "does not rise past" in capsys.readouterr().err


def test_a_missing_netlist_fails_the_command(tmp_path, capsys):
    code = command.main(["leakage", "--cell", "qserl_inv_1", "--corner", "tt", "--state", "A=1", "--extracted", str(tmp_path)])
    assert code == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_an_unknown_corner_fails(capsys):
    code = command.main(["leakage", "--cell", "inv_1", "--corner", "nokit", "--state", "A=1"])
    assert code == 1
    assert "no corner nokit" in capsys.readouterr().err


def test_every_input_is_needed_for_a_leakage_state(capsys):
    assert command.main(["leakage", "--cell", "inv_1", "--corner", "tt", "--state", ""]) == 1
    assert command.main(["leakage", "--cell", "inv_1", "--corner", "tt", "--state", "A=2"]) == 1


def test_the_slower_edge_of_the_inverter_is_the_one_with_the_weaker_device(capsys):
    """inv_1's n device is 0.65 um and its p device 1 um, so the fall into a heavy load is the
    quicker edge; a swapped edge in the bench would show here."""
    found = {}
    for edge in ("rise", "fall"):
        command.main(["point", "--cell", "inv_1", "--corner", "tt", "--related", "A", "--pin", "Y", "--edge", edge,
                      "--slew", "0.1", "--load", "0.05", "--window", "5"])
        found[edge] = json.loads(capsys.readouterr().out)
    assert found["fall"]["delay_ns"] < found["rise"]["delay_ns"]
    assert found["rise"]["energy_pj"] > 0


# side states in a real run, on a transistor-level probe cell

CASES = Path(__file__).parent / "cases" / "characterise"


def probe_run(out):
    run.characterise(["aoi21"], ["tt"], out, jobs=2, extracted=CASES / "aoi21",
                     cells_file=CASES / "cells.toml", cells_folder=CASES)
    return json.loads((out / "tt" / "aoi21.json").read_text())


def test_the_slowest_side_state_is_chosen_and_tabled(tmp_path):
    found = probe_run(tmp_path)
    searched = found["side_states"]["B1-Y"]["fall"]
    assert len(searched) == 3
    group = next(group for group in found["timing"] if group["related"] == "B1")
    chosen = searched[group["states"]["fall"]]
    for at in range(4):
        assert chosen[at] == max(values[at] for values in searched.values())
    # the table's corners are the chosen state's, run again with the table's windows
    table = group["cell_fall"]
    assert [table[0][0], table[0][-1], table[-1][-1], table[-1][0]] == pytest.approx(chosen, rel=0.01)
    assert group["when"] == "" and group["sense"] == "negative_unate"
    assert {group["related"] for group in found["timing"]} == {"A1", "A2", "B1"}


def test_states_that_trade_places_get_one_group_each(tmp_path, monkeypatch):
    # no state can be within a negative share of the slowest, so every pair splits by state
    monkeypatch.setattr(tables, "SLOWEST_SHARE", -1.0)
    found = probe_run(tmp_path)
    groups = [group for group in found["timing"] if group["related"] == "B1"]
    assert sorted(group["when"] for group in groups) == ["!A1 & !A2", "!A1 & A2", "A1 & !A2"]
    # the probe has no layout, so it borrows inv_1's for its area
    views = tmp_path / "views" / "aoi21"
    views.mkdir(parents=True)
    (views / "aoi21.cdl").write_text((CASES / "aoi21" / "aoi21.cdl").read_text())
    (views / "aoi21.gds").write_bytes((liberty.CELLS / "inv_1" / "inv_1.gds").read_bytes())
    monkeypatch.setattr(liberty, "CELLS", views.parent)
    text = library_text({"name": "tt", "vdd": 1.8, "temp": 25}, load_template(), tmp_path,
                        {"aoi21": {"function": {"Y": "!((A1&A2)|B1)"}}})
    assert text.count('sdf_cond : "A1 & !A2";') == 1
