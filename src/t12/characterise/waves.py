"""Measures on one transient: crossings, delay and slew of an edge, charge and energy."""

from dataclasses import dataclass

import numpy as np

from t12.characterise.library import CharacteriseError


class PointError(CharacteriseError):
    """A table point that cannot be measured as it stands."""


def crossings(time, volts, level, rising):
    """Interpolated times at which volts passes level going the given way."""
    over = (volts - level) if rising else (level - volts)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1])


def charge(time, amperes, start, end, standing=None):
    """What a source delivers between start and end, less a standing current (by default its
    current at end)."""
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise PointError(f"fewer than two samples between {start:.4g} and {end:.4g} s")
    base = np.interp(end, time, amperes) if standing is None else standing
    current = amperes[inside] - base
    return float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(time[inside])))


@dataclass
class Thresholds:
    lower: float
    middle: float
    upper: float

    @classmethod
    def of(cls, low, high, points):
        lower, middle, upper = (low + (high - low) * pct / 100 for pct in (points.slew_lower_pct, points.delay_pct, points.slew_upper_pct))
        return cls(lower, middle, upper)


def output_edge(time, volts, rising, window, edge_at, reference, band, derate, what):
    """(delay from edge_at, slew) of an output edge within window (start, end).

    reference: the Thresholds whose crossings are timed; band: the Thresholds that the output
    must pass, from beyond one to beyond the other, within the window (its stated swing, or the
    rails)."""
    start, end = window
    inside = (time >= start) & (time <= end)
    t, v = time[inside], volts[inside]
    if t.size < 2:
        raise PointError(f"{what}: no samples in the window")
    first, last = v[0], v[-1]
    need_from, need_to = (band.lower, band.upper) if rising else (band.upper, band.lower)
    if (first >= need_from if rising else first <= need_from) or (last < need_to if rising else last > need_to):
        raise PointError(f"{what}: the output does not {'rise' if rising else 'fall'} past {need_from:.4g} and "
                         f"{need_to:.4g} V within its window (from {first:.4g} to {last:.4g} V)")
    found = {}
    for name in ("lower", "middle", "upper"):
        level = getattr(reference, name)
        passes = crossings(t, v, level, rising)
        if passes.size == 0:
            raise PointError(f"{what}: the output never crosses {level:.4g} V within its window")
        found[name] = passes[-1]
    return found["middle"] - edge_at, abs(found["upper"] - found["lower"]) / derate
