import tomllib
from pathlib import Path

import pytest

import qserl_sizing as sizing

CASES = Path(__file__).parent / "cases"
COLD = sorted((CASES / "cold").glob("*.toml"))
ADIABATIC = sorted((CASES / "adiabatic").glob("*.toml"))


def judge(path, case, result):
    levels = result.figures if isinstance(result, sizing.StaticResult) else result.score
    if "miss" in case:
        assert not result.passes(), (
            f"{path.stem} now meets its bounds ({levels}), so it must come off the list of misses"
        )
    else:
        assert result.passes(), f"{path.stem}: {result.status}, {levels}"


@pytest.mark.parametrize("path", COLD, ids=[path.stem for path in COLD])
def test_cold_case(path, tmp_path):
    case = tomllib.loads(path.read_text())
    corner = sizing.Corner(path.stem, case["process"], case["vdd"], case["temp"])
    judge(path, case, sizing.static_case(corner, sizing.cdl_sizes(), case["step"], tmp_path))


@pytest.mark.parametrize("path", ADIABATIC, ids=[path.stem for path in ADIABATIC])
def test_adiabatic_case(path, tmp_path):
    case = tomllib.loads(path.read_text())
    corner = sizing.Corner(path.stem, case["process"], case["vdd"], case["temp"])
    judge(path, case, sizing.adiabatic_case(corner, sizing.cdl_sizes(), case["phase"], tmp_path))
