"""The kit sample script: its seeded draw, its readings on a small GDS and LEF, and its refusals."""

import gzip
import importlib.util
import json
import random
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "kit_sample" / "sample_findings.py"
CELL = "probe_a"
PSDM_BAND = "the recorded band runs from y 1.355 to 2.72 um from side edge to side edge"
LEF = """VERSION 5.7 ;
BUSBITCHARS "[]" ;
MACRO probe_a
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.100 0.500 0.400 0.800 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.620 1.000 0.850 1.300 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 0.300 0.200 ;
  END
END probe_a
END LIBRARY
"""


def _load():
    spec = importlib.util.spec_from_file_location("sample_findings", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


sample = _load()


@pytest.fixture
def kit_files(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    boxes = {(236, 0): [(0, 0, 920, 2720)], (94, 20): [(0, 1355, 460, 2910)], (66, 20): [(102, 500, 270, 900)],
             (67, 20): [(200, 1100, 300, 1300)]}
    for (layer, datatype), found in boxes.items():
        index = layout.layer(layer, datatype)
        for box in found:
            cell.shapes(index).insert(db.Box(*box))
    cell.shapes(layout.layer(67, 5)).insert(db.Text("A", db.Trans(db.Point(250, 1200))))
    gds = tmp_path / "probe.gds"
    layout.write(str(gds))
    lef = tmp_path / "probe.lef"
    lef.write_text(LEF)
    return gds, lef


EDGES_OF_PROBE = "in from the edges of 236/0 and the LEF SIZE"
EDGES_OF_TAP = "in from the edges of 236/0, no LEF SIZE"


# two-row tap cell, nwell junction cells and a LEF-only macro
TAP_FORM = "the recorded tap-cell form runs nsdm from y -0.19 to 0.19 and 1.395 to 2.53 um from side edge to side edge"
TWO_ROWS = ", in each of the cell's 2 rows, mirrored in turn"
MORE_CELLS = {
    "tap_b": {(236, 0): [(0, 0, 460, 5440)],
              (93, 44): [(0, -190, 460, 190), (0, 1395, 460, 2530), (0, 4045, 460, 4200), (0, 5250, 460, 5630)]},
    "junction_a": {(236, 0): [(0, 0, 920, 2720)], (64, 20): [(-190, 1305, 1110, 2910)]},
    "junction_b": {(236, 0): [(0, 0, 920, 2720)], (64, 20): [(0, 1305, 460, 2910)]},
    "junction_c": {(236, 0): [(0, 0, 920, 2720)], (64, 20): [(0, -190, 460, 300)]},
    "split_c": {(236, 0): [(0, 0, 460, 2720), (460, 0, 920, 1360)]},
    "bare_d": {(64, 20): [(0, 1305, 460, 2720)]},
    "wide_e": {(236, 0): [(0, 0, 1380, 2720)]},
}
MORE_LEF = """VERSION 5.7 ;
MACRO lef_only
  CLASS CORE ;
  ORIGIN 0.002 0.000 ;
  SIZE 0.920 BY 2.720 ;
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.102 0.500 0.400 0.800 ;
    END
  END Z
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 0.300 0.200 ;
  END
END lef_only
MACRO wide_e
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 2.720 ;
END wide_e
END LIBRARY
"""


def write_gds(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, layers in cells.items():
        cell = layout.create_cell(name)
        for (layer, datatype), boxes in layers.items():
            for box in boxes:
                cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    layout.write(str(path))
    return path


@pytest.fixture
def more_kit(tmp_path):
    lef = tmp_path / "more.lef"
    lef.write_text(MORE_LEF)
    return sample.Kit(write_gds(tmp_path / "more.gds", MORE_CELLS), [lef])


def finding(check, message, x=0.0, y=0.0, cell=CELL):
    return {"check": check, "cell": cell, "x": x, "y": y, "message": message}


def read(kit_files, check, message, x, y):
    kit = sample.Kit(*kit_files[:1], [kit_files[1]])
    return sample.reading(kit, finding(check, message, x, y))


def write_report(path, findings):
    path.write_text(json.dumps({"command": "usher all probe", "library": "probe", "tech": "probe.toml",
                                "cells": 1, "notes": [], "findings": findings}))
    return path


# draw

def many():
    found = [finding("grid", f"grid kind {index}", index * 0.46, 0.0, f"cell_{index % 3}") for index in range(10)]
    found += [finding("lefdiff", f"lefdiff kind {index}", 0.0, index * 0.1) for index in range(2)]
    found += [finding("wells", f"wells kind {index}", index * 0.1, 1.355, f"cell_{index % 4}") for index in range(20)]
    return found


def test_the_same_seed_draws_the_same_findings_whatever_the_order():
    findings = many()
    shuffled = list(findings)
    random.Random(7).shuffle(shuffled)
    assert shuffled != findings
    assert sample.draw(shuffled, 4411, 12, 5) == sample.draw(findings, 4411, 12, 5)
    assert sample.draw(list(reversed(findings)), 4411, 12, 5) == sample.draw(findings, 4411, 12, 5)


def test_every_check_gives_at_least_its_share():
    drawn = sample.draw(many(), 4411, 12, 5)
    checks = [item["check"] for item in drawn]
    assert len(drawn) == 12
    assert checks.count("grid") >= 5 and checks.count("wells") >= 5
    assert len({json.dumps(item, sort_keys=True) for item in drawn}) == 12


def test_a_check_with_fewer_findings_gives_all_of_its_own():
    drawn = sample.draw(many(), 99, 12, 5)
    messages = sorted(item["message"] for item in drawn if item["check"] == "lefdiff")
    assert messages == ["lefdiff kind 0", "lefdiff kind 1"]


def test_the_share_of_every_check_can_outgrow_the_count():
    drawn = sample.draw(many(), 3, 4, 5)
    assert len(drawn) == 12


def test_the_printed_sample_does_not_depend_on_the_report_order(kit_files, tmp_path, capsys):
    findings = many()
    first = write_report(tmp_path / "first.json", findings)
    second = write_report(tmp_path / "second.json", list(reversed(findings)))
    outputs = []
    for report in (first, second):
        assert sample.main([str(report), "--gds", str(kit_files[0]), "--lef", str(kit_files[1]),
                            "--seed", "4411", "--count", "12", "--per-check", "5"]) == 0
        outputs.append(capsys.readouterr().out)
    assert outputs[0] == outputs[1]
    assert "| wells | 20 | " in outputs[0] and "| all | 32 | 12 |" in outputs[0]
    assert "Report: `usher all probe`" in outputs[0]


# readings

def test_a_missing_layer_covers_none_of_its_box(kit_files):
    message = f"nsdm is missing over (0, 0)-(0.92, 1.015); {PSDM_BAND}"
    assert read(kit_files, "wells", message, 0.46, 0.5075) == (
        f"nsdm covers 0% of the box; point inside; {EDGES_OF_PROBE}: left 0, right 0, bottom 0, top 1.705 um")


def test_a_box_half_covered_reads_fifty_percent(kit_files):
    message = f"psdm is missing over (0, 1.355)-(0.92, 1.485); {PSDM_BAND}"
    text = read(kit_files, "wells", message, 0.46, 1.42)
    assert text.startswith("psdm covers 50% of the box, the covered part spanning (0, 1.355)-(0.46, 1.485)")
    assert "; point inside; " in text


def test_a_layer_outside_its_form_covers_its_box(kit_files):
    message = f"psdm lies outside its recorded form over (0, 2.72)-(0.46, 2.91); {PSDM_BAND}"
    assert read(kit_files, "wells", message, 0.23, 2.815) == (
        f"psdm covers 100% of the box; point inside; {EDGES_OF_PROBE}: left 0, right 0.46, bottom 2.72, top -0.19 um")


def test_a_point_outside_its_box_is_reported_as_outside(kit_files):
    message = f"psdm is missing over (0, 1.355)-(0.92, 1.485); {PSDM_BAND}"
    assert "; point outside; " in read(kit_files, "wells", message, 0.7, 2.0)


def test_an_off_grid_vertex_is_found_at_its_point(kit_files):
    message = "2 vertices of layer 66/20 off the 0.005 um grid, this one x by 0.002 um"
    assert read(kit_files, "grid", message, 0.102, 0.5) == (
        "2 of 4 vertices of 66/20 off the 0.005 um grid; one at the point, off in x by 0.002 um, the first by x then y")


def test_a_label_outside_its_port(kit_files):
    message = "label A on li1 lies outside the met1 port of A"
    assert read(kit_files, "lefdiff", message, 0.25, 1.2) == (
        "a li1 label A lies at the point (1 in the cell); point outside the met1 port of A (1 shape)")


def test_a_pin_strip_off_its_track(kit_files):
    message = ("pin B holds no li1 strip 0.17 um wide centred on a track; "
               "the nearest fits 0.015 um from the track at x = 0.69")
    assert read(kit_files, "grid", message, 0.69, 1.0).endswith(
        "a 0.17 um square fits nowhere nearer than 0.015 um to x = 0.69, first at x = 0.705")


def test_the_lef_size_and_the_boundary(kit_files):
    message = "LEF SIZE 0.92 x 2.72 um at (0, 0) differs from the boundary (236/0) 0.92 x 2.72 um at (0, 0)"
    assert read(kit_files, "lefdiff", message, 0, 0) == (
        "LEF SIZE 0.92 x 2.72 um, ORIGIN (0, 0); 236/0 box 0.92 x 2.72 um at (0, 0)")


def test_a_rectangle_of_a_piece_reads_its_box(kit_files):
    message = f"psdm is missing over (0, 1.355)-(0.92, 1.485), rectangle 1 of 2 of one piece; {PSDM_BAND}"
    assert read(kit_files, "wells", message, 0.46, 1.42).startswith("psdm covers 50% of the box")


@pytest.mark.parametrize("message, y, expected", [
    (f"nsdm is missing over (0, 2.91)-(0.46, 4.045); {TAP_FORM}{TWO_ROWS}", 3.4775,
     f"nsdm covers 0% of the box; point inside; box in row 1; {EDGES_OF_TAP}: left 0, right 0, bottom 2.91, "
     "top 1.395 um"),
    (f"nsdm lies outside its recorded form over (0, 4.045)-(0.46, 4.2); {TAP_FORM}{TWO_ROWS}", 4.1225,
     f"nsdm covers 100% of the box; point inside; box in row 1; {EDGES_OF_TAP}: left 0, right 0, bottom 4.045, "
     "top 1.24 um"),
    (f"nsdm is missing over (0, 2.91)-(0.46, 4.045), rectangle 2 of 3 of one piece{TWO_ROWS}; {TAP_FORM}", 3.4775,
     f"nsdm covers 0% of the box; point inside; box in row 1; {EDGES_OF_TAP}: left 0, right 0, bottom 2.91, "
     "top 1.395 um"),
    (f"nsdm lies outside its recorded form over (0, 5.25)-(0.46, 5.63); {TAP_FORM}{TWO_ROWS}", 5.44,
     f"nsdm covers 100% of the box; point inside; box across rows 1 to 2; {EDGES_OF_TAP}: left 0, right 0, "
     "bottom 5.25, top -0.19 um"),
])
def test_a_two_row_tap_form_reads_its_box_and_row(more_kit, message, y, expected):
    assert sample.reading(more_kit, finding("wells", message, 0.23, y, "tap_b")) == expected


def test_the_row_height_is_an_option(more_kit, tmp_path, capsys):
    message = f"nsdm is missing over (0, 2.91)-(0.46, 4.045); {TAP_FORM}{TWO_ROWS}"
    report = write_report(tmp_path / "rows.json", [finding("wells", message, 0.23, 3.4775, "tap_b")])
    assert sample.main([str(report), "--gds", str(tmp_path / "more.gds"), "--lef", str(tmp_path / "more.lef"),
                        "--seed", "1", "--row-height", "5.44"]) == 0
    assert "; box in row 0; " in capsys.readouterr().out


@pytest.mark.parametrize("cell, x, y, message, expected", [
    ("junction_a", 0.23, 2.72, "top rail (VPWR) under a flipped junction_b, over (0, -0.46)-(0.46, 0.19)",
     "column x = 0 to 0.46 um of the top edge against junction_b's top edge: nwell apart in 1 of 2 columns, "
     "first x = 0.46, lone piece (0, -0.46)-(0.46, 0.19) of the first cell's nwell only; point on the edge"),
    ("junction_b", 0.69, 2.72, "top rail (VPWR) under a flipped junction_a, over (0, -0.19)-(0.46, 0.46)",
     "column x = 0.46 to 0.92 um of the top edge against junction_a's top edge: nwell apart in 2 of 2 columns, "
     "first x = 0, lone piece (0, -0.19)-(0.46, 0.46) of the second cell's nwell only; point on the edge"),
    ("junction_c", 0.23, 0, "bottom rail (VGND) over a flipped junction_a, over (0, -0.3)-(0.46, 0.19)",
     "column x = 0 to 0.46 um of the bottom edge against junction_a's bottom edge: nwell apart in 2 of 2 columns, "
     "first x = 0, lone piece (0, -0.3)-(0.46, 0.19) of the first cell's nwell only; point on the edge"),
    ("junction_a", 0.23, 2.72, "top rail (VPWR) under an upright junction_c, over (0, -0.46)-(0.46, 0.19)",
     "column x = 0 to 0.46 um of the top edge against junction_c's bottom edge: nwell apart in 1 of 2 columns, "
     "first x = 0.46, lone piece (0, -0.46)-(0.46, 0.19) of the first cell's nwell only; point on the edge"),
    ("junction_a", 0.69, 2.72, "top rail (VPWR) under a flipped junction_a, over (0, -0.46)-(0.46, 0.19)",
     "column x = 0.46 to 0.92 um of the top edge against junction_a's top edge: nwell joins in every column (2); "
     "point on the edge"),
    ("junction_a", 0.5, 2.72, "top rail (VPWR) under a flipped junction_b, over (0, -0.46)-(0.46, 0.19)",
     "x = 0.5 less the middle of the box starts no site column of junction_a"),
    ("junction_a", 0.23, 2.72, "top rail (VPWR) over a flipped junction_b, over (0, -0.46)-(0.46, 0.19)",
     "no reading for this kind"),
])
def test_nwell_across_a_rail_is_read_in_its_site_column(more_kit, cell, x, y, message, expected):
    message = f"nwell does not join across the {message} of a site column"
    assert sample.reading(more_kit, finding("wells", message, x, y, cell)) == expected


@pytest.mark.parametrize("cell, expected", [
    ("lef_only", "the GDS has no cell lef_only; MACRO lef_only is in more.lef"),
    ("split_c", "the GDS has a cell split_c; no MACRO split_c in the LEF"),
])
def test_a_macro_without_layout(more_kit, cell, expected):
    message = "the LEF macro has no layout in gds/more.gds"
    assert sample.reading(more_kit, finding("library", message, 0, 0, cell)) == expected


@pytest.mark.parametrize("message, x, y, expected", [
    ("2 vertices of LEF met1.PIN off the 0.005 um grid, this one x by 0.002 um", 0.102, 0.5,
     "2 of 4 vertices of LEF met1.PIN off the 0.005 um grid; one at the point, off in x by 0.002 um, "
     "the first by x then y"),
    ("4 vertices of LEF OUTLINE off the 0.005 um grid, this one x by 0.002 um", -0.002, 0,
     "4 of 4 vertices of LEF OUTLINE off the 0.005 um grid; one at the point, off in x by 0.002 um, "
     "the first by x then y"),
    ("1 vertex of LEF li1.OBS off the 0.005 um grid, this one x by 0.002 um", 0, 0,
     "0 of 4 vertices of LEF li1.OBS off the 0.005 um grid; the vertex at the point is on the grid"),
])
def test_an_off_grid_lef_vertex(more_kit, message, x, y, expected):
    assert sample.reading(more_kit, finding("grid", message, x, y, "lef_only")) == expected


def test_a_boundary_that_is_not_one_rectangle(more_kit):
    message = "boundary on 236/0 is not one rectangle"
    assert sample.reading(more_kit, finding("grid", message, 0, 0, "split_c")) == (
        "236/0 merged is 1 piece of 6 vertices, box (0, 0)-(0.92, 2.72), covering 75% of its box")


def test_no_boundary_from_any_source(more_kit):
    message = "no boundary from any of 235/4, 236/0, 81/4, lef"
    assert sample.reading(more_kit, finding("grid", message, 0, 0, "bare_d")) == (
        "235/4 not drawn; 236/0 not drawn; 81/4 not drawn; no LEF macro bare_d")


@pytest.mark.parametrize("check, message", [
    ("wells", "nwell does not join across the top rail under a flipped probe_a, over (0, -0.46)-(0.46, 0.19) "
              "of a site column"),
    ("wells", "psdm is missing over (0, 1.355)-(0.92, 1.485), part 1 of 2; " + PSDM_BAND),
    ("wells", f"bogus is missing over (0, 1.355)-(0.92, 1.485); {PSDM_BAND}"),
    ("wells", f"psdm is missing over (0, 1.355)-(0.92, 1.485){TWO_ROWS}; {PSDM_BAND}{TWO_ROWS}"),
    ("wells", f"psdm is missing over (0, 1.355)-(0.92, 1.485); {TAP_FORM}"),
    ("grid", "a message that no usher check writes"),
    ("rails", f"psdm is missing over (0, 1.355)-(0.92, 1.485); {PSDM_BAND}"),
])
def test_a_message_of_an_unknown_kind_has_no_reading(kit_files, check, message):
    assert read(kit_files, check, message, 0.23, 1.42) == "no reading for this kind"


def test_a_cell_that_the_gds_lacks_is_named(kit_files):
    kit = sample.Kit(kit_files[0], [kit_files[1]])
    message = f"psdm is missing over (0, 1.355)-(0.92, 1.485); {PSDM_BAND}"
    assert sample.reading(kit, finding("wells", message, 0.46, 1.42, "probe_b")) == "the GDS has no cell probe_b"


# refusals

@pytest.mark.parametrize("case", ["no report", "garbled report", "no findings list", "no gds", "no lef"])
def test_a_bad_input_exits_2_with_one_line(kit_files, tmp_path, capsys, case):
    gds, lef = kit_files
    report = write_report(tmp_path / "report.json", many())
    if case == "no report":
        report = tmp_path / "none.json"
    elif case == "garbled report":
        report.write_text('{"command": "usher all probe", "findings": [')
    elif case == "no findings list":
        report.write_text('{"command": "usher all probe"}')
    elif case == "no gds":
        gds = tmp_path / "none.gds"
    elif case == "no lef":
        lef = tmp_path / "none.lef"
    assert sample.main([str(report), "--gds", str(gds), "--lef", str(lef), "--seed", "1"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1
    assert captured.err.startswith("sample_findings.py: error: ")


@pytest.mark.parametrize("pitch, verdict", [("1.38", "fits"), ("1.375", "does not fit")])
def test_a_cell_against_the_gap_between_taps(more_kit, pitch, verdict):
    # lef_only is 0.92 um wide; one-site taps every 1.38 um leave exactly 0.92 um between them
    message = f"a cell 0.92 um wide does not fit between taps {pitch} um apart"
    gap = sample.um(sample.nm(pitch) - 460)
    assert sample.reading(more_kit, finding("wells", message, 0.92, 0, "lef_only")) == (
        f"LEF SIZE 0.92 x 2.72 um, 1 row; the widest gap between one-site taps is {gap} um, so the cell {verdict}")


# wells reach

REACH = "; within the 0.38 um reach of "


@pytest.mark.parametrize("box, edges, expected", [
    ("(0, 1.355)-(0.92, 1.485)", "the left and right edges",
     "left 0, right 0, bottom 1.355, top 1.235 um; nearer than 0.38 um to the left and right edges"),
    ("(0, 1.355)-(0.92, 1.485)", "the top edge",
     "left 0, right 0, bottom 1.355, top 1.235 um; nearer than 0.38 um to the left and right edges, "
     "where the message names the top edge"),
    ("(0.375, 1.355)-(0.54, 1.485)", "the left edge",
     "left 0.375, right 0.38, bottom 1.355, top 1.235 um; nearer than 0.38 um to the left edge"),
    ("(0.38, 1.355)-(0.545, 1.485)", "the right edge",
     "left 0.38, right 0.375, bottom 1.355, top 1.235 um; nearer than 0.38 um to the right edge"),
    ("(0.38, 1.355)-(0.54, 1.485)", "the left edge",
     "left 0.38, right 0.38, bottom 1.355, top 1.235 um; no edge nearer than the 0.38 um reach, "
     "where the message names the left edge"),
    ("(0.4, 2.72)-(0.5, 2.91)", "the top edge",
     "left 0.4, right 0.42, bottom 2.72, top -0.19 um; nearer than 0.38 um to the top edge"),
])
def test_a_wells_finding_reads_its_distance_to_each_edge(kit_files, box, edges, expected):
    message = f"psdm is missing over {box}; {PSDM_BAND}{REACH}{edges}"
    text = read(kit_files, "wells", message, 0.45, 1.42)
    assert text.split("; point ")[0].startswith("psdm covers ")
    assert text.endswith(f"; {EDGES_OF_PROBE}: {expected}")


def test_the_edges_of_a_lef_size_that_differs_from_the_boundary(more_kit):
    message = f"psdm is missing over (0, 1.355)-(0.92, 1.485); {PSDM_BAND}{REACH}the left edge"
    assert sample.reading(more_kit, finding("wells", message, 0.46, 1.42, "wide_e")).endswith(
        "in from the edges of 236/0: left 0, right 0.46, bottom 1.355, top 1.235 um; of the LEF SIZE "
        "(0, 0)-(0.92, 2.72): left 0, right 0, bottom 1.355, top 1.235 um; nearer than 0.38 um to the left edge")


def test_a_wells_finding_in_a_cell_without_any_boundary(more_kit):
    message = f"nwell is missing over (0, 1.305)-(0.46, 2.72); {PSDM_BAND}{REACH}the left edge"
    assert sample.reading(more_kit, finding("wells", message, 0.23, 2.0, "bare_d")) == (
        "bare_d has no boundary layer in the GDS and no LEF SIZE")


@pytest.mark.parametrize("suffix", ["; within the 0.38 um reach of left edge",
                                    "; within the 0.38 um reach of the left and right edge",
                                    "; within 0.38 um of the left edge"])
def test_a_garbled_reach_has_no_reading(kit_files, suffix):
    message = f"psdm is missing over (0, 1.355)-(0.92, 1.485); {PSDM_BAND}{suffix}"
    assert read(kit_files, "wells", message, 0.46, 1.42) == "no reading for this kind"


# pin directions against the Liberty

DIRECTION_LEF = """VERSION 5.7 ;
BUSBITCHARS "[]" ;
MACRO dir_a
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN Y
    DIRECTION INPUT ;
    USE SIGNAL ;
  END Y
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Z
  PIN D[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
  END D[1]
  PIN M
    DIRECTION INPUT ;
    USE SIGNAL ;
  END M
  PIN N
    DIRECTION INPUT ;
    USE SIGNAL ;
  END N
  PIN C
    USE SIGNAL ;
  END C
  PIN VPWR
    DIRECTION INPUT ;
    USE POWER ;
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER pwell ;
        RECT 0.000 1.500 0.200 1.700 ;
      LAYER nwell ;
        RECT 1.000 1.500 1.200 1.700 ;
    END
  END VPB
END dir_a
MACRO no_liberty
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Z
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
END no_liberty
END LIBRARY
"""
DIRECTION_LIBERTY = """library ("probe_tt") {
    bus_naming_style : "%s[%d]";
    /* two bits, D[1] and D[0] */
    type ("bus2") {
        base_type : array;
        bit_from : 1;
        bit_to : 0;
        bit_width : 2;
    }
    cell ("dir_a") {
        pg_pin ("VGND") { pg_type : "primary_ground"; }
        pg_pin ("VNB") { pg_type : "pwell"; }
        pg_pin ("VPB") { pg_type : "nwell"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; }
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            timing () { related_pin : "A"; timing_sense : "negative_unate"; }
        }
        pin ("Z") { direction : output; three_state : "!A"; }
        pin ("M") { direction : "internal"; }
        pin ("N") { capacitance : 0.0017; }
        bus ("D") { bus_type : "bus2"; direction : "input"; }
    }
}
"""


@pytest.fixture
def direction_files(tmp_path):
    gds = write_gds(tmp_path / "dir.gds", {"dir_a": {(236, 0): [(0, 0, 1840, 2720)],
                                                     (64, 20): [(-190, 1305, 2030, 2910)]},
                                           "no_liberty": {(236, 0): [(0, 0, 460, 2720)]}})
    lef = tmp_path / "dir.lef"
    lef.write_text(DIRECTION_LEF)
    liberty = tmp_path / "dir.lib"
    liberty.write_text(DIRECTION_LIBERTY)
    return gds, lef, liberty


@pytest.fixture
def direction_kit(direction_files):
    gds, lef, liberty = direction_files
    return sample.Kit(gds, [lef], liberty=liberty)


SUPPLY = "supply pin {} has {} in the LEF, where the tech file records DIRECTION INOUT"
SIGNAL = "pin {} has {} in the LEF, where the Liberty's direction {} needs {}"


@pytest.mark.parametrize("message, expected", [
    (SUPPLY.format("VPWR", "DIRECTION INPUT"),
     "LEF pin VPWR DIRECTION INPUT, USE POWER, not the recorded INOUT; Liberty pg_pin VPWR, pg_type primary_power"),
    (SUPPLY.format("VGND", "no DIRECTION"),
     "LEF pin VGND DIRECTION INOUT, USE GROUND, as recorded; Liberty pg_pin VGND, pg_type primary_ground"),
    (SIGNAL.format("Y", "DIRECTION INPUT", "output", "DIRECTION OUTPUT"),
     "LEF pin Y DIRECTION INPUT, USE SIGNAL; Liberty pin Y direction output, so OUTPUT; they differ"),
    (SIGNAL.format("A", "DIRECTION OUTPUT", "input", "DIRECTION INPUT"),
     "LEF pin A DIRECTION INPUT, USE SIGNAL; Liberty pin A direction input, so INPUT; they agree"),
    (SIGNAL.format("Z", "DIRECTION INPUT", "output", "DIRECTION OUTPUT or DIRECTION OUTPUT TRISTATE"),
     "LEF pin Z DIRECTION OUTPUT, USE SIGNAL; Liberty pin Z direction output, three_state, "
     "so OUTPUT or OUTPUT TRISTATE; they agree"),
    (SIGNAL.format("D[1]", "DIRECTION OUTPUT", "input", "DIRECTION INPUT"),
     "LEF pin D[1] DIRECTION INPUT, USE SIGNAL; Liberty bus D direction input, so INPUT; they agree"),
    (SIGNAL.format("C", "no DIRECTION", "input", "DIRECTION INPUT"),
     "LEF pin C no DIRECTION, USE SIGNAL; the Liberty's cell has no pin, bus or pg_pin C"),
    ("pin M is in the LEF, but the Liberty makes it an internal pin, which is no port",
     "LEF pin M DIRECTION INPUT, USE SIGNAL; Liberty pin M direction internal, which allows no LEF DIRECTION"),
    ("pin A is in the LEF, but the Liberty makes it an internal pin, which is no port",
     "LEF pin A DIRECTION INPUT, USE SIGNAL; Liberty pin A direction input, so INPUT; they agree"),
    ("the Liberty gives pin N no direction, so its DIRECTION is judged against nothing",
     "LEF pin N DIRECTION INPUT, USE SIGNAL; Liberty pin N states no direction, which allows no LEF DIRECTION"),
    ("the Liberty gives pin A no direction, so its DIRECTION is judged against nothing",
     "LEF pin A DIRECTION INPUT, USE SIGNAL; Liberty pin A direction input, so INPUT; they agree"),
])
def test_a_pin_direction_is_read_from_the_lef_and_the_liberty(direction_kit, message, expected):
    assert sample.reading(direction_kit, finding("lefdiff", message, 0, 0, "dir_a")) == expected


@pytest.mark.parametrize("cell, message, expected", [
    ("dir_a", "pin C is a signal pin in the LEF, but the Liberty's cell has no pin of that name",
     "LEF pin C no DIRECTION, USE SIGNAL; the Liberty's cell has no pin, bus or pg_pin C"),
    ("dir_a", "pin A is a signal pin in the LEF, but the Liberty's cell has no pin of that name",
     "LEF pin A DIRECTION INPUT, USE SIGNAL; Liberty pin A direction input"),
    ("dir_a", "pin VNB is a signal pin in the LEF, but the Liberty's cell names it only as a pg_pin, and the tech "
              "file records no supply of that name",
     "the LEF macro has no pin VNB; Liberty pg_pin VNB, pg_type pwell"),
    ("dir_a", "the Liberty names pin VNB, which the LEF lacks",
     "Liberty pg_pin VNB, pg_type pwell; the LEF macro has no pin VNB"),
    ("dir_a", "the Liberty names pin VPWR, which the LEF lacks",
     "Liberty pg_pin VPWR, pg_type primary_power; LEF pin VPWR exists"),
    ("no_liberty", "the Liberty holds no cell no_liberty, so the DIRECTION of Z is judged against nothing",
     "the Liberty holds no such cell; LEF pins VPWR POWER, Z SIGNAL"),
    ("dir_a", "the Liberty holds no cell dir_a, so the DIRECTION of A, C is judged against nothing",
     "the Liberty holds the cell; LEF pins A SIGNAL, C SIGNAL, D[1] SIGNAL, M SIGNAL, N SIGNAL, VGND GROUND, "
     "VPB POWER, VPWR POWER, Y SIGNAL, Z SIGNAL"),
])
def test_a_pin_or_cell_of_the_liberty_against_the_lef(direction_kit, cell, message, expected):
    assert sample.reading(direction_kit, finding("lefdiff", message, 0, 0, cell)) == expected


@pytest.mark.parametrize("message, x, expected", [
    ("pwell port of VPB over 0.2 x 0.2 um belongs on nwell, because the tech file records VPB inside nwell", 0,
     "a pwell port (0, 1.5)-(0.2, 1.7) at the point, the drawn nwell covering 100% of it"),
    ("pwell port of VPB over 0.2 x 0.2 um belongs on nwell, because the tech file records VPB inside nwell", 1,
     "no pwell port with its corner at the point"),
    ("nwell port of VPB over 0.2 x 0.2 um (first of 2 pieces) belongs on pwell, because the tech file records "
     "VPB outside nwell", 1, "a nwell port (1, 1.5)-(1.2, 1.7) at the point, the drawn nwell covering 100% of it"),
])
def test_a_well_port_on_the_other_well(direction_kit, message, x, expected):
    assert sample.reading(direction_kit, finding("lefdiff", message, x, 1.5, "dir_a")) == (
        f"LEF pin VPB port shapes by layer: nwell 1, pwell 1; {expected}")


def test_a_gzipped_liberty_reads_as_the_plain_one(direction_files, tmp_path):
    gds, lef, liberty = direction_files
    packed = tmp_path / "dir.lib.gz"
    packed.write_bytes(gzip.compress(liberty.read_bytes()))
    message = SIGNAL.format("Y", "DIRECTION INPUT", "output", "DIRECTION OUTPUT")
    readings = [sample.reading(sample.Kit(gds, [lef], liberty=path), finding("lefdiff", message, 0, 0, "dir_a"))
                for path in (liberty, packed)]
    assert readings[0] == readings[1] and readings[0].endswith("; they differ")


def test_a_direction_without_a_liberty(direction_files):
    gds, lef, _ = direction_files
    kit = sample.Kit(gds, [lef])
    signal = SIGNAL.format("Y", "DIRECTION INPUT", "output", "DIRECTION OUTPUT")
    assert sample.reading(kit, finding("lefdiff", signal, 0, 0, "dir_a")) == "no Liberty given"
    supply = SUPPLY.format("VPWR", "DIRECTION INPUT")
    assert sample.reading(kit, finding("lefdiff", supply, 0, 0, "dir_a")) == (
        "LEF pin VPWR DIRECTION INPUT, USE POWER, not the recorded INOUT")


@pytest.mark.parametrize("change, expected", [
    (lambda text: text.replace('    cell ("dir_a") {', '    cell ("dir_a") { }\n    cell ("dir_a") {'),
     "the Liberty gives cell dir_a 2 times"),
    (lambda text: text.replace("bit_to : 0;", "bit_to : none;"), "type bus2 gives no whole bit_from and bit_to"),
    (lambda text: text.replace('bus_type : "bus2"', 'bus_type : "bus3"'),
     "bus D names type bus3, which the Liberty gives 0 times"),
])
def test_a_liberty_that_cannot_be_read_for_a_pin(direction_files, tmp_path, change, expected):
    gds, lef, liberty = direction_files
    liberty.write_text(change(DIRECTION_LIBERTY))
    message = SIGNAL.format("D[1]", "DIRECTION OUTPUT", "input", "DIRECTION INPUT")
    assert sample.reading(sample.Kit(gds, [lef], liberty=liberty), finding("lefdiff", message, 0, 0, "dir_a")) == (
        expected)


def test_the_liberty_is_named_in_the_printed_sample(direction_files, tmp_path, capsys):
    gds, lef, liberty = direction_files
    report = write_report(tmp_path / "dir.json", [
        finding("lefdiff", SUPPLY.format("VPWR", "DIRECTION INPUT"), 0.92, 2.72, "dir_a"),
        finding("lefdiff", "a message that no usher check writes", 0, 0, "dir_a")])
    assert sample.main([str(report), "--gds", str(gds), "--lef", str(lef), "--liberty", str(liberty),
                        "--seed", "1"]) == 0
    out = capsys.readouterr().out
    assert f"Read from {gds}, {lef} and {liberty}." in out
    assert "| no reading for this kind |" in out
    assert "1 of the 2 drawn findings are of a kind that has no reading." in out


@pytest.mark.parametrize("case", ["no liberty", "not gzip", "no library group", "empty", "cell not closed",
                                  "group without a name"])
def test_a_bad_liberty_exits_2_with_one_line(direction_files, tmp_path, capsys, case):
    gds, lef, liberty = direction_files
    if case == "no liberty":
        liberty = tmp_path / "none.lib"
    elif case == "not gzip":
        liberty = tmp_path / "plain.lib.gz"
        liberty.write_text(DIRECTION_LIBERTY)
    elif case == "no library group":
        liberty.write_text(DIRECTION_LIBERTY.replace('library ("probe_tt")', 'group ("probe_tt")'))
    elif case == "empty":
        liberty.write_text("")
    elif case == "cell not closed":
        liberty.write_text(DIRECTION_LIBERTY.rstrip().removesuffix("}").rstrip().removesuffix("}"))
    elif case == "group without a name":
        liberty.write_text(DIRECTION_LIBERTY.replace('pin ("A") {', "pin {"))
    report = write_report(tmp_path / "dir.json", [
        finding("lefdiff", SIGNAL.format("A", "DIRECTION OUTPUT", "input", "DIRECTION INPUT"), 0, 0, "dir_a")])
    assert sample.main([str(report), "--gds", str(gds), "--lef", str(lef), "--liberty", str(liberty),
                        "--seed", "1"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1
    assert captured.err.startswith("sample_findings.py: error: ")
