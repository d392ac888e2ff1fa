"""The Si2 LEF parser (the lefdef package) over a LEF, before KLayout reads it."""

import json
import os
import re
import signal
import subprocess
import sys
import tempfile
from pathlib import Path

from usher.report import UsherError

# a guard against a hung parser; the kit's merged LEF reads in well under a second
TIME_LIMIT = 300
WARNING_LOG = "lefRWarning.log"
HEAD = re.compile(r"^(ERROR|WARNING|INFO) \(([A-Z]+-\d+)\): ", re.MULTILINE)
SOURCE = Path(__file__).resolve().parents[1]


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
    """Macro names that the child read from path; any other outcome stops the check."""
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
        macros = json.loads(lines[-1])["macros"]
    except (IndexError, ValueError, KeyError, TypeError):
        macros = None
    if len(lines) != 1 or not isinstance(macros, list):
        raise UsherError(f"the Si2 LEF parser gave no macro list for LEF {path}"
                         + (f": {lines[0].strip()}" if lines else ""))
    if not macros:
        raise UsherError(f"the Si2 LEF parser reads no MACRO in LEF {path}")
    return macros


def check(path) -> list[str]:
    """Run the Si2 parser over a LEF; returns the macro names it read."""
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
        try:
            result = subprocess.run(_command(path.resolve()), cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                    capture_output=True, text=True, errors="replace", timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            raise UsherError(f"the Si2 LEF parser did not finish LEF {path} in {TIME_LIMIT} s") from None
        log = Path(folder) / WARNING_LOG
        warnings = log.read_text(errors="replace") if log.is_file() else ""
    return verdict(path, result.returncode, result.stdout, result.stderr, warnings)


def main():
    # imported here, so that a missing lefdef stops the child and reads as exit 2 in the parent
    from lefdef import C_LefReader

    reader = C_LefReader()
    lef = reader.read(sys.argv[1])
    names = [lef.c_macros[index].c_name.decode() for index in range(lef.c_num_macros)]
    print(json.dumps({"macros": names}))


if __name__ == "__main__":
    main()
