"""usher wells: nwell and implants in their recorded forms, wells across abutment, gate clearance, clamp-diode
threshold, tap distance."""

import re
from functools import lru_cache

import klayout.db as db

from t12.tech.rules import RuleError, read_magic_rules
from t12.tech.template import um

from usher.lefdiff import Nets
from usher.report import Finding, UsherError, middle, number, pieces, span

CHECK = "wells"
SWAPPED = ("nsdm", "psdm")
LATCHUP = {"ndiff": ("LU.2", "nsdm", "psdm"), "pdiff": ("LU.3", "psdm", "nsdm")}
_DISTANCE = re.compile(r"<\s*(\d+(?:\.\d+)?)\s*um\b")


def _text(nanometres):
    return number(um(nanometres))


def _finding(cell, box, message):
    """A finding at the middle of box."""
    x, y = middle(box)
    return Finding(CHECK, cell.name, um(x), um(y), message)


def _differences(cell, layer, actual, expected, form):
    findings = []
    for box in pieces(expected - actual):
        findings.append(_finding(cell, box, f"{layer} is missing over {span(box)}; {form}"))
    for box in pieces(actual - expected):
        findings.append(_finding(cell, box, f"{layer} lies outside its recorded form over {span(box)}; {form}"))
    return findings


# nwell
def _nwell_box(tech, box):
    wells = tech.wells
    return db.Box(box.left - wells.extension, box.bottom + wells.boundary,
                  box.right + wells.extension, box.top + wells.extension)


def _nwell(cell, box):
    wells = cell.tech.wells
    form = (f"the recorded nwell runs from y {_text(wells.boundary)} um to {_text(wells.extension)} um past "
            f"the top edge and {_text(wells.extension)} um past both side edges")
    return _differences(cell, "nwell", cell.region("nwell").merged(), db.Region(_nwell_box(cell.tech, box)), form)


# implant and threshold layers
def _band_box(implant, box, height):
    bottom = box.bottom + implant.bottom - (implant.end_extension if implant.bottom == 0 else 0)
    top = box.bottom + implant.top + (implant.end_extension if implant.top == height else 0)
    return db.Box(box.left, bottom, box.right, top)


def _band_form(implant):
    extension = f", {_text(implant.end_extension)} um past the cell edge it reaches" if implant.end_extension else ""
    return (f"the recorded band runs from y {_text(implant.bottom)} to {_text(implant.top)} um "
            f"from side edge to side edge{extension}")


def _tap_keep(tech, bands):
    try:
        return max(round(tech.rules.value(f"{name}.2") * 1000) for name in bands)
    except RuleError as error:
        raise UsherError(error) from None


def _tap_bands(cell, box, bands):
    """A tap cell swaps the nsdm and psdm bands under the taps but for a strip of the wider spacing at each end."""
    keep = _tap_keep(cell.tech, bands)
    first, second = bands
    other = {first: second, second: first}
    expected = {name: db.Region() for name in bands}
    for name, implant in bands.items():
        band = _band_box(implant, box, cell.tech.site_height)
        if band.height() < 3 * keep:
            raise UsherError(f"the {name} band from {_text(band.bottom)} to {_text(band.top)} um cannot hold two "
                             f"{_text(keep)} um strips and a swapped part")
        expected[name].insert(db.Box(band.left, band.bottom, band.right, band.bottom + keep))
        expected[other[name]].insert(db.Box(band.left, band.bottom + keep, band.right, band.top - keep))
        expected[name].insert(db.Box(band.left, band.top - keep, band.right, band.top))
    form = f"under the taps the bands swap but for a {_text(keep)} um strip at each end"
    findings = []
    regions = {name: cell.region(name).merged() for name in bands}
    for overlap in pieces(regions[first] & regions[second]):
        findings.append(_finding(cell, overlap, f"{first} and {second} overlap over {span(overlap)}"))
    for name in bands:
        findings += _differences(cell, name, regions[name], expected[name].merged(), form)
    return findings


def _bands(cell, box):
    implants = cell.tech.implants
    bands = {name: implant for name, implant in implants.items() if implant.form == "band"}
    findings = []
    if not cell.region("tap").is_empty():
        if not all(name in bands for name in SWAPPED):
            raise UsherError(f"tap cell {cell.name}: the tech file records no nsdm and psdm bands to swap")
        findings += _tap_bands(cell, box, {name: bands.pop(name) for name in SWAPPED})
    for name, implant in bands.items():
        expected = db.Region(_band_box(implant, box, cell.tech.site_height))
        findings += _differences(cell, name, cell.region(name).merged(), expected, _band_form(implant))
    return findings


def _edge(box, side):
    return {
        "left": db.Box(box.left, box.bottom, box.left, box.top),
        "right": db.Box(box.right, box.bottom, box.right, box.top),
        "bottom": db.Box(box.left, box.bottom, box.right, box.bottom),
        "top": db.Box(box.left, box.top, box.right, box.top),
    }[side]


def _insets(cell, box):
    findings = []
    for name, implant in cell.tech.implants.items():
        if implant.form != "inset":
            continue
        for shape in pieces(cell.region(name)):
            for side, clearance, limit in (
                ("left", shape.left - box.left, implant.side_clearance),
                ("right", box.right - shape.right, implant.side_clearance),
                ("bottom", shape.bottom - box.bottom, implant.end_clearance),
                ("top", box.top - shape.top, implant.end_clearance),
            ):
                if clearance < limit:
                    findings.append(_finding(cell, _edge(shape, side),
                                             f"{name} {span(shape)} is {_text(clearance)} um inside the {side} "
                                             f"edge, below the recorded {_text(limit)} um"))
    return findings


def _gates(cell, box):
    limit = cell.tech.gate_clearance
    findings = []
    for gate in pieces(cell.region("poly") & cell.region("diff")):
        for side, clearance in (("left", gate.left - box.left), ("right", box.right - gate.right)):
            if clearance < limit:
                findings.append(_finding(cell, _edge(gate, side),
                                         f"gate {span(gate)} is {_text(clearance)} um from the {side} edge, "
                                         f"below the recorded {_text(limit)} um"))
    return findings


# clamp diodes
def _beside(box):
    """Strips 1 nm wide just outside each edge of a box, corners left out."""
    return db.Region([db.Box(box.left - 1, box.bottom, box.left, box.top),
                      db.Box(box.right, box.bottom, box.right + 1, box.top),
                      db.Box(box.left, box.bottom - 1, box.right, box.bottom),
                      db.Box(box.left, box.top, box.right, box.top + 1)])


def _inner_point(polygon):
    return middle(polygon.decompose_trapezoids()[0].bbox())


def diode_gates(cell):
    """Gates (poly over diff) whose net is also the net of a source or drain piece beside them."""
    tech = cell.tech
    gates = sorted((cell.region("poly") & cell.region("diff")).merged().each(),
                   key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    if not gates:
        return []
    conductors = {name for pair in tech.connect for name in pair}
    if tech.cut_by.get("diff") != "poly" or not {"diff", "poly"} <= conductors:
        raise UsherError(f"usher {CHECK}: gates.diode_threshold needs diff and poly among the conductors of "
                         "usher.connect and diff cut by poly in usher.cut_by, so that source and drain are apart")
    if cell.gds.dbu != 0.001:
        raise UsherError(f"usher {CHECK} traces the nets of clamp diodes at 0.001 um only, and {cell.name} "
                         f"is at {cell.gds.dbu} um")
    nets = Nets(cell)
    found = []
    for gate in gates:
        net = nets.probe("poly", *_inner_point(gate))
        if net is None:
            continue
        for piece in nets.layers["diff"].interacting(_beside(gate.bbox())).each():
            other = nets.probe("diff", *_inner_point(piece))
            if other is not None and other.cluster_id == net.cluster_id:
                found.append(gate)
                break
    return found


def _diodes(cell):
    layer = cell.tech.diode_threshold
    threshold = cell.region(layer)
    findings = []
    for gate in diode_gates(cell):
        if not (db.Region(gate) - threshold).is_empty():
            findings.append(_finding(cell, gate.bbox(), f"gate {span(gate.bbox())} of a diode-connected transistor "
                                                        f"is not wholly under {layer}, the threshold layer recorded "
                                                        "for clamp diodes"))
    return findings


def check_cell(cell):
    """The recorded forms of one cell; a cell without a boundary has nothing to place them against."""
    tech = cell.tech
    tech.need("wells", CHECK)
    tech.need("implants", CHECK)
    if cell.gds is None:
        return []
    if cell.boundary is None:
        return [Finding(CHECK, cell.name, 0, 0, "no boundary to place the recorded forms against")]
    box = cell.boundary.box
    findings = _nwell(cell, box) + _bands(cell, box) + _insets(cell, box)
    if tech.gate_clearance is not None:
        findings += _gates(cell, box)
    if tech.diode_threshold is not None:
        findings += _diodes(cell)
    return findings


# nwell across abutment
def _strip(region, window, shift):
    """The region inside window, moved by shift, as a sorted tuple of (left, bottom, right, top)."""
    return tuple(sorted((box.left, box.bottom, box.right, box.top)
                        for box in _boxes((region & db.Region(window)).moved(shift))))


def _region(strip, transform=None):
    region = db.Region([db.Box(*box) for box in strip])
    return region if transform is None else region.transformed(transform)


def _apart(first, second):
    """Pieces of the joined nwell of two strips that hold the nwell of only one of them."""
    apart = []
    for piece in (first + second).merged().each():
        alone = db.Region(piece)
        if (alone & first).is_empty() != (alone & second).is_empty():
            apart.append(piece.bbox())
    return sorted(apart, key=lambda box: (box.bottom, box.left, box.top, box.right))


def _side_strips(cell, box, depth):
    nwell = cell.region("nwell")
    bottom, top = box.bottom - box.height(), box.top + box.height()
    left = db.Box(box.left - depth, bottom, box.left + depth, top)
    right = db.Box(box.right - depth, bottom, box.right + depth, top)
    return (_strip(nwell, left, db.Vector(-box.left, -box.bottom)),
            _strip(nwell, right, db.Vector(-box.right, -box.bottom)))


def _top_columns(cell, box, depth, site):
    """The nwell along the top edge, cut into site columns, each moved to the origin."""
    nwell = cell.region("nwell")
    columns = []
    for left in range(box.left, box.right, site):
        window = db.Box(left, box.top - depth, left + site, box.top + depth)
        columns.append(_strip(nwell, window, db.Vector(-left, -box.top)))
    return columns


def _continuity(cells):
    """Every distinct pair of side strips and of top columns, each junction run once."""
    measured = [cell for cell in cells if cell.gds is not None and cell.boundary is not None]
    if not measured:
        return []
    tech = measured[0].tech
    depth = site = tech.site_width
    lefts, rights, tops = {}, {}, {}
    for cell in sorted(measured, key=lambda cell: cell.name):
        box = cell.boundary.box
        left, right = _side_strips(cell, box, depth)
        lefts.setdefault(left, cell)
        rights.setdefault(right, cell)
        for column in _top_columns(cell, box, depth, site):
            tops.setdefault(column, cell)

    # side by side
    findings = []
    for right, first in rights.items():
        for left, second in lefts.items():
            apart = _apart(_region(right), _region(left))
            if apart:
                box = first.boundary.box
                findings.append(Finding(CHECK, first.name, um(box.right), um(box.bottom + middle(apart[0])[1]),
                                        f"nwell does not join across the right edge when {second.name} abuts it, "
                                        f"over {span(apart[0])} of the junction"))

    # across the shared top rail, under a flipped row
    flip = db.ICplxTrans(db.Trans.M0)
    for column, first in tops.items():
        for other, second in tops.items():
            apart = _apart(_region(column), _region(other, flip))
            if apart:
                box = first.boundary.box
                findings.append(Finding(CHECK, first.name, um(box.left + middle(apart[0])[0]), um(box.top),
                                        f"nwell does not join across the top rail under a flipped {second.name}, "
                                        f"over {span(apart[0])} of a site column"))
    return findings


# tap distance
@lru_cache(maxsize=None)
def latchup(path):
    """Latchup distances in nm by diffusion kind, from the messages of the Magic tech file."""
    if path is None:
        raise UsherError("usher wells: the tech file names no Magic tech file (decks.magic) for the latchup rule")
    try:
        rules = read_magic_rules(path)
        distances = {}
        for kind, (name, _, _) in LATCHUP.items():
            [rule] = rules.messages(name)
            match = _DISTANCE.search(rule.message)
            if match is None:
                raise UsherError(f"{rule.place}: rule {name} states no distance in {rule.message!r}")
            distances[kind] = round(float(match.group(1)) * 1000)
        return distances
    except (RuleError, ValueError) as error:
        raise UsherError(f"latchup rule: {error}") from None


def _boxes(region):
    return [piece.bbox() for polygon in region.merged().each() for piece in polygon.decompose_trapezoids()]


def _contacts(tap):
    """Centres of the tap cell's licon on tap, by the diffusion kind that each one serves; a kind without is left out."""
    box = tap.boundary.box
    on_tap = tap.region("licon1") & tap.region("tap")
    found = {}
    for kind, (_, _, implant) in LATCHUP.items():
        centres = sorted({(x - box.left, y - box.bottom)
                          for x, y in (middle(piece) for piece in _boxes(on_tap & tap.region(implant)))})
        if not centres:
            continue
        columns = sorted({x for x, _ in centres})
        if len(columns) > 1:
            raise UsherError(f"tap cell {tap.name} has {implant} tap contacts in {len(columns)} columns; "
                             "usher's tap distance takes one column a kind")
        found[kind] = (columns[0], sorted({y for _, y in centres}))
    return found


def _farthest_y(low, high, levels):
    """Greatest distance from any y in [low, high] to the nearest of levels, and that y."""
    candidates = [low, high] + [(a + b) / 2 for a, b in zip(levels, levels[1:]) if low <= (a + b) / 2 <= high]
    return max((min(abs(y - level) for level in levels), y) for y in candidates)


def _farthest_x(low, high, column, pitch):
    """Greatest distance from any x in [low, high] to the nearer tap column, and that x."""
    middle = column + pitch / 2
    candidates = [x for x in (low, high, middle) if low <= x <= high]
    return max((min(abs(x - column), abs(x - column - pitch)), x) for x in candidates)


def _tap_distance(cell, contacts, pitch, tap_width, site):
    """{kind: (distance, x, y)} of the cell's diffusion farthest from a tap in the row, at its worst placement.

    None when the cell does not fit between two taps; a kind that the cell does not draw is left out.
    """
    box = cell.boundary.box
    places = range(tap_width, pitch - box.width() + 1, site)
    if not places:
        return None
    worst = {}
    for kind, (_, implant, _) in LATCHUP.items():
        column, levels = contacts[kind]
        for piece in _boxes(cell.region("diff") & cell.region(implant)):
            low, high = piece.left - box.left, piece.right - box.left
            distance_y, y = _farthest_y(piece.bottom - box.bottom, piece.top - box.bottom, levels)
            for place in places:
                distance_x, x = _farthest_x(place + low, place + high, column, pitch)
                candidate = (max(distance_x, distance_y), x - place, y)
                if kind not in worst or candidate > worst[kind]:
                    worst[kind] = candidate
    return worst


def _uncontacted(tap, missing):
    """A finding for each kind of tap without licon, on its lowest tap diffusion, or at the corner if it has none."""
    findings = []
    for kind in missing:
        implant = LATCHUP[kind][2]
        diffusions = pieces(tap.region("tap") & tap.region(implant))
        if not diffusions:
            box = tap.boundary.box
            findings.append(Finding(CHECK, tap.name, um(box.left), um(box.bottom),
                                    f"the tap cell draws no tap under {implant}, so no tap distance can be measured"))
            continue
        first = diffusions[0]
        more = f" (first of {len(diffusions)} pieces)" if len(diffusions) > 1 else ""
        findings.append(_finding(tap, first, f"the tap cell has no licon on its {implant} tap {span(first)}{more}, "
                                             "so no tap distance can be measured"))
    return findings


def _tap_findings(library, cells):
    tech = library.tech
    taps = tech.need("taps", CHECK)
    rules = latchup(tech.magic)
    tap = library.cell(taps.cell)
    if tap.gds is None or tap.boundary is None:
        raise UsherError(f"tap cell {taps.cell} has no layout or no boundary")
    contacts = _contacts(tap)
    missing = [kind for kind in LATCHUP if kind not in contacts]
    if missing:
        return _uncontacted(tap, missing), []
    tap_width = tap.boundary.box.width()
    findings = []
    farthest = None
    for cell in cells:
        if cell.gds is None or cell.boundary is None or cell.name == taps.cell:
            continue
        box = cell.boundary.box
        bare = cell.region("diff") - cell.region("nsdm") - cell.region("psdm")
        for piece in pieces(bare)[:1]:
            findings.append(_finding(cell, piece, f"diff {span(piece)} lies under neither nsdm nor psdm, so no "
                                                  "latchup rule applies to it"))
        worst = _tap_distance(cell, contacts, taps.pitch, tap_width, tech.site_width)
        if worst is None:
            findings.append(Finding(CHECK, cell.name, um(box.right), um(box.bottom),
                                    f"a cell {_text(box.width())} um wide does not fit between taps "
                                    f"{_text(taps.pitch)} um apart"))
            continue
        for kind, (distance, x, y) in worst.items():
            rule = LATCHUP[kind][0]
            if farthest is None or distance > farthest[0] or distance == farthest[0] and cell.name < farthest[1]:
                farthest = (distance, cell.name, rule)
            if distance > rules[kind]:
                findings.append(Finding(CHECK, cell.name, um(box.left + x), um(box.bottom + y),
                                        f"{kind} lies {_text(distance)} um from the nearest {tap.name} contact "
                                        f"with taps every {_text(taps.pitch)} um, beyond {rule} "
                                        f"({_text(rules[kind])} um)"))
    notes = []
    if farthest is not None:
        notes.append(f"tap distance: the farthest diffusion lies {_text(farthest[0])} um from a tap contact, in "
                     f"{farthest[1]} ({farthest[2]}, taps every {_text(taps.pitch)} um)")
    return findings, notes


def check_library(library):
    """Findings and notes of every cell of the library."""
    tech = library.tech
    tech.need("wells", CHECK)
    tech.need("taps", CHECK)
    findings = []
    notes = []
    for cell in library.cells:
        findings += check_cell(cell)
    findings += _continuity(library.cells)
    taps, tap_notes = _tap_findings(library, library.cells)
    findings += taps
    notes += tap_notes
    if tech.gate_clearance is None:
        notes.append("wells: the tech file records no gate clearance, so gates were not checked")
    if tech.diode_threshold is None:
        notes.append("wells: the tech file records no threshold layer for clamp diodes, so diode-connected "
                     "gates were not checked")
    return findings, notes
