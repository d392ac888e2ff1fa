"""Loss of a capacitor charged through a resistor by a ramp (Adiabatic Switching Concept, equation 7.4)."""

import math
from functools import cache

import numpy as np
import pytest

from t12.adiabatic import BenchError, Deck, delivered, read_waves, simulate, stored

R = 1e3
C = 100e-15
V = 1.8
RC = R * C

CHECKED = [0.01, 0.1, 0.5, 1, 2, 10, 100]
SIMULATED = [float(ratio) for ratio in np.logspace(-2, 2, 9)]
PROBES = ["time", "v(src)", "i(vsrc)", "v(cap)"]
SETTLING = 30
STEPS = 50


# the notes' result and the two terms of its derivation

def loss(ratio):
    """Equation 7.4 for a ramp of T = ratio * RC."""
    return C * V**2 / ratio * (1 - 1 / ratio + math.exp(-ratio) / ratio)


def ramp_term(ratio):
    return C * V**2 / ratio * (1 - 1.5 / ratio + 2 * math.exp(-ratio) / ratio - 0.5 * math.exp(-2 * ratio) / ratio)


def hold_term(ratio):
    return C * V**2 / ratio**2 * (1 - math.exp(-ratio)) ** 2 / 2


def source(time, ramp):
    return V * np.clip(time / ramp, 0, 1)


def capacitor(time, ramp):
    """Equation 7.2. The hold branch is written as V - (RC/T) V (1 - e^(-T/RC)) e^(-(t-T)/RC),
    because the notes print it with t for T and the exponent's sign turned."""
    rising = source(time, ramp) - RC / ramp * V * (1 - np.exp(-time / RC))
    held = V - RC / ramp * V * (1 - math.exp(-ramp / RC)) * np.exp(-(time - ramp) / RC)
    return np.where(time < ramp, rising, held)


def stepped(time, ramp):
    """RC dVc/dt + Vc = Phi solved step by step, exactly while Phi is linear across each step."""
    volts = np.zeros_like(time)
    for index in range(1, len(time)):
        start, stop = time[index - 1], time[index]
        lag = RC * (source(stop, ramp) - source(start, ramp)) / (stop - start)
        decay = math.exp(-(stop - start) / RC)
        volts[index] = source(stop, ramp) - lag + (volts[index - 1] - source(start, ramp) + lag) * decay
    return volts


@cache
def integrated(ratio):
    """The resistor's loss over [0, T] and over [T, T + 40 RC], by the trapezoid rule."""
    ramp = ratio * RC
    parts = []
    for time in (np.linspace(0, ramp, 200_001), ramp + np.linspace(0, 40 * RC, 200_001)):
        parts.append(float(np.trapezoid((source(time, ramp) - capacitor(time, ramp)) ** 2 / R, time)))
    return tuple(parts)


# ngspice, through the bench's own runner and reader

def run(folder, deck):
    return simulate(deck, folder)


def deck(ramp, probes=PROBES[1:]):
    # Every step is capped at a fiftieth of the shorter of T and RC, so that the trapezoid sums
    # below stay far inside the 2% window even at T = RC/100.
    step = min(ramp, RC) / STEPS
    stop = ramp + SETTLING * RC
    text = f"""* ramp of {ramp:.4g} s into {R:g} ohm and {C:g} F
vsrc src 0 pwl(0 0 {ramp:.9g} {V:g})
r1 src cap {R:g}
c1 cap 0 {C:g}
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran {step:.6g} {stop:.9g} 0 {step:.6g}
wrdata waves.txt {' '.join(probes)}
.endc
.end
"""
    return Deck(text, list(probes), {}, stop)


def within(name, value, expected, relative):
    assert abs(value / expected - 1) <= relative, (
        f"{name}: {value:.6g} J, expected {expected:.6g} J ({100 * (value / expected - 1):+.3f}%)")


# equation 7.4 against its derivation

@pytest.mark.parametrize("ratio", [0.01, 1, 100], ids=lambda ratio: f"T/RC={ratio:g}")
def test_corrected_solution_solves_the_charging_equation(ratio):
    ramp = ratio * RC
    time = np.union1d(np.linspace(0, ramp, 1001), ramp + np.linspace(0, 20 * RC, 1001))
    assert np.abs(capacitor(time, ramp) - stepped(time, ramp)).max() < 1e-9 * V


@pytest.mark.parametrize("ratio", CHECKED, ids=lambda ratio: f"T/RC={ratio:g}")
def test_equation_7_4_is_the_integrated_resistor_loss(ratio):
    within(f"T/RC = {ratio:g}", loss(ratio), sum(integrated(ratio)), 1e-6)


@pytest.mark.parametrize("ratio", CHECKED, ids=lambda ratio: f"T/RC={ratio:g}")
def test_each_term_is_the_loss_of_its_part(ratio):
    rising, held = integrated(ratio)
    within(f"T/RC = {ratio:g}, during the ramp", ramp_term(ratio), rising, 1e-6)
    within(f"T/RC = {ratio:g}, while held", hold_term(ratio), held, 1e-6)


# limits

def test_slow_ramp_loses_rc_over_t_of_cv_squared():
    within("T = 1000 RC", loss(1000), C * V**2 / 1000, 0.002)


def test_fast_ramp_loses_half_cv_squared():
    within("T = RC/1000", loss(1e-3), C * V**2 / 2, 0.002)


# against ngspice

@pytest.mark.parametrize("ratio", SIMULATED, ids=lambda ratio: f"T/RC={ratio:.3g}")
def test_ngspice_ramp_loses_what_equation_7_4_gives(ratio, tmp_path):
    ramp = ratio * RC
    waves = run(tmp_path, deck(ramp))
    time, volts, amperes, across = (waves[name] for name in PROBES)
    expected = loss(ratio)

    # resistor's dissipation
    within(f"T/RC = {ratio:.3g}, resistor", np.trapezoid((volts - across) ** 2 / R, time), expected, 0.02)

    # source's delivery less the stored energy
    given = delivered(time, volts, amperes, 0.0, time[-1])
    assert given > 0, f"T/RC = {ratio:.3g}: the source delivers {given:.6g} J"
    within(f"T/RC = {ratio:.3g}, delivered", given, C * V**2 / 2 + expected, 0.02)
    within(f"T/RC = {ratio:.3g}, delivered less stored", given - stored(C, 0.0, across[-1]), expected, 0.02)


# broken runs and files

def test_a_deck_that_prints_an_error_fails(tmp_path):
    with pytest.raises(BenchError, match="no such vector"):
        run(tmp_path, deck(RC, ["v(src)", "i(vsrc)", "v(nowhere)"]))


def test_a_missing_wave_file_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        read_waves(tmp_path / "waves.txt", Deck("", PROBES[1:], {}, 1e-9))


@pytest.mark.parametrize("row", [
    "5e-10 1.8 -1e-6 volts",
    "5e-10 1.8 -1e-6",
    "5e-10 1.8 nan 1.79",
    "2e-10 1.8 -1e-6 1.79",
], ids=["word", "short", "nan", "time-back"])
def test_a_garbled_row_fails(row, tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(f"{' '.join(PROBES)}\n0 0 0 0\n3e-10 1.08 -1e-4 0.98\n{row}\n1e-9 1.8 0 1.8\n")
    with pytest.raises(BenchError):
        read_waves(path, Deck("", PROBES[1:], {}, 1e-9))


def test_a_short_run_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(f"{' '.join(PROBES)}\n0 0 0 0\n5e-10 1.8 -1e-6 1.79\n")
    with pytest.raises(BenchError, match="stops at"):
        read_waves(path, Deck("", PROBES[1:], {}, 1e-9))
