"""Liberty files read through the liberty-parser package, with the checks that it leaves to us."""

import re
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, parse_multi_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import EscapedString

# strings and closed comments; the package takes a /* that is never closed as a comment to the end of the file
CLOSED = re.compile(r'"(?:\\.|[^"\\])*"|//[^\n]*|/\*.*?\*/', re.S)


class LibertyReadError(Exception):
    pass


def plain(value):
    """A quoted value as its text; the package keeps quoted strings as EscapedString."""
    return value.value if isinstance(value, EscapedString) else value


def name_of(group):
    """The first argument of a group, as text: the name of a cell, pin or template."""
    return str(plain(group.args[0])) if group.args else ""


def single(group, key, where):
    """The one value of attribute key of a group, or None."""
    found = group.get_attributes(key)
    if len(found) > 1:
        raise LibertyReadError(f"{where}: {key} is given {len(found)} times")
    return found[0] if found else None


def attribute(group, key, where):
    """Text of the one simple attribute key of a group, or None."""
    found = single(group, key, where)
    return None if found is None else str(plain(found))


def syntax_error(error, source):
    """One line for the package's exception, which keeps the exception it met as error.e."""
    cause = error.e
    # line_num counts the newlines read, one character past the token found; where that
    # character was the newline ending the token's line, char_num is back at 0
    line = error.line_num + (1 if error.char_num else 0)
    if isinstance(cause, UnexpectedEndOfFile):
        return f"{source}: the file ends too early"
    if not isinstance(cause, UnexpectedToken):
        return f"{source}:{line}: {str(cause) or type(cause).__name__}"
    expected = cause.expected if isinstance(cause.expected, str) else f"'{''.join(cause.expected)}'"
    if cause.actual is None:
        return f"{source}: the file ends where {expected} is expected"
    found = cause.actual if isinstance(cause.actual, str) else "".join(cause.actual)
    return f"{source}:{line}: expected {expected}, found '{found}'"


def numbers(args, what):
    rows = []
    for arg in args if isinstance(args, list) else [args]:
        text = str(plain(arg))
        try:
            rows.append([float(word) for word in text.replace("\\\n", "").split(",") if word.strip()])
        except ValueError:
            raise LibertyReadError(f'{what}: not a list of numbers: "{text}"') from None
    return rows


def table(group, template, what):
    """Rows of a group's values, index_1 long and index_2 wide, the index its own or its template's."""
    shape = []
    for key in ("index_1", "index_2"):
        index = single(group, key, what)
        if index is None and template is not None:
            index = single(template, key, what)
        shape.append(1 if index is None else sum(len(row) for row in numbers(index, f"{what} {key}")))
    rows = numbers(single(group, "values", what), f"{what} values")

    # a table along index_1 alone is one string, kept here as a column
    if shape[1] == 1 and len(rows) == 1:
        rows = [[value] for value in rows[0]]
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        count = sum(len(row) for row in rows)
        raise LibertyReadError(f"{what} has {count} values in {len(rows)} rows, "
                               f"but index_1 x index_2 is {shape[0]} x {shape[1]}")
    return rows


def read_liberty_text(text, source="<text>"):
    """The library group of one Liberty text, and the rows of each of its groups with values."""
    # a comment left open runs to the end of the file, after the last */
    if text.rfind("/*") > text.rfind("*/") and "/*" in CLOSED.sub("", text):
        raise LibertyReadError(f"{source}: a /* comment is not closed")
    try:
        tops = parse_multi_liberty(text)
    except ExceptionWithLineNum as error:
        raise LibertyReadError(syntax_error(error, source)) from None
    if len(tops) != 1 or tops[0].group_name != "library":
        found = ", ".join(group.group_name for group in tops)
        raise LibertyReadError(f"{source}: expected one library group at the top, found {found}")

    library = tops[0]
    templates = {name_of(group): group for group in library.groups
                 if group.group_name.endswith("_template") and group.args}
    tables = {}

    def walk(group, where):
        for child in group.groups:
            if "values" in child:
                tables[child] = table(child, templates.get(name_of(child)), where + child.group_name)
            walk(child, f"{where}{child.group_name} {name_of(child)}".rstrip() + ", ")

    walk(library, f"{source}: ")
    return library, tables


def read_liberty(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyReadError(f"cannot read {path}: {error.strerror}") from None
    return read_liberty_text(text, str(path))
