import math
from dataclasses import astuple

import numpy as np
import pytest

from t12.adiabatic import (
    CHAIN_STAGES, BenchError, Chain, Part, Score, Sequence, chain_deck, chain_figures, chain_point, pair_depth,
    read_waves, score, stage_levels,
)
from t12.function import parse_function
from test_adiabatic import PHASE, VDD, VECTORS, inverter, wave

LOAD_F = 10e-15
SWITCH_PORTS = ["A", "PC", "PCB", "VGND", "VNB", "VPB", "VPWR", "Y"]
RAIL_PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]

# An inverter of ideal switches that drives Y from the rails while PC is above vdd/2, and one
# that drives it from the rails at once, as the kit's cell does. Neither draws from its clocks.
STAND_IN = """* ideal inverters from the rails
.model rail sw vt=0.9 vh=0.05 ron=10k roff=1e13
.subckt clocked A PC PCB VGND VNB VPB VPWR Y
s1 VPWR up PC 0 rail
s2 up Y VPWR A rail
s3 Y down A 0 rail
s4 down VGND PC 0 rail
.ends
.subckt static A VGND VNB VPB VPWR Y
s1 VPWR Y VPWR A rail
s2 Y VGND A 0 rail
.ends
"""


def not_a(name, netlist, ports):
    return Part(name, netlist, ports, ["A"], ["Y"], {"Y": parse_function("!A", ["A"])})


# each stage in its own frame

DIPS = {2: 0.8 * VDD, 8: 0.2 * VDD}


def scored(delay, shift, depth=1, drawn=VECTORS, dips=DIPS):
    """The score of an inverter's output wave for the inputs drawn, held to VECTORS at the depth given."""
    time, volts = wave(drawn, dips)
    return score(time + shift, {"Y": volts}, inverter(), Sequence(VECTORS, len(VECTORS)), PHASE, VDD, delay, depth)


def held_and_following_change(vectors):
    return [index for index in range(2, len(vectors) - 1)
            if vectors[index] == vectors[index - 1] != vectors[index + 1]]


@pytest.mark.parametrize("stage", [1, 3, 5])
def test_a_stage_delayed_by_its_phases_scores_as_the_first_stage(stage):
    first = scored(0.0, 0.0)
    delayed = scored(stage * PHASE, stage * PHASE)
    assert astuple(delayed) == pytest.approx(astuple(first))
    assert (first.errors, first.high_min, first.low_max) == (0, pytest.approx(0.8), pytest.approx(0.2))


@pytest.mark.parametrize("delay, shift", [(2 * PHASE, PHASE), (PHASE, 0.0)])
def test_a_stage_scored_a_phase_late_in_its_frame_fails(delay, shift):
    # the frame then takes in the first phase of the next cycle, where the output turns
    assert held_and_following_change(VECTORS)
    assert scored(delay, shift).errors == len(held_and_following_change(VECTORS))


def test_an_odd_stage_expects_the_inverse_of_an_even_one():
    inverted = [1 - vector for vector in VECTORS]
    assert scored(0.0, 0.0, 3) == scored(0.0, 0.0, 1)
    assert scored(0.0, 0.0, 2, inverted, {}) == scored(0.0, 0.0, 1, VECTORS, {})


def test_an_even_stage_given_the_first_stage_wave_fails():
    assert scored(0.0, 0.0, 2).errors > 0


# depth on one pair

def stages(errors):
    return [Score(count, 0.9, 0.1, math.nan, math.nan) for count in errors]


@pytest.mark.parametrize("errors, depth", [
    ([0, 0, 1, 0, 0, 0], 2),
    ([0, 0, 0, 1, 0, 0], 3),
    ([1, 0, 0, 0, 0, 0], 0),
    ([0, 0, 0, 0, 0, 0], 6),
    ([0, 0, 0, 0, 0, 2], 5),
])
def test_depth_counts_the_stages_that_hold_from_the_first(errors, depth):
    assert pair_depth(stages(errors)) == depth


# printed figures

def chain(phase_ns, errors=(0,) * CHAIN_STAGES, highs=(0.9,) * CHAIN_STAGES, lows=(0.1,) * CHAIN_STAGES,
          pair=(0,) * CHAIN_STAGES, kit_energy=None):
    scores = [Score(count, high, low, math.nan, math.nan) for count, high, low in zip(errors, highs, lows)]
    return Chain(phase_ns, scores, stages(pair), 60e-15, kit_energy)


def printed(chains):
    return {name: value for name, value in chain_figures(chains)}


@pytest.mark.parametrize("highs, lows", [
    ((0.9, 0.8, 0.9, 0.9, 0.9, 0.9), (0.1, 0.1, 0.1, 0.1, 0.3, 0.1)),
    ((0.9, 0.9, 0.9, 0.9, 0.8, 0.9), (0.1, 0.3, 0.1, 0.1, 0.1, 0.1)),
])
def test_chain_levels_are_the_worst_of_every_stage_in_either_order(highs, lows):
    values = printed([chain(12.5, highs=highs, lows=lows)])
    assert values["chain_high_min_pct_T12p5"] == pytest.approx(80)
    assert values["chain_low_max_pct_T12p5"] == pytest.approx(30)


def test_chain_errors_add_up_over_the_stages():
    assert printed([chain(12.5, errors=(0, 1, 0, 0, 2, 0))])["chain_errors_T12p5"] == 3


def test_chain_saving_is_printed_only_for_a_chain_that_holds_against_a_known_kit_energy():
    values = printed([chain(12.5, kit_energy=120e-15), chain(5, errors=(0, 0, 1, 0, 0, 0), kit_energy=120e-15),
                      chain(25)])
    assert values["chain_saving_pct_T12p5"] == pytest.approx(50)
    assert "chain_saving_pct_T5" not in values
    assert "chain_saving_pct_T25" not in values
    assert values["chain_kit_energy_fj_T5"] == pytest.approx(120)


@pytest.mark.parametrize("order", [(5, 12.5, 25), (25, 12.5, 5)])
def test_chain_least_t_is_the_least_t_that_holds_in_either_order(order):
    chains = [chain(phase, errors=(1,) * CHAIN_STAGES if phase == 5 else (0,) * CHAIN_STAGES) for phase in order]
    assert printed(chains)["chain_least_t_ns"] == 12.5


def test_no_chain_least_t_when_no_t_holds():
    assert "chain_least_t_ns" not in printed([chain(12.5, errors=(0, 0, 0, 0, 0, 1))])


# energy against a hand calculation

@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stand_in")
    netlist = folder / "stand_in.spice"
    netlist.write_text(STAND_IN)
    clocked, static = not_a("clocked", netlist, SWITCH_PORTS), not_a("static", netlist, RAIL_PORTS)
    sequence = Sequence.of(["A"])
    return chain_point((clocked, static, sequence, 2.0, VDD, [], folder / "run")), sequence


def test_six_ideal_loads_take_half_c_vdd_squared_a_cycle_from_the_rails(stand_in):
    # the output changes in every energy cycle, so each load is charged once every two cycles
    result, sequence = stand_in
    expected = CHAIN_STAGES * LOAD_F * VDD ** 2 / 2
    for name, energy in (("chain", result.energy), ("kit chain", result.kit_energy)):
        assert abs(energy / expected - 1) <= 0.03, (
            f"{name} of six ideal inverters: {energy * 1e15:.3f} fJ a cycle against {expected * 1e15:.3f} fJ")


def test_ideal_chains_hold_at_the_rails_on_both_clockings(stand_in):
    result, _ = stand_in
    assert result.errors == 0
    assert result.depth == CHAIN_STAGES
    assert min(stage.high_min for stage in result.stages) > 0.99
    assert max(stage.low_max for stage in result.stages) < 0.01


# missing and garbled inputs

def chain_of_one_stand_in(tmp_path):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(STAND_IN)
    return chain_deck(not_a("clocked", netlist, SWITCH_PORTS), Sequence.of(["A"]), 2e-9, VDD, [])


def written(deck, rows):
    names = ["time"] + deck.probes
    times = np.linspace(0, deck.stop, rows)
    return " ".join(names) + "\n" + "\n".join(" ".join([f"{time:.9g}"] + ["0"] * len(deck.probes))
                                              for time in times) + "\n"


def test_chain_deck_reads_its_own_wave(tmp_path):
    deck = chain_of_one_stand_in(tmp_path)
    waves = tmp_path / "waves.txt"
    waves.write_text(written(deck, 5))
    assert set(read_waves(waves, deck)) == {"time", *deck.probes}


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("v(y_phases5)", "v(y_phases6)"),
    lambda text: text.rsplit("\n", 3)[0] + "\n",
    lambda text: text.replace(" 0\n", " nan\n", 1),
    lambda text: "",
    lambda text: text.split("\n", 1)[0] + "\n",
])
def test_a_garbled_chain_wave_fails_with_one_line(tmp_path, garble):
    deck = chain_of_one_stand_in(tmp_path)
    waves = tmp_path / "waves.txt"
    waves.write_text(garble(written(deck, 5)))
    with pytest.raises(BenchError) as error:
        read_waves(waves, deck)
    assert "\n" not in str(error.value)


def test_a_missing_chain_wave_fails_with_one_line(tmp_path):
    deck = chain_of_one_stand_in(tmp_path)
    with pytest.raises(BenchError) as error:
        read_waves(tmp_path / "waves.txt", deck)
    assert "\n" not in str(error.value)


def test_a_chain_of_a_cell_with_two_inputs_is_refused(tmp_path):
    nand = Part("nand", tmp_path / "nand.spice", ["A", "B", "Y"], ["A", "B"], ["Y"],
                {"Y": parse_function("!(A&B)", ["A", "B"])})
    with pytest.raises(BenchError, match="one of each"):
        chain_deck(nand, Sequence.of(nand.inputs), 2e-9, VDD, [])


def test_stage_levels_read_as_held_1_held_0_and_errors():
    assert stage_levels(Score(2, 0.8456, 0.3012, math.nan, math.nan)) == "84.6 / 30.1 (2)"
