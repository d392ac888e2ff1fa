"""Holds the stretch: rows of signoff/pending to the stretch rows that signoff's report shows missed."""

import argparse
import fnmatch
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

PREFIX = "stretch:"
NOT_MEASURED = "not measured"
NO_BENCH = "there is no [[bench]] named"

_NOTE = re.compile(r"stretch row (\S+), (missed|met|not measured): (.*)")
_MISSED = re.compile(r"(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?) [^()]*\((?:at least|at most) [^()]*\) at (\w+)"
                     r"(?:; (\d+) values? from (-?\S+) to (-?\S+?)(?:, \d+ outside)?)?")
_NUMBER = r"(-?\d+(?:\.\d+)?)"


class StretchError(Exception):
    """An input that cannot be read, so nothing can be judged."""


@dataclass(frozen=True)
class Row:
    name: str
    corners: tuple[str, ...]
    upper: bool


@dataclass(frozen=True)
class Note:
    row: str
    missed: bool
    text: str
    met: bool = False


def _half_unit(text):
    """Half a unit in the last printed place of a number."""
    digits = text.split("e")[0]
    places = len(digits.partition(".")[2])
    exponent = int(text.split("e")[1]) if "e" in text else 0
    return 0.5 * 10 ** (exponent - places)


def _half_significant(value, digits):
    """Half a unit in the last of so many significant digits of value."""
    if value == 0:
        return 0.5 * 10 ** (1 - digits)
    return 0.5 * 10 ** (math.floor(math.log10(abs(value))) - digits + 1)


def _text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise StretchError(f"no {what} at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StretchError(f"{what} {path} cannot be read: {error}") from None


def read_report(path):
    """The stretch notes and the figures of the spec check of a report.json."""
    try:
        report = json.loads(_text(path, "signoff report"))
    except json.JSONDecodeError as error:
        raise StretchError(f"signoff report {path} cannot be read: {error}") from None
    spec = report.get("checks", {}).get("spec") if isinstance(report, dict) else None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) or not isinstance(spec, dict):
        raise StretchError(f"signoff report {path} has no spec check")
    notes, figures = spec.get("notes"), spec.get("figures")
    if not isinstance(notes, list) or not all(isinstance(note, str) for note in notes) or not isinstance(figures, dict):
        raise StretchError(f"signoff report {path}: the spec check has no list of notes or no figures")

    found = {}
    for text in notes:
        if not text.startswith("stretch row "):
            continue
        match = _NOTE.fullmatch(text)
        if match is None:
            raise StretchError(f"signoff report {path}: unparsed stretch note {text!r}")
        name, kind, rest = match.groups()
        if name in found:
            raise StretchError(f"signoff report {path}: stretch row {name} has two notes")
        found[name] = Note(name, kind == "missed", rest, kind == "met")
    measured = {}
    for key, figure in figures.items():
        value = figure.get("value") if isinstance(figure, dict) else None
        if key.startswith("spec.") and isinstance(value, (int, float)):
            measured[key.removeprefix("spec.")] = value
    return found, measured


def read_rows(path):
    """The stretch rows of a limits file by name, with the corners they are judged at."""
    try:
        data = tomllib.loads(_text(path, "limits file"))
    except tomllib.TOMLDecodeError as error:
        raise StretchError(f"limits file {path} cannot be read: {error}") from None
    corners = tuple(corner.get("name") for corner in data.get("corner", []))
    if not corners or not all(isinstance(name, str) for name in corners):
        raise StretchError(f"limits file {path} names no corners")
    rows, others = {}, set()
    for spec in data.get("spec", []):
        name = spec.get("name")
        if not isinstance(name, str):
            raise StretchError(f"limits file {path} has a [[spec]] row without a name")
        if not spec.get("stretch"):
            others.add(name)
            continue
        if ("max" in spec) == ("min" in spec):
            raise StretchError(f"limits file {path}: stretch row {name} needs exactly one of min and max")
        rows[name] = Row(name, tuple(spec.get("corners", corners)), "max" in spec)
    return rows, others, corners


def read_pending(path):
    """The rows of a pending list as (key, reason) pairs, in order."""
    rows = []
    for line in _text(path, "pending list").splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        rows.append((key, reason.strip()))
    return rows


def corner_values(row, note):
    """{corner: (value, half unit)} of a missed row, from the worst figure and the range of a note.

    signoff names the corner of the worst figure and gives the range of all of them, so with two
    corners the other one holds the other end of the range. The range is printed to five
    significant digits and the worst figure to six.
    """
    match = _MISSED.fullmatch(note.text)
    if match is None:
        raise StretchError(f"stretch row {row.name}: unparsed note {note.text!r}")
    worst_text, corner, count, low_text, high_text = match.groups()
    worst = float(worst_text)
    values = {corner: (worst, _half_significant(worst, 6))}
    if count is None or int(count) == 1:
        return values
    if int(count) != 2 or len(row.corners) != 2 or corner not in row.corners:
        raise StretchError(f"stretch row {row.name}: {count} values at corners {', '.join(row.corners)} cannot be "
                           "told apart by corner")
    low, high = float(low_text), float(high_text)
    other = low if row.upper else high
    [other_corner] = [name for name in row.corners if name != corner]
    values[other_corner] = (other, _half_significant(other, 5))
    return values


def stated_values(reason, corners):
    """[(corner, value, half unit)] of every 'NUMBER [unit] at CORNER' in a reason."""
    pattern = re.compile(_NUMBER + r"(?: [a-z% ]*?)? at (" + "|".join(map(re.escape, corners)) + r")\b")
    return [(corner, float(value), _half_unit(value)) for value, corner in pattern.findall(reason)]


def _figure_problems(key, row, note, reason, corners):
    problems = []
    run = corner_values(row, note)
    stated = stated_values(reason, sorted({*corners, *run}))
    named = [corner for corner, _, _ in stated]
    for corner in sorted(run):
        if corner not in named:
            problems.append(f"{key}: the reason gives no figure at {corner}, where the run gave "
                            f"{run[corner][0]:g}")
    for corner in sorted(set(named)):
        if named.count(corner) > 1:
            problems.append(f"{key}: the reason gives {named.count(corner)} figures at {corner}")
    for corner, value, half in stated:
        if corner not in run:
            problems.append(f"{key}: the reason gives {value:g} at {corner}, where the run measured nothing")
            continue
        measured, measured_half = run[corner]
        if abs(value - measured) > half + measured_half + 1e-12:
            problems.append(f"{key}: the reason gives {value:g} at {corner}, the run {measured:g}")
    return problems


def check(report_path, pending_path, limits_path, name="t12"):
    """One line for each stretch: row that is missing, stale or wrong, and a summary line."""
    notes, measured = read_report(report_path)
    rows, others, corners = read_rows(limits_path)
    pending = read_pending(pending_path)

    stretch = {}
    problems = []
    for key, reason in pending:
        if not key.startswith(PREFIX):
            continue
        row = key.removeprefix(PREFIX)
        if any(character in row for character in "*?["):
            problems.append(f"{key}: a stretch: row names one row, never a pattern")
        elif key in stretch:
            problems.append(f"{key}: listed twice")
        else:
            stretch[key] = reason
    held = [key for key, _ in pending if not key.startswith(PREFIX)]

    for row_name in sorted(notes):
        note = notes[row_name]
        key = PREFIX + row_name
        if row_name not in rows:
            problems.append(f"the report notes stretch row {row_name}, which is not a stretch row of {limits_path}")
            continue
        if note.met:
            if key in stretch:
                problems.append(f"{key} is stale: the run met it ({note.text.split(';')[0]})")
        elif note.missed:
            if key not in stretch:
                problems.append(f"{key} is missing: the run missed it ({note.text.split(';')[0]})")
            elif stretch[key].startswith(NOT_MEASURED):
                problems.append(f"{key}: the reason says not measured, but the run measured it")
            else:
                problems += _figure_problems(key, rows[row_name], note, stretch[key], corners)
        elif note.text.startswith(NO_BENCH):
            if key not in stretch and not any(fnmatch.fnmatchcase(f"{name}:spec:{row_name}", row) for row in held):
                problems.append(f"{key} is missing: its cell has no bench yet, and no {name}:spec row holds it")
        elif key not in stretch:
            problems.append(f"{key} is missing: its cell's bench ran and printed no value for it")
        elif not stretch[key].startswith(NOT_MEASURED):
            problems.append(f"{key}: the run did not measure it, so its reason must begin '{NOT_MEASURED}'")

    for key in sorted(stretch):
        row_name = key.removeprefix(PREFIX)
        if row_name in notes:
            continue
        if row_name in others:
            problems.append(f"{key}: {row_name} is a binding row of {limits_path}, not a stretch row")
        elif row_name not in rows:
            problems.append(f"{key}: {limits_path} has no row {row_name}")
        elif row_name in measured:
            problems.append(f"{key} is stale: the run met {row_name} ({measured[row_name]:g})")
        else:
            problems.append(f"{key}: the report neither notes {row_name} nor gives its figure")

    missed = sum(note.missed for note in notes.values())
    met = sum(note.met for note in notes.values())
    summary = (f"stretch rows: {missed} missed, {met} met and {len(notes) - missed - met} not measured in {report_path}, "
               f"{len(stretch)} stretch: rows in {pending_path}")
    return problems, summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", default="build/signoff/t12/report.json")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--limits", default="signoff/t12.limits.toml")
    arguments = parser.parse_args(argv)
    try:
        problems, summary = check(arguments.report, arguments.pending, arguments.limits)
    except StretchError as error:
        print(f"stretch rows: {error}", file=sys.stderr)
        return 2
    for line in problems:
        print(line)
    print(summary if not problems else f"{summary}; {len(problems)} wrong")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
