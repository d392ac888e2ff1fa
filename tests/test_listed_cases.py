import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

import qserl_sizing as sizing
from spice_deck import extracted
from t12.adiabatic import DRIVER, RUNS, Chain, Point, Sequence, chain_point, kit_models, our_part, run_point

CASES = Path(__file__).parent / "cases"
COLD = sorted((CASES / "cold").glob("*.toml"))
ADIABATIC = sorted((CASES / "adiabatic").glob("*.toml"))
ADIABATIC_COLD = sorted((CASES / "adiabatic_cold").glob("*.toml"))


@dataclass
class BenchCase:
    """The adiabatic bench's cell alone at its held levels and its chain of six on successive phases."""
    point: Point
    chain: Chain

    @property
    def status(self):
        fixed = f"fixed point in {self.point.runs} runs" if self.point.fixed else "no fixed point"
        return f"{fixed}, {self.point.errors} wrong alone and {self.chain.errors} in the chain"

    @property
    def score(self):
        return self.point.own, [stage.errors for stage in self.chain.stages]

    def passes(self):
        return self.point.errors == 0 and self.chain.errors == 0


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


@pytest.mark.parametrize("path", ADIABATIC_COLD, ids=[path.stem for path in ADIABATIC_COLD])
def test_adiabatic_cold_case(path, tmp_path):
    case = tomllib.loads(path.read_text())
    header = kit_models(os.environ["PDK_ROOT"], case["process"], case["temp"])
    part = our_part(DRIVER, extracted(f"{DRIVER}.spice"))
    sequence = Sequence.of(part.inputs)
    point = run_point((part, part, None, sequence, case["phase"], case["vdd"], header, tmp_path / "cell",
                       RUNS, False))
    chain = chain_point((part, None, sequence, case["phase"], case["vdd"], header, tmp_path / "chain"))
    judge(path, case, BenchCase(point, chain))
