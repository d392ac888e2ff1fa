"""Reader for the Liberty syntax that t12.liberty writes."""

import re
from dataclasses import dataclass, field
from pathlib import Path

COMMENT = re.compile(r"/\*.*?\*/", re.S)
QUOTED = r'"[^"\n]*"'
NAME = r"[A-Za-z_][\w.]*"
HEAD = re.compile(rf"({NAME})\s*\(((?:{QUOTED}|[^\"();{{}}])*)\)\s*([{{;])")
SIMPLE = re.compile(rf"({NAME})\s*:\s*({QUOTED}|[^;{{}}\"\n]*?)\s*;")
ARGUMENT = re.compile(r'"([^"]*)"|([^,\s\\]+)')
SPACE = re.compile(r"\s*")


class LibertyReadError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list[str]
    line: int
    attributes: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[list[str]]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)
    table: list[list[float]] | None = None

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def groups_of(self, kind):
        return [group for group in self.groups if group.kind == kind]


def parse(text, source="<text>"):
    """The library group of one Liberty text, its tables checked against their indexes."""
    if "/*" in COMMENT.sub("", text):
        raise LibertyReadError(f"{source}: a /* comment is not closed")
    text = COMMENT.sub(lambda match: "\n" * match.group().count("\n"), text)

    top = Group("", [], 0)
    stack = [top]
    position = 0
    line = 1
    while True:
        start = SPACE.match(text, position).end()
        line += text.count("\n", position, start)
        position = start
        if position == len(text):
            break

        if text[position] == "}":
            if len(stack) == 1:
                raise LibertyReadError(f"{source}:{line}: '}}' closes no group")
            stack.pop()
            position += 1
            continue

        match = HEAD.match(text, position)
        if match:
            key, args, end = match.groups()
            args = [quoted or bare for quoted, bare in ARGUMENT.findall(args)]
            if end == "{":
                group = Group(key, args, line)
                stack[-1].groups.append(group)
                stack.append(group)
            else:
                stack[-1].complex.setdefault(key, []).append(args)
        else:
            match = SIMPLE.match(text, position)
            if not match:
                rest = text[position:].split("\n", 1)[0].strip()
                raise LibertyReadError(f"{source}:{line}: cannot parse '{rest}'")
            key, value = match.groups()
            if key in stack[-1].attributes:
                raise LibertyReadError(f"{source}:{line}: {key} is given twice in {stack[-1].kind}")
            stack[-1].attributes[key] = value.strip('"')

        line += text.count("\n", position, match.end())
        position = match.end()

    if len(stack) > 1:
        raise LibertyReadError(f"{source}: {stack[-1].kind} opened at line {stack[-1].line} is not closed")
    if len(top.groups) != 1 or top.groups[0].kind != "library" or top.attributes or top.complex:
        raise LibertyReadError(f"{source}: expected exactly one library group at the top")

    library = top.groups[0]
    templates = {group.name: group for group in library.groups
                 if group.kind.endswith("_template") and group.args}
    check_tables(library, templates, source)
    return library


def numbers(args, what):
    try:
        return [[float(word) for word in arg.split(",") if word.strip()] for arg in args]
    except ValueError:
        raise LibertyReadError(f"{what}: not a list of numbers: {args}") from None


def check_tables(group, templates, source):
    for child in group.groups:
        check_tables(child, templates, source)
    if "values" not in group.complex:
        return

    what = f"{source}:{group.line}: {group.kind}"
    template = templates.get(group.name)

    def single(owner, key):
        found = owner.complex.get(key, [])
        if len(found) > 1:
            raise LibertyReadError(f"{what} gives {key} {len(found)} times")
        return found[0] if found else None

    shape = []
    for key in ("index_1", "index_2"):
        index = single(group, key)
        if index is None and template is not None:
            index = single(template, key)
        shape.append(1 if index is None else sum(len(row) for row in numbers(index, f"{what} {key}")))
    rows = numbers(single(group, "values"), f"{what} values")

    # a table along index_1 alone is one string, kept here as a column
    if shape[1] == 1 and len(rows) == 1:
        rows = [[value] for value in rows[0]]
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        count = sum(len(row) for row in rows)
        raise LibertyReadError(f"{what} has {count} values in {len(rows)} rows, "
                               f"but index_1 x index_2 is {shape[0]} x {shape[1]}")
    group.table = rows


def read_liberty(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyReadError(f"cannot read {path}: {error.strerror}") from None
    return parse(text, str(path))
