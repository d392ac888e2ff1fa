import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from spice_deck import INCLUDE, DeckError, parse
from t12 import adiabatic
from t12.adiabatic import (
    DRIVER, EXTRACTED, WARMUP_CYCLES, BenchError, Sequence, header_lines, kit_part, kit_point, our_part, run_point,
)
from t12.ngspice import start_up

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "adiabatic" / "qserl_inv_1_tt_T25.sp"
FIGURES = ["high_min_pct", "low_max_pct", "wrong_held"]
KIT = "sky130_fd_sc_hd__inv_1"
VDD = 1.8
PHASE_NS = 25
KIT_PHASE_NS = 12.5
LOAD_F = 10e-15
EXTRA_LOAD_F = 10e-15
HALF_CV2 = 0.5 * EXTRA_LOAD_F * VDD ** 2

WINDOW = re.compile(r"^meas tran y(\d+) (min|max) v\(y\) from=([\d.]+)n to=([\d.]+)n$", re.MULTILINE)


def run_deck(deck, folder, names, extracted=EXTRACTED):
    """Run a deck in its own folder beside copies of the netlists it includes, and return its figures.

    A missing netlist fails at once, where spice_deck.run would start an extraction of the whole
    library in the project."""
    text = deck.read_text()
    for included in INCLUDE.findall(text):
        netlist = Path(extracted) / included
        if not netlist.is_file():
            raise DeckError(f"{deck.name}: no extracted netlist {netlist}")
        shutil.copy(netlist, folder / included)
    shutil.copy(deck, folder / deck.name)

    done = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, env=start_up(folder), capture_output=True, text=True,
    )
    output = done.stdout + done.stderr
    (folder / f"{deck.stem}.log").write_text(output)
    if done.returncode != 0:
        raise DeckError(f"ngspice exited with {done.returncode} on {deck.name}:\n{output[-2000:]}")
    try:
        return parse(output, names)
    except DeckError as error:
        raise DeckError(f"{deck.name}: {error}") from None


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return root


def outside_signoff(patch, load):
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        patch.delenv(name)
    patch.setattr(adiabatic, "LOAD_F", load)


@pytest.fixture(scope="module")
def qserl(tmp_path_factory):
    """qserl_inv_1 at tt from the rails, one run a load, with the task built as main builds it."""
    found = {}

    def point(load):
        if load not in found:
            with pytest.MonkeyPatch.context() as patch:
                outside_signoff(patch, load)
                header, vdd, _ = header_lines("tt", pdk_root())
                assert vdd == VDD
                part = our_part(DRIVER, EXTRACTED / f"{DRIVER}.spice")
                folder = tmp_path_factory.mktemp(f"qserl_{load * 1e15:g}fF")
                task = (part, part, None, Sequence.of(part.inputs), PHASE_NS, vdd, header, folder, 1, False)
                found[load] = run_point(task)
        return found[load]

    return point


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    """Energy a cycle in J of the kit's inverter at tt from the rails, one run a load."""
    found = {}

    def energy(load):
        if load not in found:
            with pytest.MonkeyPatch.context() as patch:
                outside_signoff(patch, load)
                header, vdd, _ = header_lines("tt", pdk_root())
                assert vdd == VDD
                part = kit_part(KIT, EXTRACTED, pdk_root())
                folder = tmp_path_factory.mktemp(f"kit_{load * 1e15:g}fF")
                found[load] = kit_point((part, Sequence.of(part.inputs), KIT_PHASE_NS, vdd, header, folder))
        return found[load]

    return energy


def held_cycles(vectors):
    """Scored cycles whose input equals that of the cycle before, by the value held on Y."""
    held = [index for index in range(WARMUP_CYCLES, len(vectors)) if vectors[index] == vectors[index - 1]]
    return {1: [index for index in held if vectors[index] == 0], 0: [index for index in held if vectors[index] == 1]}


def deck_input(text):
    """Times in s and volts of the deck's PWL source on A."""
    start = text.index("VA a 0 PWL(")
    words = text[start:text.index(")", start)].replace("+", " ").replace("PWL(", " ").split()[3:]
    numbers = [float(word[:-1]) * 1e-9 if word.endswith("n") else VDD if word == "{vdd}" else float(word)
               for word in words]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


# the deck against the bench's sequence

def test_deck_drives_the_bench_sequence_and_measures_every_held_cycle():
    text = DECK.read_text()
    sequence = Sequence.of(["A"])
    cycle = 4 * PHASE_NS * 1e-9

    time, volts = deck_input(text)
    assert np.all(np.diff(time) > 0)
    for index, vector in enumerate(sequence.vectors):
        rising = index * cycle + cycle / 8
        assert np.interp(rising, time, volts) == pytest.approx(VDD * vector), f"A in cycle {index}"
        if index:
            change = (index - 1) * cycle + 3.5 * cycle / 4
            assert np.interp(change - 1e-12, time, volts) == pytest.approx(VDD * sequence.vectors[index - 1])

    windows = {int(cycle_text): (kind, float(start) * 1e-9, float(stop) * 1e-9)
               for cycle_text, kind, start, stop in WINDOW.findall(text)}
    held = held_cycles(sequence.vectors)
    assert sorted(windows) == sorted(held[0] + held[1])
    for value, kind in ((1, "min"), (0, "max")):
        for index in held[value]:
            assert windows[index] == (kind, pytest.approx(index * cycle), pytest.approx((index + 1) * cycle))


# held levels against the second simulation

def test_held_levels_and_errors_match_the_hand_written_deck(qserl, tmp_path):
    deck = run_deck(DECK, tmp_path, FIGURES)
    point = qserl(LOAD_F)
    assert (point.runs, point.levels) == (1, (0.0, 1.0))

    bench = {"high_min_pct": 100 * point.own.high_min, "low_max_pct": 100 * point.own.low_max}
    for name, value in bench.items():
        assert abs(value - deck[name]) <= 0.2, (
            f"qserl_inv_1 tt T = 25 ns {name}: bench {value:.4f}, deck {deck[name]:.4f} (allowed 0.2% of vdd)")
    assert point.own.errors == deck["wrong_held"], (
        f"qserl_inv_1 tt T = 25 ns: bench counts {point.own.errors} wrong held outputs, the deck {deck['wrong_held']:g}")


# energy against hand calculations

def test_kit_inverter_load_energy_is_half_c_vdd_squared_a_cycle(kit):
    # Y changes every cycle, so the extra 10 fF is charged from VPWR once every two cycles
    light, heavy = kit(LOAD_F), kit(LOAD_F + EXTRA_LOAD_F)
    difference = heavy - light
    assert abs(difference / HALF_CV2 - 1) <= 0.03, (
        f"kit inverter tt T = 12.5 ns: {light * 1e15:.4f} fJ with 10 fF, {heavy * 1e15:.4f} fJ with 20 fF, "
        f"difference {difference * 1e15:.4f} fJ against {HALF_CV2 * 1e15:.4f} fJ")
    assert HALF_CV2 <= light <= 2 * HALF_CV2, f"kit inverter with 10 fF: {light * 1e15:.4f} fJ a cycle"


def test_qserl_load_energy_is_below_half_c_vdd_squared_a_cycle(qserl):
    # The output swings less than the rails and part of its charge returns to the clocks.
    light, heavy = qserl(LOAD_F).energy, qserl(LOAD_F + EXTRA_LOAD_F).energy
    ratio = (heavy - light) / HALF_CV2
    assert 0.3 <= ratio <= 1.0, (
        f"qserl_inv_1 tt T = 25 ns: {light * 1e15:.4f} fJ with 10 fF, {heavy * 1e15:.4f} fJ with 20 fF, "
        f"the extra load takes {ratio:.3f} of C vdd^2 / 2")


# hand-coded logic of the kit's two-input and three-input references, apart from their Liberty functions
KIT_LOGIC = {
    "sky130_fd_sc_hd__nand2_1": lambda a, b: {"Y": int(not (a and b))},
    "sky130_fd_sc_hd__fa_1": lambda a, b, cin: {"COUT": int(a + b + cin >= 2), "SUM": (a + b + cin) % 2},
}


@pytest.mark.parametrize("cell", sorted(KIT_LOGIC))
def test_kit_cell_load_energy_follows_its_output_rises(cell, tmp_path):
    """An extra 10 fF on every output adds 10 fF vdd^2 for each output rise of the energy cycles."""
    logic = KIT_LOGIC[cell]
    energies = {}
    for load in (LOAD_F, LOAD_F + EXTRA_LOAD_F):
        with pytest.MonkeyPatch.context() as patch:
            outside_signoff(patch, load)
            header, vdd, _ = header_lines("tt", pdk_root())
            part = kit_part(cell, EXTRACTED, pdk_root())
            sequence = Sequence.of(part.inputs)
            energies[load] = kit_point((part, sequence, KIT_PHASE_NS, vdd, header, tmp_path / f"{load * 1e15:g}fF"))

    width = len(part.inputs)
    values = [logic(*((vector >> (width - 1 - bit)) & 1 for bit in range(width))) for vector in sequence.vectors]
    energy_cycles = range(sequence.energy_from, len(sequence))
    rises = sum(values[index][pin] > values[index - 1][pin] for index in energy_cycles for pin in values[0])
    expected = rises / len(energy_cycles) * EXTRA_LOAD_F * VDD ** 2
    difference = energies[LOAD_F + EXTRA_LOAD_F] - energies[LOAD_F]
    assert abs(difference / expected - 1) <= 0.03, (
        f"{cell} tt T = 12.5 ns: {rises} output rises in {len(energy_cycles)} cycles, the extra load takes "
        f"{difference * 1e15:.4f} fJ a cycle against {expected * 1e15:.4f} fJ")


# missing and garbled inputs

def run_without(deck, line, folder):
    """Run a copy of a deck with one of its lines taken out."""
    text = deck.read_text()
    assert line in text
    garbled = folder / "garbled" / deck.name
    garbled.parent.mkdir()
    garbled.write_text(text.replace(line, ""))
    (folder / "run").mkdir()
    return run_deck(garbled, folder / "run", FIGURES)


def test_a_missing_figure_line_fails(tmp_path):
    with pytest.raises(DeckError, match="missing figures: wrong_held"):
        run_without(DECK, "print wrong_held\n", tmp_path)


def test_a_missing_netlist_fails(tmp_path):
    empty = tmp_path / "extracted"
    empty.mkdir()
    with pytest.raises(DeckError, match="no extracted netlist"):
        run_deck(DECK, tmp_path, FIGURES, extracted=empty)
    with pytest.raises(BenchError, match="no extracted netlist"):
        kit_part(KIT, empty, pdk_root())
    with pytest.raises(BenchError, match="no extracted netlist"):
        our_part(DRIVER, empty / f"{DRIVER}.spice")
