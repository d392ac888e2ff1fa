"""No run in the product or the tests is stopped after a number of seconds; runs are bounded by counts."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SELF = Path(__file__).resolve()
LIMIT = re.compile(r"\btimeout\s*=|\bTimeoutExpired\b|\bsignal\.alarm\(|\bsetitimer\(|^\s*timeout\s+\d")


def limits(folders, skip=()):
    """(file, line number, line) of every time limit in the text files under the folders."""
    found = []
    for folder in folders:
        if not folder.is_dir():
            raise FileNotFoundError(f"no folder {folder}")
        for path in sorted(folder.rglob("*")):
            if not path.is_file() or path.resolve() in skip or "__pycache__" in path.parts:
                continue
            try:
                text = path.read_text()
            except UnicodeDecodeError:
                continue
            for number, line in enumerate(text.splitlines(), 1):
                if LIMIT.search(line):
                    found.append((path.relative_to(ROOT) if path.is_relative_to(ROOT) else path, number, line.strip()))
    return found


def test_no_time_limit_in_source_or_tests():
    assert limits([ROOT / "src", ROOT / "tests"], skip={SELF}) == []


@pytest.mark.parametrize("line", ["run(command, timeout=600)", "    timeout = TIME_LIMIT,",
                                  "except subprocess.TimeoutExpired:", "signal.alarm(5)", "timeout 120 make test"])
def test_a_planted_limit_is_found(line, tmp_path):
    (tmp_path / "planted.py").write_text(f"clean = 1\n{line}\n")
    assert [number for _, number, _ in limits([tmp_path])] == [2]


@pytest.mark.parametrize("line", ["runs = 10  # at most ten held-level runs", "the deck's time-out is not set"])
def test_a_count_is_no_limit(line, tmp_path):
    (tmp_path / "clean.py").write_text(line + "\n")
    assert limits([tmp_path]) == []


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        limits([tmp_path / "none"])
