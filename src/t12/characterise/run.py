"""Every cell at every corner, split over worker processes, each result one JSON file."""

import json
import os
import shutil
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from t12.characterise.library import CELLS, CELLS_FILE, corner, load_cell, read_toml
from t12.characterise.tables import Characteriser, to_table
from t12.tech.template import load_template

GENERATOR = "python -m t12.characterise"


def prepare(name, corner_name, folder, extracted, views):
    """Side states, the least-slew columns with their windows, capacitance and leakage."""
    start = time.monotonic()
    cell, where = load_cell(name, **views), corner(corner_name)
    with Characteriser(cell, where, load_template().liberty, folder, extracted) as work:
        groups, searched = [], {}
        for related, pin in cell.pairs():
            chosen, measured = work.states(related, pin)
            searched[f"{related}-{pin}"] = measured
            if all(chosen.values()):
                groups.append({"related": related, "pin": pin, "when": "", "arcs": chosen})
            else:
                # no one side state is the slowest everywhere: one group each, with its when
                for rise in cell.arcs(related, pin, "rise"):
                    fall = next(arc for arc in cell.arcs(related, pin, "fall") if arc.side == rise.side)
                    groups.append({"related": related, "pin": pin, "when": rise.when, "arcs": {"rise": rise, "fall": fall}})
        arcs = list(dict.fromkeys(arc for group in groups for arc in group["arcs"].values()))
        windows, columns = work.column(arcs)
        pins = {}
        for pin in cell.inputs:
            rise, fall = work.capacitance(pin)
            pins[pin] = {"rise_capacitance_pf": round(rise, 7), "fall_capacitance_pf": round(fall, 7)}
        leakage = [{"state": state, "nw": round(watts, 6)} for state, watts in work.leakage()]
    return {"groups": groups, "windows": windows, "columns": columns, "pins": pins, "leakage": leakage,
            "side_states": searched, "seconds": time.monotonic() - start}


def table(name, corner_name, arc, windows, column, folder, extracted, views):
    start = time.monotonic()
    cell, where = load_cell(name, **views), corner(corner_name)
    with Characteriser(cell, where, load_template().liberty, folder, extracted) as work:
        rows = work.table(arc, windows, column)
    return rows, time.monotonic() - start


def result(name, corner_name, prepared, tables, views):
    cell, where = load_cell(name, **views), corner(corner_name)
    timing = []
    for group in prepared["groups"]:
        entry = {"related": group["related"], "pin": group["pin"], "when": group["when"],
                 "sense": sense(group["arcs"].values()), "states": {}}
        for edge, arc in group["arcs"].items():
            rows = tables[arc]
            entry["states"][edge] = arc.label()
            entry[f"cell_{edge}"] = to_table(rows, "delay_ns")
            entry[f"{edge}_transition"] = to_table(rows, "slew_ns")
            entry[f"{edge}_power"] = to_table(rows, "energy_pj")
        timing.append(entry)
    return {
        "generator": GENERATOR,
        "cell": name, "corner": corner_name, "process": where.process, "vdd": where.vdd, "temp": where.temp,
        "levels": {pin: list(pair) for pin, pair in cell.levels.items()},
        "step_ns": cell.step_ns,
        "slew_ns": cell.tables["slew_ns"], "load_pf": cell.tables["load_pf"],
        "windows_ns": [round(window, 4) for window in prepared["windows"]],
        "pins": prepared["pins"], "leakage": prepared["leakage"], "timing": timing,
        "side_states": prepared["side_states"],
    }


def sense(arcs):
    senses = {arc.sense for arc in arcs}
    return senses.pop() if len(senses) == 1 else "non_unate"


def characterise(cells, corners, out, jobs=None, extracted=None, cells_file=CELLS_FILE, cells_folder=CELLS):
    """Writes out/CORNER/CELL.json for each pair and returns {(cell, corner): seconds}."""
    views = {"cells_file": cells_file, "cells": cells_folder}
    out = Path(out)
    runs = out / "run"
    shutil.rmtree(runs, ignore_errors=True)
    jobs = jobs or len(os.sched_getaffinity(0))
    prepared, tables, seconds, pending = {}, {}, {}, {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for name in cells:
            for corner_name in corners:
                folder = runs / name / corner_name / "prepare"
                future = pool.submit(prepare, name, corner_name, folder, extracted, views)
                pending[future] = ("prepare", name, corner_name, None)
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                kind, name, corner_name, arc = pending.pop(future)
                found = future.result()
                key = (name, corner_name)
                if kind == "prepare":
                    prepared[key] = found
                    seconds[key] = found["seconds"]
                    arcs = list(dict.fromkeys(arc for group in found["groups"] for arc in group["arcs"].values()))
                    tables[key] = {}
                    for number, arc in enumerate(arcs):
                        folder = runs / name / corner_name / f"arc{number}"
                        job = pool.submit(table, name, corner_name, arc, found["windows"], found["columns"][arc], folder, extracted, views)
                        pending[job] = ("table", name, corner_name, arc)
                else:
                    rows, spent = found
                    tables[key][arc] = rows
                    seconds[key] += spent
    for (name, corner_name), found in prepared.items():
        path = out / corner_name / f"{name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        text = json.dumps(result(name, corner_name, found, tables[(name, corner_name)], views), indent=1)
        path.write_text(text + "\n")
    return seconds


def logic_cells(cells_file=CELLS_FILE):
    described = read_toml(cells_file, "cell list").get("cell", {})
    return [name for name, entry in described.items() if not entry.get("physical")]
