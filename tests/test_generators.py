import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from t12.tech.laygo import LayoutError, Technology
from t12.tech.template import load_template

ROOT = Path(__file__).resolve().parents[1]
GENERATORS = sorted(ROOT.glob("lib/t12/*/*.py"))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="module")
def tech():
    return Technology(load_template())


def run_generator(generator, *arguments):
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    return subprocess.run([sys.executable, str(generator), *arguments],
                          capture_output=True, text=True, env=environment)


def test_every_cell_has_a_generator():
    assert {path.stem for path in GENERATORS} >= {"inv_1", "tapvpwrvgnd_1"}


@pytest.mark.parametrize("generator", GENERATORS, ids=lambda path: path.stem)
def test_generator_refuses_a_kit_that_is_not_installed(generator, tmp_path):
    tech_file = tmp_path / "t12.toml"
    tech_file.write_text((ROOT / "tech" / "t12.toml").read_text().replace(
        'kit = "sky130A"', 'kit = "nokit"'))
    result = run_generator(generator, "--tech", str(tech_file), "--out", str(tmp_path / "x.gds"))
    assert result.returncode == 2
    assert result.stderr == f"t12: kit 'nokit' is not installed under {PDK_ROOT}\n"
    assert not (tmp_path / "x.gds").exists()


@pytest.mark.parametrize("generator", GENERATORS, ids=lambda path: path.stem)
def test_generator_writes_its_cell(generator, tmp_path):
    out = tmp_path / f"{generator.stem}.gds"
    result = run_generator(generator, "--out", str(out))
    assert result.returncode == 0, result.stderr
    assert "gdstk fallback: none" in result.stdout
    layout = db.Layout()
    layout.read(str(out))
    assert layout.top_cell().name == generator.stem


def region(instance, layer):
    return [element for element in instance.native_elements.values()
            if getattr(element, "layer", [None])[0] == layer]


@pytest.mark.parametrize("fingers", [1, 2, 3, 4])
def test_mos_row_pitch_and_columns(tech, fingers):
    row = tech.generate("mos", "M", device="nfet_01v8", w=0.65, l=0.15, fingers=fingers)
    gates = sorted(element.xy[0][0] for element in region(row, "poly"))
    assert len(gates) == fingers
    assert all(b - a == 150 + 2 * 55 + 170 for a, b in zip(gates, gates[1:]))
    assert len([name for name in row.pins if name.startswith("sd")]) == fingers + 1
    assert not region(row, "lvtn")


def test_low_threshold_rows_carry_lvtn(tech):
    for device in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        row = tech.generate("mos", "M", device=device, w=0.42, l=0.35, fingers=2)
        (lvtn,) = region(row, "lvtn")
        (diff,) = region(row, "diff")
        assert (diff.xy[0] - lvtn.xy[0] == 180).all()
        assert (lvtn.xy[1] - diff.xy[1] == 180).all()


def test_diode_ties_gates_to_drains(tech):
    row = tech.generate("mos", "D", device="pfet_01v8_lvt", w=1.0, l=0.35, fingers=2,
                        diode=True, head="bottom")
    bar = row.native_elements["head_li1"].xy
    drain = row.native_elements["sd_1"].xy
    source = row.native_elements["sd_0"].xy
    assert drain[0][1] <= bar[0][1]
    # the source columns keep li.3 from the bar
    assert source[0][1] - bar[1][1] >= 170
    assert len([name for name in row.native_elements if name.startswith("head_licon")]) == 2


@pytest.mark.parametrize("params, message", [
    (dict(device="nfet_01v8", w=0.65, l=0.15, fingers=5), "one to four"),
    (dict(device="nfet_01v8", w=0.2, l=0.15), "holds no contact"),
    (dict(device="nfet_03v3_nvt", w=0.65, l=0.5), "unknown device"),
])
def test_mos_row_refuses(tech, params, message):
    with pytest.raises(LayoutError, match=message):
        tech.generate("mos", "M", **params)


def load_generator(name):
    spec = importlib.util.spec_from_file_location(f"t12_cell_{name}", ROOT / "lib" / "t12" / name / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def generate_or_refuse(module, tech, says):
    if says is None:
        module.generate(tech)
    else:
        with pytest.raises(LayoutError, match=says):
            module.generate(tech)


@pytest.mark.parametrize("width, says", [(1.205, None), (1.21, "closer than npc.2")])
def test_qserl_inv_1_refuses_diode_heads_closer_than_npc_2(tech, monkeypatch, width, says):
    # a wider p diode stays under the top edge's lvtn clearance and reaches down to the n diode's head
    module = load_generator("qserl_inv_1")
    monkeypatch.setitem(module.DIODE_P, "w", width)
    generate_or_refuse(module, tech, says)


@pytest.mark.parametrize("device, width, says", [
    ("LOGIC_N", 0.93, None),
    ("LOGIC_N", 0.925, "misses a column of the node beside PCB"),
    ("LOGIC_P", 0.93, None),
    ("LOGIC_P", 0.925, "PC's met1 track at y 3570 nm misses the logic source column"),
])
def test_qserl_inv_1_refuses_a_logic_device_short_of_its_met1_tracks(tech, monkeypatch, device, width, says):
    module = load_generator("qserl_inv_1")
    monkeypatch.setitem(getattr(module, device), "w", width)
    generate_or_refuse(module, tech, says)


@pytest.mark.parametrize("tracks, says", [((4, 8), None), ((5, 8), "lies off the Y strip")])
def test_qserl_inv_1_refuses_a_head_bar_off_the_y_strip(tech, monkeypatch, tracks, says):
    # the n diode's head bar starts at y 1.46 um, inside a strip from track 4 (1.445 um) but not track 5
    module = load_generator("qserl_inv_1")
    monkeypatch.setattr(module, "Y_MET1_TRACKS", tracks)
    generate_or_refuse(module, tech, says)
