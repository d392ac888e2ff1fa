"""usher lefdiff: the LEF abstract against the layout, compared by net rather than by equal shapes."""

import klayout.db as db

from t12.tech.template import um

from usher import liberty
from usher.report import Finding, UsherError, number

CHECK = "lefdiff"
WELLS = ("nwell", "pwell")
NO_LIBERTY = "lefdiff: the tech file records no Liberty, so pin directions were not checked"


def _size(box):
    return f"{number(um(box.width()))} x {number(um(box.height()))} um"


def _first(region):
    """The first piece of a region by (bottom, left), so that the report does not follow shape order."""
    boxes = sorted((polygon.bbox() for polygon in region.merged().each()),
                   key=lambda box: (box.bottom, box.left, box.top, box.right))
    return boxes[0], len(boxes)


def _port_centre(ports):
    """Centre of a pin's first port rectangle by (bottom, left).

    KLayout does not keep the LEF order of a pin's shapes (a POLYGON written after two RECTs
    comes back first), so the least corner picks the rectangle. A polygon counts as the
    rectangles it splits into.
    """
    boxes = [piece.bbox() for region in ports.values() for polygon in region.each()
             for piece in polygon.decompose_trapezoids()]
    box = min(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))
    return um(box.center().x), um(box.center().y)


def _layout_corner(cell):
    """Lower left of the cell's boundary, or of what it draws when it has none."""
    if cell.boundary is not None:
        return um(cell.boundary.box.left), um(cell.boundary.box.bottom)
    box = cell.gds_cell.dbbox()
    return (0, 0) if box.empty() else (box.left, box.bottom)


def _pieces(count):
    return "" if count == 1 else f" (first of {count} pieces)"


class Nets:
    """Nets of the drawn layout, found from the cell's labels."""

    def __init__(self, cell):
        tech = cell.tech
        if cell.gds.dbu != 0.001:
            raise UsherError(f"lefdiff reads GDS at 0.001 um only, and {cell.name} is at {cell.gds.dbu} um")
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(cell.gds, cell.gds_cell, []))
        names = {name for pair in tech.connect for name in pair} | set(tech.metals)
        self.layers = {}
        for name in sorted(names):
            index = cell.gds.find_layer(*tech.layer(name))
            region = self.netlist.make_layer(name) if index is None else self.netlist.make_layer(index, name)
            self.layers[name] = region
        for name, cutter in tech.cut_by.items():
            cutter_index = cell.gds.find_layer(*tech.layer(cutter))
            if cutter_index is not None:
                cut = self.layers[name] - db.Region(cell.gds_cell.begin_shapes_rec(cutter_index))
                self.netlist.register(cut, f"{name}_cut")
                self.layers[name] = cut
        for name in names:
            self.netlist.connect(self.layers[name])
        for lower, upper in tech.connect:
            self.netlist.connect(self.layers[lower], self.layers[upper])
        self.netlist.extract_netlist()

    def probe(self, layer, x, y):
        return self.netlist.probe_net(self.layers[layer], db.DPoint(um(x), um(y)))

    def shapes(self, nets, layer):
        region = db.Region()
        for net in nets:
            region += self.netlist.shapes_of_net(net, self.layers[layer], True)
        return region.merged()


def _size_findings(cell):
    boundary = cell.boundary
    outline = cell.outline
    if boundary is None:
        return [Finding(CHECK, cell.name, um(outline.left), um(outline.bottom),
                        "no boundary in the layout to set the LEF SIZE against")]
    if boundary.source == "LEF SIZE" or boundary.box == outline:
        return []
    return [Finding(CHECK, cell.name, um(outline.left), um(outline.bottom),
                    f"LEF SIZE {_size(outline)} at ({number(um(outline.left))}, {number(um(outline.bottom))}) "
                    f"differs from the boundary ({boundary.source}) {_size(boundary.box)} at "
                    f"({number(um(boundary.box.left))}, {number(um(boundary.box.bottom))})")]


def _stated(use):
    return f"USE {use}" if use else "no USE"


def _use_findings(cell):
    """Each supply pin's USE as the tech file records it, and no power or ground pin that it does not name.

    Power clocks are left to usher rails.
    """
    tech = cell.tech
    findings = []
    for name, pin in sorted(cell.lef_pins.items()):
        recorded = tech.use(name)
        if name in (tech.power_clocks or {}) or pin.use == recorded:
            continue
        if recorded == "SIGNAL":
            if pin.use not in ("POWER", "GROUND"):
                continue
            message = f"pin {name} is USE {pin.use} in the LEF, but the tech file records no supply of that name"
        else:
            message = f"supply pin {name} has {_stated(pin.use)} in the LEF, where the tech file records USE {recorded}"
        if name in cell.pins:
            where = _port_centre(cell.pins[name])
        else:
            where = um(cell.outline.left), um(cell.outline.bottom)
        findings.append(Finding(CHECK, cell.name, *where, message))
    return findings


def _direction(direction):
    return f"DIRECTION {direction}" if direction else "no DIRECTION"


def _wanted(pin):
    """The LEF directions that an input, output or inout pin of the Liberty may carry."""
    if pin.direction == "output":
        return ("OUTPUT", "OUTPUT TRISTATE") if pin.three_state else ("OUTPUT",)
    return ("INPUT",) if pin.direction == "input" else ("INOUT",)


def _direction_findings(cell, liberty_cells):
    """Each pin's DIRECTION against the tech file for supplies and the cell's Liberty pins for the others.

    An internal pin of the Liberty needs no LEF pin, and may not have one.
    """
    tech = cell.tech
    corner = um(cell.outline.left), um(cell.outline.bottom)
    stated = liberty_cells.get(cell.name)
    findings = []

    def add(name, message):
        where = _port_centre(cell.pins[name]) if name in cell.pins else corner
        findings.append(Finding(CHECK, cell.name, *where, message))

    # each LEF pin
    for name, pin in sorted(cell.lef_pins.items()):
        if name in tech.supplies:
            if pin.direction != tech.supply_direction:
                add(name, f"supply pin {name} has {_direction(pin.direction)} in the LEF, where the tech file "
                          f"records DIRECTION {tech.supply_direction}")
        elif stated is None:
            continue
        elif name not in stated.pins:
            kind = "names it only as a pg_pin, and the tech file records no supply of that name" \
                if name in stated.pg_pins else "has no pin of that name"
            add(name, f"pin {name} is a signal pin in the LEF, but the Liberty's cell {kind}")
        elif stated.pins[name].direction not in ("input", "output", "inout", "internal"):
            given = stated.pins[name].direction
            add(name, f"the Liberty gives pin {name} {f'direction {given}' if given else 'no direction'}, so its "
                      "DIRECTION is judged against nothing")
        elif stated.pins[name].direction == "internal":
            add(name, f"pin {name} is in the LEF, but the Liberty makes it an internal pin, which is no port")
        elif pin.direction not in _wanted(stated.pins[name]):
            wanted = " or ".join(f"DIRECTION {direction}" for direction in _wanted(stated.pins[name]))
            add(name, f"pin {name} has {_direction(pin.direction)} in the LEF, where the Liberty's direction "
                      f"{stated.pins[name].direction} needs {wanted}")

    # a cell that the Liberty lacks, or pins of its cell that the LEF lacks
    if stated is None:
        signals = sorted(name for name in cell.lef_pins if name not in tech.supplies)
        if signals:
            findings.append(Finding(CHECK, cell.name, *corner,
                                    f"the Liberty holds no cell {cell.name}, so the DIRECTION of "
                                    f"{', '.join(signals)} is judged against nothing"))
        return findings
    named = [name for name, pin in stated.pins.items() if pin.direction != "internal"] + list(stated.pg_pins)
    for name in sorted(set(named) - set(cell.lef_pins)):
        findings.append(Finding(CHECK, cell.name, *corner, f"the Liberty names pin {name}, which the LEF lacks"))
    return findings


def _well_layer_findings(cell):
    """Each well port of a pin that the tech file records inside nwell on nwell, and outside it on pwell."""
    tech = cell.tech
    findings = []
    for name, ports in sorted(cell.pins.items()):
        recorded = "nwell" if name in tech.inside_nwell else "pwell" if name in tech.outside_nwell else None
        for layer, region in sorted(ports.items()):
            if layer in WELLS and recorded not in (None, layer):
                box, count = _first(region)
                side = "inside" if recorded == "nwell" else "outside"
                findings.append(Finding(CHECK, cell.name, um(box.left), um(box.bottom),
                                        f"{layer} port of {name} over {_size(box)}{_pieces(count)} belongs on "
                                        f"{recorded}, because the tech file records {name} {side} nwell"))
    return findings


def _labels(cell):
    """Labels by name: (layer, x, y) on the metal and well layers."""
    tech = cell.tech
    found = {}
    for layer in [*tech.metals, *WELLS]:
        for text, x, y in cell.labels(layer):
            found.setdefault(text, []).append((layer, x, y))
    return found


def _port_findings(cell, nets, name, labels):
    tech = cell.tech
    findings = []
    pin_nets = {}
    for layer, x, y in labels:
        if layer in tech.metals:
            net = nets.probe(layer, x, y)
            if net is None:
                findings.append(Finding(CHECK, cell.name, um(x), um(y),
                                        f"label {name} lies on no drawn {layer}"))
            else:
                pin_nets[net.cluster_id] = net

    nwell = cell.region("nwell")
    for layer, region in sorted(cell.pins[name].items()):
        inside = name in tech.inside_nwell or (layer == "nwell" and name not in tech.outside_nwell)
        if layer in WELLS and inside:
            stray, what = region - nwell, "reaches outside nwell"
        elif layer in WELLS:
            stray, what = region & nwell, "overlaps nwell"
        elif layer in tech.metals:
            stray = region - nets.shapes(pin_nets.values(), layer)
            what = f"lies off the drawn {layer} of net {name}"
        else:
            box = region.bbox()
            findings.append(Finding(CHECK, cell.name, um(box.left), um(box.bottom),
                                    f"port of {name} is on {layer}, which is neither a metal nor a well"))
            continue
        if not stray.is_empty():
            box, count = _first(stray)
            findings.append(Finding(CHECK, cell.name, um(box.left), um(box.bottom),
                                    f"{layer} port of {name} {what} over {_size(box)}{_pieces(count)}"))

    # every label inside its pin's port on the label's layer, or on any layer where the pin has none there
    ports = cell.pins[name]
    for layer, x, y in labels:
        port = ports.get(layer) or sum(ports.values(), db.Region())
        where = layer if layer in ports else "/".join(sorted(ports))
        if not any(polygon.inside(db.Point(x, y)) for polygon in port.each()):
            findings.append(Finding(CHECK, cell.name, um(x), um(y),
                                    f"label {name} on {layer} lies outside the {where} port of {name}"))
    return findings


def _obstruction_findings(cell, nets):
    """Drawn metal that no port covers must lie under OBS, or a router may wire over it.

    Metal of a pin's net outside its port counts too: the rail li1 under a met1 supply port
    is as much an obstacle as an internal node.
    """
    findings = []
    for layer in cell.tech.metals:
        ports = sum((by_layer.get(layer, db.Region()) for by_layer in cell.pins.values()), db.Region())
        bare = nets.layers[layer].merged() - ports - cell.obstruction(layer)
        if not bare.is_empty():
            box, count = _first(bare)
            findings.append(Finding(CHECK, cell.name, um(box.left), um(box.bottom),
                                    f"{layer} under no port, {_size(box)}, is not covered by OBS{_pieces(count)}"))
    return findings


def check_library(library):
    """Findings of every cell, with pin directions judged against the Liberty that the tech file names."""
    tech = library.tech
    if tech.liberty is None:
        liberty_cells, notes = None, [NO_LIBERTY]
    else:
        liberty_cells = liberty.read(library.path / tech.liberty, [cell.name for cell in library.cells])
        notes = []
    return [finding for cell in library.cells for finding in check_cell(cell, liberty_cells)], notes


def check_cell(cell, liberty_cells=None) -> list[Finding]:
    """Findings of one cell, with its pin directions judged against the Liberty's cells where they are given."""
    if cell.lef is None:
        return [Finding(CHECK, cell.name, *_layout_corner(cell), "the layout has no LEF macro")]
    if cell.gds is None:
        return []

    findings = _size_findings(cell) + _use_findings(cell)
    if liberty_cells is not None:
        findings += _direction_findings(cell, liberty_cells)
    findings += _well_layer_findings(cell)
    labels = _labels(cell)
    nets = Nets(cell)
    for name in sorted(cell.pins):
        if name not in labels:
            findings.append(Finding(CHECK, cell.name, *_port_centre(cell.pins[name]),
                                    f"pin {name} has no label in the layout"))
            continue
        findings += _port_findings(cell, nets, name, labels[name])
    for name in sorted(set(labels) - set(cell.pins)):
        layer, x, y = labels[name][0]
        findings.append(Finding(CHECK, cell.name, um(x), um(y), f"label {name} on {layer} names no LEF pin"))
    findings += _obstruction_findings(cell, nets)
    return findings
