"""Runs one of the characterisation cross-check decks with ngspice and reads back its figures."""

import math
import re
import shutil
import subprocess
from pathlib import Path

from t12.ngspice import start_up

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "tests" / "cases" / "characterise"
EXTRACTED = ROOT / "build" / "extracted"

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
TROUBLE = re.compile(
    r"error|fail|warning|abort|singular|too small|cannot|can't|not found|no such|unknown|invalid",
    re.IGNORECASE,
)


class DeckError(Exception):
    pass


def extracted(name):
    """The extracted netlist of one cell, extracting the library first if it is missing."""
    netlist = EXTRACTED / name
    if not netlist.exists():
        signoff = shutil.which("signoff")
        if signoff is None:
            raise DeckError(f"{netlist} is missing and there is no signoff to extract it")
        done = subprocess.run(
            [signoff, "extract", "signoff/t12.toml"], cwd=ROOT, capture_output=True, text=True,
        )
        if done.returncode != 0 or not netlist.exists():
            raise DeckError(f"signoff extract left no {netlist}:\n{done.stdout}{done.stderr}")
    return netlist


def parse(text, names):
    """The named figures among ngspice's output, failing on any complaint or missing figure."""
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise DeckError("ngspice complained:\n" + "\n".join(trouble[:20]))

    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name, word = match.group(1).lower(), match.group(2)
        try:
            value = float(word)
        except ValueError:
            raise DeckError(f"garbled figure: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise DeckError(f"figure is not a number: {line.strip()!r}")
        if name in figures and figures[name] != value:
            raise DeckError(f"figure {name} printed twice, as {figures[name]} and {value}")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise DeckError(f"missing figures: {', '.join(missing)}")
    return figures


def run(deck, folder, names):
    """Run a deck in its own folder, beside a copy of the netlist it includes, and return its figures."""
    source = DECKS / deck
    text = source.read_text()
    for included in INCLUDE.findall(text):
        shutil.copy(extracted(included), folder / included)
    shutil.copy(source, folder / deck)

    done = subprocess.run(
        ["ngspice", "-b", deck], cwd=folder, env=start_up(folder),
        capture_output=True, text=True,
    )
    output = done.stdout + done.stderr
    (folder / f"{Path(deck).stem}.log").write_text(output)
    if done.returncode != 0:
        raise DeckError(f"ngspice exited with {done.returncode} on {deck}:\n{output[-2000:]}")
    try:
        return parse(output, [name.lower() for name in names])
    except DeckError as error:
        raise DeckError(f"{deck}: {error}") from None
