"""usher grid: shapes on the manufacturing grid, widths in whole sites, signal pins on their tracks."""

import klayout.db as db

from t12.tech.template import um

from usher.report import Finding, UsherError, number

CHECK = "grid"


def _offset(value, step):
    remainder = value % step
    return min(remainder, step - remainder)


def _points(polygon):
    yield from polygon.each_point_hull()
    for hole in range(polygon.holes()):
        yield from polygon.each_point_hole(hole)


def _vertex_findings(cell, where, polygons, step, scale):
    """One finding for a group of shapes: the count and the first off-grid vertex by (x, y)."""
    off = sorted({(point.x, point.y) for polygon in polygons for point in _points(polygon)
                  if point.x % step or point.y % step})
    if not off:
        return []
    x, y = off[0]
    offsets = [f"{axis} by {number(_offset(value, step) * scale / 1000)} um"
               for axis, value in (("x", x), ("y", y)) if value % step]
    count = f"{len(off)} vertices" if len(off) > 1 else "1 vertex"
    message = f"{count} of {where} off the {number(step * scale / 1000)} um grid, this one {' and '.join(offsets)}"
    return [Finding(CHECK, cell.name, x * scale / 1000, y * scale / 1000, message)]


def _gds_vertices(cell):
    layout = cell.gds
    scale = layout.dbu * 1000
    step = cell.tech.grid / scale
    if abs(step - round(step)) > 1e-9:
        raise UsherError(f"the GDS database unit {layout.dbu} um does not divide the {cell.tech.grid} nm grid")
    step = round(step)
    findings = []
    for index in layout.layer_indexes():
        shapes = cell.gds_cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
        polygons = [item.shape().polygon.transformed(item.trans()) for item in shapes.each()]
        info = layout.get_info(index)
        findings += _vertex_findings(cell, f"layer {info.layer}/{info.datatype}", polygons, step, scale)
    return findings


def _lef_vertices(cell):
    findings = []
    for index in cell.lef.layer_indexes():
        polygons = [shape.polygon for shape in cell.lef_cell.shapes(index).each() if not shape.is_text()]
        where = f"LEF {cell.lef.get_info(index).name}"
        findings += _vertex_findings(cell, where, polygons, cell.tech.grid, 1)
    return findings


def _whole_sites(cell, what, box):
    tech = cell.tech
    findings = []
    for size, site, axis in ((box.width(), tech.site_width, "width"), (box.height(), tech.site_height, "height")):
        over = size % site
        if over:
            message = (f"{what} {axis} {number(um(size))} um is not a whole number of "
                       f"{number(um(site))} um sites ({number(um(over))} um over {size // site})")
            findings.append(Finding(CHECK, cell.name, um(box.right), um(box.top), message))
    rows = box.height() // tech.site_height
    if tech.rows and not box.height() % tech.site_height and rows not in tech.rows:
        allowed = " or ".join(map(str, tech.rows))
        findings.append(Finding(CHECK, cell.name, um(box.right), um(box.top),
                                f"{what} is {rows} rows tall, and the tech file allows {allowed}"))
    return findings


def _sizes(cell):
    boundary = cell.boundary
    if boundary is None:
        sources = ", ".join(source if isinstance(source, str) else "{}/{}".format(*source)
                            for source in cell.tech.boundary)
        return [Finding(CHECK, cell.name, 0, 0, f"no boundary from any of {sources}")]
    findings = []
    if not boundary.rectangle:
        findings.append(Finding(CHECK, cell.name, um(boundary.box.left), um(boundary.box.bottom),
                                f"boundary on {boundary.source} is not one rectangle"))
    findings += _whole_sites(cell, f"boundary ({boundary.source})", boundary.box)
    if cell.lef is not None and boundary.source != "LEF SIZE":
        findings += _whole_sites(cell, "LEF SIZE", cell.outline)
    return findings


def _covered(region, centre, half, height):
    """Boxes of the column centre +- half that the region covers across its whole width, height or taller."""
    extent = region.bbox()
    column = db.Box(centre - half, extent.bottom, centre + half, extent.top)
    blocked = db.Region([db.Box(column.left, polygon.bbox().bottom, column.right, polygon.bbox().top)
                         for polygon in (db.Region(column) - region).each()])
    pieces = (db.Region(column) - blocked).merged()
    return sorted((polygon.bbox() for polygon in pieces.each() if polygon.bbox().height() >= height),
                  key=lambda box: box.bottom)


def strip_centres(region, width):
    """(low, high, box): x ranges where a strip width wide and tall can be centred inside the region.

    A strip starts or stops fitting only where one of its sides meets a vertical edge of the
    region, so the fit is tested at those positions and between them. Coordinates are doubled
    inside, so that centres of odd widths stay whole.
    """
    doubled = region.merged().transformed(db.ICplxTrans(2))
    if doubled.is_empty():
        return []
    edges = sorted({point.x for polygon in doubled.each() for point in polygon.each_point_hull()})
    candidates = sorted({edge + side * width for edge in edges for side in (-1, 1)})
    points = []
    for index, centre in enumerate(candidates):
        points.append(centre)
        if index + 1 < len(candidates):
            points.append((centre + candidates[index + 1]) // 2)

    ranges = []
    run = None
    for centre in points:
        boxes = _covered(doubled, centre, width, 2 * width)
        if boxes and run is None:
            run = [centre, centre, boxes[0]]
        elif boxes:
            run[1] = centre
        elif run is not None:
            ranges.append(run)
            run = None
    if run is not None:
        ranges.append(run)
    return [(low / 2, high / 2, box.transformed(db.ICplxTrans(0.5))) for low, high, box in ranges]


def _nearest(ranges, tracks):
    """(distance, track, box) of the strip position nearest a track; distance 0 means on track."""
    best = None
    for low, high, box in ranges:
        for track in tracks:
            distance = 0 if low <= track <= high else min(abs(track - low), abs(track - high))
            if best is None or (distance, track) < best[:2]:
                best = (distance, track, box)
    return best


def _pin_tracks(cell):
    tech = cell.tech
    findings = []
    width = cell.outline.width()
    tracks = tech.li1_tracks.positions(0, width)
    for name in cell.signal_pins:
        region = cell.pins[name].get(tech.pin_layer)
        if region is None:
            box = sum(cell.pins[name].values(), db.Region()).bbox()
            findings.append(Finding(CHECK, cell.name, um(box.left), um(box.bottom),
                                    f"pin {name} has no {tech.pin_layer} port, only "
                                    f"{', '.join(sorted(cell.pins[name]))}"))
            continue
        best = _nearest(strip_centres(region, tech.pin_width), tracks)
        strip = f"{tech.pin_layer} strip {number(um(tech.pin_width))} um wide"
        if best is None:
            box = region.bbox()
            findings.append(Finding(CHECK, cell.name, um(box.left), um(box.bottom),
                                    f"pin {name} holds no {strip} and as tall anywhere"))
        elif best[0]:
            distance, track, box = best
            findings.append(Finding(
                CHECK, cell.name, um(track), um(box.bottom),
                f"pin {name} holds no {strip} centred on a track; the nearest fits "
                f"{number(um(distance))} um from the track at x = {number(um(track))}"))
    return findings


def check_cell(cell) -> list[Finding]:
    """A macro without a layout is the library's finding, so only its LEF is checked here."""
    findings = []
    if cell.gds is not None:
        findings += _gds_vertices(cell)
    if cell.lef is not None:
        findings += _lef_vertices(cell)
    if cell.gds is not None:
        findings += _sizes(cell)
    elif cell.lef is not None:
        findings += _whole_sites(cell, "LEF SIZE", cell.outline)
    if cell.lef is not None and cell.tech.pin_layer is not None:
        findings += _pin_tracks(cell)
    return findings


def check_library(library):
    findings = [finding for cell in library.cells for finding in check_cell(cell)]
    notes = []
    if library.tech.pin_layer is None:
        notes.append("grid: the tech file records no pin tracks, so signal pins were not checked on tracks")
    return findings, notes
