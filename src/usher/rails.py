"""usher rails: supply rails on the cell edges, power clocks on their own tracks and apart from the supplies."""

import klayout.db as db

from t12.tech.template import um

from usher.lefdiff import Nets
from usher.report import Finding, middle, number, part_of, parts, pieces, span

CHECK = "rails"


def _text(nanometres):
    return number(um(nanometres))


def _band(box, rail):
    centre = box.bottom + rail.y
    return db.Box(box.left, centre - rail.width // 2, box.right, centre + rail.width // 2)


def _full_width(region, box, y):
    """(bottom, top) of the rows around y where region spans the cell from side to side, or None."""
    if not (db.Region(db.Box(box.left, y, box.right, y + 1)) - region).is_empty():
        return None
    extent = region.bbox()
    window = db.Region(db.Box(box.left, extent.bottom, box.right, extent.top))
    holes = [hole.bbox() for hole in (window - region).each()]
    low = max([hole.top for hole in holes if hole.top <= y], default=extent.bottom)
    high = min([hole.bottom for hole in holes if hole.bottom > y], default=extent.top)
    return low, high


def _labels(cell, name):
    return [(layer, x, y) for layer in cell.tech.metals for text, x, y in cell.labels(layer) if text == name]


def _row_bands(cell, rails):
    """(rail, band) of each rail in every row, a band that two rows share taken once."""
    found = []
    for frame in cell.row_frames():
        for rail in rails:
            band = db.Region(_band(cell.row_box, rail)).transformed(frame).bbox()
            if (rail, band) not in found:
                found.append((rail, band))
    return found


def _rail(cell, box, rail, band, kind, bands):
    """A rail of the recorded width across the cell, with a label of its name on it."""
    findings = []
    drawn = cell.region(rail.layer).merged()
    where = f"{kind} {rail.name}"
    for gap, part, count in parts(db.Region(band) - drawn):
        findings.append(Finding(CHECK, cell.name, *map(um, middle(gap)),
                                f"{where} is missing over {span(gap)}{part_of(part, count)}; the recorded "
                                f"{rail.layer} rail runs from y "
                                f"{_text(band.bottom - box.bottom)} to {_text(band.top - box.bottom)} um across "
                                f"the cell"))
    rows = _full_width(drawn, box, (band.bottom + band.top) // 2)
    if rows is not None and rows != (band.bottom, band.top):
        low, high = rows
        findings.append(Finding(CHECK, cell.name, um(middle(band)[0]), um((low + high) / 2),
                                f"{where} runs from y {_text(low - box.bottom)} to {_text(high - box.bottom)} um, "
                                f"not the recorded {_text(band.bottom - box.bottom)} to "
                                f"{_text(band.top - box.bottom)} um"))

    labels = _labels(cell, rail.name)
    if not any(layer == rail.layer and band.contains(db.Point(x, y)) for layer, x, y in labels):
        findings.append(Finding(CHECK, cell.name, *map(um, middle(band)),
                                f"no {rail.name} label on {rail.layer} over its rail"))

    # a supply label may also sit on other layers of its net; a power-clock label only on its rail
    for layer, x, y in labels:
        point = db.Point(x, y)
        if any(name == rail.name and place.contains(point) for name, place in bands):
            continue
        other = next((name for name, place in bands if name != rail.name and place.contains(point)), None)
        if other is not None:
            findings.append(Finding(CHECK, cell.name, um(x), um(y),
                                    f"{rail.name} label on {layer} lies on the {other} rail"))
        elif kind == "power clock":
            findings.append(Finding(CHECK, cell.name, um(x), um(y), f"{rail.name} label on {layer} lies off its rail"))
    return findings


def _port(cell, rail, band):
    """The LEF pin of a power clock carries its recorded USE and covers its rail."""
    ports = cell.pins.get(rail.name, {})
    port = ports.get(rail.layer)
    findings = []
    pin = cell.lef_pins.get(rail.name)
    recorded = cell.tech.use(rail.name)
    if pin is not None and pin.use not in ("POWER", "GROUND"):
        findings.append(Finding(CHECK, cell.name, *map(um, middle(band)),
                                f"the LEF pin {rail.name} is not a power or ground pin"))
    elif pin is not None and pin.use != recorded:
        findings.append(Finding(CHECK, cell.name, *map(um, middle(band)),
                                f"the LEF pin {rail.name} is USE {pin.use}, where the tech file records "
                                f"USE {recorded}"))
    if port is None:
        return findings + [Finding(CHECK, cell.name, *map(um, middle(band)),
                                   f"the LEF has no {rail.layer} port of {rail.name}")]
    for gap, part, count in parts(db.Region(band) - port):
        findings.append(Finding(CHECK, cell.name, *map(um, middle(gap)),
                                f"the LEF port of {rail.name} leaves {span(gap)}{part_of(part, count)} of its rail "
                                "uncovered"))
    return findings


def _apart(cell, clocks, supplies):
    """No power-clock shape over a supply rail, and no power-clock net joined to a supply."""
    findings = []
    nets = Nets(cell)
    supply_nets = {}
    for rail in dict.fromkeys(rail for rail, _ in supplies):
        for layer, x, y in _labels(cell, rail.name):
            net = nets.probe(layer, x, y)
            if net is not None:
                supply_nets.setdefault(net.cluster_id, rail.name)
    for rail, band in clocks:
        clock_nets = {}
        for layer, x, y in _labels(cell, rail.name):
            net = nets.probe(layer, x, y)
            if net is not None:
                clock_nets[net.cluster_id] = net
        for cluster, name in sorted(supply_nets.items(), key=lambda item: item[1]):
            if cluster in clock_nets:
                findings.append(Finding(CHECK, cell.name, *map(um, middle(band)),
                                        f"{rail.name} is the same net as {name}"))
        for layer in cell.tech.metals:
            shapes = nets.shapes(clock_nets.values(), layer)
            for supply, place in supplies:
                over = shapes & db.Region(place)
                for piece in pieces(over)[:1]:
                    findings.append(Finding(CHECK, cell.name, *map(um, middle(piece)),
                                            f"{layer} of {rail.name} lies over the {supply.name} rail, "
                                            f"{span(piece)}"))
    return findings


def check_cell(cell):
    tech = cell.tech
    rails = tech.need("rails", CHECK)
    if cell.gds is None:
        return []
    if cell.boundary is None:
        return [Finding(CHECK, cell.name, 0, 0, "no boundary to place the recorded rails against")]
    box = cell.boundary.box
    supplies = _row_bands(cell, rails.values())
    clocks = _row_bands(cell, tech.power_clocks.values())
    bands = [(rail.name, band) for rail, band in [*supplies, *clocks]]
    findings = []
    for rail, band in supplies:
        findings += _rail(cell, box, rail, band, "supply rail", bands)
    for rail, band in clocks:
        findings += _rail(cell, box, rail, band, "power clock", bands)
        if cell.lef is not None:
            findings += _port(cell, rail, band)
    if clocks:
        findings += _apart(cell, clocks, supplies)
    return findings


def check_library(library):
    tech = library.tech
    tech.need("rails", CHECK)
    findings = [finding for cell in library.cells for finding in check_cell(cell)]
    notes = [] if tech.power_clocks else ["rails: this library has no power clocks to check"]
    return findings, notes
