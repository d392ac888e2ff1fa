import re

import numpy as np
import pytest

from spice_deck import DeckError
from t12.adiabatic import (
    CHAIN_STAGES, DRIVER, EXTRACTED, INPUT_RAMP_S, Sequence, chain_point, header_lines, our_part,
)
from test_adiabatic_decks import (
    FIGURES, LOAD_F, ROOT, VDD, deck_input, held_cycles, outside_signoff, pdk_root, run_deck, run_without,
)

DECK = ROOT / "tests" / "cases" / "adiabatic" / "qserl_inv_1_chain_tt_T12p5.sp"
PHASE_NS = 12.5

WINDOW = re.compile(r"^meas tran y(\d)_(\d+) (min|max) v\(y\1\) from=([\d.]+n) to=([\d.]+n)$", re.MULTILINE)
END = re.compile(r"^meas tran y(\d)_(\d+)_(start|end) find v\(y\1\) at=([\d.]+n)$", re.MULTILINE)
CLOCK = re.compile(r"^VPCB?\d (pcb?)(\d) 0 PULSE\(([^)]*)\)$", re.MULTILINE)
TRAN = re.compile(r"^tran \S+ (\S+) ", re.MULTILINE)


def seconds(word):
    return float(word[:-1]) * 1e-9 if word.endswith("n") else float(word)


# the deck against the bench's sequence and frames

def test_deck_drives_the_bench_sequence_and_measures_every_held_cycle_of_every_stage():
    text = DECK.read_text()
    sequence = Sequence.of(["A"])
    phase = PHASE_NS * 1e-9
    cycle = 4 * phase

    # input of stage 0
    time, volts = deck_input(text)
    assert np.all(np.diff(time) > 0)
    for index, vector in enumerate(sequence.vectors):
        assert np.interp(index * cycle + cycle / 8, time, volts) == pytest.approx(VDD * vector), f"A in cycle {index}"
        if index:
            change = (index - 1) * cycle + 3.5 * phase
            assert np.interp(change - 1e-12, time, volts) == pytest.approx(VDD * sequence.vectors[index - 1])
            assert np.interp(change + INPUT_RAMP_S, time, volts) == pytest.approx(VDD * vector, abs=1e-6)

    # stages and their clocks
    for stage in range(CHAIN_STAGES):
        into = f"y{stage - 1}" if stage else "a"
        assert f"\nX{stage} {into} pc{stage} pcb{stage} 0 0 vpb vpwr y{stage} qserl_inv_1\n" in text
        assert f"\nCY{stage} y{stage} 0 {{load}}\n" in text
    clocks = {(net, int(stage)): words.split() for net, stage, words in CLOCK.findall(text)}
    assert sorted(clocks) == sorted((net, stage) for net in ("pc", "pcb") for stage in range(CHAIN_STAGES))
    for (net, stage), words in clocks.items():
        assert words[:2] == (["0", "{vdd}"] if net == "pc" else ["{vdd}", "0"]), f"{net}{stage}"
        assert [seconds(word) for word in words[2:]] == pytest.approx([stage * phase, phase, phase, phase, cycle])
    stop = (len(sequence) * 4 + CHAIN_STAGES - 1) * phase
    assert [seconds(word) for word in TRAN.findall(text)] == pytest.approx([stop])

    # held cycles, each in its stage's own frame
    expected = {}
    for stage in range(CHAIN_STAGES):
        # stage k sees A inverted k times
        held = held_cycles([vector ^ (stage % 2) for vector in sequence.vectors])
        for value, kind in ((1, "min"), (0, "max")):
            for index in held[value]:
                start = index * cycle + stage * phase
                expected[(stage, index)] = (kind, start, start + cycle)

    found = WINDOW.findall(text)
    windows = {(int(stage), int(index)): (kind, seconds(start), seconds(stop))
               for stage, index, kind, start, stop in found}
    ends = {(int(stage), int(index), end): seconds(at) for stage, index, end, at in END.findall(text)}
    assert len(found) == len(windows)
    assert sorted(windows) == sorted(expected)
    assert sorted(ends) == sorted((*key, end) for key in expected for end in ("start", "end"))
    for (stage, index), (kind, start, stop) in expected.items():
        where = f"stage {stage} cycle {index}"
        assert windows[(stage, index)] == (kind, pytest.approx(start), pytest.approx(stop)), where
        assert (ends[(stage, index, "start")], ends[(stage, index, "end")]) == pytest.approx((start, stop)), where

        # defined, then used in the stage's worst level and in its wrong count
        level = f"{'high' if kind == 'min' else 'low'}{stage}_{index}"
        assert len(re.findall(rf"\b{level}\b", text)) == 3, where


# held levels against the bench's chain

def test_chain_held_levels_and_errors_match_the_hand_written_deck(tmp_path, monkeypatch):
    outside_signoff(monkeypatch, LOAD_F)
    header, vdd, _ = header_lines("tt", pdk_root())
    assert vdd == VDD
    part = our_part(DRIVER, EXTRACTED / f"{DRIVER}.spice")
    chain = chain_point((part, None, Sequence.of(part.inputs), PHASE_NS, vdd, header, tmp_path / "bench"))
    deck = run_deck(DECK, tmp_path, FIGURES)

    bench = {"high_min_pct": 100 * min(stage.high_min for stage in chain.stages),
             "low_max_pct": 100 * max(stage.low_max for stage in chain.stages)}
    for name, value in bench.items():
        assert abs(value - deck[name]) <= 0.2, (
            f"qserl_inv_1 chain tt T = 12.5 ns {name}: bench {value:.4f}, deck {deck[name]:.4f} "
            "(allowed 0.2% of vdd)")
    assert chain.errors == deck["wrong_held"], (
        f"qserl_inv_1 chain tt T = 12.5 ns: bench counts {chain.errors} wrong held outputs, "
        f"the deck {deck['wrong_held']:g}")


# garbled deck

def test_a_missing_measure_line_fails(tmp_path):
    with pytest.raises(DeckError, match="y5_8_end is not available"):
        run_without(DECK, "meas tran y5_8_end find v(y5) at=512.5n\n", tmp_path)
