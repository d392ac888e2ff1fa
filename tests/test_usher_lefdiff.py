import gzip
import os
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

import usher_probe as probe
from usher import lefdiff, liberty
from usher.library import Cell, open_library
from usher.report import UsherError
from usher.tech import load_tech

LIBRARY = probe.ROOT / "lib" / "t12"
PDK_ROOT = Path(os.environ["PDK_ROOT"])
KITS = {"sky130_fd_sc_hd": PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd",
        "sky130_fd_sc_hdll": PDK_ROOT / "sky130_fd_sc_hdll"}

# the kit's own departures: supplies that state no DIRECTION or INPUT, and a pg_pin without a LEF pin
NO_DIRECTION = "supply pin {} has no DIRECTION in the LEF, where the tech file records DIRECTION INOUT"
INPUT = "supply pin {} has DIRECTION INPUT in the LEF, where the tech file records DIRECTION INOUT"
KIT_DIRECTIONS = {
    "sky130_fd_sc_hd": [(f"sky130_ef_sc_hd__{cell}", NO_DIRECTION.format(pin))
                        for cell in ("decap_12", "decap_20_12", "decap_40_12", "decap_60_12", "decap_80_12",
                                     "fill_12", "fill_4", "fill_8") for pin in ("VGND", "VPWR")],
    "sky130_fd_sc_hdll": [(f"sky130_fd_sc_hdll__{cell}", INPUT.format(pin))
                          for cell in ("diode_2", "diode_4", "diode_6", "diode_8", "probe_p_8", "probec_p_8",
                                       "tapvgnd2_1", "tapvgnd_1") for pin in ("VGND", "VPWR")]
                         + [("sky130_fd_sc_hdll__clkbuf_1", INPUT.format("VPB")),
                            ("sky130_fd_sc_hdll__clkbuf_1", "the Liberty names pin VNB, which the LEF lacks")],
}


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
    folder = probe.copy_cell("inv_1", tmp_path / "lib")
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
    folder = probe.copy_cell("tapvpwrvgnd_1", tmp_path / "lib")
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


# pin directions of whole libraries
def _directions(folder, tech=None):
    library = open_library(folder, load_tech(tech))
    cells = liberty.read(library.path / library.tech.liberty)
    return sorted((cell.name, finding.message) for cell in library.cells if cell.gds is not None
                  for finding in lefdiff._direction_findings(cell, cells))


def test_t12_directions():
    assert _directions(LIBRARY) == []


@pytest.mark.parametrize("name", KITS)
def test_kit_directions(name):
    assert _directions(KITS[name], probe.ROOT / "tech" / f"{name}.toml") == sorted(KIT_DIRECTIONS[name])


# the Liberty as the tech file records it
def test_no_liberty_recorded(tmp_path, capfd):
    library = probe.build(probe.load("direction_a_output"), tmp_path / "lib")
    (library / probe.RECORDED["liberty"]).unlink()
    tech = probe.tech_copy(tmp_path, [(r"^liberty = .*\n", ""), (r"^supply_direction = .*\n", "")])
    result = probe.run(capfd, tmp_path, "lefdiff", library, "--tech", tech)
    assert (result.status, result.out, result.notes, result.err) == (0, [], [lefdiff.NO_LIBERTY], [])


@pytest.mark.parametrize("replace, says", [
    ((r"^liberty = .*\n", ""), "usher.supply_direction is set without usher.liberty"),
    ((r"^supply_direction = .*\n", ""), "usher.liberty is set without usher.supply_direction"),
    ((r"^supply_direction = .*$", 'supply_direction = "BOTH"'), "usher.supply_direction = 'BOTH' is not one of"),
])
def test_garbled_liberty_keys(replace, says, tmp_path, capfd):
    library = probe.build(probe.load("direction_at"), tmp_path / "lib")
    result = probe.run(capfd, tmp_path, "lefdiff", library, "--tech", probe.tech_copy(tmp_path, [replace]))
    assert (result.status, result.out, len(result.err)) == (2, [], 1)
    assert says in result.err[0]


def test_liberty_read_once(tmp_path, monkeypatch):
    path = Path(shutil.copy(LIBRARY / probe.RECORDED["liberty"], tmp_path))
    parsed = []
    parse = liberty._parse
    monkeypatch.setattr(liberty, "_parse", lambda *arguments: parsed.append(arguments) or parse(*arguments))
    first = liberty.read(path)
    assert liberty.read(path) is first
    assert len(parsed) == 1

    # a file written anew is read anew
    path.write_text(path.read_text().replace('cell ("inv_1")', 'cell ("inv_12")'))
    assert "inv_12" in liberty.read(path)
    assert len(parsed) == 2


def test_gzipped_liberty(tmp_path):
    plain = LIBRARY / probe.RECORDED["liberty"]
    packed = tmp_path / f"{plain.name}.gz"
    packed.write_bytes(gzip.compress(plain.read_bytes()))
    assert liberty.read(packed) == liberty.read(plain)


def test_garbled_gzip(tmp_path):
    packed = Path(shutil.copy(LIBRARY / probe.RECORDED["liberty"], tmp_path / "t12.lib.gz"))
    with pytest.raises(UsherError, match=f"cannot read Liberty {re.escape(str(packed))}: "):
        liberty.read(packed)


# the faults of the random draw, planted in inv_1's committed LEF
@pytest.mark.parametrize("pin, old, new, message", [
    ("A", "DIRECTION INPUT", "DIRECTION OUTPUT", "pin A has DIRECTION OUTPUT in the LEF, where the Liberty's "
                                                 "direction input needs DIRECTION INPUT"),
    ("Y", "DIRECTION OUTPUT", "DIRECTION INPUT", "pin Y has DIRECTION INPUT in the LEF, where the Liberty's "
                                                 "direction output needs DIRECTION OUTPUT"),
    ("VPB", "LAYER nwell", "LAYER pwell", "pwell port of VPB over 0.17 x 0.17 um belongs on nwell, because the "
                                          "tech file records VPB inside nwell"),
    ("VNB", "LAYER pwell", "LAYER nwell", "nwell port of VNB over 0.17 x 0.17 um belongs on pwell, because the "
                                          "tech file records VNB outside nwell"),
])
def test_fault_in_inv_1(pin, old, new, message, tmp_path, capfd):
    folder = probe.copy_cell("inv_1", tmp_path / "lib")
    lef = folder / "inv_1.lef"
    text = lef.read_text()
    start = text.index(f"  PIN {pin}\n")
    end = text.index(f"  END {pin}\n", start)
    assert text[start:end].count(old) == 1
    lef.write_text(text[:start] + text[start:end].replace(old, new) + text[end:])

    result = probe.run(capfd, tmp_path, "lefdiff", folder)
    assert (result.status, result.err) == (1, [])
    [line] = result.out
    assert re.fullmatch(r"lefdiff inv_1 \(\S+, \S+\) (.*)", line)[1] == message


PRUNE_CASE = """library (cases) {
  /* timing () { inside a comment */
  cell (a) {
    pin (A) {
      direction : input;
      comment : "timing () { in a string";
    }
    pin (Y) {
      direction : output;
      timing_sense : negative_unate;
      timing () {
        related_pin : "A";
        cell_rise (scalar) { values ("1.0"); }
      }
      internal_power () {
        rise_power (scalar) { values ("2.0"); }
      }
    }
    leakage_power () { value : 1.0; }
  }
}
"""


def test_pruned_leaves_out_tables_only():
    pruned = liberty.pruned(PRUNE_CASE)
    assert pruned.count("\n") == PRUNE_CASE.count("\n")
    assert "cell_rise" not in pruned and "rise_power" not in pruned and "value : 1.0" not in pruned
    for kept in ("/* timing () { inside a comment */", '"timing () { in a string"', "timing_sense : negative_unate",
                 "direction : output"):
        assert kept in pruned


def test_pruned_unclosed_group_kept():
    text = PRUNE_CASE.rsplit("}", 3)[0]
    assert liberty.pruned(text).endswith(text[text.index("leakage_power"):])


def test_pruned_reads_as_whole(monkeypatch):
    path = probe.ROOT / "lib" / "t12" / "t12__tt_025C_1v80.lib"
    pruned = liberty._parse(path, None)
    monkeypatch.setattr(liberty, "pruned", lambda text: text)
    assert liberty._parse(path, None) == pruned
