import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from t12.lef import LefError, main, write_cell_lef, write_site_lef

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "tech" / "t12.toml"
CASES = ROOT / "tests" / "cases" / "lef"

# LEF layer, drawing, pin and label layers
PIN_LAYERS = {
    "li1": ((67, 20), (67, 16), (67, 5)),
    "met1": ((68, 20), (68, 16), (68, 5)),
    "met2": ((69, 20), (69, 16), (69, 5)),
    "nwell": ((64, 20), (64, 16), (64, 5)),
    "pwell": ((64, 44), (122, 16), (64, 59)),
}
METALS = ("li1", "met1", "met2")
BOUNDARY = (235, 4)


def probe_shapes(width=1.38):
    """Rectangles and labels of an inverter-shaped cell: (layer, datatype, box) and (layer, texttype, text, point)."""
    boxes = [
        (*BOUNDARY, (0, 0, width, 4.08)),
        # rails
        (68, 20, (0, -0.24, width, 0.24)), (68, 16, (0, -0.24, width, 0.24)),
        (68, 20, (0, 3.84, width, 4.32)), (68, 16, (0, 3.84, width, 4.32)),
        (69, 20, (0, 0.37, width, 0.65)), (69, 16, (0, 0.37, width, 0.65)),
        (69, 20, (0, 3.43, width, 3.71)), (69, 16, (0, 3.43, width, 3.71)),
        # input A: an L of li1 with a pin shape on each arm
        (67, 20, (0.145, 1.0, 0.315, 2.5)), (67, 20, (0.145, 1.0, 0.6, 1.17)),
        (67, 16, (0.145, 1.5, 0.315, 2.0)), (67, 16, (0.43, 1.0, 0.6, 1.17)),
        # output Y
        (67, 20, (1.065, 0.8, 1.235, 3.2)), (67, 16, (1.065, 0.8, 1.235, 3.2)),
        # internal li1 and met1, li1 ground strap
        (67, 20, (0.605, 1.5, 0.775, 3.0)),
        (67, 20, (0, -0.085, width, 0.085)),
        (68, 20, (0.5, 2.0, 0.8, 2.3)),
        # wells
        (64, 20, (-0.19, 2.04, width + 0.19, 4.27)), (64, 16, (0.2, 3.0, 0.5, 3.3)),
        (122, 16, (0.2, 0.2, 0.4, 0.4)),
    ]
    labels = [
        (68, 5, "VGND", (0.69, 0.0)),
        (68, 5, "VPWR", (0.69, 4.08)),
        (69, 5, "PCB", (0.69, 0.51)),
        (69, 5, "PC", (0.69, 3.57)),
        (67, 5, "A", (0.23, 1.75)),
        (67, 5, "Y", (1.15, 2.0)),
        (64, 5, "VPB", (0.35, 3.15)),
        (64, 59, "VNB", (0.3, 0.3)),
    ]
    return boxes, labels


def write_gds(path, name, boxes, labels):
    library = gdstk.Library()
    cell = library.new_cell(name)
    for layer, datatype, (x1, y1, x2, y2) in boxes:
        cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer, datatype=datatype))
    for layer, texttype, text, point in labels:
        cell.add(gdstk.Label(text, point, layer=layer, texttype=texttype))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


def read_lef(lef_path):
    """Macro geometry by KLayout's own LEF reader, with the pin name on every pin shape."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.dbu = 0.001
    config.produce_lef_pins = True
    config.produce_obstructions = True
    config.produce_cell_outlines = True
    config.pin_property_name = "pin"
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(lef_path), options)
    return layout


def layer_region(layout, cell, layer_name):
    for index in layout.layer_indexes():
        if layout.get_info(index).name == layer_name:
            return db.Region(cell.begin_shapes_rec(index))
    return db.Region()


def gds_region(layout, cell, numbers):
    index = layout.find_layer(*numbers)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def lef_pin_regions(layout, cell):
    ports = {}
    for index in layout.layer_indexes():
        name = layout.get_info(index).name
        if not name.endswith(".PIN"):
            continue
        for shape in cell.shapes(index).each():
            key = (shape.property("pin"), name[: -len(".PIN")])
            ports.setdefault(key, db.Region()).insert(shape.polygon)
    return ports


def build_cell(name, out):
    """A t12 cell drawn by its own generator."""
    from t12.tech.laygo import Technology
    from t12.tech.template import load_template

    path = ROOT / "lib" / "t12" / name / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"generator_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.generate(Technology(load_template(TEMPLATE))).write(out)


@pytest.fixture
def probe(tmp_path):
    boxes, labels = probe_shapes()
    gds = write_gds(tmp_path / "lef_probe.gds", "lef_probe", boxes, labels)
    lef = write_cell_lef(gds, CASES / "lef_probe.cdl", tmp_path / "lef_probe.lef", TEMPLATE)
    return gds, lef


@pytest.fixture(params=["lef_probe", "inv_1"])
def views(request, tmp_path):
    """GDS and LEF of the probe cell and of a drawn cell."""
    name = request.param
    if name == "lef_probe":
        boxes, labels = probe_shapes()
        gds = write_gds(tmp_path / "lef_probe.gds", name, boxes, labels)
        cdl = CASES / "lef_probe.cdl"
    else:
        gds = build_cell(name, tmp_path / f"{name}.gds")
        cdl = ROOT / "lib" / "t12" / name / f"{name}.cdl"
    lef = write_cell_lef(gds, cdl, tmp_path / f"{name}.lef", TEMPLATE)
    return gds, lef


def test_ports_match_gds_pins(views):
    gds_path, lef_path = views
    gds = db.Layout()
    gds.read(str(gds_path))
    gds_top = gds.top_cell()
    lef = read_lef(lef_path)
    lef_cell = lef.cell(gds_path.stem)
    ports = lef_pin_regions(lef, lef_cell)

    # each label's drawn net, then the pin shapes on it
    expected = {}
    for layer_name, (drawing, pin, label) in PIN_LAYERS.items():
        pins = gds_region(gds, gds_top, pin).merged()
        nets = gds_region(gds, gds_top, drawing).merged()
        for shape in gds_top.shapes(gds.find_layer(*label)).each():
            point = shape.text.trans.disp.to_p()
            owners = [polygon for polygon in nets.each() if polygon.inside(point)]
            if layer_name not in METALS or not owners:
                owners = [polygon for polygon in pins.each() if polygon.inside(point)]
            expected[(shape.text.string, layer_name)] = pins.interacting(db.Region(owners))

    assert set(ports) == set(expected)
    for key, region in expected.items():
        assert not region.is_empty()
        assert (ports[key] ^ region).is_empty(), key

    # pins of the kit layers cover exactly the GDS pin shapes
    for layer_name, (drawing, pin, label) in PIN_LAYERS.items():
        lef_pins = layer_region(lef, lef_cell, f"{layer_name}.PIN")
        assert (lef_pins ^ gds_region(gds, gds_top, pin)).is_empty(), layer_name


def test_obstructions_cover_drawing(views):
    gds_path, lef_path = views
    gds = db.Layout()
    gds.read(str(gds_path))
    lef = read_lef(lef_path)
    lef_cell = lef.cell(gds_path.stem)
    for layer_name in METALS:
        drawing = gds_region(gds, gds.top_cell(), PIN_LAYERS[layer_name][0])
        obstruction = layer_region(lef, lef_cell, f"{layer_name}.OBS")
        pins = layer_region(lef, lef_cell, f"{layer_name}.PIN")
        assert (drawing - obstruction - pins).is_empty(), layer_name
        assert (obstruction - drawing).is_empty(), layer_name
        assert (obstruction & pins).is_empty(), layer_name
    assert not layer_region(lef, lef_cell, "li1.OBS").is_empty()
    if gds_path.stem == "lef_probe":
        assert not layer_region(lef, lef_cell, "met1.OBS").is_empty()


def test_size_is_boundary(views):
    gds_path, lef_path = views
    gds = db.Layout()
    gds.read(str(gds_path))
    lef = read_lef(lef_path)
    outline = layer_region(lef, lef.cell(gds_path.stem), "OUTLINE")
    boundary = gds_region(gds, gds.top_cell(), BOUNDARY)
    assert outline.bbox() == boundary.bbox() == db.Box(0, 0, 1380, 4080)
    assert "  SIZE 1.380 BY 4.080 ;\n" in lef_path.read_text()


def test_pin_properties(probe):
    gds_path, lef_path = probe
    text = lef_path.read_text()
    assert text.startswith("# Generated from lef_probe.gds by python -m t12.lef;")
    assert "  CLASS CORE ;\n" in text
    assert "  SYMMETRY X Y ;\n  SITE t12 ;\n" in text
    assert "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n" in text
    assert "  PIN Y\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    PORT\n" in text
    for name, use in (("VPWR", "POWER"), ("PC", "POWER"), ("VGND", "GROUND"), ("PCB", "GROUND")):
        assert f"  PIN {name}\n    DIRECTION INOUT ;\n    USE {use} ;\n    SHAPE ABUTMENT ;\n" in text
    assert "  PIN VPB\n    DIRECTION INOUT ;\n    USE POWER ;\n    PORT\n      LAYER nwell ;\n" in text
    assert "  PIN VNB\n    DIRECTION INOUT ;\n    USE GROUND ;\n    PORT\n      LAYER pwell ;\n" in text


def test_shape_order_does_not_matter(probe, tmp_path):
    gds_path, lef_path = probe
    boxes, labels = probe_shapes()
    reversed_gds = write_gds(tmp_path / "other" / "lef_probe.gds", "lef_probe", boxes[::-1], labels[::-1])
    other = write_cell_lef(reversed_gds, CASES / "lef_probe.cdl", tmp_path / "other.lef", TEMPLATE)
    assert other.read_text().splitlines()[1:] == lef_path.read_text().splitlines()[1:]


def test_tap_cell_is_welltap(tmp_path):
    boxes = [
        (*BOUNDARY, (0, 0, 0.46, 4.08)),
        (68, 20, (0, -0.24, 0.46, 0.24)), (68, 16, (0, -0.24, 0.46, 0.24)),
        (68, 20, (0, 3.84, 0.46, 4.32)), (68, 16, (0, 3.84, 0.46, 4.32)),
        (69, 20, (0, 0.37, 0.46, 0.65)), (69, 16, (0, 0.37, 0.46, 0.65)),
        (69, 20, (0, 3.43, 0.46, 3.71)), (69, 16, (0, 3.43, 0.46, 3.71)),
        (65, 44, (0.145, 0.3, 0.315, 0.8)), (65, 44, (0.145, 3.3, 0.315, 3.8)),
    ]
    labels = [
        (68, 5, "VGND", (0.23, 0.0)), (68, 5, "VPWR", (0.23, 4.08)),
        (69, 5, "PCB", (0.23, 0.51)), (69, 5, "PC", (0.23, 3.57)),
    ]
    gds = write_gds(tmp_path / "lef_tap.gds", "lef_tap", boxes, labels)
    lef = write_cell_lef(gds, CASES / "lef_tap.cdl", tmp_path / "lef_tap.lef", TEMPLATE)
    assert "  CLASS CORE WELLTAP ;\n" in lef.read_text()
    assert "OBS" not in lef.read_text()

    # the same cell without taps is an ordinary core cell
    plain = write_gds(tmp_path / "plain" / "lef_tap.gds", "lef_tap", boxes[:-2], labels)
    lef = write_cell_lef(plain, CASES / "lef_tap.cdl", tmp_path / "plain.lef", TEMPLATE)
    assert "  CLASS CORE ;\n" in lef.read_text()


def test_site_lef(tmp_path):
    text = write_site_lef(tmp_path / "t12_site.lef", TEMPLATE).read_text()
    assert text.startswith("# Generated from ")
    assert "SITE t12\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.460 BY 4.080 ;\nEND t12\n" in text


def failing_gds(tmp_path, boxes, labels):
    gds = write_gds(tmp_path / "lef_probe.gds", "lef_probe", boxes, labels)
    return lambda: write_cell_lef(gds, CASES / "lef_probe.cdl", tmp_path / "lef_probe.lef", TEMPLATE)


def test_label_without_pin_shape_fails(tmp_path):
    boxes, labels = probe_shapes()
    boxes = [box for box in boxes if box[:2] != (67, 16) or box[2][0] > 1.0]
    with pytest.raises(LefError, match="label A at .* has no li1.pin"):
        failing_gds(tmp_path, boxes, labels)()


def test_label_just_off_pin_shape_fails(tmp_path):
    boxes, labels = probe_shapes()
    labels = [(67, 5, "Y", (1.236, 2.0)) if label[2] == "Y" else label for label in labels]
    with pytest.raises(LefError, match="label Y at .* has no li1.pin"):
        failing_gds(tmp_path, boxes, labels)()


def test_label_on_pin_edge_passes(tmp_path):
    boxes, labels = probe_shapes()
    labels = [(67, 5, "Y", (1.235, 2.0)) if label[2] == "Y" else label for label in labels]
    failing_gds(tmp_path, boxes, labels)()


def test_cdl_pin_without_label_fails(tmp_path):
    boxes, labels = probe_shapes()
    labels = [label for label in labels if label[2] != "A"]
    boxes = [box for box in boxes if box[:2] != (67, 16) or box[2][0] > 1.0]
    with pytest.raises(LefError, match="CDL pins A of lef_probe have no label"):
        failing_gds(tmp_path, boxes, labels)()


def test_label_not_in_cdl_fails(tmp_path):
    boxes, labels = probe_shapes()
    boxes.append((67, 16, (0.605, 2.5, 0.775, 3.0)))
    labels.append((67, 5, "B", (0.69, 2.75)))
    with pytest.raises(LefError, match="labels B are not pins of lef_probe"):
        failing_gds(tmp_path, boxes, labels)()


def test_unlabelled_pin_shape_fails(tmp_path):
    boxes, labels = probe_shapes()
    boxes.append((67, 16, (0.605, 2.5, 0.775, 3.0)))
    with pytest.raises(LefError, match="li1.pin 67/16 shape at .* carries no label"):
        failing_gds(tmp_path, boxes, labels)()


def test_missing_boundary_fails(tmp_path):
    boxes, labels = probe_shapes()
    with pytest.raises(LefError, match="no prBoundary 235/4"):
        failing_gds(tmp_path, boxes[1:], labels)()


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LefError, match="no GDS file"):
        write_cell_lef(tmp_path / "absent.gds", CASES / "lef_probe.cdl", tmp_path / "absent.lef", TEMPLATE)
    assert not (tmp_path / "absent.lef").exists()


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "lef_probe.gds"
    gds.write_bytes(b"not a stream file")
    with pytest.raises(LefError):
        write_cell_lef(gds, CASES / "lef_probe.cdl", tmp_path / "lef_probe.lef", TEMPLATE)


def test_command_line(tmp_path, capsys):
    cell_dir = tmp_path / "lef_probe"
    boxes, labels = probe_shapes()
    write_gds(cell_dir / "lef_probe.gds", "lef_probe", boxes, labels)
    (cell_dir / "lef_probe.cdl").write_text((CASES / "lef_probe.cdl").read_text())
    site = tmp_path / "t12_site.lef"
    assert main([str(cell_dir), "--site", str(site), "--template", str(TEMPLATE)]) == 0
    assert (cell_dir / "lef_probe.lef").read_text().startswith("# Generated from lef_probe.gds")
    assert site.exists()

    (cell_dir / "lef_probe.gds").unlink()
    assert main([str(cell_dir), "--template", str(TEMPLATE)]) == 1
    assert "no GDS file" in capsys.readouterr().err


def test_module_entry_point(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "t12.lef", str(tmp_path / "absent"), "--template", str(TEMPLATE)],
        capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT / "src")},
    )
    assert result.returncode == 1
    assert "t12.lef: error: no GDS file" in result.stderr


def test_two_labels_on_one_pin_fail(tmp_path):
    boxes, labels = probe_shapes()
    labels.append((67, 5, "A", (1.15, 1.0)))
    with pytest.raises(LefError, match="pins Y and A share li1.pin"):
        failing_gds(tmp_path, boxes, labels)()


def test_pin_shape_past_drawing_fails(tmp_path):
    boxes, labels = probe_shapes()
    boxes.append((67, 16, (1.065, 3.2, 1.235, 3.3)))
    with pytest.raises(LefError, match="has no li1 drawing under it"):
        failing_gds(tmp_path, boxes, labels)()


def test_boundary_off_origin_fails(tmp_path):
    boxes, labels = probe_shapes()
    boxes[0] = (*BOUNDARY, (0.46, 0, 1.38, 4.08))
    with pytest.raises(LefError, match="does not start at"):
        failing_gds(tmp_path, boxes, labels)()


def test_cdl_fault_stops_the_writer(tmp_path):
    boxes, labels = probe_shapes()
    gds = tmp_path / "lef_probe.gds"
    write_gds(gds, "lef_probe", boxes, labels)
    cdl = tmp_path / "lef_probe.cdl"
    cdl.write_text(".subckt lef_probe A Y\n*.PININFO A:I Y:X\n.ends\n")
    with pytest.raises(LefError, match="cannot read PININFO entry 'Y:X'"):
        write_cell_lef(gds, cdl, tmp_path / "lef_probe.lef", TEMPLATE)
