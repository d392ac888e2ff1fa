import re
import shutil
import sys

import pytest

import usher_probe as probe
from usher import lefsyntax
from usher.lefsyntax import Macro, Pin
from usher.report import UsherError

T12_LEFS = sorted((probe.ROOT / "lib" / "t12").glob("*/*.lef"))


@pytest.fixture
def lef(tmp_path):
    """A clean probe LEF of one macro."""
    path = tmp_path / "probe.lef"
    path.write_text(probe.lef_text(probe.load("label_at")))
    return path


def _error(path):
    with pytest.raises(UsherError) as caught:
        lefsyntax.check(path)
    return str(caught.value)


# LEF files that pass
@pytest.mark.parametrize("path", T12_LEFS, ids=[path.stem for path in T12_LEFS])
def test_t12_lef(path):
    assert list(lefsyntax.check(path)) == [path.stem]


@pytest.mark.parametrize("path", T12_LEFS, ids=[path.stem for path in T12_LEFS])
def test_t12_pins_as_the_text_says(path):
    assert lefsyntax.check(path) == probe.pins_from_text(path)


def test_probe_lef(lef):
    assert lefsyntax.check(lef) == {probe.CELL: Macro("CORE", {"A": Pin("INPUT", "SIGNAL")})}


def test_pin_without_use(lef):
    lef.write_text(lef.read_text().replace("    USE SIGNAL ;\n", "", 1))
    assert lefsyntax.check(lef) == {probe.CELL: Macro("CORE", {"A": Pin("INPUT", None)})}


@pytest.mark.parametrize("command", ["lefdiff", "rails"])
@pytest.mark.parametrize("child", [
    "import os; os.abort()",
    "print('{\"macros\": [{\"name\": \"probe\", \"pins\": [{\"name\": \"PC\", \"use\": 1}]}]}')",
])
def test_reader_failure_exits_2(command, child, tmp_path, capfd, monkeypatch):
    monkeypatch.setattr(lefsyntax, "_command", lambda path: [sys.executable, "-c", child])
    library = probe.build(probe.load("label_at"), tmp_path / "lib")
    result = probe.run(capfd, tmp_path, command, library)
    assert (result.status, result.out, len(result.err)) == (2, [], 1)
    assert result.err[0].startswith("usher: error: the Si2 LEF parser ")


# LEF files that fail
def test_missing(tmp_path):
    assert _error(tmp_path / "none.lef") == f"no LEF file at {tmp_path / 'none.lef'}"


def test_empty(lef):
    lef.write_text("")
    assert re.fullmatch(rf"LEF {lef} line 1: Si2 LEF parser warning LEFPARS-2001: No VERSION .*", _error(lef))


def test_no_macro(lef):
    text = lef.read_text()
    lef.write_text(text[:text.index("MACRO")] + "END LIBRARY\n")
    assert _error(lef) == f"the Si2 LEF parser reads no MACRO in LEF {lef}"


@pytest.mark.parametrize("cut", ["END A", f"END {probe.CELL}"])
def test_truncated(cut, lef):
    # cut before the line named, so that the macro stays open
    text = lef.read_text()
    kept = text[:text.index(cut)]
    lef.write_text(kept)
    line = kept.count("\n") + 1
    assert re.fullmatch(rf"LEF {lef} line {line}, token \S+: Si2 LEF parser error LEFPARS-1: .*", _error(lef))


def test_truncated_t12_lef(tmp_path, capfd):
    folder = shutil.copytree(probe.ROOT / "lib" / "t12" / "inv_1", tmp_path / "lib" / "inv_1")
    lef = folder / "inv_1.lef"
    lines = lef.read_text().splitlines(keepends=True)
    lef.write_text("".join(lines[:len(lines) // 2]))

    result = probe.run(capfd, tmp_path, "all", folder)
    assert (result.status, result.out) == (2, [])
    [line] = result.err
    assert re.fullmatch(rf"usher: error: LEF {lef} line \d+, token \S+: Si2 LEF parser error LEFPARS-1: .*", line)


def test_warning(lef):
    lef.write_text(lef.read_text().replace("  ORIGIN", "  SOURCE USER ;\n  ORIGIN", 1))
    assert re.fullmatch(rf"LEF {lef} line 8: Si2 LEF parser warning LEFPARS-2036: SOURCE statement is obsolete .*",
                        _error(lef))


def test_warning_log_of_the_caller_kept(lef, tmp_path, monkeypatch):
    # the parser deletes lefRWarning.log in its working folder when it starts
    monkeypatch.chdir(tmp_path)
    (tmp_path / lefsyntax.WARNING_LOG).write_text("kept\n")
    lefsyntax.check(lef)
    assert (tmp_path / lefsyntax.WARNING_LOG).read_text() == "kept\n"


def test_child_killed(lef, monkeypatch):
    monkeypatch.setattr(lefsyntax, "_command", lambda path: [sys.executable, "-c", "import os; os.abort()"])
    assert _error(lef) == f"the Si2 LEF parser died on signal 6 (Aborted) reading LEF {lef}"


def test_unknown_statement_passes_klayout(tmp_path, capfd, monkeypatch):
    # the listed case reads as clean without the Si2 pass, so the pass is what fails it
    case = probe.load("unknown_statement")
    monkeypatch.setattr(lefsyntax, "check", lambda path: {probe.CELL: Macro("CORE", {"A": Pin("INPUT", "SIGNAL")})})
    result = probe.run_case(case, tmp_path, capfd)
    assert (result.status, result.out, result.err) == (0, [], [])


# what the child gives back
MACROS = ('{"macros": [{"name": "probe", "class": "CORE", "pins": [{"name": "A", "direction": "INPUT", '
          '"use": "SIGNAL"}]}]}\n')


@pytest.mark.parametrize("status, out, err, log, message", [
    (-11, "", "", "", "the Si2 LEF parser died on signal 11 (Segmentation fault) reading LEF x.lef"),
    (1, "", "Traceback\nImportError: lefdef\n", "",
     "the Si2 LEF parser exited with status 1 on LEF x.lef: ImportError: lefdef"),
    (0, MACROS, "stray\n", "", "LEF x.lef: the Si2 LEF parser said stray"),
    (0, MACROS, "", "Warnings from file: x.lef\n", "LEF x.lef: the Si2 LEF parser said Warnings from file: x.lef"),
    (0, "", "", "", "the Si2 LEF parser gave no macro list for LEF x.lef"),
    (0, "macros\n", "", "", "the Si2 LEF parser gave no macro list for LEF x.lef: macros"),
    (0, "stray\n" + MACROS, "", "", "the Si2 LEF parser gave no macro list for LEF x.lef: stray"),
    (0, '{"macros": "probe"}\n', "", "",
     "the Si2 LEF parser gave no macro list for LEF x.lef: {\"macros\": \"probe\"}"),
    (0, '{"macros": []}\n', "", "", "the Si2 LEF parser reads no MACRO in LEF x.lef"),
    (0, '{"macros": ["probe"]}\n', "", "", "the Si2 LEF parser gave a garbled macro record for LEF x.lef: 'probe'"),
    (0, '{"macros": [{"name": "probe"}]}\n', "", "", "the Si2 LEF parser gave a garbled macro record for LEF x.lef: "
     "{'name': 'probe'}"),
    (0, '{"macros": [{"name": "probe", "pins": []}]}\n', "", "", "the Si2 LEF parser gave a garbled macro record for "
     "LEF x.lef: {'name': 'probe', 'pins': []}"),
    (0, '{"macros": [{"name": "probe", "class": "", "pins": []}]}\n', "", "", "the Si2 LEF parser gave a garbled "
     "macro record for LEF x.lef: {'name': 'probe', 'class': '', 'pins': []}"),
    (0, '{"macros": [{"name": "probe", "class": 4, "pins": []}]}\n', "", "", "the Si2 LEF parser gave a garbled "
     "macro record for LEF x.lef: {'name': 'probe', 'class': 4, 'pins': []}"),
    (0, '{"macros": [{"name": "probe", "class": null, "pins": []}, {"name": "probe", "class": null, "pins": []}]}\n',
     "", "", "LEF x.lef defines macro probe twice"),
    (0, '{"macros": [{"name": "probe", "class": null, "pins": [{"name": "A", "direction": "INPUT"}]}]}\n', "", "",
     "the Si2 LEF parser gave a garbled pin record in macro probe of LEF x.lef: {'name': 'A', 'direction': 'INPUT'}"),
    (0, '{"macros": [{"name": "probe", "class": null, "pins": [{"name": "A", "direction": "INPUT", "use": ""}]}]}\n',
     "", "", "the Si2 LEF parser gave a garbled pin record in macro probe of LEF x.lef: "
     "{'name': 'A', 'direction': 'INPUT', 'use': ''}"),
    (0, '{"macros": [{"name": "probe", "class": null, "pins": [{"name": "A", "direction": "INPUT", "use": null}, '
     '{"name": "A", "direction": "INPUT", "use": null}]}]}\n', "", "", "LEF x.lef: macro probe defines pin A twice"),
    (-6, "", "ERROR (LEFPARS-1): Lef parser has encountered an error in file /a/x.lef at line 17, on token FOO.\n"
     "Problem can be syntax error on the lef file or an invalid parameter name.\n", "",
     "LEF x.lef line 17, token FOO: Si2 LEF parser error LEFPARS-1: Lef parser has encountered an error"),
    (-6, "", "ERROR (LEFPARS-1300): A rule is broken.\nAnother line, see file /a/x.lef at line 9\n", "",
     "LEF x.lef line 9: Si2 LEF parser error LEFPARS-1300: A rule is broken."),
    (0, MACROS, "", "Warnings from file: x.lef\n\nWARNING (LEFPARS-2038): MACRO POWER statement is obsolete.\n"
     "The LEF parser will ignore this statement. See file x.lef at line 8\n",
     "LEF x.lef line 8: Si2 LEF parser warning LEFPARS-2038: MACRO POWER statement is obsolete."),
])
def test_verdict_fails(status, out, err, log, message):
    with pytest.raises(UsherError) as caught:
        lefsyntax.verdict("x.lef", status, out, err, log)
    assert str(caught.value) == message


def test_verdict_passes():
    assert lefsyntax.verdict("x.lef", 0, MACROS, "", "") == {"probe": Macro("CORE", {"A": Pin("INPUT", "SIGNAL")})}


def test_verdict_without_class():
    out = MACROS.replace('"class": "CORE"', '"class": null')
    assert lefsyntax.verdict("x.lef", 0, out, "", "") == {"probe": Macro(None, {"A": Pin("INPUT", "SIGNAL")})}
