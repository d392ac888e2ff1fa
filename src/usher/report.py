"""Findings, the error that stops a check, and the text and JSON reports."""

import json
from dataclasses import asdict, dataclass
from pathlib import Path


class UsherError(Exception):
    """A check that cannot run; the command exits 2 with this one line."""

    def __init__(self, message):
        super().__init__(" ".join(str(message).splitlines()))


def number(value: float) -> str:
    """A length in um, with as many decimals as an off-grid value needs."""
    return f"{value + 0.0:.4f}".rstrip("0").rstrip(".")


def span(box) -> str:
    """A box in nm as (left, bottom)-(right, top) in um."""
    left, bottom, right, top = (number(value / 1000) for value in (box.left, box.bottom, box.right, box.top))
    return f"({left}, {bottom})-({right}, {top})"


def middle(box):
    """The exact middle of a box in nm, which may fall on a half nanometre."""
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def pieces(region):
    """Bounding boxes of a region's merged pieces by (bottom, left), so that findings do not follow shape order."""
    return sorted((polygon.bbox() for polygon in region.merged().each()),
                  key=lambda box: (box.bottom, box.left, box.top, box.right))


def parts(region):
    """(box, part, count) of each rectangle that makes up each merged piece of a region, by (bottom, left).

    A piece that is not a rectangle is cut into horizontal slabs, so that each part names exactly
    what it covers and its middle lies inside the piece.
    """
    found = []
    for polygon in region.merged().each():
        if polygon.is_box():
            slabs = [polygon.bbox()]
        else:
            slabs = sorted((piece.bbox() for piece in polygon.decompose_trapezoids()),
                           key=lambda box: (box.bottom, box.left, box.top, box.right))
        found += [(box, part, len(slabs)) for part, box in enumerate(slabs, 1)]
    return sorted(found, key=lambda item: (item[0].bottom, item[0].left, item[0].top, item[0].right))


def part_of(part, count):
    """', rectangle 1 of 2 of one piece' for a part of a piece that is not a rectangle."""
    return "" if count == 1 else f", rectangle {part} of {count} of one piece"


@dataclass(frozen=True, order=True)
class Finding:
    check: str
    cell: str
    x: float
    y: float
    message: str

    def __str__(self):
        return f"{self.check} {self.cell} ({number(self.x)}, {number(self.y)}) {self.message}"


def write_report(path, command, library, tech, cells, findings, notes=()):
    """The report text at path and the same findings as JSON beside it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {command}", *[f"# {note}" for note in notes], *map(str, findings)]
    lines.append(f"# {len(findings)} findings in {len(cells)} cells")
    path.write_text("\n".join(lines) + "\n")
    record = {
        "command": command,
        "library": str(library),
        "tech": str(tech),
        "cells": list(cells),
        "notes": list(notes),
        "findings": [asdict(finding) for finding in findings],
    }
    path.with_suffix(".json").write_text(json.dumps(record, indent=1) + "\n")
