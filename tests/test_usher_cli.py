import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import usher_probe as probe
from usher import cli

VIEWS = ("gds", "lef", "tech")
DAMAGE = ("missing", "empty", "garbled")


@pytest.fixture
def library(tmp_path):
    """A clean probe library."""
    return probe.build(probe.load("pin_track_at"), tmp_path / "lib")


def _garble(path, view):
    if view == "gds":
        # BGNLIB's record length made odd
        data = bytearray(path.read_bytes())
        data[6:8] = (29).to_bytes(2, "big")
        path.write_bytes(bytes(data))
    elif view == "lef":
        path.write_text(path.read_text().replace("SIZE 1.380 BY 4.080", "SIZE 1.380 BY four"))
    else:
        path.write_text('name = "t12\nkit = "sky130A"\n')


def _clean_env(home):
    return {"HOME": str(home), "PATH": os.environ["PATH"], "PDK_ROOT": os.environ["PDK_ROOT"]}


def _one_error(result):
    return result.status == 2 and len(result.err) == 1 and result.err[0].startswith("usher: error:")


@pytest.mark.parametrize("command", ["grid", "wells", "rails"])
@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("damage", DAMAGE)
def test_unreadable_input(command, view, damage, library, tmp_path, capfd):
    tech = shutil.copy(probe.TECH, tmp_path / "t12.toml")
    path = tech if view == "tech" else library / probe.CELL / f"{probe.CELL}.{view}"
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_bytes(b"")
    else:
        _garble(path, view)

    result = probe.run(capfd, tmp_path, command, library, "--tech", tech)
    assert _one_error(result), result.err


def test_kit_not_installed(library, tmp_path, capfd):
    tech = tmp_path / "nokit.toml"
    tech.write_text(probe.TECH.read_text().replace('kit = "sky130A"', 'kit = "nokit"', 1))
    result = probe.run(capfd, tmp_path, "grid", library, "--tech", tech)
    assert _one_error(result), result.err
    assert "nokit" in result.err[0]


def test_lef_missing_beside_other_cells(library, tmp_path, capfd):
    # a second cell folder with its GDS and no LEF
    (library / "other").mkdir()
    shutil.copy(library / probe.CELL / f"{probe.CELL}.gds", library / "other" / "other.gds")
    result = probe.run(capfd, tmp_path, "grid", library)
    assert _one_error(result), (result.status, result.err)


def test_build_record_missing(library, tmp_path, capfd):
    (library / probe.CELL / f"{probe.CELL}.build.json").unlink()
    result = probe.run(capfd, tmp_path, "all", library)
    assert _one_error(result), result.err
    assert "build record" in result.err[0]


def test_crash(library, tmp_path, capfd, monkeypatch):
    def broken(cell):
        raise ZeroDivisionError("probe")

    monkeypatch.setattr(cli.grid, "check_cell", broken)
    result = probe.run(capfd, tmp_path, "grid", library)
    assert _one_error(result), result.err
    assert "crashed: ZeroDivisionError" in result.err[0]


def test_report(tmp_path, capfd):
    case = probe.load("pin_track_past")
    library = probe.build(case, tmp_path / "lib")
    result = probe.run(capfd, tmp_path, "grid", library)
    assert result.status == 1
    assert result.out == case["findings"]

    record = json.loads((tmp_path / "report.json").read_text())
    assert record["cells"] == [probe.CELL]
    assert record["findings"] == [{"check": "grid", "cell": probe.CELL, "x": pytest.approx(0.69), "y": 1.0,
                                   "message": case["findings"][0].split(") ", 1)[1]}]


def test_report_named_json(library, tmp_path, capfd):
    capfd.readouterr()
    assert cli.main(["grid", str(library), "--report", str(tmp_path / "qa.json")]) == 2
    [line] = capfd.readouterr().err.splitlines()
    assert line.startswith("usher: error:")
    assert not (tmp_path / "qa.json").exists()


def test_findings_on_stdout(tmp_path, capsys):
    case = probe.load("pin_track_past")
    library = probe.build(case, tmp_path / "lib")
    assert cli.main(["grid", str(library)]) == 1
    assert capsys.readouterr().out.splitlines() == case["findings"]


def test_all_on_built_library(tmp_path):
    usher = Path(sys.executable).parent / "usher"
    result = subprocess.run([str(usher), "all", str(probe.ROOT / "lib" / "t12")], capture_output=True, text=True,
                            env=_clean_env(tmp_path), cwd=tmp_path)
    notes = ["gdstk fallback: none", "tap distance: the farthest diffusion lies 13.8 um from a tap contact, "
             "in inv_1 (LU.2, taps every 27.6 um)"]
    assert (result.returncode, result.stdout.splitlines(), result.stderr) == (0, notes, "")


def test_garbled_gds_prints_nothing(library, tmp_path):
    _garble(library / probe.CELL / f"{probe.CELL}.gds", "gds")
    result = subprocess.run([sys.executable, "-m", "usher", "grid", str(library)], capture_output=True, text=True,
                            env=_clean_env(tmp_path), cwd=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1


def test_module_entry_error(tmp_path):
    tech = tmp_path / "nokit.toml"
    tech.write_text(probe.TECH.read_text().replace('kit = "sky130A"', 'kit = "nokit"', 1))
    result = subprocess.run([sys.executable, "-m", "usher", "grid", str(probe.ROOT / "lib" / "t12"), "--tech", str(tech)],
                            capture_output=True, text=True, env=_clean_env(tmp_path), cwd=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    [line] = result.stderr.splitlines()
    assert line.startswith("usher: error:")
