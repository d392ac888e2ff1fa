import dataclasses
import importlib.util
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from t12.tech.geometry import Finding, GeometryError, check_cell, main
from t12.tech.layers import LayerMap
from t12.tech.laygo import Technology
from t12.tech.template import load_template

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "t12"
CASES = ROOT / "tests" / "cases" / "geometry"
CELLS = sorted(path.parent.name for path in LIBRARY.glob("*/*.py") if path.stem == path.parent.name)
CASE_FILES = sorted(CASES.glob("*.toml"))
EDGES = ("left", "bottom", "right", "top")


@pytest.fixture(scope="session")
def template():
    return load_template()


@pytest.fixture(scope="session")
def built(template, tmp_path_factory):
    """Every generator under lib/t12, built once into a temporary directory."""
    directory = tmp_path_factory.mktemp("cells")
    tech = Technology(template)
    paths = {}
    for name in CELLS:
        spec = importlib.util.spec_from_file_location(f"t12_cell_{name}", LIBRARY / name / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        paths[name] = module.generate(tech).write(directory / f"{name}.gds")
    return paths


def _selected(shapes, edit, unit):
    """Shapes of one layer that touch the edit's select box (all without one), optionally by label text."""
    select = edit.get("select")
    box = db.DBox(*select).to_itype(unit) if select else None
    chosen = []
    for shape in shapes.each():
        if box is not None and not shape.bbox().touches(box):
            continue
        if "text" in edit and not (shape.is_text() and shape.text_string == edit["text"]):
            continue
        chosen.append(shape)
    return chosen


def _moved_edge(box, edge, by):
    left, bottom, right, top = box.left, box.bottom, box.right, box.top
    if edge == "left":
        left += by
    elif edge == "right":
        right += by
    elif edge == "bottom":
        bottom += by
    else:
        top += by
    return db.Box(left, bottom, right, top)


def _placed(finding, item):
    """Whether a finding sits at the expected point, or inside the expected box."""
    if "at" in item:
        x, y = item["at"]
        return abs(finding.x - x) < 1e-6 and abs(finding.y - y) < 1e-6
    left, bottom, right, top = item["within"]
    return left - 1e-6 <= finding.x <= right + 1e-6 and bottom - 1e-6 <= finding.y <= top + 1e-6


def apply_case(case, source, target, template):
    """A copy of the source GDS with the case's edits applied."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    unit = layout.dbu
    for edit in case["edit"]:
        names = edit["layer"] if isinstance(edit["layer"], list) else [edit["layer"]]
        purpose = edit.get("purpose", "drawing")
        action = edit["action"]
        for name in names:
            shapes = cell.shapes(layout.layer(*template.layers.layer(name, purpose)))
            if action == "add":
                shapes.insert(db.DBox(*edit["box"]).to_itype(unit))
                continue
            chosen = _selected(shapes, edit, unit)
            assert chosen, f"edit {edit} selects no {name} shape"
            for shape in chosen:
                if action == "remove":
                    shapes.erase(shape)
                elif action == "move":
                    shape.transform(db.Trans(round(edit.get("dx", 0) / unit), round(edit.get("dy", 0) / unit)))
                elif action == "edge":
                    assert edit["edge"] in EDGES, edit
                    assert shape.is_box() or shape.is_polygon() and shape.polygon.is_box(), shape
                    box = _moved_edge(shape.bbox(), edit["edge"], round(edit["by"] / unit))
                    shapes.erase(shape)
                    shapes.insert(box)
                else:
                    raise AssertionError(f"unknown action {action}")
    layout.write(str(target))
    return target


def test_cells_are_found():
    assert {"inv_1", "tapvpwrvgnd_1"} <= set(CELLS)


@pytest.mark.parametrize("name", CELLS)
def test_built_cell_is_clean(name, built, template):
    findings = check_cell(built[name], template)
    assert findings == [], "\n".join(str(finding) for finding in findings)


@pytest.mark.parametrize("case_file", CASE_FILES, ids=[path.stem for path in CASE_FILES])
def test_case(case_file, built, template, tmp_path):
    case = tomllib.loads(case_file.read_text())
    assert ("expect" in case) != ("error" in case), "a case states either its findings or its error"
    path = apply_case(case, built[case["cell"]], tmp_path / f"{case_file.stem}.gds", template)

    if "error" in case:
        with pytest.raises(GeometryError, match=case["error"]):
            check_cell(path, template)
        return

    findings = check_cell(path, template)
    report = "\n".join(str(finding) for finding in findings)
    assert sorted(finding.rule for finding in findings) == sorted(item["rule"] for item in case["expect"]), report
    for item in case["expect"]:
        assert any(finding.rule == item["rule"] and _placed(finding, item) for finding in findings), \
            f"no {item['rule']} at {item.get('at') or item['within']} in\n{report}"


def test_finding_prints_on_one_line(built, template, tmp_path):
    case = tomllib.loads((CASES / "boundary_wider.toml").read_text())
    path = apply_case(case, built["inv_1"], tmp_path / "wide.gds", template)
    findings = check_cell(path, template)
    assert findings
    for finding in findings:
        text = str(finding)
        assert "\n" not in text
        assert text.startswith(f"inv_1 ({finding.x:g}, {finding.y:g}) {finding.rule}: ")


def test_missing_gds(template, tmp_path):
    with pytest.raises(GeometryError, match="no GDS"):
        check_cell(tmp_path / "absent.gds", template)


def test_garbled_gds(template, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream\n")
    with pytest.raises(GeometryError, match="cannot read"):
        check_cell(path, template)


def test_empty_gds(template, tmp_path):
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(path))
    with pytest.raises(GeometryError, match="0 top cells"):
        check_cell(path, template)


def test_two_top_cells(built, template, tmp_path):
    library = gdstk.read_gds(str(built["tapvpwrvgnd_1"]))
    library.add(library.cells[0].copy("second"))
    path = tmp_path / "two.gds"
    library.write_gds(str(path))
    with pytest.raises(GeometryError, match="2 top cells"):
        check_cell(path, template)


def test_missing_layer_entry(built, template):
    entries = {key: value for key, value in template.layers.items() if key != ("lvtn", "drawing")}
    short = dataclasses.replace(template, layers=LayerMap(template.layers.path, entries))
    with pytest.raises(GeometryError, match="lvtn"):
        check_cell(built["inv_1"], short)


def test_hierarchy_is_flattened(built, template, tmp_path):
    """A cell placed in a parent is checked with the parent's shapes and the child's."""
    library = gdstk.read_gds(str(built["inv_1"]))
    child = library.cells[0]
    parent = gdstk.Cell("inv_1_wrapped")
    parent.add(gdstk.Reference(child))
    library.add(parent)
    path = tmp_path / "wrapped.gds"
    library.write_gds(str(path))
    assert check_cell(path, template) == []

    parent.add(gdstk.rectangle((0.3, 0.5), (1.0, 3.895), layer=125, datatype=44))
    library.write_gds(str(path))
    findings = check_cell(path, template)
    assert [(finding.rule, finding.cell) for finding in findings] == [("lvtn.inset", "inv_1_wrapped")]


def test_command_line(built, template, tmp_path, capsys):
    clean = [str(built[name]) for name in CELLS]
    assert main(clean) == 0
    assert capsys.readouterr().out == ""

    case = tomllib.loads((CASES / "pc_rail_raised.toml").read_text())
    faulty = apply_case(case, built["inv_1"], tmp_path / "raised.gds", template)
    assert main([*clean, str(faulty)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 and " rail.PC: " in lines[0]

    assert main([str(faulty), str(tmp_path / "absent.gds")]) == 2
    captured = capsys.readouterr()
    assert "no GDS" in captured.err and " rail.PC: " in captured.out


def test_command_line_template_error(built, tmp_path, capsys):
    assert main(["--tech", str(tmp_path / "absent.toml"), str(built["inv_1"])]) == 2
    assert "cannot read template" in capsys.readouterr().err


def test_module_runs(built):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run([sys.executable, "-m", "t12.tech.geometry", str(built["inv_1"])],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stderr


def test_tap_band_too_short_for_its_strips(built, template):
    implants = dict(template.implants)
    implants["nsdm"] = dataclasses.replace(implants["nsdm"], top=1.135)
    short = dataclasses.replace(template, implants=implants)
    with pytest.raises(GeometryError, match="cannot hold two 0.38 um strips"):
        check_cell(built["tapvpwrvgnd_1"], short)

    implants["nsdm"] = dataclasses.replace(implants["nsdm"], top=1.14)
    at_limit = dataclasses.replace(template, implants=implants)
    assert {finding.rule for finding in check_cell(built["tapvpwrvgnd_1"], at_limit)} >= {"nsdm.band"}
