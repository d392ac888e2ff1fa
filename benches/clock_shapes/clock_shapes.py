"""Held levels and clock energy of the extracted qserl_inv_1 under five shapes of power clock."""

import argparse
import csv
import math
import os
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy as np

from t12.adiabatic import (INPUT_RAMP_S, BenchError, Deck, Point, Sequence, build_deck, energy_window,
                           group_energy, header_lines, iterate, our_part, score, simulate, tag)

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parents[1]
CELL = "qserl_inv_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
RUNS = ROOT / "build" / "clock_shapes"
RESULTS = BENCHES / "results" / f"{CELL}_clock_shapes.csv"

CORNERS = ("tt", "ss")
PHASES_NS = (2.5, 5)
CONTROL_NS = 12.5
CONTROL = "trapezoid"
SINE_POINTS = 64
JOBS = 4

# the bench begins its energy window a quarter of PC-low, 1/16 of the cycle, ahead of the input edge
LEAD = Fraction(1, 16)


@dataclass(frozen=True)
class Shape:
    """PC over one cycle as (fraction of the cycle, fraction of vdd) from the start of its rise."""
    name: str
    label: str
    points: tuple
    rise: Fraction
    edge: Fraction


def trapezoid(name, rise, high, fall, low):
    rise, high, fall, low = (Fraction(part) for part in (rise, high, fall, low))
    if min(rise, high, fall, low) <= 0:
        raise ValueError(f"{name}: every part of the cycle must be longer than zero")
    if rise + high + fall + low != 1:
        raise ValueError(f"{name}: the parts of the cycle add up to {rise + high + fall + low}")
    points = ((Fraction(0), 0.0), (rise, 1.0), (rise + high, 1.0), (rise + high + fall, 0.0))
    label = " ".join(str(part) for part in (rise, high, fall, low))
    return Shape(name, label, points, rise, rise + high + fall + low / 2)


def sinusoid(name, count):
    points = tuple((Fraction(index, count), (1 - math.cos(2 * math.pi * index / count)) / 2)
                   for index in range(count))
    return Shape(name, f"1/2 (1 - cos), {count} points", points, Fraction(1, 2), Fraction(1))


SHAPES = (
    trapezoid("trapezoid", "1/4", "1/4", "1/4", "1/4"),
    trapezoid("long_ramps", "3/8", "1/8", "3/8", "1/8"),
    trapezoid("short_ramps", "1/8", "3/8", "1/8", "3/8"),
    trapezoid("slow_rise", "3/8", "1/4", "1/8", "1/4"),
    sinusoid("sinusoid", SINE_POINTS),
)


# sources

def clock(shape, cycles, cycle, low, high):
    points = [(index + float(at), level) for index in range(cycles) for at, level in shape.points]
    points.append((cycles, shape.points[0][1]))
    return "PWL(" + " ".join(f"{at * cycle:.9g} {low + (high - low) * level:.6g}" for at, level in points) + ")"


def input_wave(levels, bits, cycle, edge):
    points = [f"0 {levels[bits[0]]:.6g}"]
    for index in range(1, len(bits)):
        at = (index - 1 + float(edge)) * cycle
        points.append(f"{at:.9g} {levels[bits[index - 1]]:.6g} {at + INPUT_RAMP_S:.9g} {levels[bits[index]]:.6g}")
    return "PWL(" + " ".join(points) + ")"


def shaped_deck(part, sequence, shape, phase, vdd, header, levels):
    """The bench's own deck of the cell alone, with its clock and input sources swapped for ours."""
    deck = build_deck(part, sequence, phase, vdd, header, levels)
    cycle = 4 * phase
    bits = [vector & 1 for vector in sequence.vectors]
    held = {0: levels[0] * vdd, 1: levels[1] * vdd}
    waves = {"vpc_own": clock(shape, len(sequence), cycle, 0.0, vdd),
             "vpcb_own": clock(shape, len(sequence), cycle, vdd, 0.0),
             f"vin_own_{part.inputs[0].lower()}": input_wave(held, bits, cycle, shape.edge)}

    lines = deck.text.splitlines()
    lines[0] = (f"* {part.name} with {shape.name} clocks, T = {phase * 1e9:g} ns, inputs at "
                f"{levels[0]:.4f} and {levels[1]:.4f} vdd")
    swapped = set()
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0] in waves:
            lines[number] = f"{' '.join(words[:3])} {waves[words[0]]}"
            swapped.add(words[0])
    if swapped != set(waves):
        raise BenchError(f"the bench's deck has no source {' '.join(sorted(set(waves) - swapped))}")
    return Deck("\n".join(lines) + "\n", deck.probes, deck.groups, deck.stop)


# one corner, T and shape

def stretched(times, cycle, rise):
    """score reads a change from T into the cycle, where the bench's own PC rise ends, so we hand
    it a time axis stretched to put the end of our rise there. Cycle starts stay where they are."""
    phase = cycle / 4
    index = np.floor(times / cycle)
    within = times / cycle - index
    rise = float(rise)
    return index * cycle + np.where(within < rise, within / rise * phase,
                                    phase + (within - rise) / (1 - rise) * 3 * phase)


def probe(task):
    part, sequence, corner, vdd, header, shape, phase_ns, folder = task
    phase = phase_ns * 1e-9
    cycle = 4 * phase
    count = 0

    def cell(levels):
        nonlocal count
        count += 1
        deck = shaped_deck(part, sequence, shape, phase, vdd, header, levels)
        columns = simulate(deck, Path(folder) / f"run{count}")
        outputs = {pin: columns[f"v({net})"] for pin, net in deck.groups["own"].outputs.items()}
        times = stretched(columns["time"], cycle, shape.rise)
        return score(times, outputs, part, sequence, phase, vdd), (deck, columns)

    levels, own, (deck, columns), count, fixed = iterate(cell)

    # energy_window is placed for the bench's own input edge, so we move it until it begins LEAD
    # ahead of our first energy cycle's edge
    start, _, _ = energy_window(sequence, phase)
    shift = float(sequence.energy_from - 1 + shape.edge - LEAD) * cycle - start
    group = deck.groups["own"]
    point = Point(phase_ns, count, fixed, levels, own,
                  group_energy(columns, group.supplies, sequence, phase, shift),
                  group_energy(columns, group.wells, sequence, phase, shift))
    return corner, vdd, shape, point


def status(point):
    if not point.fixed:
        return "no"
    return "inverted" if point.levels[0] > point.levels[1] else "yes"


def row(corner, vdd, shape, point):
    def percent(value):
        return "" if math.isnan(value) else f"{100 * value:.2f}"

    return {"corner": corner,
            "vdd": f"{vdd:g}",
            "t_ns": f"{point.phase_ns:g}",
            "shape": shape.name,
            "rise_high_fall_low": shape.label,
            "errors": point.errors,
            "fixed_point": status(point),
            "runs": point.runs,
            "input_low_pct": percent(point.levels[0]),
            "input_high_pct": percent(point.levels[1]),
            "high_min_pct": percent(point.own.high_min),
            "low_max_pct": percent(point.own.low_max),
            "change_high_min_pct": percent(point.own.change_high_min),
            "change_low_max_pct": percent(point.own.change_low_max),
            "clock_energy_fj": f"{(point.energy - point.wells) * 1e15:.3f}",
            "wells_fj": f"{point.wells * 1e15:.4f}"}


def write_table(path, rows, command):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# generated by {command}, do not edit\n")
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def show(rows):
    names = ["corner", "t_ns", "shape", "errors", "fixed_point", "runs", "input_low_pct", "input_high_pct",
             "high_min_pct", "low_max_pct", "change_high_min_pct", "change_low_max_pct", "clock_energy_fj"]
    widths = [max(len(name), *(len(str(line[name])) for line in rows)) for name in names]
    print("  ".join(name.rjust(width) for name, width in zip(names, widths)))
    for line in rows:
        print("  ".join(str(line[name]).rjust(width) for name, width in zip(names, widths)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=list(CORNERS))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--jobs", type=int, default=JOBS)
    arguments = parser.parse_args(argv)
    command = " ".join(["python", "benches/clock_shapes/clock_shapes.py"] + (sys.argv[1:] if argv is None else argv))
    started = time.monotonic()

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise BenchError("PDK_ROOT is not set")

        # signoff's header would stand for every corner named here
        if os.environ.get("SIGNOFF_HEADER"):
            raise BenchError("SIGNOFF_HEADER is set, and the probe reads each corner's models from the kit")
        part = our_part(CELL, Path(arguments.netlist))
        sequence = Sequence.of(part.inputs)
        tasks = []
        for corner in arguments.corner:
            header, vdd, name = header_lines(corner, pdk_root)
            for shape in SHAPES:
                phases = PHASES_NS + ((CONTROL_NS,) if shape.name == CONTROL else ())
                tasks += [(part, sequence, name, vdd, header, shape, phase,
                           RUNS / name / shape.name / f"T{tag(phase)}") for phase in phases]

        with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            runs = [pool.submit(probe, task) for task in tasks]
            finished, _ = wait(runs, return_when=FIRST_EXCEPTION)
            failed = [run for run in finished if run.exception()]
            if failed:
                pool.shutdown(wait=False, cancel_futures=True)
                raise failed[0].exception()
            results = [run.result() for run in runs]
    except BenchError as error:
        print(f"clock_shapes: error: {error}", file=sys.stderr)
        return 1

    order = {shape.name: number for number, shape in enumerate(SHAPES)}
    results.sort(key=lambda result: (CORNERS.index(result[0]) if result[0] in CORNERS else len(CORNERS),
                                     result[3].phase_ns, order[result[2].name]))
    rows = [row(*result) for result in results]
    write_table(RESULTS, rows, command)
    show(rows)
    print(f"clock_shapes: {len(rows)} points, {sum(result[3].runs for result in results)} ngspice runs, "
          f"{time.monotonic() - started:.0f} s with {max(1, arguments.jobs)} workers")

    failing = [f"{corner} {point.phase_ns:g} ns" for corner, _, shape, point in results
               if shape.name == CONTROL and point.phase_ns == CONTROL_NS and point.errors]
    if failing:
        print(f"clock_shapes: error: the control ({CONTROL}, {CONTROL_NS:g} ns) fails at {', '.join(failing)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
