import json
import subprocess
import tomllib

import pytest

import spice_deck
from spice_deck import ROOT, DeckError, parse

PYTHON = ROOT / "build" / "venv" / "bin" / "python"

# broad windows around what each deck gave when it was written, to catch a measure gone astray
PLAUSIBLE = {
    "timing_qserl_inv_1_ss_y_fall.sp": {"delay_ns": (0.05, 2.0), "slew_ns": (0.05, 3.0)},
    "timing_inv_1_tt_y_rise.sp": {"delay_ns": (0.03, 0.3), "slew_ns": (0.015, 0.3)},
    "energy_qserl_inv_1_tt_y_rise.sp": {"energy_pj": (0.001, 0.01)},
    "energy_qserl_inv_1_tt_y_fall.sp": {"energy_pj": (0.001, 0.02)},
    "energy_qserl_inv_1_tt_y_rise_settled.sp": {"energy_pj": (0.002, 0.02)},
    "energy_inv_1_tt_y_rise.sp": {"energy_pj": (0.002, 0.02)},
    "capacitance_qserl_inv_1_tt_a_rise.sp": {"capacitance_pf": (0.0015, 0.007)},
    "capacitance_qserl_inv_1_tt_a_fall.sp": {"capacitance_pf": (0.0015, 0.007)},
    "leakage_qserl_inv_1_ss_a1.sp": {"leakage_nw": (2.0, 30.0)},
    "leakage_inv_1_tt_a0.sp": {"leakage_nw": (2e-5, 2e-3)},
}

TIMING = [
    ("timing_qserl_inv_1_ss_y_fall.sp", "qserl_inv_1", "ss", "fall", "0.5", "0.01", "20"),
    ("timing_inv_1_tt_y_rise.sp", "inv_1", "tt", "rise", "0.1", "0.005", "2"),
]

ENERGY = [
    ("energy_qserl_inv_1_tt_y_rise.sp", "rise"),
    ("energy_qserl_inv_1_tt_y_fall.sp", "fall"),
]

SETTLING = sorted((ROOT / "tests" / "cases" / "energy").glob("*.toml"))

LEAKAGE = [
    ("leakage_qserl_inv_1_ss_a1.sp", "qserl_inv_1", "ss", "A=1"),
    ("leakage_inv_1_tt_a0.sp", "inv_1", "tt", "A=0"),
]


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """Runs each deck once for the whole module; a deck takes about 10 s, most of it in .lib."""
    found = {}

    def figures(deck, names):
        key = (deck, tuple(names))
        if key not in found:
            found[key] = spice_deck.run(deck, tmp_path_factory.mktemp(deck.removesuffix(".sp")), list(names))
        return found[key]

    return figures


def characterise(*arguments):
    done = subprocess.run(
        [str(PYTHON), "-m", "t12.characterise", *arguments],
        cwd=ROOT, capture_output=True, text=True,
    )
    command = "python -m t12.characterise " + " ".join(arguments)
    assert done.returncode == 0, f"{command} exited with {done.returncode}:\n{done.stderr[-2000:]}"
    try:
        result = json.loads(done.stdout)
    except json.JSONDecodeError:
        pytest.fail(f"{command} printed no JSON object:\n{done.stdout[-2000:]}")
    assert isinstance(result, dict), f"{command} printed {result!r}, not a JSON object"
    return result


def figure(result, key):
    assert key in result, f"the characteriser gave no {key}: {result}"
    return float(result[key])


def agree(name, deck, characterised, unit, relative, absolute=0.0):
    allowed = max(relative * abs(deck), absolute)
    assert abs(characterised - deck) <= allowed, (
        f"{name}: deck {deck:.6g} {unit}, characteriser {characterised:.6g} {unit} "
        f"(allowed {allowed:.3g} {unit})"
    )


# output reading

MEASURED = """\
delay_s             =  9.729061e-11 targ=  3.097291e-09 trig=  3.000000e-09
slew_ns = 4.663355e-02
"""


def test_figures_are_read_from_meas_and_print_lines():
    assert parse(MEASURED, ["delay_s", "slew_ns"]) == {"delay_s": 9.729061e-11, "slew_ns": 4.663355e-02}


@pytest.mark.parametrize("text", [
    "delay_ns            =   failed\n",
    " meas tran y_end find v(y) at=41.625n failed!\ndelay_ns = 1.8\n",
    "Error: measure  delay_s  trig(TARG) : bad syntax\ndelay_ns = 1.8\n",
])
def test_a_failed_measure_fails(text):
    with pytest.raises(DeckError):
        parse(text, ["delay_ns"])


def test_a_missing_figure_fails():
    with pytest.raises(DeckError, match="missing figures: slew_ns"):
        parse("delay_ns = 1.8\n", ["delay_ns", "slew_ns"])


@pytest.mark.parametrize("word", ["nan", "inf", "1.8e"])
def test_a_figure_that_is_not_a_number_fails(word):
    with pytest.raises(DeckError):
        parse(f"delay_ns = {word}\n", ["delay_ns"])


# decks alone

@pytest.mark.parametrize("deck", sorted(PLAUSIBLE))
def test_deck_figures_are_plausible(deck, decks):
    windows = PLAUSIBLE[deck]
    figures = decks(deck, list(windows))
    for name, (low, high) in windows.items():
        assert low <= figures[name] <= high, f"{deck}: {name} = {figures[name]:.6g}, expected {low} to {high}"


# hand checks

def test_inv_1_rise_draws_about_c_vdd_squared(decks):
    # The load alone takes C vdd^2 from the supply. The cell's own capacitance and the
    # short-circuit current add little beside 100 fF.
    whole = 1e12 * 100e-15 * 1.8**2
    delivered = decks("hand_energy_inv_1_tt_y_rise.sp", ["delivered_pj"])["delivered_pj"]
    assert whole < delivered < 1.1 * whole, (
        f"inv_1 rise into 100 fF: the supplies deliver {delivered:.6g} pJ in the deck, C vdd^2 is {whole:.6g} pJ")


def test_leakage_is_vdd_times_the_supply_current(decks):
    leakage = decks("leakage_qserl_inv_1_ss_a1.sp", ["leakage_nw"])["leakage_nw"]
    currents = decks("hand_leakage_qserl_inv_1_ss_a1.sp", ["i_vdd_na", "i_a_na"])
    product = 1.6 * currents["i_vdd_na"] + 0.905 * 1.6 * currents["i_a_na"]
    assert leakage == pytest.approx(product, rel=0.005), (
        f"qserl_inv_1 ss A=1: leakage deck {leakage:.6g} nW, vdd times the supply current {product:.6g} nW"
    )


# against the characteriser

@pytest.mark.parametrize("deck, cell, corner, edge, slew, load, window", TIMING)
def test_delay_and_slew_match_the_characteriser(deck, cell, corner, edge, slew, load, window, decks):
    figures = decks(deck, ["delay_ns", "slew_ns"])
    result = characterise(
        "point", "--cell", cell, "--corner", corner, "--related", "A", "--pin", "Y", "--edge", edge,
        "--slew", slew, "--load", load, "--window", window,
    )
    point = f"{cell} {corner} Y {edge}"
    agree(f"{point} delay", figures["delay_ns"], figure(result, "delay_ns"), "ns", 0.03)
    agree(f"{point} slew", figures["slew_ns"], figure(result, "slew_ns"), "ns", 0.03)


@pytest.mark.parametrize("deck, edge", ENERGY)
def test_energy_matches_the_characteriser(deck, edge, decks):
    energy = decks(deck, ["energy_pj"])["energy_pj"]
    result = characterise(
        "point", "--cell", "qserl_inv_1", "--corner", "tt", "--related", "A", "--pin", "Y", "--edge", edge,
        "--slew", "0.1", "--load", "0.005", "--window", "20",
    )
    agree(f"qserl_inv_1 tt Y {edge} energy", energy, figure(result, "energy_pj"), "pJ", 0.05, 2e-4)


def test_creep_counts_as_switching_energy(decks):
    # qserl_inv_1's Y still creeps when its window ends, so the current then is well above the
    # settled leakage; taking it as standing current would leave out about a tenth of the rise energy
    figures = decks("energy_qserl_inv_1_tt_y_rise.sp", ["energy_pj", "energy_end_pj"])
    assert figures["energy_pj"] > 1.1 * figures["energy_end_pj"] > 0, figures


def test_settled_cell_energy_keeps_its_definition(decks):
    # inv_1 settles well inside its window, so the settled leakage and the current at the end
    # of the window must give the same energy
    figures = decks("energy_inv_1_tt_y_rise.sp", ["energy_pj", "energy_end_pj"])
    agree("inv_1 tt Y rise energy by both definitions", figures["energy_end_pj"], figures["energy_pj"], "pJ", 0.01)
    result = characterise(
        "point", "--cell", "inv_1", "--corner", "tt", "--related", "A", "--pin", "Y", "--edge", "rise",
        "--slew", "0.1", "--load", "0.005", "--window", "2",
    )
    agree("inv_1 tt Y rise energy", figures["energy_end_pj"], figure(result, "energy_pj"), "pJ", 0.01)


@pytest.mark.parametrize("path", SETTLING, ids=[path.stem for path in SETTLING])
def test_energy_against_a_settled_run(path, decks):
    case = tomllib.loads(path.read_text())
    figures = decks(case["deck"], ["energy_pj", "unsettled_vpwr_pct", "unsettled_vpb_pct", "unsettled_pc_pct"])
    for supply in ("vpwr", "vpb", "pc"):
        assert figures[f"unsettled_{supply}_pct"] <= 1.0, (
            f"{case['deck']}: {supply} is {figures[f'unsettled_{supply}_pct']:.3g}% from its settled current at the end")
    result = characterise(
        "point", "--cell", case["cell"], "--corner", case["corner"], "--related", "A", "--pin", "Y",
        "--edge", case["edge"], "--slew", str(case["slew_ns"]), "--load", str(case["load_pf"]),
        "--window", str(case["window_ns"]),
    )
    settled, found = figures["energy_pj"], figure(result, "energy_pj")
    within = abs(found - settled) <= 0.02 * abs(settled)
    if "miss" in case:
        assert not within, f"{path.stem} now agrees ({found:.6g} against {settled:.6g} pJ), so it must come off the list of misses"
    else:
        assert within, f"{path.stem}: characteriser {found:.6g} pJ, settled run {settled:.6g} pJ (allowed 2%)"


def test_capacitance_matches_the_characteriser(decks):
    rise = decks("capacitance_qserl_inv_1_tt_a_rise.sp", ["capacitance_pf"])["capacitance_pf"]
    fall = decks("capacitance_qserl_inv_1_tt_a_fall.sp", ["capacitance_pf"])["capacitance_pf"]
    result = characterise(
        "capacitance", "--cell", "qserl_inv_1", "--corner", "tt", "--pin", "A",
        "--slew", "0.1", "--load", "0.001", "--window", "20",
    )
    agree("qserl_inv_1 tt A rise capacitance", rise, figure(result, "rise_pf"), "pF", 0.05)
    agree("qserl_inv_1 tt A fall capacitance", fall, figure(result, "fall_pf"), "pF", 0.05)


@pytest.mark.parametrize("deck, cell, corner, state", LEAKAGE)
def test_leakage_matches_the_characteriser(deck, cell, corner, state, decks):
    leakage = decks(deck, ["leakage_nw"])["leakage_nw"]
    result = characterise("leakage", "--cell", cell, "--corner", corner, "--state", state)
    agree(f"{cell} {corner} {state} leakage", leakage, figure(result, "nw"), "nW", 0.03)
