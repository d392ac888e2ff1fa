"""A library's cells as usher reads them: GDS through klayout.db, LEF through the Si2 parser and KLayout."""

import json
import os
import sys
import tempfile
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

import klayout.db as db

from t12.tech.layers import LayerError

from usher import lefsyntax
from usher.report import Finding, UsherError
from usher.tech import LEF_SIZE

LABEL_PURPOSES = ("label", "pin")
CELL_CLASSES = ("CORE", "ENDCAP")
WELLTAP = "CORE WELLTAP"


@dataclass(frozen=True)
class Boundary:
    box: db.Box
    source: str
    rectangle: bool


def _read(layout, path, kind, options=None):
    """Read a file into a layout; a reader error or warning stops the check.

    KLayout prints its reader warnings on the process's own stdout and stderr, so both are
    caught at the file descriptors for the time of the read.
    """
    with tempfile.TemporaryFile() as caught:
        saved = [os.dup(1), os.dup(2)]
        sys.stdout.flush()
        sys.stderr.flush()
        try:
            os.dup2(caught.fileno(), 1)
            os.dup2(caught.fileno(), 2)
            try:
                layout.read(str(path), *([options] if options else []))
                failure = None
            except RuntimeError as error:
                failure = " ".join(str(error).split())
        finally:
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            for descriptor in saved:
                os.close(descriptor)
        caught.seek(0)
        warnings = caught.read().decode(errors="replace").split("\n")
    if failure is not None:
        raise UsherError(f"cannot read {kind} {path}: {failure}")
    warnings = [line.strip() for line in warnings if line.strip()]
    if warnings:
        raise UsherError(f"{kind} {path} reads with warnings: {warnings[0]}")


def _read_gds(path):
    if not path.is_file():
        raise UsherError(f"no GDS file at {path}")
    layout = db.Layout()
    _read(layout, path, "GDS")
    return layout


def _read_lef(path):
    """The LEF as KLayout reads it, and each macro's pins as the Si2 parser reads them."""
    records = lefsyntax.check(path)
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.pin_property_name = "pin"
    config.produce_cell_outlines = True
    config.produce_lef_pins = True
    config.produce_obstructions = True
    config.produce_lef_labels = True
    _read(layout, path, "LEF", options)
    if layout.dbu != 0.001:
        raise UsherError(f"LEF {path} was read at {layout.dbu} um, not 0.001 um")
    return layout, records


class Cell:
    """One cell: its GDS cell and LEF macro, either of which may be missing in a merged library.

    KLayout's LEF reader drops a macro's CLASS and a pin's DIRECTION and USE, so lef_class and
    lef_pins hold them as the Si2 parser read them.
    """

    def __init__(self, name, tech, gds=None, lef=None, record_path=None, macro=None):
        self.name = name
        self.tech = tech
        self.gds = gds
        self.lef = lef
        self.record_path = record_path
        self.lef_class = None if macro is None else macro.klass
        self.lef_pins = {} if macro is None else macro.pins

    @property
    def is_tap(self):
        """A well-tap cell by its LEF class, or the tap cell that the tech file names."""
        taps = self.tech.taps
        return self.lef_class == WELLTAP or taps is not None and self.name == taps.cell

    @cached_property
    def record(self):
        """The build record of a generated cell, or None where the library keeps none."""
        return None if self.record_path is None else _read_record(self.record_path)

    # layout
    @cached_property
    def gds_cell(self):
        return None if self.gds is None else self.gds.cell(self.name)

    @cached_property
    def _to_nm(self):
        scale = self.gds.dbu * 1000
        return None if abs(scale - 1) < 1e-12 else db.ICplxTrans(scale)

    def region(self, layer, purpose="drawing") -> db.Region:
        """Shapes of a layer, flattened, in nm."""
        numbers = self.tech.layer(layer, purpose) if isinstance(layer, str) else layer
        return self.numbered_region(numbers)

    def numbered_region(self, numbers) -> db.Region:
        index = self.gds.find_layer(*numbers)
        if index is None:
            return db.Region()
        region = db.Region(self.gds_cell.begin_shapes_rec(index))
        return region if self._to_nm is None else region.transformed(self._to_nm)

    def labels(self, layer):
        """(text, x, y) of the top cell's labels on a layer's label and pin purposes, in nm.

        Labels inside instances name the instances' own pins, so they are left out.
        """
        found = []
        for purpose in LABEL_PURPOSES:
            try:
                numbers = self.tech.layers.layer(layer, purpose)
            except LayerError:
                continue
            index = self.gds.find_layer(*numbers)
            if index is None:
                continue
            for shape in self.gds_cell.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                point = text.trans.disp
                if self._to_nm is not None:
                    point = self._to_nm * point
                found.append((text.string, point.x, point.y))
        return sorted(found)

    # abstract
    @cached_property
    def lef_cell(self):
        return None if self.lef is None else self.lef.cell(self.name)

    def _lef_region(self, name, purpose):
        index = self.lef.find_layer(db.LayerInfo(f"{name}.{purpose}"))
        if index is None:
            return db.Region()
        return db.Region(self.lef_cell.shapes(index))

    @cached_property
    def outline(self):
        index = self.lef.find_layer(db.LayerInfo("OUTLINE"))
        region = db.Region() if index is None else db.Region(self.lef_cell.shapes(index))
        if region.count() != 1 or not region[0].is_box():
            raise UsherError(f"LEF macro {self.name} has no single SIZE outline")
        return region[0].bbox()

    @cached_property
    def lef_layers(self) -> list[str]:
        names = set()
        for index in self.lef.layer_indexes():
            name = self.lef.get_info(index).name
            if "." in name and not self.lef_cell.shapes(index).is_empty():
                names.add(name.rsplit(".", 1)[0])
        return sorted(names)

    @cached_property
    def pins(self) -> dict:
        """LEF port shapes by pin name and layer."""
        pins = {}
        for layer in self.lef_layers:
            index = self.lef.find_layer(db.LayerInfo(f"{layer}.PIN"))
            if index is None:
                continue
            for shape in self.lef_cell.shapes(index).each():
                name = shape.property("pin")
                if name is None:
                    raise UsherError(f"LEF macro {self.name}: a {layer} port shape carries no pin name")
                by_layer = pins.setdefault(str(name), {})
                by_layer.setdefault(layer, db.Region()).insert(shape.polygon)
        return pins

    def obstruction(self, layer) -> db.Region:
        return self._lef_region(layer, "OBS")

    @property
    def signal_pins(self) -> list[str]:
        return sorted(name for name in self.pins if name not in self.tech.supplies)

    @cached_property
    def boundary(self) -> Boundary | None:
        """The first boundary source in the tech file's order that the cell draws and that covers the whole cell.

        A drawn source whose box lies inside the larger box of another drawn source covers part of
        the cell only, as 236/0 covers the bottom row of the kit's two-row isowell cells, where
        81/4 covers both. The LEF SIZE serves where the layout draws none of the sources.
        """
        drawn = []
        for source in self.tech.boundary:
            if source == LEF_SIZE or self.gds is None:
                continue
            region = self.numbered_region(source).merged()
            if not region.is_empty():
                rectangle = region.count() == 1 and region[0].is_box()
                drawn.append(Boundary(region.bbox(), "{}/{}".format(*source), rectangle))
        for boundary in drawn:
            if not any(other.box != boundary.box and (other.box & boundary.box) == boundary.box for other in drawn):
                return boundary
        if LEF_SIZE in self.tech.boundary and self.lef is not None:
            return Boundary(self.outline, "LEF SIZE", True)
        return None

    @property
    def rows(self) -> int:
        """Rows of the boundary: its height in whole site heights, at least one."""
        return max(1, self.boundary.box.height() // self.tech.site_height)

    def row_frames(self) -> list[db.ICplxTrans]:
        """Transforms from the bottom row's frame to each row, the rows mirrored in turn.

        Row 0 stands as the cell's boundary starts it (VGND at the bottom in the kit and t12), row 1
        is mirrored about the edge that it shares with row 0, and so on, so that the rail at each
        row edge alternates.
        """
        box = self.boundary.box
        height = self.tech.site_height
        frames = []
        for row in range(self.rows):
            if row % 2:
                frames.append(db.ICplxTrans(1, 0, True, 0, 2 * box.bottom + (row + 1) * height))
            else:
                frames.append(db.ICplxTrans(1, 0, False, 0, row * height))
        return frames

    @property
    def row_box(self) -> db.Box:
        """The bottom row of the boundary, in which the recorded forms are built before each row takes them."""
        box = self.boundary.box
        return db.Box(box.left, box.bottom, box.right, box.bottom + self.tech.site_height)


@dataclass
class Library:
    path: Path
    tech: object
    cells: list[Cell]
    merged: dict | None = None
    notes: list = field(default_factory=list)
    findings: list = field(default_factory=list)

    def cell(self, name):
        """A cell of the library by name, read when it is not one of the cells being checked."""
        for cell in self.cells:
            if cell.name == name:
                return cell
        if self.merged is not None:
            if name not in self.merged:
                raise UsherError(f"no cell {name} among the LEF macros of {self.path}")
            return self.merged[name]
        if not (self.path / self.tech.gds.format(cell=name)).is_file():
            raise UsherError(f"no cell {name} in {self.path}: no {self.tech.gds.format(cell=name)}")
        [cell] = _folder_library(self.tech, self.path, [name])
        return cell


def _read_record(path):
    try:
        record = json.loads(path.read_text())
    except OSError:
        raise UsherError(f"no build record at {path}; build the cell first") from None
    except json.JSONDecodeError as error:
        raise UsherError(f"build record {path} is not JSON: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("gdstk_fallback_shapes"), int):
        raise UsherError(f"build record {path} has no gdstk_fallback_shapes count")
    return record


def _folder_library(tech, root, names):
    cells = []
    for name in names:
        gds = _read_gds(root / tech.gds.format(cell=name))
        if gds.cell(name) is None:
            raise UsherError(f"{root / tech.gds.format(cell=name)} has no cell {name}")
        lef, macro = None, None
        for pattern in tech.lef:
            lef, records = _read_lef(root / pattern.format(cell=name))
            if lef.cell(name) is None or name not in records:
                raise UsherError(f"{root / pattern.format(cell=name)} defines no macro {name}")
            macro = records[name]
        record = None if tech.build_record is None else root / tech.build_record.format(cell=name)
        cells.append(Cell(name, tech, gds, lef, record, macro))
    return cells


def _merged_library(tech, root, wanted):
    """The cells of a merged library are the macros of its LEF of a cell class, CORE or ENDCAP with any subclass.

    Top-level layouts of the GDS without a macro, such as a gallery of the cells, are left out
    with a note, and so are macros of other classes. A cell macro without a layout is a finding.
    """
    if not (root / tech.gds).is_file():
        raise UsherError(f"{root} holds no {tech.gds}, the merged layout that tech file {tech.path} expects")
    gds = _read_gds(root / tech.gds)
    macros = {}
    for pattern in tech.lef:
        layout, records = _read_lef(root / pattern)
        for cell in layout.each_cell():
            if cell.name in macros:
                raise UsherError(f"macro {cell.name} is defined in more than one LEF of {root}")
            if cell.name not in records:
                raise UsherError(f"the Si2 LEF parser read no macro {cell.name} in {root / pattern}")
            macros[cell.name] = (layout, records[cell.name])

    notes = []
    other = sorted(name for name, (_, macro) in macros.items()
                   if (macro.klass or "").split(" ")[0] not in CELL_CLASSES)
    if other and not wanted:
        classes = ", ".join(f"{name} ({macros[name][1].klass or 'no CLASS'})" for name in other)
        notes.append(f"cells: {len(other)} LEF macros of no cell class were left out: {classes}")
    names = sorted(set(macros) - set(other))
    if not names:
        raise UsherError(f"the LEF of {root} holds no macro of class CORE or ENDCAP; tech file {tech.path} "
                         f"reads the library's cells from {', '.join(tech.lef)}")
    loose = sorted(cell.name for cell in gds.top_cells() if cell.name not in macros)
    if loose and not wanted:
        notes.append(f"cells: {len(loose)} top-level layouts of {tech.gds} have no LEF macro and were left out: "
                     + ", ".join(loose))

    unknown = sorted(set(wanted) - set(names))
    if unknown:
        raise UsherError(f"no cell {', '.join(unknown)} among the LEF macros of {root}")
    every = {}
    findings = []
    for name in names:
        lef, macro = macros[name]
        cell = Cell(name, tech, gds if gds.cell(name) is not None else None, lef, macro=macro)
        every[name] = cell
        if cell.gds is None and (not wanted or name in wanted):
            findings.append(Finding("library", name, cell.outline.left / 1000, cell.outline.bottom / 1000,
                                    f"the LEF macro has no layout in {tech.gds}"))
    cells = [every[name] for name in sorted(set(wanted) or names)]
    return cells, every, notes, findings


def open_library(path, tech, wanted=()) -> Library:
    """A library folder, or one cell folder of a folder library."""
    path = Path(path)
    if path.is_file():
        if tech.layout == "merged":
            holds = " and ".join([tech.gds, *tech.lef])
        else:
            holds = "a folder a cell with " + " and ".join(pattern.format(cell="CELL")
                                                           for pattern in [tech.gds, *tech.lef])
        raise UsherError(f"{path} is a file, and usher reads a library folder, which tech file {tech.path} "
                         f"expects to hold {holds}")
    if not path.is_dir():
        raise UsherError(f"no library folder at {path}")
    if tech.layout == "merged":
        cells, every, notes, findings = _merged_library(tech, path, wanted)
        return Library(path, tech, cells, every, notes, findings)

    if any((path.parent / pattern.format(cell=path.name)).is_file() for pattern in [tech.gds, *tech.lef]):
        root, names = path.parent, [path.name]
    else:
        root = path
        patterns = [tech.gds, *tech.lef]
        names = sorted(folder.name for folder in path.iterdir() if folder.is_dir() and any(
            (path / pattern.format(cell=folder.name)).is_file() for pattern in patterns))
        if not names:
            expected = " or ".join(pattern.format(cell="CELL") for pattern in patterns)
            raise UsherError(f"{path} holds no cell folder with {expected}, the layout that tech file {tech.path} "
                             "expects; a library of another layout needs its own tech file (--tech)")
    if wanted:
        unknown = sorted(set(wanted) - set(names))
        if unknown:
            raise UsherError(f"no cell {', '.join(unknown)} in {path}")
        names = [name for name in names if name in wanted]
    return Library(root, tech, _folder_library(tech, root, names))
