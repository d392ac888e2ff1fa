"""The cell on its extracted netlist in one ngspice session, and the runs that measure it."""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from t12 import ngspice
from t12.characterise.library import SUPPLIES, CharacteriseError, netlist
from t12.characterise.waves import Thresholds, charge, output_edge

LEAD_NS = 0.1
SAMPLES_A_WINDOW = 100


class BenchError(ngspice.NgspiceError, CharacteriseError):
    pass


class Session(ngspice.Session):
    error = BenchError


@dataclass
class Edge:
    delay_ns: float
    slew_ns: float
    energy_pj: float
    input_charge_pc: float
    window_ns: float


def node(port):
    return port.lower()


def ramp_ns(slew_ns, points):
    """A straight ramp whose lower to upper slew threshold takes slew_ns."""
    return slew_ns / ((points.slew_upper_pct - points.slew_lower_pct) / 100)


def model_lines(library, process):
    """The lines of the library's section for the process, with its includes made absolute.

    ngspice takes about 9 s to load a corner through .lib and under a second through the same
    files included directly."""
    if not library.is_file():
        raise CharacteriseError(f"no model library {library}")
    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
        elif words[:2] == [".endl", process]:
            return lines
        elif inside and words[:1] == [".include"] and len(words) == 2:
            lines.append(f".include {library.parent / words[1].strip(chr(34))}")
        elif inside and words and not line.startswith("*"):
            lines.append(line)
    raise CharacteriseError(f"{library} has no whole section .lib {process}")


class Bench:
    def __init__(self, cell, corner, points, folder, extracted=None):
        self.cell, self.corner, self.points = cell, corner, points
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        path, ports = netlist(cell.name, extracted) if extracted else netlist(cell.name)
        if ports != cell.ports:
            raise CharacteriseError(f"{path} has ports {' '.join(ports)}, the schematic {' '.join(cell.ports)}")
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise CharacteriseError("PDK_ROOT is not set")
        models = model_lines(Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice", corner.process)
        vdd = corner.vdd
        self.supplies = {port: (vdd if port in ("VPWR", "VPB", "PC") else 0.0) for port in cell.ports if port in SUPPLIES}
        lines = [f"* {cell.name} at {corner.name}: characterisation bench",
                 *models,
                 f".temp {corner.temp:g}",
                 f".include {path}",
                 f"xdut {' '.join(node(port) for port in cell.ports)} {cell.name}"]
        lines += [f"v{node(port)} {node(port)} 0 {value:g}" for port, value in self.supplies.items()]
        lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 0 1000 0)" for pin in cell.inputs]
        lines += [f"cload_{node(pin)} {node(pin)} 0 1f" for pin in cell.outputs]
        # a tight truncation error keeps the steps short through each edge
        lines += [".option method=gear reltol=1e-4 trtol=0.15 chgtol=1e-16", ".end"]
        self.deck = self.folder / f"{cell.name}.{corner.name}.sp"
        self.deck.write_text("\n".join(lines) + "\n")
        self.session = Session(self.deck)
        self.runs = 0
        self.settled = {}

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def level(self, pin, value):
        low, high = self.cell.swing(pin, self.corner.vdd)
        return high if value else low

    def band(self, pin):
        """The thresholds that an output must pass: its stated swing, or the rails."""
        return Thresholds.of(*self.cell.swing(pin, self.corner.vdd), self.points)

    def edge(self, arc, slew_ns, load_pf, window_ns):
        """One table point: the cell settled at its operating point, then the measured edge,
        watched for one ramp and one window after its midpoint.

        A QSERL output still creeps at the end of a window, so its swing, and with it the
        thresholds, moves with the window; signoff's runs of a table point start the same way."""
        cell, vdd = self.cell, self.corner.vdd
        ramp = ramp_ns(slew_ns, self.points)
        edge_at = LEAD_NS + ramp
        end = edge_at + ramp + window_ns
        after = int(arc.input_rises)
        before, final = self.level(arc.related, 1 - after), self.level(arc.related, after)
        shape = [(0, before), (edge_at - ramp / 2, before), (edge_at + ramp / 2, final), (1000, final)]
        commands = [f"alter @v{node(arc.related)}[pwl] = [ {' '.join(f'{t * 1e-9:.12g} {v:.9g}' for t, v in shape)} ]"]
        for pin, value in arc.side:
            level = self.level(pin, value)
            commands.append(f"alter @v{node(pin)}[pwl] = [ 0 {level:.9g} 1000 {level:.9g} ]")
        for pin in cell.outputs:
            commands.append(f"alter cload_{node(pin)} = {load_pf * 1e-12 if pin == arc.pin else 1e-15:.9g}")
        self.runs += 1
        data = self.folder / f"run{self.runs}.txt"
        probes = [f"v({node(arc.related)})", f"v({node(arc.pin)})", f"i(v{node(arc.related)})",
                  *(f"i(v{node(port)})" for port in self.supplies)]
        longest = window_ns / SAMPLES_A_WINDOW
        commands += [f"tran {longest / 10 * 1e-9:.6g} {end * 1e-9:.12g} 0 {longest * 1e-9:.6g}",
                     "set wr_singlescale", f"wrdata {data.name} {' '.join(probes)}", "destroy all"]
        self.session.send(commands)
        try:
            table = np.loadtxt(data, ndmin=2)
        except (OSError, ValueError) as problem:
            raise BenchError(f"{arc.label()}: cannot read {data}: {problem}") from None
        data.unlink()
        if table.shape[1] != 1 + len(probes) or not np.isfinite(table).all() or table[-1, 0] < end * 1e-9 * 0.9999:
            raise BenchError(f"{arc.label()}: ngspice did not finish the run to {end:.4g} ns")
        time, output = table[:, 0], table[:, 2]
        start_s, end_s, edge_s = 0.0, end * 1e-9, edge_at * 1e-9
        what = f"{cell.name} {self.corner.name} {arc.label()} at slew {slew_ns:g} ns, load {load_pf:g} pF"
        rising = arc.edge == "rise"
        if arc.pin in cell.levels:
            start_v, end_v = np.interp([start_s, end_s], time, output)
            reference = Thresholds.of(min(start_v, end_v), max(start_v, end_v), self.points)
        else:
            reference = Thresholds.of(0.0, vdd, self.points)
        delay, slew = output_edge(time, output, rising, (start_s, end_s), edge_s, reference,
                                  self.band(arc.pin), self.points.slew_derate, what)
        # A QSERL output still creeps at the end of any usable window, and the current then is
        # switching current, so what comes off is the settled leakage of the final state.
        delivered = [self.supplies[port] * -charge(time, table[:, 4 + at], start_s, end_s, standing=0.0)
                     for at, port in enumerate(self.supplies)]
        final = dict(arc.side) | {arc.related: after}
        standing = self.settled_watts(final) * (end_s - start_s)
        # the load's C vdd^2 comes off the output's rise, as power tools add it back once a cycle
        energy = sum(delivered) - standing - (load_pf * 1e-12 * vdd ** 2 if rising else 0.0)
        into_input = -charge(time, table[:, 3], start_s, end_s)
        return Edge(delay * 1e9, slew * 1e9, energy * 1e12, into_input * 1e12, window_ns)

    def settled_watts(self, state):
        """The leakage of a state, as its leakage group holds it, run once a state."""
        key = tuple(sorted(state.items()))
        if key not in self.settled:
            self.settled[key] = self.leakage(state) * 1e-9
        return self.settled[key]

    def leakage(self, state):
        """Power from every source, the inputs' own too, with the inputs held at the state, in nW."""
        commands = []
        for pin in self.cell.inputs:
            level = self.level(pin, state[pin])
            commands.append(f"alter @v{node(pin)}[pwl] = [ 0 {level:.9g} 1000 {level:.9g} ]")
        sources = dict(self.supplies) | {pin: self.level(pin, state[pin]) for pin in self.cell.inputs}
        total = " + ".join(f"({value:.9g}) * i(v{node(port)})" for port, value in sources.items())
        # at ngspice's default gmin of 1e-12 S the junctions' conductance alone gives inv_1 17 times
        # its off current with A low, so the operating point is taken at 1e-15 S; signoff's check
        # accepts the figure at either
        text = self.session.send(commands + ["option gmin=1e-15", "op", f"let leakage_watts = -({total})",
                                             "print leakage_watts", "destroy all", "option gmin=1e-12"])
        for line in text.splitlines():
            words = line.replace("ngspice", " ").split()
            if len(words) >= 3 and words[-3] == "leakage_watts" and words[-2] == "=":
                try:
                    return float(words[-1]) * 1e9
                except ValueError:
                    break
        raise BenchError(f"{self.cell.name} {self.corner.name}: no leakage printed for {state}")
