"""Draws a seeded sample of usher findings on a kit library and reads each one again from the GDS, LEF and Liberty."""

import argparse
import gzip
import json
import random
import re
import sys
import textwrap
import zlib
from collections import Counter
from pathlib import Path

import klayout.db as db

# kit GDS layers, from the kit's sky130A.lyp
DRAWN = {
    "nwell": (64, 20), "pwell": (64, 44), "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44),
    "lvtn": (125, 44), "tap": (65, 44), "diff": (65, 20), "poly": (66, 20), "licon1": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20),
    "met4": (71, 20), "met5": (72, 20),
}
LABELS = {
    "nwell": [(64, 5), (64, 16)], "pwell": [(64, 59), (122, 16)], "li1": [(67, 5), (67, 16)],
    "met1": [(68, 5), (68, 16)], "met2": [(69, 5), (69, 16)], "met3": [(70, 5), (70, 16)],
    "met4": [(71, 5), (71, 16)], "met5": [(72, 5), (72, 16)],
}
BOUNDARIES = [(235, 4), (236, 0), (81, 4)]
# unithd, the site of both hd and hdll
SITE_WIDTH = 460
ROW_HEIGHT = 2.72

NUMBER = r"-?\d+(?:\.\d+)?"
POINT = rf"\({NUMBER}, {NUMBER}\)"
BOX = (rf"\((?P<left>{NUMBER}), (?P<bottom>{NUMBER})\)-"
       rf"\((?P<right>{NUMBER}), (?P<top>{NUMBER})\)")
NO_READING = "no reading for this kind"
WIDTH = 90


class SampleError(Exception):
    pass


class Unread(Exception):
    """A reading that cannot be made for this finding, such as a cell that the GDS does not hold."""


def nm(text):
    return round(float(text) * 1000)


def number(value):
    return f"{value + 0.0:.4f}".rstrip("0").rstrip(".")


def um(value):
    return number(value / 1000)


def span(box):
    return f"({um(box.left)}, {um(box.bottom)})-({um(box.right)}, {um(box.top)})"


def size(box):
    return f"{um(box.width())} x {um(box.height())} um"


def percent(part, whole):
    if part == 0:
        return "0%"
    if part == whole:
        return "100%"
    share = 100 * part / whole
    text = f"{share:.1f}"
    if text == "0.0":
        return "under 0.1%"
    if text == "100.0":
        return "over 99.9%"
    return f"{text.removesuffix('.0')}%"


def shape_count(count):
    return f"{count} shape" if count == 1 else f"{count} shapes"


def layer_name(numbers):
    return f"{numbers[0]}/{numbers[1]}"


# LEF text

class Pin:
    def __init__(self, name):
        self.name = name
        self.use = None
        self.direction = None
        self.shapes = []


class Macro:
    def __init__(self, name, source):
        self.name = name
        self.source = source
        self.size = None
        self.origin = (0, 0)
        self.pins = {}
        self.obstructions = []
        self.unread = set()

    def ports(self, name, layers):
        pin = self.pins.get(name)
        if pin is None:
            raise Unread(f"the LEF macro has no pin {name}")
        return [polygon for layer, polygon in pin.shapes if layer in layers]


def _statement(tokens, at):
    end = tokens.index(";", at)
    return tokens[at + 1:end], end + 1


def _geometry(tokens, at, shapes, unread):
    layer = None
    while tokens[at] != "END":
        word = tokens[at]
        values, at = _statement(tokens, at)
        if word == "LAYER":
            layer = values[0]
        elif word in ("RECT", "POLYGON"):
            if values[:1] == ["MASK"]:
                values = values[2:]
            numbers = [nm(value) for value in values]
            if word == "RECT":
                polygon = db.Polygon(db.Box(*numbers))
            else:
                polygon = db.Polygon([db.Point(x, y) for x, y in zip(numbers[::2], numbers[1::2])])
            shapes.append((layer, polygon))
        elif word in ("PATH", "VIA", "WIDTH"):
            unread.add(word)
    return at + 1


def _pin(tokens, at, macro):
    pin = Pin(tokens[at])
    at += 1
    while not (tokens[at] == "END" and tokens[at + 1] == pin.name):
        if tokens[at] == "PORT":
            at = _geometry(tokens, at + 1, pin.shapes, macro.unread)
            continue
        word = tokens[at]
        values, at = _statement(tokens, at)
        if word == "USE":
            pin.use = values[0]
        elif word == "DIRECTION":
            pin.direction = " ".join(values)
    macro.pins[pin.name] = pin
    return at + 2


def read_lef(path):
    macros = {}
    text = Path(path).read_text()
    pattern = re.compile(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.MULTILINE | re.DOTALL)
    for found in pattern.finditer(text):
        macro = Macro(found.group(1), Path(path).name)
        body = "\n".join(line.split("#", 1)[0] for line in found.group(2).splitlines())
        tokens = body.replace(";", " ; ").split()
        at = 0
        while at < len(tokens):
            word = tokens[at]
            if word == "PIN":
                at = _pin(tokens, at + 1, macro)
            elif word == "OBS":
                at = _geometry(tokens, at + 1, macro.obstructions, macro.unread)
            elif word == "END":
                at += 1
            else:
                values, at = _statement(tokens, at)
                if word == "SIZE":
                    macro.size = (nm(values[0]), nm(values[2]))
                elif word == "ORIGIN":
                    macro.origin = (nm(values[0]), nm(values[1]))
        macros.setdefault(macro.name, macro)
    return macros


def region_of(polygons):
    region = db.Region()
    for polygon in polygons:
        region.insert(polygon)
    return region.merged()


# Liberty text

LIBERTY_TOKEN = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|//[^\n]*|[{};]', re.S)
COMMENT = re.compile(r'/\*.*?\*/|//[^\n]*', re.S)
GROUP_HEAD = re.compile(r"(\w+)\s*\((.*)\)", re.S)
SIMPLE_ATTRIBUTE = re.compile(r"(\w+)\s*:\s*(.*)", re.S)


class Group:
    def __init__(self, kind, names):
        self.kind = kind
        self.names = names
        self.attributes = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def _unquote(text):
    text = text.strip()
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


def _group_at(text, opening, kind, names, where):
    """The group whose { is at opening, with its simple attributes and the groups inside it."""
    root = Group(kind, names)
    stack = [root]
    statement = opening + 1
    for token in LIBERTY_TOKEN.finditer(text, opening + 1):
        mark = token.group()
        if mark not in ("{", "}", ";"):
            continue
        body = COMMENT.sub("", text[statement:token.start()]).strip()
        if mark == "{":
            head = GROUP_HEAD.fullmatch(body)
            if head is None:
                line = text.count("\n", 0, token.start()) + 1
                raise SampleError(f"{where}: line {line} opens a group without a name and arguments")
            group = Group(head[1], [_unquote(name) for name in head[2].split(",") if name.strip()])
            stack[-1].groups.append(group)
            stack.append(group)
        elif mark == "}":
            stack.pop()
            if not stack:
                return root
        elif SIMPLE_ATTRIBUTE.fullmatch(body):
            name, value = SIMPLE_ATTRIBUTE.fullmatch(body).groups()
            stack[-1].attributes[name] = _unquote(value)
        statement = token.end()
    raise SampleError(f"{where}: {kind} {', '.join(names)} is not closed")


def _group_heads(text, kind, name):
    pattern = rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{'
    return [found.end() - 1 for found in re.finditer(pattern, text)]


class Liberty:
    def __init__(self, path):
        self.path = Path(path)
        try:
            if self.path.suffix == ".gz":
                with gzip.open(self.path, "rt") as stream:
                    self.text = stream.read()
            else:
                self.text = self.path.read_text()
        except FileNotFoundError:
            raise SampleError(f"no Liberty {self.path}") from None
        except (OSError, EOFError, zlib.error, UnicodeDecodeError) as error:
            raise SampleError(f"cannot read the Liberty {self.path}: {error}") from None
        if not re.search(r'\blibrary\s*\([^)]*\)\s*\{', COMMENT.sub("", self.text)):
            raise SampleError(f"the Liberty {self.path} holds no library group")
        found = re.search(r'\bbus_naming_style\s*:\s*"([^"]*)"', self.text)
        self.bus_naming = found[1] if found else "%s[%d]"
        self.cells = {}

    def cell(self, name):
        """The cell group, or None where the Liberty holds no such cell."""
        if name not in self.cells:
            heads = _group_heads(self.text, "cell", name)
            if len(heads) > 1:
                raise Unread(f"the Liberty gives cell {name} {len(heads)} times")
            self.cells[name] = _group_at(self.text, heads[0], "cell", [name], self.path.name) if heads else None
        return self.cells[name]

    def bus_bits(self, bus):
        kind = bus.attributes.get("bus_type")
        heads = _group_heads(self.text, "type", kind) if kind else []
        if len(heads) != 1:
            raise Unread(f"bus {bus.names[0]} names type {kind}, which the Liberty gives {len(heads)} times")
        group = _group_at(self.text, heads[0], "type", [kind], self.path.name)
        ends = [group.attributes.get(key, "") for key in ("bit_from", "bit_to")]
        if not all(end.isdigit() for end in ends):
            raise Unread(f"type {kind} gives no whole bit_from and bit_to")
        low, high = sorted(int(end) for end in ends)
        return [self.bus_naming % (bus.names[0], bit) for bit in range(low, high + 1)]

    def pin(self, cell, name):
        """(kind, group) of the cell's pin, pg_pin or bus that names the pin, or (None, None)."""
        for group in cell.groups:
            if group.kind in ("pin", "pg_pin") and name in group.names:
                return group.kind, group
            if group.kind == "bus" and name.startswith(group.names[0]) and name in self.bus_bits(group):
                inner = [pin for pin in group.children("pin") if name in pin.names]
                return "bus", inner[0] if inner and "direction" in inner[0].attributes else group
        return None, None


# GDS and LEF together

class Kit:
    def __init__(self, gds, lefs, row_height=ROW_HEIGHT, liberty=None):
        self.row_height = nm(row_height)
        self.liberty = None if liberty is None else Liberty(liberty)
        gds = Path(gds)
        if not gds.is_file():
            raise SampleError(f"no GDS {gds}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise SampleError(f"cannot read the GDS {gds}: {str(error).splitlines()[0]}") from None
        self.to_nm = db.ICplxTrans(self.layout.dbu * 1000)
        self.lefs = [Path(lef) for lef in lefs]
        self.macros = {}
        for lef in self.lefs:
            if not lef.is_file():
                raise SampleError(f"no LEF {lef}")
            try:
                macros = read_lef(lef)
            except (OSError, UnicodeDecodeError, ValueError, IndexError) as error:
                raise SampleError(f"cannot read the LEF {lef}: {error}") from None
            for name, macro in macros.items():
                self.macros.setdefault(name, macro)

    def cell(self, name):
        cell = self.layout.cell(name)
        if cell is None:
            raise Unread(f"the GDS has no cell {name}")
        return cell

    def macro(self, name):
        macro = self.macros.get(name)
        if macro is None:
            raise Unread(f"the LEF has no macro {name}")
        return macro

    def has_cell(self, name):
        return self.layout.cell(name) is not None

    def liberty_cell(self, name):
        if self.liberty is None:
            raise Unread("no Liberty given")
        return self.liberty.cell(name)

    def drawn_outline(self, name):
        """(box in nm, layer) of the drawn boundary layer that no other drawn one holds, or (None, None)."""
        boxes = []
        if self.has_cell(name):
            boxes = [(region.bbox(), layer_name(numbers)) for numbers, region in
                     ((numbers, self.region(name, numbers)) for numbers in BOUNDARIES) if not region.is_empty()]
        for box, source in boxes:
            if not any(other != box and (other & box) == box for other, _ in boxes):
                return box, source
        return None, None

    def lef_outline(self, name):
        macro = self.macros.get(name)
        if macro is None or macro.size is None:
            return None
        left, bottom = macro.origin
        return db.Box(-left, -bottom, macro.size[0] - left, macro.size[1] - bottom)

    def outline(self, name):
        """The cell's box in nm: the drawn boundary layer that no other drawn one holds, else the LEF SIZE."""
        box = self.drawn_outline(name)[0] or self.lef_outline(name)
        if box is None:
            raise Unread(f"{name} has no boundary layer in the GDS and no LEF SIZE")
        return box

    def raw(self, name, numbers):
        """Polygons of one layer, flattened and unmerged, in GDS units."""
        index = self.layout.find_layer(*numbers)
        if index is None:
            return db.Region()
        return db.Region(self.cell(name).begin_shapes_rec(index))

    def region(self, name, numbers):
        return self.raw(name, numbers).merged().transformed(self.to_nm)

    def labels(self, name, layer):
        """(text, x, y) in nm of the top cell's own labels on a layer's label and pin purposes."""
        found = []
        for numbers in LABELS.get(layer, []):
            index = self.layout.find_layer(*numbers)
            if index is None:
                continue
            for shape in self.cell(name).shapes(index).each(db.Shapes.STexts):
                point = self.to_nm * shape.text.trans.disp
                found.append((shape.text.string, point.x, point.y))
        return sorted(found)

    def boundaries(self, name):
        found = []
        for numbers in BOUNDARIES:
            region = self.region(name, numbers)
            if not region.is_empty():
                found.append(f"{layer_name(numbers)} box {size(region.bbox())} at ({um(region.bbox().left)}, "
                             f"{um(region.bbox().bottom)})")
        return found


def drawn(layer):
    if layer not in DRAWN:
        raise Unread(NO_READING)
    return DRAWN[layer]


def point_of(finding):
    return finding["x"] * 1000, finding["y"] * 1000


def inside(box, point):
    return box.left <= point[0] <= box.right and box.bottom <= point[1] <= box.top


# readings

def read_cover(kit, finding, match):
    layer = match["layer"]
    box = db.Box(*(nm(match[key]) for key in ("left", "bottom", "right", "top")))
    covered = kit.region(finding["cell"], drawn(layer)) & db.Region(box)
    text = f"{layer} covers {percent(covered.area(), box.area())} of the box"
    if 0 < covered.area() < box.area():
        text += f", the covered part spanning {span(covered.bbox())}"
    text += f"; point {'inside' if inside(box, point_of(finding)) else 'outside'}"
    if match.groupdict().get("rows_before") or match.groupdict().get("rows_after"):
        text += f"; {_rows_of(kit, box)}"
    if finding["check"] == "wells":
        text += f"; {_edge_distances(kit, finding['cell'], box, match)}"
    return text


SIDES = ("left", "right", "bottom", "top")


def _distances(outline, box):
    """How far the box stays inside each edge; below 0 it runs past the edge."""
    return dict(zip(SIDES, (box.left - outline.left, outline.right - box.right,
                            box.bottom - outline.bottom, outline.top - box.top)))


def _edge_names(sides):
    if len(sides) == 1:
        return f"the {sides[0]} edge"
    return f"the {', '.join(sides[:-1])} and {sides[-1]} edges"


def _edge_distances(kit, name, box, match):
    """The box's distance to each outer edge of the GDS boundary and the LEF SIZE, and the edges within the reach."""
    drawn_outline, source = kit.drawn_outline(name)
    lef_outline = kit.lef_outline(name)
    if drawn_outline is None and lef_outline is None:
        raise Unread(f"{name} has no boundary layer in the GDS and no LEF SIZE")
    outline = drawn_outline or lef_outline
    distances = _distances(outline, box)
    figures = ", ".join(f"{side} {um(distances[side])}" for side in SIDES)
    if drawn_outline is None:
        text = f"in from the edges of the LEF SIZE, no boundary drawn: {figures} um"
    elif lef_outline is None:
        text = f"in from the edges of {source}, no LEF SIZE: {figures} um"
    elif lef_outline == drawn_outline:
        text = f"in from the edges of {source} and the LEF SIZE: {figures} um"
    else:
        from_lef = _distances(lef_outline, box)
        text = (f"in from the edges of {source}: {figures} um; of the LEF SIZE {span(lef_outline)}: "
                + ", ".join(f"{side} {um(from_lef[side])}" for side in SIDES) + " um")
    if not match.groupdict().get("reach"):
        return text
    reach = nm(match["reach"])
    near = [side for side in SIDES if distances[side] < reach]
    if not near:
        return text + f"; no edge nearer than the {um(reach)} um reach, where the message names {match['edges']}"
    text += f"; nearer than {um(reach)} um to {_edge_names(near)}"
    if _edge_names(near) != match["edges"]:
        text += f", where the message names {match['edges']}"
    return text


def _rows_of(kit, box):
    """Rows counted from 0 at y = 0, each kit.row_height tall."""
    low, high = box.bottom // kit.row_height, (box.top - 1) // kit.row_height
    return f"box in row {low}" if low == high else f"box across rows {low} to {high}"


def _vertices(polygons):
    points = set()
    for polygon in polygons:
        points.update((point.x, point.y) for point in polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points.update((point.x, point.y) for point in polygon.each_point_hole(hole))
    return points


def _lef_polygons(kit, finding, name):
    """Shapes of a layer as KLayout's LEF reader names it: LAYER.PIN, LAYER.OBS or OUTLINE."""
    macro = kit.macro(finding["cell"])
    if name == "OUTLINE":
        if macro.size is None:
            raise Unread("the LEF macro has no SIZE")
        # KLayout places the outline at minus the ORIGIN and leaves the shapes as written
        left, bottom = macro.origin
        return [db.Polygon(db.Box(-left, -bottom, macro.size[0] - left, macro.size[1] - bottom))], macro
    layer, _, purpose = name.rpartition(".")
    if purpose == "PIN":
        return [polygon for pin in macro.pins.values() for shape, polygon in pin.shapes if shape == layer], macro
    if purpose == "OBS":
        return [polygon for shape, polygon in macro.obstructions if shape == layer], macro
    raise Unread(NO_READING)


def read_vertices(kit, finding, match):
    unread = ""
    if match["lef"]:
        where = f"LEF {match['lef']}"
        polygons, macro = _lef_polygons(kit, finding, match["lef"])
        scale, step = 1, nm(match["grid"])
        if macro.unread:
            unread = f" ({', '.join(sorted(macro.unread))} in the macro not read)"
    else:
        numbers = (int(match["layer"]), int(match["datatype"]))
        where = layer_name(numbers)
        polygons = kit.raw(finding["cell"], numbers).each()
        scale = kit.layout.dbu * 1000
        step = nm(match["grid"]) / scale
        if abs(step - round(step)) > 1e-9:
            raise Unread(f"the GDS unit {kit.layout.dbu} um does not divide the grid")
        step = round(step)
    points = _vertices(polygons)
    if not points:
        return f"nothing on {where}{unread}" if match["lef"] else f"the cell draws nothing on {where}"

    off = sorted(point for point in points if point[0] % step or point[1] % step)
    x, y = point_of(finding)
    here = [point for point in points if abs(point[0] * scale - x) < 0.5 and abs(point[1] * scale - y) < 0.5]
    text = f"{len(off)} of {len(points)} vertices of {where} off the {match['grid']} um grid{unread}; "
    if not here:
        return text + "no vertex at the point"
    if here[0] not in off:
        return text + "the vertex at the point is on the grid"
    offsets = [f"{axis} by {um(min(value % step, step - value % step) * scale)} um"
               for axis, value in zip("xy", here[0]) if value % step]
    first = ", the first by x then y" if here[0] == off[0] else ""
    return text + f"one at the point, off in {' and '.join(offsets)}{first}"


def _whole_sites(extent, axis, site):
    length = extent.width() if axis == "width" else extent.height()
    count, over = divmod(length, site)
    return f"{axis} {um(length)} um = {count} sites of {um(site)} um and {um(over)} um over"


def read_sites(kit, finding, match):
    site = nm(match["site"])
    if match["source"] == "LEF SIZE":
        macro = kit.macro(finding["cell"])
        if macro.size is None:
            return "the LEF macro has no SIZE"
        extent = db.Box(0, 0, *macro.size)
        return f"LEF SIZE {size(extent)}; {_whole_sites(extent, match['axis'], site)}"
    numbers = (int(match["layer"]), int(match["datatype"]))
    region = kit.region(finding["cell"], numbers)
    if region.is_empty():
        return f"the cell draws nothing on {layer_name(numbers)}"
    extent = region.bbox()
    shape = ("one rectangle" if region.count() == 1 and region.is_box()
             else f"{region.count()} pieces, not one rectangle")
    return f"{layer_name(numbers)} box {span(extent)}, {shape}; {_whole_sites(extent, match['axis'], site)}"


def read_rows(kit, finding, match):
    if match["source"] == "LEF SIZE":
        macro = kit.macro(finding["cell"])
        return "the LEF macro has no SIZE" if macro.size is None else f"LEF SIZE {size(db.Box(0, 0, *macro.size))}"
    numbers = (int(match["layer"]), int(match["datatype"]))
    region = kit.region(finding["cell"], numbers)
    if region.is_empty():
        return f"the cell draws nothing on {layer_name(numbers)}"
    return f"{layer_name(numbers)} box {span(region.bbox())}, {size(region.bbox())}"


def read_not_rectangle(kit, finding, match):
    numbers = (int(match["layer"]), int(match["datatype"]))
    region = kit.region(finding["cell"], numbers)
    if region.is_empty():
        return f"the cell draws nothing on {layer_name(numbers)}"
    extent = region.bbox()
    vertices = sum(polygon.num_points() for polygon in region.each())
    shape = "one rectangle" if region.count() == 1 and region.is_box() else \
        f"{region.count()} piece{'' if region.count() == 1 else 's'} of {vertices} vertices"
    return (f"{layer_name(numbers)} merged is {shape}, box {span(extent)}, "
            f"covering {percent(region.area(), extent.area())} of its box")


def read_no_boundary(kit, finding, match):
    name = finding["cell"]
    found = []
    for source in match["sources"].split(", "):
        if source == "lef":
            macro = kit.macros.get(name)
            if macro is None:
                found.append(f"no LEF macro {name}")
            else:
                found.append("the LEF macro has no SIZE" if macro.size is None else
                             f"LEF SIZE {size(db.Box(0, 0, *macro.size))}")
        elif not kit.has_cell(name):
            found.append(f"{source} not read, the GDS has no cell {name}")
        else:
            extent = kit.region(name, tuple(int(value) for value in source.split("/"))).bbox()
            found.append(f"{source} not drawn" if extent.empty() else
                         f"{source} box {size(extent)} at ({um(extent.left)}, {um(extent.bottom)})")
    return "; ".join(found)


def _port_layers(pin):
    counts = Counter(layer for layer, _ in pin.shapes)
    return ", ".join(f"{layer} {count}" for layer, count in sorted(counts.items())) or "none"


def read_pin_layers(kit, finding, match):
    macro = kit.macro(finding["cell"])
    pin = macro.pins.get(match["pin"])
    if pin is None:
        return f"the LEF macro has no pin {match['pin']}"
    layer = match["layer"]
    held = sum(1 for shape_layer, _ in pin.shapes if shape_layer == layer)
    return f"LEF pin {pin.name} port shapes by layer: {_port_layers(pin)}; {held} on {layer}"


def _strip_fits(port, centre, width):
    """Whether a width by width square centred on x = centre lies inside the port."""
    extent = port.bbox()
    column = db.Box(centre - width // 2, extent.bottom, centre - width // 2 + width, extent.top)
    gaps = sorted((piece.bbox().bottom, piece.bbox().top) for piece in (db.Region(column) - port).each())
    bottom = extent.bottom
    for low, high in gaps:
        if low - bottom >= width:
            return True
        bottom = max(bottom, high)
    return extent.top - bottom >= width


def read_strip(kit, finding, match):
    layer = match["layer"]
    ports = kit.macro(finding["cell"]).ports(match["pin"], {layer})
    if not ports:
        return f"LEF pin {match['pin']} has no {layer} port"
    port = region_of(ports)
    width, track, distance = nm(match["width"]), nm(match["track"]), nm(match["distance"])
    text = f"{layer} port of {match['pin']}: {shape_count(len(ports))}, {span(port.bbox())}; "
    for step in range(distance + 1):
        for centre in sorted({track - step, track + step}):
            if _strip_fits(port, centre, width):
                if step == 0:
                    return text + f"a {um(width)} um square fits centred on the track x = {um(track)}"
                return text + (f"a {um(width)} um square fits nowhere nearer than {um(step)} um to x = {um(track)}, "
                               f"first at x = {um(centre)}")
    return text + f"no {um(width)} um square fits within {um(distance)} um of x = {um(track)}"


def read_outline(kit, finding, match):
    macro = kit.macro(finding["cell"])
    kit.cell(finding["cell"])
    lef = "the LEF macro has no SIZE" if macro.size is None else \
        f"LEF SIZE {size(db.Box(0, 0, *macro.size))}, ORIGIN ({um(macro.origin[0])}, {um(macro.origin[1])})"
    return "; ".join([lef, *(kit.boundaries(finding["cell"]) or ["no boundary layer drawn"])])


def read_no_macro(kit, finding, match):
    name = finding["cell"]
    files = ", ".join(lef.name for lef in kit.lefs)
    lef = f"MACRO {name} is in {kit.macros[name].source}" if name in kit.macros else f"no MACRO {name} in {files}"
    kit.cell(name)
    return "; ".join([lef, *(kit.boundaries(name) or ["no boundary layer drawn"])])


def read_fit(kit, finding, match):
    """The cell's LEF SIZE against the widest gap that taps one site wide leave in each of its rows."""
    macro = kit.macro(finding["cell"])
    if macro.size is None:
        raise Unread("the LEF macro has no SIZE")
    width, height = macro.size
    pitch = nm(match["pitch"])
    rows = round(height / kit.row_height)
    gap = pitch - SITE_WIDTH
    if rows > 1 and match["shift"]:
        shift = nm(match["shift"])
        gap = min(shift, pitch - shift) - SITE_WIDTH
    return (f"LEF SIZE {size(db.Box(0, 0, width, height))}, {rows} row{'s' if rows > 1 else ''}; the widest gap "
            f"between one-site taps is {um(gap)} um, so the cell {'fits' if width <= gap else 'does not fit'}")


def read_library(kit, finding, match):
    name = finding["cell"]
    gds = f"the GDS has a cell {name}" if kit.has_cell(name) else f"the GDS has no cell {name}"
    lef = f"MACRO {name} is in {kit.macros[name].source}" if name in kit.macros else f"no MACRO {name} in the LEF"
    return f"{gds}; {lef}"


def read_label(kit, finding, match):
    name, layer = match["label"], match["layer"]
    if match["pin"] != name or layer not in LABELS:
        raise Unread(NO_READING)
    layers = match["where"].split("/")
    ports = kit.macro(finding["cell"]).ports(name, set(layers))
    point = point_of(finding)
    labels = [(x, y) for text, x, y in kit.labels(finding["cell"], layer) if text == name]
    if any(abs(x - point[0]) < 0.5 and abs(y - point[1]) < 0.5 for x, y in labels):
        here = f"a {layer} label {name} lies at the point ({len(labels)} in the cell)"
    else:
        here = f"no {layer} label {name} at the point ({len(labels)} elsewhere)"
    if not ports:
        return f"{here}; LEF pin {name} has no port on {match['where']}"
    held = any(polygon.inside(db.Point(round(point[0]), round(point[1]))) for polygon in ports)
    where = "inside" if held else "outside"
    return f"{here}; point {where} the {match['where']} port of {name} ({shape_count(len(ports))})"


def read_uncovered(kit, finding, match):
    layer = match["layer"]
    macro = kit.macro(finding["cell"])
    ports = [polygon for pin in macro.pins.values() for shape_layer, polygon in pin.shapes if shape_layer == layer]
    obstructions = [polygon for shape_layer, polygon in macro.obstructions if shape_layer == layer]
    left = (kit.region(finding["cell"], drawn(layer)) - region_of(ports) - region_of(obstructions)).merged()
    pieces = [piece.bbox() for piece in left.each()]
    text = f"{layer} under no port and no OBS: {len(pieces)} piece{'' if len(pieces) == 1 else 's'}"
    if macro.unread:
        text += f" ({', '.join(sorted(macro.unread))} in the macro not read)"
    here = [box for box in pieces if inside(box, point_of(finding))]
    if not here:
        return text + "; none at the point"
    return text + f"; at the point {size(here[0])}, {span(here[0])}"


def read_use(kit, finding, match):
    pin = kit.macro(finding["cell"]).pins.get(match["pin"])
    if pin is None:
        return f"the LEF macro has no pin {match['pin']}"
    return f"LEF pin {pin.name}: " + (f"USE {pin.use}" if pin.use else "no USE statement")


def read_no_label(kit, finding, match):
    name = match["pin"]
    found = [f"{layer} at ({um(x)}, {um(y)})" for layer in LABELS
             for text, x, y in kit.labels(finding["cell"], layer) if text == name]
    return f"labels {name}: " + (", ".join(found) if found else "none on any label layer")


def read_no_pin(kit, finding, match):
    macro = kit.macro(finding["cell"])
    return f"LEF pin {match['label']} " + ("exists" if match["label"] in macro.pins else "is not in the macro")


def _lef_direction(pin):
    return f"DIRECTION {pin.direction}" if pin.direction else "no DIRECTION"


def _lef_pin(kit, finding, name):
    pin = kit.macro(finding["cell"]).pins.get(name)
    if pin is None:
        return None, f"the LEF macro has no pin {name}"
    return pin, f"LEF pin {name} {_lef_direction(pin)}, " + (f"USE {pin.use}" if pin.use else "no USE")


def _liberty_pin(kit, finding, name):
    """(kind, group, text) of the pin as the Liberty's cell gives it."""
    cell = kit.liberty_cell(finding["cell"])
    if cell is None:
        return None, None, f"the Liberty holds no cell {finding['cell']}"
    kind, group = kit.liberty.pin(cell, name)
    if kind is None:
        return None, None, f"the Liberty's cell has no pin, bus or pg_pin {name}"
    if kind == "pg_pin":
        return kind, group, f"Liberty pg_pin {name}, pg_type {group.attributes.get('pg_type', 'not given')}"
    direction = group.attributes.get("direction")
    text = f"Liberty {kind} {group.names[0]} " + (f"direction {direction}" if direction else "states no direction")
    if "three_state" in group.attributes:
        text += ", three_state"
    return kind, group, text


def _lef_directions(group):
    """The LEF DIRECTIONs that a Liberty pin's direction allows, or None for a direction that allows none."""
    direction = group.attributes.get("direction")
    if direction == "output":
        return ["OUTPUT", "OUTPUT TRISTATE"] if "three_state" in group.attributes else ["OUTPUT"]
    return {"input": ["INPUT"], "inout": ["INOUT"]}.get(direction)


def read_supply_direction(kit, finding, match):
    name, recorded = match["pin"], match["recorded"]
    pin, lef = _lef_pin(kit, finding, name)
    if pin is None:
        return lef
    held = "as recorded" if pin.direction == recorded else f"not the recorded {recorded}"
    text = f"{lef}, {held}"
    if kit.liberty is not None:
        text += f"; {_liberty_pin(kit, finding, name)[2]}"
    return text


def read_signal_direction(kit, finding, match):
    name = match["pin"]
    pin, lef = _lef_pin(kit, finding, name)
    kind, group, liberty = _liberty_pin(kit, finding, name)
    text = f"{lef}; {liberty}"
    if pin is None or kind in (None, "pg_pin"):
        return text
    allowed = _lef_directions(group)
    if allowed is None:
        return text + ", which allows no LEF DIRECTION"
    wanted = " or ".join(allowed)
    return text + (f", so {wanted}; they agree" if pin.direction in allowed else f", so {wanted}; they differ")


def read_signal_in_liberty(kit, finding, match):
    name = match["pin"]
    _, lef = _lef_pin(kit, finding, name)
    return f"{lef}; {_liberty_pin(kit, finding, name)[2]}"


def read_liberty_pin(kit, finding, match):
    name = match["pin"]
    _, _, liberty = _liberty_pin(kit, finding, name)
    macro = kit.macro(finding["cell"])
    return f"{liberty}; " + (f"LEF pin {name} exists" if name in macro.pins else f"the LEF macro has no pin {name}")


def read_liberty_cell(kit, finding, match):
    macro = kit.macro(finding["cell"])
    liberty = "the Liberty holds the cell" if kit.liberty_cell(finding["cell"]) else "the Liberty holds no such cell"
    pins = ", ".join(f"{name} {pin.use or 'no USE'}" for name, pin in sorted(macro.pins.items()))
    return f"{liberty}; LEF pins {pins or 'none'}"


def read_well_port(kit, finding, match):
    """The pin's LEF port shapes by layer, the port at the point and how much of it the drawn nwell covers."""
    layer, name = match["layer"], match["pin"]
    macro = kit.macro(finding["cell"])
    pin = macro.pins.get(name)
    if pin is None:
        return f"the LEF macro has no pin {name}"
    text = f"LEF pin {name} port shapes by layer: {_port_layers(pin)}"
    x, y = (round(value) for value in point_of(finding))
    corners = sorted((polygon.bbox() for shape, polygon in pin.shapes if shape == layer),
                     key=lambda box: (box.bottom, box.left))
    here = [box for box in corners if (box.left, box.bottom) == (x, y)]
    if not here:
        return text + f"; no {layer} port with its corner at the point"
    nwell = kit.region(finding["cell"], DRAWN["nwell"]) & db.Region(here[0])
    return text + (f"; a {layer} port {span(here[0])} at the point, "
                   f"the drawn nwell covering {percent(nwell.area(), here[0].area())} of it")


# nwell across a shared rail
OTHER_EDGE = {"top": "bottom", "bottom": "top"}
MIRROR = db.Trans(db.Trans.M0)


def _edge_column(kit, name, edge, left):
    """nwell of a site column within a site width of an edge, moved to put the edge on y = 0 and the cell below."""
    box = kit.outline(name)
    y = box.top if edge == "top" else box.bottom
    window = db.Box(left, y - SITE_WIDTH, left + SITE_WIDTH, y + SITE_WIDTH)
    column = (kit.region(name, DRAWN["nwell"]) & db.Region(window)).moved(db.Vector(-left, -y))
    return column if edge == "top" else column.transformed(MIRROR)


def _lone(first, second):
    """(box, whose) of each joined piece that holds the nwell of one of the two only."""
    lone = []
    for piece in (first + second).merged().each():
        alone = db.Region(piece)
        held = [not (alone & part).is_empty() for part in (first, second)]
        if held[0] != held[1]:
            lone.append((piece.bbox(), "first" if held[0] else "second"))
    return sorted(lone, key=lambda item: (item[0].bottom, item[0].left, item[0].top, item[0].right))


def read_junction(kit, finding, match):
    edge = match["edge"]
    if (edge == "top") != (match["side"] == "under"):
        raise Unread(NO_READING)
    other_edge = edge if match["stance"] == "a flipped" else OTHER_EDGE[edge]
    first, second = finding["cell"], match["second"]
    box = kit.outline(first)
    frame = db.Box(*(nm(match[key]) for key in ("left", "bottom", "right", "top")))

    # the finding's x is the column start plus the middle of the box
    left = round(finding["x"] * 1000 - (frame.left + frame.right) / 2)
    if (left - box.left) % SITE_WIDTH or not box.left <= left < box.right:
        raise Unread(f"x = {number(finding['x'])} less the middle of the box starts no site column of {first}")
    y = box.top if edge == "top" else box.bottom
    on_edge = "point on the edge" if round(finding["y"] * 1000) == y else f"point off the edge at y = {um(y)}"

    column = _edge_column(kit, first, edge, left)
    other = kit.outline(second)
    lefts = range(other.left, other.right, SITE_WIDTH)
    apart = []
    for other_left in lefts:
        lone = _lone(column, _edge_column(kit, second, other_edge, other_left).transformed(MIRROR))
        if lone:
            apart.append((other_left, lone))
    where = (f"column x = {um(left)} to {um(left + SITE_WIDTH)} um of the {edge} edge "
             f"against {second}'s {other_edge} edge")
    if not apart:
        return f"{where}: nwell joins in every column ({len(lefts)}); {on_edge}"
    other_left, lone = apart[0]
    pieces = ", ".join(f"{span(piece)} of the {whose} cell's nwell only" for piece, whose in lone)
    return (f"{where}: nwell apart in {len(apart)} of {len(lefts)} column{'' if len(lefts) == 1 else 's'}, "
            f"first x = {um(other_left)}, lone {'piece' if len(lone) == 1 else 'pieces'} {pieces}; {on_edge}")


PART = r", rectangle \d+ of \d+ of one piece"


def rows_clause(name):
    return rf", in each of the cell's (?P<{name}>\d+) rows, mirrored in turn"


FORMS = (rf"the recorded band runs from y {NUMBER} to {NUMBER} um from side edge to side edge"
         rf"(?:, {NUMBER} um past the cell edge it reaches)?"
         rf"|the recorded nwell runs from y {NUMBER} um to {NUMBER} um past the top edge and {NUMBER} um past "
         rf"both side edges"
         rf"|under the taps the bands swap but for a {NUMBER} um strip at each end"
         rf"|the recorded tap-cell form runs (?P=layer) from y {NUMBER} to {NUMBER}(?: and {NUMBER} to {NUMBER})* um "
         rf"from side edge to side edge")
REACH = rf"; within the (?P<reach>{NUMBER}) um reach of (?P<edges>the \w+ edge|the \w+(?:, \w+)* and \w+ edges)"
COVER = (rf"(?P<layer>\w+) (?:is missing|lies outside its recorded form) over {BOX}(?:{PART})?"
         rf"(?:{rows_clause('rows_before')}; (?:{FORMS})|; (?:{FORMS})(?:{rows_clause('rows_after')})?)(?:{REACH})?")
READERS = [
    ("wells", COVER, read_cover),
    ("wells", rf"nwell does not join across the (?P<edge>top|bottom) rail \([\w' ]+\) (?P<side>under|over) "
              rf"(?P<stance>a flipped|an upright) (?P<second>\S+), over {BOX} of a site column", read_junction),
    ("library", r"the LEF macro has no layout in \S+", read_library),
    ("wells", rf"a cell {NUMBER} um wide does not fit between taps (?P<pitch>{NUMBER}) um apart"
              rf"(?: in each of its \d+ rows, alternate rows shifted by (?P<shift>{NUMBER}) um)?", read_fit),
    ("grid", rf"(?:\d+ vertices|1 vertex) of (?:layer (?P<layer>\d+)/(?P<datatype>\d+)|LEF (?P<lef>\S+)) "
             rf"off the (?P<grid>{NUMBER}) um grid, this one [xy] by {NUMBER} um(?: and y by {NUMBER} um)?",
     read_vertices),
    ("grid", r"boundary on (?P<layer>\d+)/(?P<datatype>\d+) is not one rectangle", read_not_rectangle),
    ("grid", r"no boundary from any of (?P<sources>(?:\d+/\d+|lef)(?:, (?:\d+/\d+|lef))*)", read_no_boundary),
    ("grid", rf"(?P<source>boundary \((?P<layer>\d+)/(?P<datatype>\d+)\)|LEF SIZE) (?P<axis>width|height) {NUMBER} um "
             rf"is not a whole number of (?P<site>{NUMBER}) um sites \({NUMBER} um over \d+\)", read_sites),
    ("grid", r"(?P<source>boundary \((?P<layer>\d+)/(?P<datatype>\d+)\)|LEF SIZE) is \d+ rows tall, "
             r"and the tech file allows [\d or]+", read_rows),
    ("grid", r"pin (?P<pin>\S+) has no (?P<layer>\w+) port, only [\w, ]+", read_pin_layers),
    ("grid", rf"pin (?P<pin>\S+) holds no (?P<layer>\w+) strip (?P<width>{NUMBER}) um wide centred on a track; "
             rf"the nearest fits (?P<distance>{NUMBER}) um from the track at x = (?P<track>{NUMBER})", read_strip),
    ("lefdiff", rf"LEF SIZE {NUMBER} x {NUMBER} um at {POINT} differs from the boundary \(\d+/\d+\) "
                rf"{NUMBER} x {NUMBER} um at {POINT}", read_outline),
    ("lefdiff", r"the layout has no LEF macro", read_no_macro),
    ("lefdiff", r"label (?P<label>\S+) on (?P<layer>\w+) lies outside the (?P<where>\w+(?:/\w+)*) port of (?P<pin>\S+)",
     read_label),
    ("lefdiff", rf"(?P<layer>\w+) under no port, {NUMBER} x {NUMBER} um, is not covered by OBS"
                r"(?: \(first of \d+ pieces\))?", read_uncovered),
    ("lefdiff", r"supply pin (?P<pin>\S+) has (?:USE \w+|no USE) in the LEF, where the tech file records USE \w+",
     read_use),
    ("lefdiff", r"pin (?P<pin>\S+) is USE \w+ in the LEF, but the tech file records no supply of that name", read_use),
    ("lefdiff", r"pin (?P<pin>\S+) has no label in the layout", read_no_label),
    ("lefdiff", r"label (?P<label>\S+) on \w+ names no LEF pin", read_no_pin),
    ("lefdiff", r"supply pin (?P<pin>\S+) has (?:DIRECTION [A-Z ]+|no DIRECTION) in the LEF, "
                r"where the tech file records DIRECTION (?P<recorded>[A-Z ]+)", read_supply_direction),
    ("lefdiff", r"pin (?P<pin>\S+) has (?:DIRECTION [A-Z ]+|no DIRECTION) in the LEF, where the Liberty's direction "
                r"\w+ needs DIRECTION [A-Z ]+(?: or DIRECTION [A-Z ]+)?", read_signal_direction),
    ("lefdiff", r"the Liberty gives pin (?P<pin>\S+) (?:direction \S+|no direction), "
                r"so its DIRECTION is judged against nothing", read_signal_direction),
    ("lefdiff", r"pin (?P<pin>\S+) is in the LEF, but the Liberty makes it an internal pin, which is no port",
     read_signal_direction),
    ("lefdiff", r"pin (?P<pin>\S+) is a signal pin in the LEF, but the Liberty's cell (?:has no pin of that name|"
                r"names it only as a pg_pin, and the tech file records no supply of that name)",
     read_signal_in_liberty),
    ("lefdiff", r"the Liberty names pin (?P<pin>\S+), which the LEF lacks", read_liberty_pin),
    ("lefdiff", r"the Liberty holds no cell \S+, so the DIRECTION of \S+(?:, \S+)* is judged against nothing",
     read_liberty_cell),
    ("lefdiff", rf"(?P<layer>nwell|pwell) port of (?P<pin>\S+) over {NUMBER} x {NUMBER} um"
                r"(?: \(first of \d+ pieces\))? belongs on (?:nwell|pwell), because the tech file records \S+ "
                r"(?:inside|outside) nwell", read_well_port),
    ("rails", rf"(?:supply rail|power clock) \S+ is missing over {BOX}(?:{PART})?; "
              rf"the recorded (?P<layer>\w+) rail runs from y {NUMBER} to {NUMBER} um across the cell", read_cover),
    ("rails", r"the LEF pin (?P<pin>\S+) is (?:not a power or ground pin|USE \w+, where the tech file records USE \w+)",
     read_use),
]
READERS = [(check, re.compile(pattern), reader) for check, pattern, reader in READERS]


def reading(kit, finding):
    for check, pattern, reader in READERS:
        match = pattern.fullmatch(finding["message"]) if check == finding["check"] else None
        if match:
            try:
                return reader(kit, finding, match)
            except Unread as unread:
                return str(unread)
    return NO_READING


# report and draw

def load_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise SampleError(f"no report {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SampleError(f"cannot read the report {path}: {error}") from None
    except json.JSONDecodeError as error:
        raise SampleError(f"the report {path} is not JSON: {error}") from None
    findings = report.get("findings") if isinstance(report, dict) else None
    if not isinstance(findings, list):
        raise SampleError(f"the report {path} holds no findings list")
    for place, finding in enumerate(findings, 1):
        if not _whole(finding):
            raise SampleError(f"finding {place} of the report {path} lacks a check, cell, x, y or message")
    return report


def _whole(finding):
    if not isinstance(finding, dict):
        return False
    texts = all(isinstance(finding.get(name), str) for name in ("check", "cell", "message"))
    numbers = all(type(finding.get(name)) in (int, float) for name in ("x", "y"))
    return texts and numbers


def key(finding):
    return finding["check"], finding["cell"], finding["x"], finding["y"], finding["message"]


def draw(findings, seed, count, per_check):
    ordered = sorted(findings, key=key)
    choice = random.Random(seed)
    chosen = []
    for check in sorted({finding["check"] for finding in ordered}):
        own = [index for index, finding in enumerate(ordered) if finding["check"] == check]
        chosen += choice.sample(own, min(per_check, len(own)))
    taken = set(chosen)
    rest = [index for index in range(len(ordered)) if index not in taken]
    chosen += choice.sample(rest, min(len(rest), max(0, count - len(chosen))))
    return [ordered[index] for index in chosen]


def cell_text(text):
    return str(text).replace("|", "\\|")


def table(findings, drawn_findings, report, arguments, kit):
    lines = ["# Sample of usher findings", ""]
    lines.append(f"Seed {arguments.seed}, {len(drawn_findings)} drawn, at least {arguments.per_check} from each check.")
    lines.append("")
    lines.append(f"Report: `{report.get('command', 'no command recorded')}`")
    lines.append("")
    sources = [str(arguments.gds), *(str(lef) for lef in arguments.lef)]
    if arguments.liberty:
        sources.append(str(arguments.liberty))
    lines.append(f"Read from {', '.join(sources[:-1])} and {sources[-1]}.")
    lines.append("")

    everything, sample = Counter(f["check"] for f in findings), Counter(f["check"] for f in drawn_findings)
    lines += ["| check | findings | drawn |", "|---|---|---|"]
    lines += [f"| {check} | {everything[check]} | {sample[check]} |" for check in sorted(everything)]
    lines += [f"| all | {len(findings)} | {len(drawn_findings)} |", ""]

    lines += ["| # | check | cell | point | message | reading | verdict |", "|---|---|---|---|---|---|---|"]
    unread = 0
    for row, finding in enumerate(sorted(drawn_findings, key=key), 1):
        point = f"({number(finding['x'])}, {number(finding['y'])})"
        message = textwrap.shorten(finding["message"], WIDTH, placeholder=" ...")
        text = reading(kit, finding)
        unread += text == NO_READING
        cells = [row, finding["check"], finding["cell"], point, message, text, ""]
        lines.append("| " + " | ".join(cell_text(text) for text in cells) + " |")
    lines += ["", f"{unread} of the {len(drawn_findings)} drawn findings are of a kind that has no reading."]
    return "\n".join(lines)


def non_negative(text):
    value = int(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"{text} is negative")
    return value


def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a number") from None
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not above 0")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sample_findings.py")
    parser.add_argument("report", type=Path)
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--lef", type=Path, action="append", required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=non_negative, default=30)
    parser.add_argument("--per-check", type=non_negative, default=5)
    parser.add_argument("--row-height", type=positive, default=ROW_HEIGHT, help="um, for the row of a box")
    parser.add_argument("--liberty", type=Path, help="the library's Liberty, plain or gzipped, for pin directions")
    arguments = parser.parse_args(argv)
    try:
        report = load_report(arguments.report)
        kit = Kit(arguments.gds, arguments.lef, arguments.row_height, arguments.liberty)
        findings = report["findings"]
        sample = draw(findings, arguments.seed, arguments.count, arguments.per_check)
        print(table(findings, sample, report, arguments, kit))
    except SampleError as error:
        print(f"sample_findings.py: error: {' '.join(str(error).split())}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
