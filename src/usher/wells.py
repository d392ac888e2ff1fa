"""usher wells: nwell and implants in their recorded forms within reach of the cell edges, wells across abutment,
gate clearance, clamp-diode threshold, tap distance."""

import re
from functools import lru_cache

import klayout.db as db

from t12.tech.rules import RuleError, read_magic_rules
from t12.tech.template import um

from usher.lefdiff import Nets
from usher.report import Finding, UsherError, middle, number, part_of, parts, pieces, span
from usher.tech import SWAPPED_TAP_BANDS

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


def _near_edges(outline, box, reach):
    """The edges of the outline that some part of box lies less than reach from, or beyond."""
    return [side for side, near in (("left", box.left < outline.left + reach),
                                    ("right", box.right > outline.right - reach),
                                    ("bottom", box.bottom < outline.bottom + reach),
                                    ("top", box.top > outline.top - reach)) if near]


def _edge_names(sides):
    if len(sides) == 1:
        return f"the {sides[0]} edge"
    return f"the {', '.join(sides[:-1])} and {sides[-1]} edges"


def _differences(cell, layer, actual, expected, form, reach=None):
    """Each rectangle of what is missing from the form and of what lies outside it.

    With a reach, a rectangle counts only when it lies within that distance of an edge of the
    cell's outer boundary, and the message names the edges.
    """
    if cell.rows > 1:
        form += f", in each of the cell's {cell.rows} rows, mirrored in turn"
    outline = cell.boundary.box
    findings = []
    for kind, region in (("is missing", expected - actual), ("lies outside its recorded form", actual - expected)):
        for box, part, count in parts(region):
            message = f"{layer} {kind} over {span(box)}{part_of(part, count)}; {form}"
            if reach is not None:
                sides = _near_edges(outline, box, reach)
                if not sides:
                    continue
                message += f"; within the {_text(reach)} um reach of {_edge_names(sides)}"
            findings.append(_finding(cell, box, message))
    return findings


def _rowed(cell, boxes):
    """Boxes drawn in the bottom row's frame, placed in every row of the cell."""
    region = db.Region()
    for frame in cell.row_frames():
        region += db.Region(boxes).transformed(frame)
    return region.merged()


# nwell
def _nwell_box(tech, box):
    wells = tech.wells
    return db.Box(box.left - wells.extension, box.bottom + wells.boundary,
                  box.right + wells.extension, box.top + wells.extension)


def _nwell(cell):
    wells = cell.tech.wells
    form = (f"the recorded nwell runs from y {_text(wells.boundary)} um to {_text(wells.extension)} um past "
            f"the top edge and {_text(wells.extension)} um past both side edges")
    expected = _rowed(cell, [_nwell_box(cell.tech, cell.row_box)])
    return _differences(cell, "nwell", cell.region("nwell").merged(), expected, form, wells.reach)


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


def _swapped_bands(cell, box, bands):
    """Expected boxes of nsdm and psdm under the taps, which swap but for a strip of the wider spacing at each end."""
    keep = _tap_keep(cell.tech, bands)
    first, second = bands
    other = {first: second, second: first}
    expected = {name: [] for name in bands}
    for name, implant in bands.items():
        band = _band_box(implant, box, cell.tech.site_height)
        if band.height() < 3 * keep:
            raise UsherError(f"the {name} band from {_text(band.bottom)} to {_text(band.top)} um cannot hold two "
                             f"{_text(keep)} um strips and a swapped part")
        expected[name].append(db.Box(band.left, band.bottom, band.right, band.bottom + keep))
        expected[other[name]].append(db.Box(band.left, band.bottom + keep, band.right, band.top - keep))
        expected[name].append(db.Box(band.left, band.top - keep, band.right, band.top))
    form = f"under the taps the bands swap but for a {_text(keep)} um strip at each end"
    return {name: (boxes, form) for name, boxes in expected.items()}


def _recorded_tap_bands(box, implants):
    """Expected boxes of the layers whose tap-cell bands the tech file records."""
    expected = {}
    for name, edges in implants.items():
        boxes = [db.Box(box.left, box.bottom + low, box.right, box.bottom + high) for low, high in edges]
        spans = " and ".join(f"{_text(low)} to {_text(high)}" for low, high in edges)
        expected[name] = (boxes, f"the recorded tap-cell form runs {name} from y {spans} um from side edge to "
                                 "side edge")
    return expected


def _tap_forms(cell, box, bands):
    """The tap cell's recorded forms of the layers that differ from the ordinary bands, taken out of bands."""
    implants = cell.tech.taps.implants if cell.tech.taps is not None else None
    if implants is None:
        for name in SWAPPED:
            bands.pop(name, None)
        return {}
    if implants == SWAPPED_TAP_BANDS:
        if not all(name in bands for name in SWAPPED):
            raise UsherError(f"tap cell {cell.name}: the tech file records no nsdm and psdm bands to swap")
        return _swapped_bands(cell, box, {name: bands.pop(name) for name in SWAPPED})
    for name in implants:
        bands.pop(name, None)
    return _recorded_tap_bands(box, implants)


def _bands(cell):
    implants = cell.tech.implants
    box = cell.row_box
    bands = {name: implant for name, implant in implants.items() if implant.form == "band"}
    forms = _tap_forms(cell, box, bands) if cell.is_tap else {}
    findings = []
    regions = {name: cell.region(name).merged() for name in forms}
    if cell.is_tap and set(SWAPPED) <= set(regions):
        first, second = SWAPPED
        for overlap, part, count in parts(regions[first] & regions[second]):
            findings.append(_finding(cell, overlap, f"{first} and {second} overlap over {span(overlap)}"
                                                    f"{part_of(part, count)}"))
    for name, (boxes, form) in forms.items():
        findings += _differences(cell, name, regions[name], _rowed(cell, boxes), form)
    for name, implant in bands.items():
        expected = _rowed(cell, [_band_box(implant, box, cell.tech.site_height)])
        findings += _differences(cell, name, cell.region(name).merged(), expected, _band_form(implant),
                                 implant.reach)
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
    findings = _nwell(cell) + _bands(cell) + _insets(cell, box)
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


def _side_strips(cell, depth):
    """Left and right nwell strips of each row, every row brought to where the bottom row stands."""
    box = cell.boundary.box
    height = cell.tech.site_height
    bottom, top = box.bottom - height, box.bottom + 2 * height
    left = db.Box(box.left - depth, bottom, box.left + depth, top)
    right = db.Box(box.right - depth, bottom, box.right + depth, top)
    strips = []
    for frame in cell.row_frames():
        nwell = cell.region("nwell").transformed(frame.inverted())
        strips.append((_strip(nwell, left, db.Vector(-box.left, -box.bottom)),
                       _strip(nwell, right, db.Vector(-box.right, -box.bottom))))
    return strips


def _edge_rails(tech):
    """Names of the rails at even and odd row edges, counted from the bottom edge."""
    names = ["the bottom row's lower rail", "the bottom row's upper rail"]
    for rail in (tech.rails or {}).values():
        if rail.y == 0:
            names[0] = rail.name
        elif rail.y == tech.site_height:
            names[1] = rail.name
    return names


def _edge_columns(cell, depth, site):
    """(edge, parity, columns) of the bottom and top edges: the nwell along the edge, cut into site columns.

    Each column is moved so that the edge lies on y = 0 with the cell below it, so a bottom edge
    is mirrored. The parity of the row edge gives its rail, so that the top edge of a two-row cell
    meets others as the rail that it is.
    """
    box = cell.boundary.box
    nwell = cell.region("nwell")
    edges = []
    for edge, y, parity, flip in (("bottom", box.bottom, 0, True), ("top", box.top, cell.rows % 2, False)):
        columns = []
        for left in range(box.left, box.right, site):
            window = db.Box(left, y - depth, left + site, y + depth)
            moved = (nwell & db.Region(window)).moved(db.Vector(-left, -y))
            if flip:
                moved = moved.transformed(db.ICplxTrans(db.Trans.M0))
            columns.append((left, tuple(sorted((piece.left, piece.bottom, piece.right, piece.top)
                                               for piece in _boxes(moved)))))
        edges.append((edge, y, parity, columns))
    return edges


def _continuity(cells):
    """Every distinct pair of side strips and of edge columns on the same rail, each junction run once."""
    measured = [cell for cell in cells if cell.gds is not None and cell.boundary is not None]
    if not measured:
        return []
    tech = measured[0].tech
    depth = site = tech.site_width
    rails = _edge_rails(tech)
    lefts, rights = {}, {}
    columns = ({}, {})
    for cell in sorted(measured, key=lambda cell: cell.name):
        for left, right in _side_strips(cell, depth):
            lefts.setdefault(left, cell)
            rights.setdefault(right, cell)
        for edge, y, parity, strips in _edge_columns(cell, depth, site):
            for left, column in strips:
                columns[parity].setdefault(column, (cell, edge, left, y))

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

    # across a shared rail, the second cell mirrored onto the first
    flip = db.ICplxTrans(db.Trans.M0)
    for parity, by_column in enumerate(columns):
        for column, (first, edge, left, y) in by_column.items():
            for other, (second, other_edge, _, _) in by_column.items():
                apart = _apart(_region(column), _region(other, flip))
                if not apart:
                    continue
                side = "under" if edge == "top" else "over"
                stance = "a flipped" if edge == other_edge else "an upright"
                findings.append(Finding(CHECK, first.name, um(left + middle(apart[0])[0]), um(y),
                                        f"nwell does not join across the {edge} rail ({rails[parity]}) {side} "
                                        f"{stance} {second.name}, over {span(apart[0])} of a site column"))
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
    """Centres of the tap cell's licon on tap by the diffusion kind that each serves; a kind without is left out."""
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


def _farthest(low, high, levels):
    """Greatest distance from any value in [low, high] to the nearest of levels, and that value."""
    levels = sorted(levels)
    candidates = [low, high] + [(a + b) / 2 for a, b in zip(levels, levels[1:]) if low <= (a + b) / 2 <= high]
    return max((min(abs(value - level) for level in levels), value) for value in candidates)


def _clear(place, width, offset, pitch, tap_width):
    """Whether a cell from place to place + width clears every tap of a row whose first tap is at offset."""
    return all(place + width <= tap or place >= tap + tap_width for tap in range(offset - 2 * pitch, place + width + 1,
                                                                                 pitch))


def _tap_distance(cell, contacts, taps, tap_width, site):
    """{kind: (distance, x, y)} of the cell's diffusion farthest from a tap in its row, at its worst placement.

    A row's taps lie every pitch, and those of alternate rows are shifted by the recorded row shift,
    so a cell of more than one row must clear the taps of each. None when the cell fits nowhere
    between taps; a kind that the cell does not draw is left out.
    """
    box = cell.boundary.box
    pitch = taps.pitch
    offsets = [(row % 2) * (taps.row_shift or 0) for row in range(cell.rows)]
    places = [place for place in range(0, pitch, site)
              if all(_clear(place, box.width(), offset, pitch, tap_width) for offset in offsets)]
    if not places:
        return None
    worst = {}
    for kind, (_, implant, _) in LATCHUP.items():
        column, levels = contacts[kind]
        for frame, offset in zip(cell.row_frames(), offsets):
            row = db.Region(cell.row_box).transformed(frame)
            local = (cell.region("diff") & cell.region(implant) & row).transformed(frame.inverted())
            for piece in _boxes(local):
                low, high = piece.left - box.left, piece.right - box.left
                distance_y, y = _farthest(piece.bottom - box.bottom, piece.top - box.bottom, levels)
                y = frame.disp.y - 2 * box.bottom - y if frame.is_mirror() else frame.disp.y + y
                for place in places:
                    columns = [offset + column + step * pitch for step in range(-1, 3)]
                    distance_x, x = _farthest(place + low, place + high, columns)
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
    try:
        tap = library.cell(taps.cell)
    except UsherError as error:
        raise UsherError(f"usher wells needs the library's tap cell {taps.cell}, which tech file {tech.path} names, "
                         f"to measure tap distance: {error}") from None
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
        worst = _tap_distance(cell, contacts, taps, tap_width, tech.site_width)
        if worst is None:
            shifted = (f" in each of its {cell.rows} rows, alternate rows shifted by {_text(taps.row_shift)} um"
                       if cell.rows > 1 and taps.row_shift else "")
            findings.append(Finding(CHECK, cell.name, um(box.right), um(box.bottom),
                                    f"a cell {_text(box.width())} um wide does not fit between taps "
                                    f"{_text(taps.pitch)} um apart{shifted}"))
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
    if tech.taps.row_shift is None and any(cell.gds is not None and cell.boundary is not None and cell.rows > 1
                                           for cell in library.cells):
        notes.append("wells: the tech file records no shift of the taps between rows, so every row of a cell of "
                     "more than one row was measured against taps at the same places")
    if tech.taps.implants is None:
        tapped = sorted(cell.name for cell in library.cells if cell.is_tap and cell.gds is not None)
        if tapped:
            notes.append(f"wells: the tech file records no implant form for tap cells, so the nsdm and psdm of "
                         f"{len(tapped)} tap cells were not checked: {', '.join(tapped)}")
    return findings, notes
