"""LEF views of t12 cells and of the t12 site, written from the cell GDS and CDL."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from t12.cdl import CdlError, read_pins
from t12.tech.layers import LayerError
from t12.tech.template import TemplateError, load_template, nm

LEF_HEADER = ['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']


class LefError(Exception):
    pass


@dataclass(frozen=True)
class PinLayer:
    name: str
    drawing: tuple[int, int]
    pin: tuple[int, int]
    label: tuple[int, int]


@dataclass(frozen=True)
class LefTemplate:
    site: str
    width: float
    height: float
    site_class: str
    symmetry: str
    supplies: dict[str, str]
    rails: frozenset[str]
    pin_layers: tuple[PinLayer, ...]
    obstruction_layers: tuple[str, ...]
    boundary: tuple[int, int]
    tap: tuple[int, int]


def load_lef_template(template_path):
    """Site, supply names and kit layers that the LEF writer needs."""
    try:
        template = load_template(template_path)
        boundary = nm(template.wells.well_boundary)
        rails = {**template.rails, **template.power_clock}

        # supplies on the nwell half are POWER, the others GROUND
        supplies = {name: "POWER" if nm(rail.y) > boundary else "GROUND" for name, rail in rails.items()}
        supplies.update(VPB="POWER", VNB="GROUND")

        layer = template.layers.layer
        pin_layers = tuple(
            PinLayer(name, layer(name), layer(name, "pin"), layer(name, "label"))
            for name in ("li1", "met1", "met2", "nwell", "pwell"))
        site = template.site
        return LefTemplate(
            site=site.name,
            width=site.width,
            height=site.height,
            site_class=site.site_class,
            symmetry=site.symmetry,
            supplies=supplies,
            rails=frozenset(rails),
            pin_layers=pin_layers,
            obstruction_layers=("li1", "met1", "met2"),
            boundary=layer("prBoundary", "boundary"),
            tap=layer("tap"),
        )
    except (TemplateError, LayerError) as error:
        raise LefError(str(error)) from None


def _rectangles(region, what):
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not polygon.is_box():
            raise LefError(f"{what}: shape {polygon} is not Manhattan")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def _micron(value, dbu):
    nanometres = value * dbu * 1000
    if abs(nanometres - round(nanometres)) > 1e-6:
        raise LefError(f"coordinate {value * dbu} um is off the 0.001 um grid")
    return f"{round(nanometres) / 1000:.3f}"


def _rect_line(box, dbu):
    values = (box.left, box.bottom, box.right, box.top)
    return "RECT " + " ".join(_micron(value, dbu) for value in values) + " ;"


def _load_gds(gds_path):
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: cannot read GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise LefError(f"{path}: expected one top cell, found {names}")
    return layout, tops[0]


def _layer_region(layout, top, numbers):
    index = layout.find_layer(*numbers)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def _boundary(layout, top, template, gds_path):
    region = _layer_region(layout, top, template.boundary).merged()
    boundary_name = "prBoundary {}/{}".format(*template.boundary)
    if region.is_empty():
        raise LefError(f"{gds_path}: no {boundary_name} in cell {top.name}")
    if region.count() != 1 or not region[0].is_box():
        raise LefError(f"{gds_path}: {boundary_name} of {top.name} is not one rectangle")
    box = region[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{gds_path}: {boundary_name} of {top.name} does not start at (0, 0)")
    return box


def _extract_pins(layout, top, template, gds_path):
    """Port region of every labelled pin, by pin name and LEF layer."""
    ports = {}
    claimed = {}
    for pin_layer in template.pin_layers:
        pin_name = "{}.pin {}/{}".format(pin_layer.name, *pin_layer.pin)
        drawing = _layer_region(layout, top, pin_layer.drawing).merged()
        pins = _layer_region(layout, top, pin_layer.pin).merged()
        label_index = layout.find_layer(*pin_layer.label)
        labels = [] if label_index is None else [
            shape.text for shape in top.shapes(label_index).each() if shape.is_text()
        ]

        # a label marks the pin shapes under it and every pin shape on the same drawn net
        covered = db.Region()
        for text in labels:
            point = text.trans.disp.to_p()
            seed = db.Region([polygon for polygon in pins.each() if polygon.inside(point)])
            if seed.is_empty():
                raise LefError(
                    f"{gds_path}: label {text.string} at ({point.x * layout.dbu:.3f}, "
                    f"{point.y * layout.dbu:.3f}) has no {pin_name} shape under it"
                )
            net = seed + drawing.interacting(seed)
            port = pins.interacting(net)
            for other, other_port in claimed.get(pin_layer.name, []):
                if other != text.string and not (other_port & port).is_empty():
                    raise LefError(f"{gds_path}: pins {other} and {text.string} share {pin_name} shapes")
            claimed.setdefault(pin_layer.name, []).append((text.string, port))
            by_layer = ports.setdefault(text.string, {})
            by_layer[pin_layer.name] = by_layer.get(pin_layer.name, db.Region()) + port
            covered += port

        stray = pins - covered
        if not stray.is_empty():
            box = stray.bbox()
            raise LefError(
                f"{gds_path}: {pin_name} shape at ({box.left * layout.dbu:.3f}, "
                f"{box.bottom * layout.dbu:.3f}) carries no label"
            )
        if pin_layer.name in template.obstruction_layers:
            bare = pins - drawing
            if not bare.is_empty():
                box = bare.bbox()
                raise LefError(
                    f"{gds_path}: {pin_name} shape at ({box.left * layout.dbu:.3f}, "
                    f"{box.bottom * layout.dbu:.3f}) has no {pin_layer.name} drawing under it"
                )
    return ports


def cell_lef_text(gds_path, cdl_path, template, command):
    """LEF text of the single top cell of a GDS file."""
    layout, top = _load_gds(gds_path)
    dbu = layout.dbu
    cell = top.name
    box = _boundary(layout, top, template, gds_path)
    try:
        directions = read_pins(cdl_path, cell)
    except CdlError as error:
        raise LefError(str(error)) from None
    ports = _extract_pins(layout, top, template, gds_path)

    unlabelled = [name for name in directions if name not in ports]
    if unlabelled:
        raise LefError(f"{gds_path}: CDL pins {', '.join(unlabelled)} of {cell} have no label in the GDS")
    foreign = sorted(name for name in ports if name not in directions)
    if foreign:
        raise LefError(f"{gds_path}: labels {', '.join(foreign)} are not pins of {cell} in {cdl_path}")

    uses = {name: template.supplies.get(name, "SIGNAL") for name in directions}
    has_taps = not _layer_region(layout, top, template.tap).is_empty()
    if has_taps and "SIGNAL" not in uses.values():
        macro_class = f"{template.site_class} WELLTAP"
    else:
        macro_class = template.site_class

    lines = [f"# Generated from {Path(gds_path).name} by {command}; do not edit.", *LEF_HEADER, ""]
    lines += [
        f"MACRO {cell}",
        f"  CLASS {macro_class} ;",
        f"  FOREIGN {cell} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_micron(box.width(), dbu)} BY {_micron(box.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.site} ;",
    ]

    # pins
    layer_order = [pin_layer.name for pin_layer in template.pin_layers]
    for name in sorted(directions):
        lines += [f"  PIN {name}", f"    DIRECTION {directions[name]} ;", f"    USE {uses[name]} ;"]
        if name in template.rails:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer_name in layer_order:
            if layer_name in ports[name]:
                lines.append(f"      LAYER {layer_name} ;")
                for rect in _rectangles(ports[name][layer_name], f"{gds_path} pin {name}"):
                    lines.append(f"        {_rect_line(rect, dbu)}")
        lines += ["    END", f"  END {name}"]

    # obstructions
    obstruction_lines = []
    drawing_layers = {pin_layer.name: pin_layer.drawing for pin_layer in template.pin_layers}
    for layer_name in template.obstruction_layers:
        remainder = _layer_region(layout, top, drawing_layers[layer_name])
        for by_layer in ports.values():
            if layer_name in by_layer:
                remainder -= by_layer[layer_name]
        rects = _rectangles(remainder, f"{gds_path} {layer_name} obstruction")
        if rects:
            obstruction_lines.append(f"    LAYER {layer_name} ;")
            obstruction_lines += [f"      {_rect_line(rect, dbu)}" for rect in rects]
    if obstruction_lines:
        lines += ["  OBS", *obstruction_lines, "  END"]

    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site_lef_text(template, command, source):
    return "\n".join([
        f"# Generated from {source} by {command}; do not edit.",
        *LEF_HEADER,
        "",
        f"SITE {template.site}",
        f"  CLASS {template.site_class} ;",
        f"  SYMMETRY {template.symmetry} ;",
        f"  SIZE {template.width:.3f} BY {template.height:.3f} ;",
        f"END {template.site}",
        "",
        "END LIBRARY",
        "",
    ])


def write_cell_lef(gds_path, cdl_path, lef_path, template_path="tech/t12.toml"):
    template = load_lef_template(template_path)
    text = cell_lef_text(gds_path, cdl_path, template, "python -m t12.lef")
    Path(lef_path).write_text(text)
    return Path(lef_path)


def write_site_lef(lef_path, template_path="tech/t12.toml"):
    template = load_lef_template(template_path)
    text = site_lef_text(template, "python -m t12.lef --site", Path(template_path).name)
    Path(lef_path).write_text(text)
    return Path(lef_path)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m t12.lef",
        description="Write CELL_DIR/CELL.lef from CELL_DIR/CELL.gds and CELL_DIR/CELL.cdl.",
    )
    parser.add_argument("cell_dirs", nargs="*", metavar="CELL_DIR")
    parser.add_argument("--site", metavar="LEF", help="also write the site LEF to this path")
    parser.add_argument("--template", default="tech/t12.toml")
    parser.add_argument("--out", metavar="DIR", help="write CELL.lef here instead of CELL_DIR")
    arguments = parser.parse_args(argv)
    if not arguments.cell_dirs and not arguments.site:
        parser.error("give at least one CELL_DIR or --site")

    try:
        if arguments.site:
            write_site_lef(arguments.site, arguments.template)
        for cell_dir in arguments.cell_dirs:
            directory = Path(cell_dir)
            cell = directory.resolve().name
            write_cell_lef(
                directory / f"{cell}.gds",
                directory / f"{cell}.cdl",
                Path(arguments.out or directory) / f"{cell}.lef",
                arguments.template,
            )
    except LefError as error:
        print(f"t12.lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
