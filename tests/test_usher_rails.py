import re

import pytest

import usher_probe as probe


@pytest.mark.parametrize("name", probe.names("rails"))
def test_case(name, tmp_path, capfd):
    case = probe.load(name)
    probe.judge(name, case, probe.run_case(case, tmp_path, capfd))


def _clean():
    """pc_use_signal with PC and PCB marked as the tech file records them."""
    case = probe.load("pc_use_signal")
    return dict(case, lef={key: value for key, value in case["lef"].items() if key != "use"})


def test_no_rails_section(tmp_path, capfd):
    text = probe.TECH.read_text()
    kept = [block for block in re.split(r"\n(?=\[)", text) if not block.startswith("[rails")]
    tech = tmp_path / "t12.toml"
    tech.write_text("\n".join(kept))
    library = probe.build(_clean(), tmp_path / "lib")
    result = probe.run(capfd, tmp_path, "rails", library, "--tech", tech)
    assert (result.status, result.out, len(result.err)) == (2, [], 1)
    assert "records no [rails]" in result.err[0]


def test_clean_probe(tmp_path, capfd):
    library = probe.build(_clean(), tmp_path / "lib")
    assert "USE POWER" in (library / probe.CELL / f"{probe.CELL}.lef").read_text()
    result = probe.run(capfd, tmp_path, "rails", library)
    assert (result.status, result.out, result.err, result.notes) == (0, [], [], [])


@pytest.mark.parametrize("old, new, error", [
    ('ground = ["VGND", "VNB", "PCB"]', 'ground = ["VGND", "VNB", "PCB", "VPWR"]',
     "usher.power and usher.ground both name VPWR"),
    ('ground = ["VGND", "VNB", "PCB"]', 'ground = ["VGND", "VNB"]',
     "power clock PCB is in neither usher.power nor usher.ground"),
    ('power = ["VPWR", "VPB", "PC"]', 'power = []', "usher.power must be a non-empty list of strings"),
    ('power = ["VPWR", "VPB", "PC"]', '', "missing key usher.power"),
])
def test_garbled_supply_uses(old, new, error, tmp_path, capfd):
    text = probe.TECH.read_text()
    assert text.count(old) == 1
    tech = tmp_path / "t12.toml"
    tech.write_text(text.replace(old, new))
    library = probe.build(_clean(), tmp_path / "lib")
    result = probe.run(capfd, tmp_path, "rails", library, "--tech", tech)
    assert (result.status, result.out, len(result.err)) == (2, [], 1)
    assert error in result.err[0]
