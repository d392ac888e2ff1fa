"""The committed ss Liberty against the characteriser run with ngspice in the kit's mode.

The kit's start-up file for ngspice, libs.tech/ngspice/spinit, sets ngbehavior=hsa, and signoff's
start-up file sets it too. ngspice reads the kit's ss section differently without it. The
characteriser copies that file into each run folder (t12.ngspice.start_up). The figure tests also
name a folder holding it in SPICE_USERINIT_DIR, which ngspice reads where a run folder has no
start-up file of its own, so that they still hold the Liberty to the kit's mode if the
characteriser stops writing one."""

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from spice_deck import ROOT, extracted
from t12.adiabatic import BenchError, Deck, simulate
from t12.liberty_tables import attribute, name_of, numbers, read_liberty, single
from t12.ngspice import KIT_SPINIT, NgspiceError, Session, start_up

PYTHON = ROOT / "build" / "venv" / "bin" / "python"
SS = ROOT / "lib" / "t12" / "t12__ss_100C_1v60.lib"
CELL = "qserl_inv_1"


@pytest.fixture(scope="module")
def kit_mode(tmp_path_factory):
    """An environment whose ngspice starts with the kit's spinit as its user start-up file."""
    spinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_SPINIT
    assert spinit.is_file(), f"the kit has no ngspice start-up file {spinit}"
    folder = tmp_path_factory.mktemp("kit_mode")
    shutil.copy(spinit, folder / ".spiceinit")
    extracted(f"{CELL}.spice")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def characterise(environment, *arguments):
    command = "python -m t12.characterise " + " ".join(arguments)
    done = subprocess.run([str(PYTHON), "-m", "t12.characterise", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, f"{command} exited with {done.returncode}:\n{done.stderr[-2000:]}"
    return json.loads(done.stdout)


def cell_group(path, name):
    library, tables = read_liberty(path)
    cells = [group for group in library.groups if group.group_name == "cell" and name_of(group) == name]
    assert len(cells) == 1, f"{path} has {len(cells)} cells named {name}"
    return library, tables, cells[0]


def index(library, group, key, where):
    """One index of a table, its own or its template's, as numbers."""
    found = single(group, key, where)
    if found is None:
        templates = [template for template in library.groups
                     if template.group_name.endswith("_template") and name_of(template) == name_of(group)]
        assert len(templates) == 1, f"{where}: no one template {name_of(group)}"
        found = single(templates[0], key, where)
    assert found is not None, f"{where}: no {key}"
    return [value for row in numbers(found, f"{where} {key}") for value in row]


def table_value(path, cell, related, pin, table_name, slew_ns, load_pf):
    library, tables, group = cell_group(path, cell)
    where = f"{path.name}: {cell} {pin} {table_name}"
    pins = [child for child in group.groups if child.group_name == "pin" and name_of(child) == pin]
    timings = [child for found in pins for child in found.groups
               if child.group_name == "timing" and attribute(child, "related_pin", where) == related]
    assert len(timings) == 1, f"{where}: {len(timings)} timing groups from {related}"
    found = [child for child in timings[0].groups if child.group_name == table_name]
    assert len(found) == 1, f"{where}: {len(found)} tables"
    slews = index(library, found[0], "index_1", where)
    loads = index(library, found[0], "index_2", where)
    assert slew_ns in slews and load_pf in loads, f"{where}: no point at {slew_ns} ns, {load_pf} pF"
    return tables[found[0]][slews.index(slew_ns)][loads.index(load_pf)]


def leakage_value(path, cell, when):
    _, _, group = cell_group(path, cell)
    where = f"{path.name}: {cell} leakage_power"
    values = [float(attribute(child, "value", where)) for child in group.groups
              if child.group_name == "leakage_power" and attribute(child, "when", where) == when]
    assert len(values) == 1, f"{where}: {len(values)} groups when {when}"
    return values[0]


def within_band(name, simulated, tabled, unit, absolute):
    """signoff's arcs band: 5% of the re-simulated figure or an absolute floor, whichever is wider."""
    allowed = max(0.05 * abs(simulated), absolute)
    assert abs(tabled - simulated) <= allowed, (
        f"{name}: the Liberty gives {tabled:.6g} {unit}, the kit's mode {simulated:.6g} {unit} "
        f"(allowed {allowed:.3g} {unit})")


def test_ss_fall_at_the_slowest_ramp_and_largest_load_holds_in_the_kit_mode(kit_mode):
    found = characterise(kit_mode, "point", "--cell", CELL, "--corner", "ss", "--related", "A", "--pin", "Y",
                         "--edge", "fall", "--slew", "8", "--load", "0.05", "--window", "20")
    tabled = table_value(SS, CELL, "A", "Y", "cell_fall", 8.0, 0.05)
    within_band(f"{CELL} ss Y fall at 8 ns, 0.05 pF", found["delay_ns"], tabled, "ns", 0.002)


def test_ss_leakage_with_a_low_holds_in_the_kit_mode(kit_mode):
    found = characterise(kit_mode, "leakage", "--cell", CELL, "--corner", "ss", "--state", "A=0")
    tabled = leakage_value(SS, CELL, "!A")
    within_band(f"{CELL} ss leakage with A low", found["nw"], tabled, "nW", 0.0)


# the project's runs start in the kit's mode

def hostile(tmp_path, monkeypatch):
    """A HOME and a SPICE_USERINIT_DIR whose start-up files set another mode."""
    for name in ("home", "userinit"):
        (tmp_path / name).mkdir()
        (tmp_path / name / ".spiceinit").write_text("set ngbehavior=ps\n")
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "userinit"))


def test_a_session_runs_in_the_kit_mode_whatever_home_and_userinit_hold(tmp_path, monkeypatch):
    hostile(tmp_path, monkeypatch)
    run = tmp_path / "run"
    run.mkdir()
    (run / "empty.sp").write_text("* no devices\nr1 a 0 1k\n.end\n")
    with Session(run / "empty.sp") as session:
        printed = session.send(["echo behaviour=$ngbehavior"])
    assert "behaviour=hsa" in printed.split(), printed


def test_a_batch_run_in_a_folder_from_start_up_runs_in_the_kit_mode(tmp_path, monkeypatch):
    hostile(tmp_path, monkeypatch)
    run = tmp_path / "run"
    run.mkdir()
    (run / "mode.sp").write_text("* no devices\nr1 a 0 1k\n.control\necho behaviour=$ngbehavior\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "mode.sp"], cwd=run, env=start_up(run), capture_output=True, text=True)
    assert "behaviour=hsa" in done.stdout.split(), done.stdout


def test_a_kit_without_the_start_up_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(NgspiceError, match="cannot read the kit's ngspice start-up file"):
        start_up(tmp_path)
    (tmp_path / "empty.sp").write_text("* no devices\nr1 a 0 1k\n.end\n")
    with pytest.raises(NgspiceError, match="cannot read the kit's ngspice start-up file"):
        Session(tmp_path / "empty.sp")
    with pytest.raises(BenchError, match="cannot read the kit's ngspice start-up file"):
        simulate(Deck("* no devices\n.end\n", [], {}, 1e-9), tmp_path / "adiabatic")
