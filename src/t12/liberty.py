"""Liberty files of the t12 library, one a corner: the header, the tap cell and the characterised cells."""

import argparse
import json
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from t12.cdl import CdlError, read_pins
from t12.tech.template import TemplateError, load_template

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "t12.limits.toml"
CELLS = ROOT / "lib" / "t12"
CELL_LIST = CELLS / "cells.toml"
RESULTS = ROOT / "build" / "charz"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

PG_TYPES = {
    "VPWR": "primary_power",
    "VGND": "primary_ground",
    "PC": "primary_power",
    "PCB": "primary_ground",
    "VPB": "nwell",
    "VNB": "pwell",
}


class LibertyError(Exception):
    pass


def corners(limits_path=LIMITS):
    try:
        with Path(limits_path).open("rb") as stream:
            data = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LibertyError(f"cannot read corners from {limits_path}: {error}") from None
    found = data.get("corner")
    if not found:
        raise LibertyError(f"{limits_path} names no [[corner]]")
    return found


def library_name(corner):
    temp = corner["temp"]
    temp_text = f"n{-temp:02d}C" if temp < 0 else f"{temp:03d}C"
    volts = f"{corner['vdd']:.2f}".replace(".", "v")
    return f"t12__{corner['name']}_{temp_text}_{volts}"


def supply_voltages(corner):
    vdd = corner["vdd"]
    return {"VPWR": vdd, "VGND": 0.0, "VPB": vdd, "VNB": 0.0, "PC": vdd, "PCB": 0.0}


def cdl_ports(cell):
    try:
        return list(read_pins(CELLS / cell / f"{cell}.cdl", cell))
    except CdlError as error:
        raise LibertyError(str(error)) from None


def cell_area(cell, template):
    gds = CELLS / cell / f"{cell}.gds"
    if not gds.is_file():
        raise LibertyError(f"no layout {gds}; build the cells first")
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*template.layer("prBoundary", "boundary"))
    if index is None or layout.top_cell().shapes(index).is_empty():
        raise LibertyError(f"{gds} has no prBoundary")
    box = layout.top_cell().bbox_per_layer(index)
    return box.width() * box.height() * layout.dbu ** 2


def pg_pins(cell, signals_allowed):
    lines = []
    for port in cdl_ports(cell):
        if port not in PG_TYPES:
            if not signals_allowed:
                raise LibertyError(f"{cell}: port {port} is a signal, so the cell needs characterising")
            continue
        lines += [f'        pg_pin ("{port}") {{',
                  f'            pg_type : "{PG_TYPES[port]}";',
                  f'            voltage_name : "{port}";',
                  "        }"]
    return lines


def physical_cell(cell, template):
    lines = [f'    cell ("{cell}") {{',
             f"        area : {cell_area(cell, template):.4f};",
             "        dont_touch : true;",
             "        dont_use : true;"]
    return lines + pg_pins(cell, signals_allowed=False) + ["    }"]


def numbers(values):
    return ", ".join(f"{value:.6g}" for value in values)


def table(kind, template_name, rows, indent):
    pad = " " * indent
    body = f", \\\n{pad}        ".join(f'"{numbers(row)}"' for row in rows)
    return [f'{pad}{kind} ("{template_name}") {{', f"{pad}    values ({body});", f"{pad}}}"]


def when_of(state):
    return " & ".join(pin if value else f"!{pin}" for pin, value in state.items()) or "1"


def read_result(cell, corner, results):
    path = Path(results) / corner["name"] / f"{cell}.json"
    try:
        found = json.loads(path.read_text())
    except OSError:
        raise LibertyError(f"no characterisation of {cell} at {corner['name']} ({path}); run make characterise") from None
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: {error}") from None
    for key in ("slew_ns", "load_pf", "pins", "leakage", "timing", "vdd", "temp"):
        if key not in found:
            raise LibertyError(f"{path} has no {key}")
    if (found["vdd"], found["temp"]) != (corner["vdd"], corner["temp"]):
        raise LibertyError(f"{path} is at {found['vdd']} V and {found['temp']} C, not at corner {corner['name']}")
    for group in found["timing"]:
        for kind in TABLES + ("rise_power", "fall_power"):
            rows = group.get(kind)
            if not rows or len(rows) != len(found["slew_ns"]) or any(len(row) != len(found["load_pf"]) for row in rows):
                raise LibertyError(f"{path}: {group.get('related')}-{group.get('pin')} {kind} is not a {len(found['slew_ns'])} by {len(found['load_pf'])} table")
    return found


def logic_cell(cell, found, template, families, qserl):
    power, ground = ("PC", "PCB") if qserl else ("VPWR", "VGND")
    delay_template, power_template = families[(tuple(found["slew_ns"]), tuple(found["load_pf"]))]
    states = found["leakage"]
    lines = [f'    cell ("{cell}") {{',
             f"        area : {cell_area(cell, template):.4f};",
             f"        cell_leakage_power : {sum(state['nw'] for state in states) / len(states):.6g};"]
    lines += pg_pins(cell, signals_allowed=True)
    for state in states:
        lines += ["        leakage_power () {",
                  f'            when : "{when_of(state["state"])}";',
                  f"            value : {state['nw']:.6g};",
                  "        }"]
    for pin, figures in found["pins"].items():
        rise, fall = figures["rise_capacitance_pf"], figures["fall_capacitance_pf"]
        lines += [f'        pin ("{pin}") {{',
                  '            direction : "input";',
                  f"            capacitance : {(rise + fall) / 2:.6g};",
                  f"            rise_capacitance : {rise:.6g};",
                  f"            fall_capacitance : {fall:.6g};",
                  f'            related_power_pin : "{power}";',
                  f'            related_ground_pin : "{ground}";',
                  "        }"]
    outputs = dict.fromkeys(group["pin"] for group in found["timing"])
    for pin in outputs:
        groups = [group for group in found["timing"] if group["pin"] == pin]
        lines += [f'        pin ("{pin}") {{',
                  '            direction : "output";',
                  f'            function : "{found["functions"][pin]}";',
                  f"            max_capacitance : {found['load_pf'][-1]:.6g};",
                  f'            related_power_pin : "{power}";',
                  f'            related_ground_pin : "{ground}";']
        for group in groups:
            lines += ["            timing () {",
                      f'                related_pin : "{group["related"]}";',
                      f'                timing_sense : "{group["sense"]}";']
            if group["when"]:
                lines += [f'                when : "{group["when"]}";', f'                sdf_cond : "{group["when"]}";']
            for kind in TABLES:
                lines += table(kind, delay_template, group[kind], 16)
            lines.append("            }")
        for group in groups:
            lines += ["            internal_power () {",
                      f'                related_pin : "{group["related"]}";']
            if group["when"]:
                lines.append(f'                when : "{group["when"]}";')
            for kind in ("rise_power", "fall_power"):
                lines += table(kind, power_template, group[kind], 16)
            lines.append("            }")
        lines.append("        }")
    return lines + ["    }"]


def cell_list(path=CELL_LIST):
    try:
        with Path(path).open("rb") as stream:
            described = tomllib.load(stream).get("cell", {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LibertyError(f"cannot read the cell list {path}: {error}") from None
    return described


def library_text(corner, template, results=RESULTS, described=None):
    """The whole file of one corner: physical cells from their layout, the others from their
    characterisation results."""
    described = cell_list() if described is None else described
    found = {name: read_result(name, corner, results) for name, entry in described.items() if not entry.get("physical")}
    for name, result in found.items():
        result["functions"] = described[name].get("function", {})
    families = {}
    for result in found.values():
        key = (tuple(result["slew_ns"]), tuple(result["load_pf"]))
        if key not in families:
            number = len(families) + 1
            families[key] = (f"t12_delay_{number}", f"t12_energy_{number}")
    points = template.liberty
    name = library_name(corner)
    condition = name.removeprefix("t12__")
    lines = [
        f"/* Generated by python -m t12.liberty from tech/t12.toml, the corners of signoff/t12.limits.toml,",
        "   lib/t12/cells.toml and the characterisation in build/charz; do not edit. */",
        f'library ("{name}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1, "pf");',
        f"    nom_process : 1;",
        f"    nom_voltage : {corner['vdd']};",
        f"    nom_temperature : {corner['temp']};",
        f'    default_operating_conditions : "{condition}";',
        f'    operating_conditions ("{condition}") {{',
        f"        process : 1;",
        f"        voltage : {corner['vdd']};",
        f"        temperature : {corner['temp']};",
        "    }",
    ]
    for net, volts in supply_voltages(corner).items():
        lines.append(f'    voltage_map ("{net}", {volts});')
    for edge in ("rise", "fall"):
        lines += [f"    input_threshold_pct_{edge} : {points.delay_pct:g};",
                  f"    output_threshold_pct_{edge} : {points.delay_pct:g};",
                  f"    slew_lower_threshold_pct_{edge} : {points.slew_lower_pct:g};",
                  f"    slew_upper_threshold_pct_{edge} : {points.slew_upper_pct:g};"]
    lines.append(f"    slew_derate_from_library : {points.slew_derate};")
    for (slews, loads), (delay, energy) in families.items():
        for group, name_, first in (("lu_table_template", delay, "input_net_transition"),
                                    ("power_lut_template", energy, "input_transition_time")):
            lines += [f'    {group} ("{name_}") {{',
                      f"        variable_1 : {first};",
                      "        variable_2 : total_output_net_capacitance;",
                      f'        index_1 ("{numbers(slews)}");',
                      f'        index_2 ("{numbers(loads)}");',
                      "    }"]
    for cell, entry in described.items():
        if entry.get("physical"):
            lines += physical_cell(cell, template)
        else:
            lines += logic_cell(cell, found[cell], template, families, qserl=bool(found[cell].get("levels")))
    lines += ["}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m t12.liberty")
    parser.add_argument("--out", default="build/lib", help="folder for one Liberty file a corner")
    parser.add_argument("--results", default=str(RESULTS), help="folder of the characterisation, one subfolder a corner")
    args = parser.parse_args(argv)
    try:
        template = load_template()
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for corner in corners():
            path = out / f"{library_name(corner)}.lib"
            path.write_text(library_text(corner, template, args.results))
            print(path)
    except (LibertyError, TemplateError) as error:
        print(f"t12.liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
