"""Template geometry of a built t12 cell: implants, lvtn, gates, rails and boundary."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from t12.tech.layers import LayerError
from t12.tech.rules import RuleError
from t12.tech.template import TemplateError, load_template, nm


class GeometryError(Exception):
    def __init__(self, message):
        super().__init__(" ".join(str(message).splitlines()))


def _number(value):
    """A value in um, exact to the half nanometre of a centre."""
    return f"{value + 0.0:.4f}".rstrip("0").rstrip(".")


def _text(nanometres):
    return _number(nanometres / 1000)


def _span(box):
    return f"({_text(box.left)}, {_text(box.bottom)})-({_text(box.right)}, {_text(box.top)})"


@dataclass(frozen=True)
class Finding:
    rule: str
    cell: str
    x: float
    y: float
    message: str

    def __str__(self):
        return f"{self.cell} ({_number(self.x)}, {_number(self.y)}) {self.rule}: {self.message}"


class _Cell:
    """The one top cell of a GDS, flattened, with every coordinate in nanometres."""

    def __init__(self, path, template):
        self.path = Path(path)
        self.template = template
        if not self.path.is_file():
            raise GeometryError(f"no GDS at {self.path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            raise GeometryError(f"cannot read {self.path}: {error}") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise GeometryError(f"{self.path} holds {len(tops)} top cells, not one")
        self.cell = tops[0]
        self.name = self.cell.name

        # GDS units to nanometres
        scale = self.layout.dbu * 1000
        if scale < 1 - 1e-9 or abs(scale - round(scale)) > 1e-9:
            raise GeometryError(f"{self.path}: database unit {self.layout.dbu} um is not a whole number of nanometres")
        self.scale = db.ICplxTrans(round(scale))

        boundary = self.region("prBoundary", "boundary")
        if boundary.is_empty():
            layer, datatype = self.number("prBoundary", "boundary")
            raise GeometryError(f"{self.path}: cell {self.name} has no prBoundary ({layer}/{datatype})")
        polygons = list(boundary.each())
        if len(polygons) != 1 or not polygons[0].is_box():
            raise GeometryError(f"{self.path}: the prBoundary of cell {self.name} is not one rectangle")
        self.box = polygons[0].bbox()
        self.findings = []

    def number(self, name, purpose="drawing"):
        try:
            return self.template.layers.layer(name, purpose)
        except LayerError as error:
            raise GeometryError(error) from None

    def _index(self, name, purpose):
        return self.layout.find_layer(*self.number(name, purpose))

    def region(self, name, purpose="drawing"):
        index = self._index(name, purpose)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).transformed(self.scale).merged()

    def labels(self, name, purpose="label"):
        index = self._index(name, purpose)
        if index is None:
            return []
        return list(db.Texts(self.cell.begin_shapes_rec(index)).transformed(self.scale).each())

    def rule(self, name):
        try:
            return nm(self.template.rules.value(name))
        except (RuleError, TemplateError) as error:
            raise GeometryError(error) from None

    def find(self, rule, x, y, message):
        self.findings.append(Finding(rule, self.name, x / 1000, y / 1000, message))

    def find_over(self, rule, box, message):
        """A finding at the middle of box."""
        self.find(rule, (box.left + box.right) / 2, (box.bottom + box.top) / 2, message)

    def differences(self, rule, layer, actual, expected, what):
        for polygon in (expected - actual).each():
            box = polygon.bbox()
            self.find_over(rule, box, f"{layer} is missing over {_span(box)}; {what}")
        for polygon in (actual - expected).each():
            box = polygon.bbox()
            self.find_over(rule, box, f"{layer} lies outside its place over {_span(box)}; {what}")


def _edge(box, side):
    """One side of box as a degenerate box, so that its middle is the middle of that edge."""
    return {
        "left": db.Box(box.left, box.bottom, box.left, box.top),
        "right": db.Box(box.right, box.bottom, box.right, box.top),
        "bottom": db.Box(box.left, box.bottom, box.right, box.bottom),
        "top": db.Box(box.left, box.top, box.right, box.top),
    }[side]


def _boundary(cell):
    site_width = nm(cell.template.site.width)
    site_height = nm(cell.template.site.height)
    box = cell.box
    if box.width() % site_width:
        cell.find_over("boundary.width", _edge(box, "right"),
                       f"width {_text(box.width())} um is not a whole number of {_text(site_width)} um sites")
    if box.height() != site_height:
        cell.find_over("boundary.height", _edge(box, "top"),
                       f"height {_text(box.height())} um is not the {_text(site_height)} um site height")


def _bands(cell):
    return {name: implant for name, implant in cell.template.implants.items() if implant.form == "band"}


def _band_box(cell, bottom, top):
    return db.Box(cell.box.left, cell.box.bottom + bottom, cell.box.right, cell.box.bottom + top)


def _tap_shapes(cell, bands):
    """Expected band shapes of a tap cell, each band swapped but for a strip at each of its ends."""
    if len(bands) != 2:
        raise GeometryError(f"a tap cell swaps two implant bands, the template has {', '.join(bands) or 'none'}")
    keep = max(cell.rule(f"{name}.2") for name in bands)
    first, second = bands
    other = {first: second, second: first}
    shapes = {name: db.Region() for name in bands}
    for name, implant in bands.items():
        bottom, top = nm(implant.bottom), nm(implant.top)
        if top - bottom < 3 * keep:
            raise GeometryError(f"{name} band from {implant.bottom} to {implant.top} um cannot hold two "
                                f"{_text(keep)} um strips and a swapped part")
        shapes[name].insert(_band_box(cell, bottom, bottom + keep))
        shapes[other[name]].insert(_band_box(cell, bottom + keep, top - keep))
        shapes[name].insert(_band_box(cell, top - keep, top))
    return {name: region.merged() for name, region in shapes.items()}, keep


def _implant_bands(cell):
    bands = _bands(cell)
    regions = {name: cell.region(name) for name in bands}

    if cell.region("tap").is_empty():
        for name, implant in bands.items():
            expected = db.Region(_band_box(cell, nm(implant.bottom), nm(implant.top)))
            what = f"the band runs from y {_text(nm(implant.bottom))} to {_text(nm(implant.top))} um from edge to edge"
            cell.differences(f"{name}.band", name, regions[name], expected, what)
        return

    # tap cell
    expected, keep = _tap_shapes(cell, bands)
    everything = db.Region()
    for region in regions.values():
        everything += region
    cell_box = db.Box(cell.box.left, cell.box.bottom,
                      cell.box.right, cell.box.bottom + nm(cell.template.site.height))
    names = " and ".join(bands)
    for polygon in (db.Region(cell_box) - everything).each():
        box = polygon.bbox()
        cell.find_over("implant.cover", box, f"neither {names} covers {_span(box)} in a tap cell")
    first, second = regions.values()
    for polygon in (first & second).each():
        box = polygon.bbox()
        cell.find_over("implant.overlap", box, f"{names} overlap over {_span(box)}")
    for name in bands:
        what = f"under the taps the bands swap but for a {_text(keep)} um strip at each end"
        cell.differences(f"{name}.band", name, regions[name], expected[name], what)


def _insets(cell):
    box = cell.box
    for name, implant in cell.template.implants.items():
        if implant.form != "inset":
            continue
        side = nm(implant.side_clearance)
        end = nm(implant.end_clearance)
        for polygon in cell.region(name).each():
            shape = polygon.bbox()
            for edge, clearance, limit in (
                ("left", shape.left - box.left, side),
                ("right", box.right - shape.right, side),
                ("bottom", shape.bottom - box.bottom, end),
                ("top", box.top - shape.top, end),
            ):
                if clearance < limit:
                    cell.find_over(f"{name}.inset", _edge(shape, edge),
                                   f"{name} {_span(shape)} is {_text(clearance)} um inside the {edge} edge, "
                                   f"below {_text(limit)} um")


def _gates(cell):
    limit = nm(cell.template.gate_edge_clearance)
    box = cell.box
    gates = cell.region("poly") & cell.region("diff")
    for polygon in gates.merged().each():
        gate = polygon.bbox()
        for edge, clearance in (("left", gate.left - box.left), ("right", box.right - gate.right)):
            if clearance < limit:
                cell.find_over("gate.edge", _edge(gate, edge),
                               f"gate {_span(gate)} is {_text(clearance)} um from the {edge} edge, below {_text(limit)} um")


def _full_width(cell, region, y):
    """Bottom and top of the rows around y where region spans the cell from side to side.

    When the row at y is not spanned, returns None and the leftmost gap in that row.
    """
    row = db.Region(db.Box(cell.box.left, y, cell.box.right, y + 1)) - region
    if not row.is_empty():
        gap = min((piece.bbox() for piece in row.each()), key=lambda box: box.left)
        return None, db.Box(gap.left, y, gap.right, y)

    extent = region.bbox()
    window = db.Region(db.Box(cell.box.left, extent.bottom, cell.box.right, extent.top))
    holes = [hole.bbox() for hole in (window - region).each()]
    low = max([hole.top for hole in holes if hole.top <= y], default=extent.bottom)
    high = min([hole.bottom for hole in holes if hole.bottom > y], default=extent.top)
    return (low, high), None


def _rail(cell, rail, kind):
    rule = f"rail.{rail.name}"
    centre = cell.box.bottom + nm(rail.y)
    half = nm(rail.width) // 2
    expected = (centre - half, centre + half)
    region = cell.region(rail.layer)
    labels = [label for label in cell.labels(rail.layer) if label.string == rail.name]
    if not labels:
        cell.find(rule, (cell.box.left + cell.box.right) / 2, centre, f"no {rail.name} label on {rail.layer}.label")
        return

    seen = set()
    for label in labels:
        point = label.position()
        band, gap = _full_width(cell, region, point.y)
        if band is None:
            cell.find_over(rule, gap,
                           f"{rail.layer} at the {rail.name} label ({_text(point.x)}, {_text(point.y)}) "
                           f"does not span the cell from x {_text(cell.box.left)} to {_text(cell.box.right)}")
            continue
        if band in seen:
            continue
        seen.add(band)
        if band == expected:
            continue
        low, high = band
        cell.find(rule, (cell.box.left + cell.box.right) / 2, (low + high) / 2,
                  f"{kind} {rail.name} runs from y {_text(low)} to {_text(high)} um, "
                  f"centre {_text((low + high) / 2)} width {_text(high - low)}; "
                  f"expected centre {_text(centre)} width {_text(2 * half)}")


def _rails(cell):
    for rail in cell.template.rails.values():
        _rail(cell, rail, "supply rail")
    for rail in cell.template.power_clock.values():
        _rail(cell, rail, "power-clock rail")


def check_cell(gds_path, template) -> list[Finding]:
    """Template geometry findings of the built cell in gds_path; an unreadable cell raises GeometryError."""
    cell = _Cell(gds_path, template)
    _boundary(cell)
    _implant_bands(cell)
    _insets(cell)
    _gates(cell)
    _rails(cell)
    return cell.findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m t12.tech.geometry",
                                     description="Check built t12 cells against the template geometry.")
    parser.add_argument("gds", nargs="+", help="built cell GDS")
    parser.add_argument("--tech", help="template TOML (default: the checkout's tech/t12.toml)")
    args = parser.parse_args(argv)

    try:
        template = load_template(args.tech)
    except TemplateError as error:
        print(f"t12.geometry: {error}", file=sys.stderr)
        return 2

    failed = False
    found = False
    for path in args.gds:
        try:
            findings = check_cell(path, template)
        except GeometryError as error:
            print(f"t12.geometry: {error}", file=sys.stderr)
            failed = True
            continue
        for finding in findings:
            print(finding)
        found = found or bool(findings)
    if failed:
        return 2
    return 1 if found else 0


if __name__ == "__main__":
    raise SystemExit(main())
