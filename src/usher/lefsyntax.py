"""The Si2 LEF parser (the lefdef package) over a LEF, before KLayout reads it, and each macro's CLASS and each
pin's DIRECTION and USE."""

import json
import os
import re
import signal
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from usher.report import UsherError

WARNING_LOG = "lefRWarning.log"
HEAD = re.compile(r"^(ERROR|WARNING|INFO) \(([A-Z]+-\d+)\): ", re.MULTILINE)
SOURCE = Path(__file__).resolve().parents[1]


@dataclass(frozen=True)
class Pin:
    """A pin's DIRECTION and USE as the LEF states them; None where the LEF states none."""

    direction: str | None
    use: str | None


@dataclass(frozen=True)
class Macro:
    """A macro's CLASS as the LEF states it (None where it states none) and its pins by name."""

    klass: str | None
    pins: dict


def _command(path):
    return [sys.executable, "-m", "usher.lefsyntax", str(path)]


def _first_message(text):
    """The parser's first ERROR, WARNING or INFO in text as one line, or None."""
    found = HEAD.search(text)
    if found is None:
        return None
    following = HEAD.search(text, found.end())
    body = text[found.end():following.start() if following else len(text)]
    line = re.search(r" at line (\d+)", body)
    token = re.search(r", on token (.*?)\.?$", body, re.MULTILINE)
    summary = re.split(r",? (?:[Ss]ee file|in file|Error in file) ", body.splitlines()[0])[0].strip()
    where = "".join([f" line {line[1]}" if line else "", f", token {token[1]}" if token else ""])
    return f"{where}: Si2 LEF parser {found[1].lower()} {found[2]}: {summary}"


def verdict(path, status, out, err, log):
    """The macros and pins that the child read from path; any other outcome stops the check."""
    for text in (err, log, out):
        message = _first_message(text)
        if message is not None:
            raise UsherError(f"LEF {path}{message}")

    said = [line.strip() for line in err.splitlines() + log.splitlines() if line.strip()]
    if status < 0:
        name = signal.strsignal(-status) or "unknown"
        raise UsherError(f"the Si2 LEF parser died on signal {-status} ({name}) reading LEF {path}"
                         + (f": {said[-1]}" if said else ""))
    if status:
        raise UsherError(f"the Si2 LEF parser exited with status {status} on LEF {path}"
                         + (f": {said[-1]}" if said else ""))
    if said:
        raise UsherError(f"LEF {path}: the Si2 LEF parser said {said[0]}")

    lines = out.splitlines()
    try:
        record = json.loads(lines[-1])["macros"]
    except (IndexError, ValueError, KeyError, TypeError):
        record = None
    if len(lines) != 1 or not isinstance(record, list):
        raise UsherError(f"the Si2 LEF parser gave no macro list for LEF {path}"
                         + (f": {lines[0].strip()}" if lines else ""))
    if not record:
        raise UsherError(f"the Si2 LEF parser reads no MACRO in LEF {path}")
    return _macros(path, record)


def _word_or_none(value):
    return value is None or isinstance(value, str) and value != ""


def _macros(path, record):
    """{macro: Macro} in the LEF's order, from the child's macro records."""
    macros = {}
    for macro in record:
        fields = set(macro) if isinstance(macro, dict) else set()
        name, klass, pins = (macro.get(key) for key in ("name", "class", "pins")) if fields else (None,) * 3
        if (fields != {"name", "class", "pins"} or not isinstance(name, str) or not name
                or not _word_or_none(klass) or not isinstance(pins, list)):
            raise UsherError(f"the Si2 LEF parser gave a garbled macro record for LEF {path}: {macro!r}")
        if name in macros:
            raise UsherError(f"LEF {path} defines macro {name} twice")
        macros[name] = Macro(" ".join(klass.split()) if klass else None, {})
        for pin in pins:
            if (not isinstance(pin, dict) or set(pin) != {"name", "direction", "use"}
                    or not isinstance(pin["name"], str) or not pin["name"]
                    or not _word_or_none(pin["direction"]) or not _word_or_none(pin["use"])):
                raise UsherError(f"the Si2 LEF parser gave a garbled pin record in macro {name} of LEF {path}: "
                                 f"{pin!r}")
            if pin["name"] in macros[name].pins:
                raise UsherError(f"LEF {path}: macro {name} defines pin {pin['name']} twice")
            macros[name].pins[pin["name"]] = Pin(pin["direction"], pin["use"])
    return macros


def check(path) -> dict:
    """Run the Si2 parser over a LEF; returns {macro: Macro} as it read them."""
    path = Path(path)
    if not path.is_file():
        raise UsherError(f"no LEF file at {path}")

    # the child imports this checkout's usher
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(SOURCE), os.environ.get("PYTHONPATH")]))

    # The parser aborts the process on the first error, so it runs in a child. It also writes its
    # warnings to lefRWarning.log in the working folder, and deletes a log that is already
    # there, so the child works in a folder of its own and we read the log from it.
    with tempfile.TemporaryDirectory(prefix="usher-lef-") as folder:
        result = subprocess.run(_command(path.resolve()), cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, errors="replace")
        log = Path(folder) / WARNING_LOG
        warnings = log.read_text(errors="replace") if log.is_file() else ""
    return verdict(path, result.returncode, result.stdout, result.stderr, warnings)


def _decoded(value):
    return None if value is None else value.decode()


def main():
    # imported here, so that a missing lefdef stops the child and reads as exit 2 in the parent
    from lefdef import C_LefReader

    # The records live in the reader's memory and are freed with it, so the reader must stay
    # referenced until the last pin is read. Read through a dropped reader, they end in a
    # segmentation fault.
    reader = C_LefReader()
    lef = reader.read(sys.argv[1])
    macros = []
    for index in range(lef.c_num_macros):
        macro = lef.c_macros[index]
        pins = [{"name": _decoded(pin.c_name), "direction": _decoded(pin.c_direction), "use": _decoded(pin.c_use)}
                for pin in (macro.c_pins[number] for number in range(macro.c_num_pins))]
        macros.append({"name": _decoded(macro.c_name), "class": _decoded(macro.c_class), "pins": pins})
    print(json.dumps({"macros": macros}))


if __name__ == "__main__":
    main()
