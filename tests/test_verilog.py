import itertools
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from t12.liberty import library_text
from t12.liberty_tables import LibertyReadError, read_liberty, read_liberty_text
from t12.tech.template import load_template
from t12.function import FunctionError, verilog_function
from t12.verilog import Delay, VerilogError, library_modules, main

ROOT = Path(__file__).resolve().parents[1]
TT = "t12__tt_025C_1v80.lib"
SS = "t12__ss_100C_1v60.lib"
FF = "t12__ff_n40C_1v95.lib"

FIRST = [[0.10, 0.20, 0.30], [0.15, 0.25, 0.40], [0.20, 0.35, 0.60]]
SECOND = [[0.05, 0.22, 0.31], [0.12, 0.28, 0.45], [0.18, 0.33, 0.55]]


def scaled(rows, factor):
    return [[round(value * factor, 6) for value in row] for row in rows]


def grid(size, factor=1.0):
    return [[round(0.01 * (row + 1) * (column + 1) * factor, 6) for column in range(size)] for row in range(size)]


# Liberty text in the layout that t12.liberty writes

def table(kind, rows):
    index_1 = ", ".join(f"{0.01 * (row + 1):g}" for row in range(len(rows)))
    index_2 = ", ".join(f"{0.001 * (column + 1):g}" for column in range(len(rows[0])))
    values = ", ".join('"' + ", ".join(f"{value:g}" for value in row) + '"' for row in rows)
    return (f'                {kind} ("tmpl") {{\n'
            f'                    index_1 ("{index_1}");\n'
            f'                    index_2 ("{index_2}");\n'
            f"                    values ({values});\n"
            "                }\n")


def timing(related, rise, fall, when=None, sense="negative_unate"):
    text = f'            timing () {{\n                related_pin : "{related}";\n'
    if sense:
        text += f'                timing_sense : "{sense}";\n'
    if when:
        text += f'                when : "{when}";\n                sdf_cond : "{when}";\n'
    text += table("cell_rise", rise) + table("cell_fall", fall)
    text += table("rise_transition", rise) + table("fall_transition", fall)
    return text + "            }\n"


def cell(name, inputs=(), outputs=None, supplies=("VGND", "VPWR")):
    """A cell of pg pins, inputs and outputs given as {pin: (function, timing texts)}."""
    text = f'    cell ("{name}") {{\n        area : 4.0;\n'
    for supply in supplies:
        kind = "primary_ground" if supply.endswith("GND") else "primary_power"
        text += f'        pg_pin ("{supply}") {{ pg_type : "{kind}"; voltage_name : "{supply}"; }}\n'
    for pin in inputs:
        text += f'        pin ("{pin}") {{\n            direction : "input";\n'
        text += "            capacitance : 0.002;\n        }\n"
    for pin, (function, timings) in (outputs or {}).items():
        text += f'        pin ("{pin}") {{\n            direction : "output";\n'
        if function is not None:
            text += f'            function : "{function}";\n'
        text += "".join(timings) + "        }\n"
    return text + "    }\n"


def library(name, *cells):
    return (f"/* {name} */\n"
            f'library ("{Path(name).stem}") {{\n'
            '    delay_model : "table_lookup";\n'
            '    time_unit : "1ns";\n'
            '    capacitive_load_unit (1, "pf");\n'
            '    voltage_map ("VPWR", 1.8);\n'
            '    lu_table_template ("tmpl") { variable_1 : input_net_transition; '
            'variable_2 : total_output_net_capacitance; index_1 ("0.01, 0.02, 0.03"); '
            'index_2 ("0.001, 0.002, 0.003"); }\n'
            + "".join(cells) + "}\n")


def inverter(factor=1.0, name="inv_1"):
    arc = timing("A", scaled(FIRST, factor), scaled(SECOND, factor))
    return cell(name, ["A"], {"Y": ("!A", [arc])})


def write_cdl(cells_dir, name, ports):
    folder = cells_dir / name
    folder.mkdir(parents=True, exist_ok=True)
    info = " ".join(f"{port}:{letter}" for port, letter in ports.items())
    (folder / f"{name}.cdl").write_text(f".subckt {name} {' '.join(ports)}\n*.PININFO {info}\n.ends\n")


@pytest.fixture
def cells_dir(tmp_path):
    folder = tmp_path / "cells"
    write_cdl(folder, "inv_1", {"VPWR": "B", "A": "I", "Y": "O", "VGND": "B"})
    write_cdl(folder, "nand2_1", {"A": "I", "B": "I", "VGND": "B", "VPWR": "B", "Y": "O"})
    write_cdl(folder, "tap_1", {"VGND": "B", "VPWR": "B"})
    return folder


def write_corners(folder, texts):
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        paths.append(folder / name)
        paths[-1].write_text(text)
    return paths


def specify_lines(text):
    return [line.strip() for line in text.splitlines() if "=>" in line]


# delays

def two_group_nand(order, factor):
    first = timing("A", scaled(FIRST, factor), scaled(SECOND, 2 * factor), when="B")
    second = timing("A", scaled(SECOND, factor), scaled(FIRST, 2 * factor), when="!B")
    groups = [first, second] if order == "forward" else [second, first]
    groups.append(timing("B", scaled(FIRST, factor), scaled(FIRST, factor)))
    return cell("nand2_1", ["A", "B"], {"Y": ("!(A&B)", groups)})


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_delays_span_every_timing_group_of_a_pair(tmp_path, cells_dir, order):
    paths = write_corners(tmp_path / "lib", {
        TT: library(TT, two_group_nand(order, 1.0)),
        SS: library(SS, two_group_nand(order, 1.5)),
    })
    text = library_modules(paths, cells_dir)["nand2_1"]

    # least from tt, greatest from ss, typical the larger tt middle (0.25 against 0.28)
    assert specify_lines(text) == [
        "(A -=> Y) = (0.050:0.280:0.900, 0.100:0.560:1.800);",
        "(B -=> Y) = (0.100:0.250:0.900, 0.100:0.250:0.900);",
    ]


def test_typical_delay_is_the_middle_of_the_tt_table_in_any_file_order(tmp_path, cells_dir):
    texts = {
        FF: library(FF, cell("inv_1", ["A"], {"Y": ("!A", [timing("A", grid(7, 0.5), grid(7, 0.5))])})),
        TT: library(TT, cell("inv_1", ["A"], {"Y": ("!A", [timing("A", grid(7), grid(7, 1.1)),
                                                             timing("A", grid(7, 0.9), grid(7, 1.2))])})),
        SS: library(SS, cell("inv_1", ["A"], {"Y": ("!A", [timing("A", grid(7, 1.5), grid(7, 1.5))])})),
    }
    paths = write_corners(tmp_path / "lib", texts)

    # the tt middle, at index 3 of 7, is 0.16 before scaling
    expected = ["(A -=> Y) = (0.005:0.160:0.735, 0.005:0.192:0.735);"]
    for order in itertools.permutations(paths):
        assert specify_lines(library_modules(order, cells_dir)["inv_1"]) == expected


@pytest.mark.parametrize("rows, middle", [
    ([[0.1, 0.2], [0.3, 0.4]], "0.100"),
    ([[0.1, 0.2], [0.3, 0.4], [0.5, 0.6], [0.7, 0.8]], "0.300"),
    ([[0.1, 0.2, 0.3, 0.4]], "0.200"),
])
def test_middle_of_an_even_axis_rounds_down(tmp_path, cells_dir, rows, middle):
    text = library(TT, cell("inv_1", ["A"], {"Y": ("!A", [timing("A", rows, rows)])}))
    paths = write_corners(tmp_path / "lib", {TT: text})
    line = specify_lines(library_modules(paths, cells_dir)["inv_1"])[0]
    assert line.startswith(f"(A -=> Y) = (0.100:{middle}:")


def test_delays_print_to_one_picosecond(tmp_path, cells_dir):
    rows = [[0.01234, 0.02], [0.03, 0.04567]]
    text = library(TT, cell("inv_1", ["A"], {"Y": ("!A", [timing("A", rows, rows)])}))
    paths = write_corners(tmp_path / "lib", {TT: text})
    assert specify_lines(library_modules(paths, cells_dir)["inv_1"]) == [
        "(A -=> Y) = (0.012:0.012:0.046, 0.012:0.012:0.046);"]


@pytest.mark.parametrize("senses, arrow", [
    (["negative_unate", "negative_unate"], "-=>"),
    (["positive_unate", "positive_unate"], "+=>"),
    (["positive_unate", "negative_unate"], "=>"),
    (["non_unate", "non_unate"], "=>"),
    ([None, None], "=>"),
])
def test_polarity_needs_one_sense_for_the_pair(tmp_path, cells_dir, senses, arrow):
    groups = [timing("A", FIRST, FIRST, when="B", sense=senses[0]),
              timing("A", FIRST, FIRST, when="!B", sense=senses[1]),
              timing("B", FIRST, FIRST)]
    paths = write_corners(tmp_path / "lib", {TT: library(TT, cell("nand2_1", ["A", "B"], {"Y": ("A^B", groups)}))})
    assert specify_lines(library_modules(paths, cells_dir)["nand2_1"])[0].startswith(f"(A {arrow} Y) = ")


def test_a_pair_missing_from_a_corner_fails(tmp_path, cells_dir):
    paths = write_corners(tmp_path / "lib", {
        TT: library(TT, inverter()),
        SS: library(SS, cell("inv_1", ["A"], {"Y": ("!A", [])})),
    })
    with pytest.raises(VerilogError, match=f"inv_1: no cell_rise for A => Y in .*{SS}"):
        library_modules(paths, cells_dir)


# module form

def test_module_follows_the_cdl_port_order(tmp_path, cells_dir):
    paths = write_corners(tmp_path / "lib", {TT: library(TT, inverter()), SS: library(SS, inverter(1.5))})
    text = library_modules(paths, cells_dir)["inv_1"]
    assert text.splitlines()[0] == (f"// Generated by python -m t12.verilog from the Liberty files {SS} and {TT}; "
                                    "do not edit.")
    assert "`timescale 1ns / 1ps\n`default_nettype none\n" in text
    assert ("module inv_1 (\n"
            "    inout wire VPWR,\n"
            "    input wire A,\n"
            "    output wire Y,\n"
            "    inout wire VGND\n"
            ");\n"
            "    assign Y = ~A;\n") in text
    assert text.endswith("endmodule\n\n`default_nettype wire\n")


def test_cells_without_arcs_have_no_specify(tmp_path, cells_dir):
    write_cdl(cells_dir, "conb_1", {"HI": "O", "LO": "O", "VGND": "B", "VPWR": "B"})
    tie = cell("conb_1", [], {"HI": ("1", []), "LO": ("0", [])})
    tap = cell("tap_1")
    paths = write_corners(tmp_path / "lib", {TT: library(TT, tie, tap), SS: library(SS, tie, tap)})
    modules = library_modules(paths, cells_dir)
    assert "specify" not in modules["conb_1"] and "specify" not in modules["tap_1"]
    assert "    assign HI = 1'b1;\n    assign LO = 1'b0;\nendmodule" in modules["conb_1"]
    assert "    inout wire VGND,\n    inout wire VPWR\n);\nendmodule" in modules["tap_1"]


def test_pins_must_match_the_cdl(tmp_path, cells_dir):
    write_cdl(cells_dir, "inv_1", {"A": "I", "Y": "O", "VGND": "B", "VPWR": "B", "VPB": "B"})
    paths = write_corners(tmp_path / "lib", {TT: library(TT, inverter())})
    with pytest.raises(VerilogError, match="are not the ports"):
        library_modules(paths, cells_dir)

    write_cdl(cells_dir, "inv_1", {"A": "O", "Y": "I", "VGND": "B", "VPWR": "B"})
    with pytest.raises(VerilogError, match="A is input in Liberty but OUTPUT"):
        library_modules(paths, cells_dir)


# reader

def test_reader_takes_what_the_liberty_writer_writes():
    text = library_text({"name": "tt", "vdd": 1.8, "temp": 25}, load_template(),
                        described={"tapvpwrvgnd_1": {"physical": True}})
    top, _ = read_liberty_text(text, "tt.lib")
    assert top.args == ["t12__tt_025C_1v80"]
    assert top.get_attribute("delay_model") == "table_lookup"
    assert top.get_attributes("capacitive_load_unit") == [[1, "pf"]]
    assert top.get_attributes("voltage_map")[:2] == [["VPWR", 1.8], ["VGND", 0.0]]
    [tap] = top.get_groups("cell")
    assert tap.args == ["tapvpwrvgnd_1"] and tap.get_attribute("area") == 1.8768
    assert [(pin.args, pin.get_attribute("pg_type")) for pin in tap.get_groups("pg_pin")] == [
        (["PC"], "primary_power"), (["PCB"], "primary_ground"), (["VGND"], "primary_ground"),
        (["VPWR"], "primary_power")]


def test_delays_round_outwards_and_never_below_zero():
    assert str(Delay(-0.0625, 0.1, 2.8381)) == "0.000:0.100:2.839"
    assert str(Delay(0.1186, 0.05, 14.0001)) == "0.118:0.118:14.001"
    assert str(Delay(0.25, 0.5, 1.0)) == "0.250:0.500:1.000"


def test_tables_take_their_index_from_the_template():
    text = library(TT, inverter()).replace('                    index_2 ("0.001, 0.002, 0.003");\n', "")
    top, tables = read_liberty_text(text)
    rise = top.get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0].get_groups("cell_rise")[0]
    assert tables[rise] == FIRST

    one_row = text.replace('lu_table_template ("tmpl") {', 'lu_table_template ("tmpl1") {')
    with pytest.raises(LibertyReadError, match="has 9 values in 3 rows, but index_1 x index_2 is 3 x 1"):
        read_liberty_text(one_row)


# bad input

def test_missing_liberty_files_fail(tmp_path, cells_dir, capsys):
    with pytest.raises(LibertyReadError, match="cannot read .*absent.lib"):
        read_liberty(tmp_path / "absent.lib")

    assert main(["--lib", str(tmp_path / "absent"), "--out", str(tmp_path / "out"), "--cells", str(cells_dir)]) == 1
    assert "no Liberty folder" in capsys.readouterr().err

    (tmp_path / "lib").mkdir()
    assert main(["--lib", str(tmp_path / "lib"), "--out", str(tmp_path / "out"), "--cells", str(cells_dir)]) == 1
    assert "no *.lib in" in capsys.readouterr().err

    write_corners(tmp_path / "lib", {SS: library(SS, inverter())})
    assert main(["--lib", str(tmp_path / "lib"), "--out", str(tmp_path / "out"), "--cells", str(cells_dir)]) == 1
    assert "need exactly one typical Liberty file" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# the package names neither the group left open nor the stray brace, only where the file ends
INDEX_2 = 'index_2 ("0.001, 0.002, 0.003");\n'

GARBLED = {
    "unclosed": (lambda text: text.rstrip()[:-1], f"{TT}: the file ends where '(' | ':' is expected"),
    "extra_brace": (lambda text: text + "}\n", f"{TT}: the file ends where '(' | ':' is expected"),
    "unclosed_head": (lambda text: text.replace('pin ("Y") {', 'pin ("Y" {'), "expected ',', found '{'"),
    "unparsed": (lambda text: text.replace("        area : 4.0;", "        area 4.0;"),
                 "expected '(' | ':', found '4.0'"),
    "no_library": (lambda text: text.replace('library ("', 'cell ("', 1),
                   "expected one library group at the top, found cell"),
    "two_libraries": (lambda text: text + text, "expected one library group at the top, found library, library"),
    "short_table": (lambda text: text.replace('"0.1, 0.2, 0.3"', '"0.1, 0.2"', 1),
                    "cell_rise has 8 values in 3 rows, but index_1 x index_2 is 3 x 3"),
    "long_row": (lambda text: text.replace('"0.1, 0.2, 0.3"', '"0.1, 0.2, 0.3, 0.4"', 1),
                 "has 10 values in 3 rows"),
    "bad_number": (lambda text: text.replace('"0.1, 0.2, 0.3"', '"0.1, x, 0.3"', 1), "not a list of numbers"),
    "index_twice": (lambda text: text.replace(INDEX_2, INDEX_2 + "                    " + INDEX_2, 1),
                    "cell_rise: index_2 is given 2 times"),
    "open_comment": (lambda text: text + "/* unclosed\n", "comment is not closed"),
}


@pytest.mark.parametrize("fault", GARBLED)
def test_garbled_liberty_fails(tmp_path, cells_dir, capsys, fault):
    garble, message = GARBLED[fault]
    text = garble(library(TT, inverter()))
    with pytest.raises(LibertyReadError, match=re.escape(message)):
        read_liberty_text(text, TT)

    write_corners(tmp_path / "lib", {TT: text, SS: library(SS, inverter(1.5))})
    arguments = ["--lib", str(tmp_path / "lib"), "--out", str(tmp_path / "out"), "--cells", str(cells_dir)]
    assert main(arguments) == 1
    error = capsys.readouterr().err
    assert error.startswith("t12.verilog: error: ") and message in error
    assert not (tmp_path / "out").exists()


LIBERTY_CASES = sorted((ROOT / "tests" / "cases" / "liberty").glob("*.toml"))


@pytest.mark.parametrize("path", LIBERTY_CASES, ids=[path.stem for path in LIBERTY_CASES])
def test_liberty_case(path):
    case = tomllib.loads(path.read_text())
    text = library(TT, inverter())
    assert case["old"] in text, f"{path.stem}: the test library has no {case['old']!r}"
    text = text.replace(case["old"], case["new"], 1)
    try:
        read_liberty_text(text, TT)
    except LibertyReadError as error:
        assert "miss" not in case, f"{path.stem} now fails ({error}), so it must come off the list of misses"
        assert case["error"] in str(error)
    else:
        assert "miss" in case, f"{path.stem}: the reader took the file"


@pytest.mark.parametrize("good, bad", [
    ("        area : 4.0;", "        area 4.0;"),
    ("        area : 4.0;", "        area 4.0"),
    ('        pin ("Y") {', '        pin ("Y" {'),
])
def test_unparsed_line_is_located(good, bad):
    text = library(TT, inverter()).replace(good, bad)
    line = text.splitlines().index(bad) + 1
    with pytest.raises(LibertyReadError, match=f"^{TT}:{line}: "):
        read_liberty_text(text, TT)


def test_comment_marks_in_strings_are_no_comments():
    text = library(TT, inverter()).rstrip()[:-1] + '    comment : "/* not a comment";\n}\n'
    top, _ = read_liberty_text(text, TT)
    assert top.get_attribute("comment") == "/* not a comment"


def test_an_attribute_given_twice_fails(tmp_path, cells_dir):
    twice = inverter().replace('direction : "input";', 'direction : "input"; direction : "output";')
    paths = write_corners(tmp_path / "lib", {TT: library(TT, twice)})
    with pytest.raises(LibertyReadError, match=f"{TT}: inv_1: pin A: direction is given 2 times"):
        library_modules(paths, cells_dir)


def test_a_cell_missing_from_one_corner_fails(tmp_path, cells_dir, capsys):
    paths = write_corners(tmp_path / "lib", {
        TT: library(TT, inverter(), cell("tap_1")),
        SS: library(SS, inverter(1.5)),
    })
    with pytest.raises(VerilogError, match=f"cell tap_1 is missing from .*{SS}"):
        library_modules(paths, cells_dir)
    assert main(["--lib", str(tmp_path / "lib"), "--out", str(tmp_path / "out"), "--cells", str(cells_dir)]) == 1
    assert "cell tap_1 is missing" in capsys.readouterr().err


def test_unsupported_cells_fail(tmp_path, cells_dir):
    state = '        ff ("IQ", "IQN") { next_state : "A"; }\n'
    flop = cell("inv_1", ["A"], {"Y": ("IQ", [])}).replace("        area : 4.0;\n", "        area : 4.0;\n" + state)
    paths = write_corners(tmp_path / "lib", {TT: library(TT, flop)})
    with pytest.raises(VerilogError, match="ff groups are not supported"):
        library_modules(paths, cells_dir)

    twice = inverter().replace('        pin ("Y")', '        pin ("A") { direction : "input"; }\n        pin ("Y")')
    paths = write_corners(tmp_path / "lib", {TT: library(TT, twice)})
    with pytest.raises(VerilogError, match="inv_1 has pin A twice"):
        library_modules(paths, cells_dir)


def test_module_entry_point(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "t12.verilog", "--lib", str(tmp_path / "absent"), "--out", str(tmp_path / "out")],
        capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT / "src")},
    )
    assert result.returncode == 1
    assert "t12.verilog: error: no Liberty folder" in result.stderr


# functions

@pytest.mark.parametrize("function, expected", [
    ("!A", "~A"),
    ("!(A&B)", "~(A & B)"),
    ("A^B^CI", "A ^ B ^ CI"),
    ("(A&B)|(CI&(A^B))", "(A & B) | (CI & (A ^ B))"),
    ("A&B^CI", "A & (B ^ CI)"),
    ("A|B&CI", "A | (B & CI)"),
    ("!A&B", "~A & B"),
    ("(A|B)'", "~(A | B)"),
    ("A B' + CI", "(A & ~B) | CI"),
    ("A*B+CI", "(A & B) | CI"),
    ("1", "1'b1"),
])
def test_function_translation(function, expected):
    assert verilog_function(function, ["A", "B", "CI"]) == expected


@pytest.mark.parametrize("function, message", [
    ("A&", "expected a pin, found the end"),
    ("(A|B", "unbalanced parentheses"),
    ("A|B)", "unexpected '\\)'"),
    ("A # B", "cannot read '# B'"),
    ("A&D", "D is not an input"),
    ("", "expected a pin"),
])
def test_bad_functions_fail(function, message):
    with pytest.raises(FunctionError, match=message):
        verilog_function(function, ["A", "B", "CI"])


# iverilog

def tool(name):
    found = shutil.which(name)
    assert found, f"{name} is needed on PATH for this test"
    return found


@pytest.fixture
def full_adder(tmp_path, cells_dir):
    write_cdl(cells_dir, "fa_1", {"A": "I", "B": "I", "CI": "I", "VGND": "B", "VPWR": "B",
                                  "CO": "O", "S": "O", "X": "O"})
    senses = {"CO": "positive_unate", "S": "non_unate", "X": "non_unate"}
    arcs = {pin: [timing(related, FIRST, SECOND, sense=sense) for related in ("A", "B", "CI")]
            for pin, sense in senses.items()}
    adder = cell("fa_1", ["A", "B", "CI"], {"CO": ("(A&B)|(CI&(A^B))", arcs["CO"]),
                                            "S": ("A^B^CI", arcs["S"]),
                                            "X": ("A&B^CI", arcs["X"])})
    paths = write_corners(tmp_path / "lib", {TT: library(TT, adder, cell("tap_1")),
                                             SS: library(SS, adder, cell("tap_1"))})
    out = tmp_path / "verilog"
    assert main(["--lib", str(tmp_path / "lib"), "--out", str(out), "--cells", str(cells_dir)]) == 0
    return out


def test_iverilog_compiles_the_written_files(full_adder):
    text = (full_adder / "fa_1.v").read_text()
    assert "(A +=> CO)" in text and "(A => S)" in text
    for name in ("fa_1", "tap_1"):
        result = subprocess.run([tool("iverilog"), "-o", os.devnull, str(full_adder / f"{name}.v")],
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr


def test_iverilog_simulates_the_liberty_functions(tmp_path, full_adder):
    bench = tmp_path / "bench.v"
    bench.write_text(
        "`timescale 1ns / 1ps\n"
        "module bench;\n"
        "    reg [2:0] inputs;\n"
        "    wire vgnd, vpwr, co, s, x;\n"
        "    integer vector;\n"
        "    fa_1 dut (.A(inputs[2]), .B(inputs[1]), .CI(inputs[0]), .VGND(vgnd), .VPWR(vpwr),\n"
        "              .CO(co), .S(s), .X(x));\n"
        "    initial begin\n"
        "        for (vector = 0; vector < 8; vector = vector + 1) begin\n"
        "            inputs = vector;\n"
        "            #5 $display(\"%b %b%b%b\", inputs, co, s, x);\n"
        "        end\n"
        "    end\n"
        "endmodule\n")
    binary = tmp_path / "bench.vvp"
    compiled = subprocess.run([tool("iverilog"), "-o", str(binary), str(bench), str(full_adder / "fa_1.v")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr

    # Liberty ranks ^ above &, so X is A & (B ^ CI)
    expected = []
    for a, b, ci in itertools.product((0, 1), repeat=3):
        carry = (a & b) | (ci & (a ^ b))
        expected.append(f"{a}{b}{ci} {carry}{a ^ b ^ ci}{a & (b ^ ci)}")
    assert run.stdout.split("\n")[:8] == expected
