"""A library's Liberty as lefdiff needs it: each cell's pins with their directions, and its pg_pins."""

import gzip
import re
import zlib
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, LibertyParser

from t12.liberty_tables import CLOSED, LibertyReadError, attribute, name_of, plain, syntax_error

from usher.report import UsherError

BUS_NAMING = "%s[%d]"


@dataclass(frozen=True)
class Pin:
    """A pin's direction as the Liberty states it (None where it states none), and whether it can be three-state."""

    direction: str | None
    three_state: bool = False


@dataclass(frozen=True)
class LibertyCell:
    pins: dict
    pg_pins: frozenset


_read = {}

# groups that hold no pin direction; the kit's tables are nine tenths of its Liberty
UNREAD = ("timing", "internal_power", "leakage_power")
_TOKEN = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|//[^\n]*|[{}]|\b(' + "|".join(UNREAD) + r')\s*\(', re.S)
_HEAD = re.compile(r'[^;{}"]*(?:"(?:\\.|[^"\\])*"[^;{}"]*)*\{')


def pruned(text):
    """The text with every group that holds no pin direction left out, each kept as its newlines.

    liberty-parser takes about 11 s over the kit's hd Liberty and 2 s without its timing and power
    groups, which the scan for them takes 1 s to find. Keeping the newlines keeps the line numbers
    of a syntax error.
    """
    kept = []
    start = 0
    depth = 0
    cut = None
    for match in _TOKEN.finditer(text):
        token = match.group(0)
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if cut is not None and depth == cut[1]:
                kept += [text[start:cut[0]], "\n" * text.count("\n", cut[0], match.end())]
                start = match.end()
                cut = None
        elif match.group(1) and cut is None and _HEAD.match(text, match.end()):
            cut = (match.start(), depth)
    kept.append(text[start:])
    return "".join(kept)


def _text(path):
    try:
        if path.suffix == ".gz":
            with gzip.open(path, "rt") as stream:
                return stream.read()
        return path.read_text()
    except FileNotFoundError:
        raise UsherError(f"no Liberty file at {path}") from None
    except (OSError, EOFError, zlib.error, UnicodeDecodeError) as error:
        raise UsherError(f"cannot read Liberty {path}: {error}") from None


def _bus_bits(library, bus, where):
    """The bit names of a bus group, from the library's type group that its bus_type names."""
    kind = attribute(bus, "bus_type", where)
    types = {name_of(group): group for group in library.get_groups("type")}
    if kind not in types:
        named = "no bus_type" if kind is None else f"bus_type {kind}, which names no type group of the library"
        raise LibertyReadError(f"{where}: {named}")
    ends = [attribute(types[kind], key, f"type {kind}") for key in ("bit_from", "bit_to")]
    if not all(end is not None and end.isdigit() for end in ends):
        raise LibertyReadError(f"type {kind} gives no whole bit_from and bit_to")
    low, high = sorted(map(int, ends))
    style = attribute(library, "bus_naming_style", "library") or BUS_NAMING
    try:
        return [style % (name_of(bus), bit) for bit in range(low, high + 1)]
    except (TypeError, ValueError):
        raise LibertyReadError(f"bus_naming_style {style!r} does not name a bit as name and index") from None


def _cell(library, group, source):
    where = f"{source}: cell {name_of(group)}"
    pins = {}
    pg_pins = set()
    for child in group.groups:
        if child.group_name == "pg_pin":
            pg_pins.update(str(plain(arg)) for arg in child.args)
            continue
        if child.group_name == "bundle":
            raise LibertyReadError(f"{where}: bundle {name_of(child)}, a kind of group that usher does not read")
        if child.group_name not in ("pin", "bus"):
            continue
        label = f"{where}, {child.group_name} {name_of(child)}"
        direction = attribute(child, "direction", label)
        pin = Pin(direction, attribute(child, "three_state", label) is not None)
        if child.group_name == "bus":
            if child.get_groups("pin"):
                raise LibertyReadError(f"{label}: pin groups inside a bus, which usher does not read")
            names = _bus_bits(library, child, label)
        else:
            names = [str(plain(arg)) for arg in child.args]
        for name in names:
            if name in pins:
                raise LibertyReadError(f"{where}: pin {name} is given twice")
            pins[name] = pin
    return LibertyCell(pins, frozenset(pg_pins))


def read(path, cells=None) -> dict:
    """{cell: LibertyCell} of a Liberty file, plain or gzipped; with cells, of those cells only.

    Each file is read once a run.
    """
    path = Path(path)
    stat = path.stat() if path.is_file() else None
    key = (path.resolve(), stat and (stat.st_mtime_ns, stat.st_size), None if cells is None else frozenset(cells))
    if key not in _read:
        _read[key] = _parse(path, key[2])
    return _read[key]


def _parse(path, cells):
    text = _text(path)
    if not text.strip():
        raise UsherError(f"Liberty {path} is empty")
    try:
        # a comment left open runs to the end of the file, after the last */
        if text.rfind("/*") > text.rfind("*/") and "/*" in CLOSED.sub("", text):
            raise LibertyReadError(f"{path}: a /* comment is not closed")
        parser = LibertyParser()
        if cells is not None:
            parser.set_cell_name_filter(lambda name: str(plain(name)) in cells)
        try:
            tops = parser.parse_multi_liberty(pruned(text))
        except ExceptionWithLineNum as error:
            raise LibertyReadError(syntax_error(error, str(path))) from None
        if len(tops) != 1 or tops[0].group_name != "library":
            found = ", ".join(group.group_name for group in tops)
            raise LibertyReadError(f"{path}: expected one library group at the top, found {found}")
        library = tops[0]
        read_cells = {}
        for group in library.get_groups("cell"):
            name = name_of(group)
            if name in read_cells:
                raise LibertyReadError(f"{path}: cell {name} is given twice")
            read_cells[name] = _cell(library, group, path)
    except LibertyReadError as error:
        raise UsherError(f"cannot read Liberty {error}") from None
    return read_cells
