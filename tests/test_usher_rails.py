import re

import pytest

import usher_probe as probe


@pytest.mark.parametrize("name", probe.names("rails"))
def test_case(name, tmp_path, capfd):
    case = probe.load(name)
    probe.judge(name, case, probe.run_case(case, tmp_path, capfd))


def test_no_rails_section(tmp_path, capfd):
    text = probe.TECH.read_text()
    kept = [block for block in re.split(r"\n(?=\[)", text) if not block.startswith("[rails")]
    tech = tmp_path / "t12.toml"
    tech.write_text("\n".join(kept))
    library = probe.build(probe.load("pc_use_signal"), tmp_path / "lib")
    result = probe.run(capfd, tmp_path, "rails", library, "--tech", tech)
    assert (result.status, result.out, len(result.err)) == (2, [], 1)
    assert "records no [rails]" in result.err[0]


def test_clean_probe(tmp_path, capfd):
    library = probe.build(probe.load("pc_use_signal"), tmp_path / "lib")
    result = probe.run(capfd, tmp_path, "rails", library)
    assert (result.status, result.out, result.err, result.notes) == (0, [], [], [])
