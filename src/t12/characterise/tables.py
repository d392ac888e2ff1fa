"""Tables of a cell at a corner: side states, windows, the grid walk and the static figures."""

from t12.characterise.bench import Bench, ramp_ns
from t12.characterise.library import CharacteriseError

# a side state counts as the slowest where it is within this share of the slowest delay
SLOWEST_SHARE = 0.01


def corners_of(cell):
    slews, loads = cell.tables["slew_ns"], cell.tables["load_pf"]
    return [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[-1]), (slews[-1], loads[0])]


def slowest(delays):
    """The side state that is the slowest at every table corner, or None.

    delays: {state: [delay at each corner]}, every list in the same corner order."""
    if not delays:
        raise CharacteriseError("no side state to choose from")
    counts = {len(values) for values in delays.values()}
    if len(counts) != 1:
        raise CharacteriseError("side states measured at different numbers of corners")
    worst = [max(values[at] for values in delays.values()) for at in range(counts.pop())]
    ranked = sorted(delays, key=lambda state: -sum(delays[state]))
    for state in ranked:
        if all(value >= peak * (1 - SLOWEST_SHARE) for value, peak in zip(delays[state], worst)):
            return state
    return None


def step_rule(step_ns, results, scale=1.0):
    """A window as long as signoff gives a vector: the cell's step, or four delays and five slews
    of its slowest arc at the least slew, where that is longer; scale stretches the second for a
    heavier load than the results had."""
    return max(step_ns, scale * max(4 * edge.delay_ns + 5 * edge.slew_ns for edge in results))




class Characteriser:
    """One cell at one corner on one bench; each method is one share of the work."""

    def __init__(self, cell, corner, points, folder, extracted=None):
        self.cell, self.corner, self.points = cell, corner, points
        self.bench = Bench(cell, corner, points, folder, extracted)
        self.step_ns = cell.step_ns or 2.0

    def close(self):
        self.bench.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def first_window(self, slew_ns):
        """Before any result: the cell's step, and never less than twice the input ramp."""
        return max(self.step_ns, 2 * ramp_ns(slew_ns, self.points))

    def states(self, related, pin):
        """{edge: the chosen Arc, or None where each side state needs its own}, and the corner delays."""
        chosen, measured = {}, {}
        for edge in ("rise", "fall"):
            arcs = self.cell.arcs(related, pin, edge)
            if len(arcs) == 1:
                chosen[edge], measured[edge] = arcs[0], {}
                continue
            delays = {}
            for arc in arcs:
                values, previous = [], None
                for slew, load in corners_of(self.cell):
                    window = self.first_window(slew)
                    if previous is not None:
                        window = max(window, step_rule(self.step_ns, [previous], max(1.0, load / previous_load)))
                    previous, previous_load = self.bench.edge(arc, slew, load, window), load
                    values.append(previous.delay_ns)
                delays[arc] = values
            measured[edge] = {arc.label(): values for arc, values in delays.items()}
            chosen[edge] = slowest(delays)
        return chosen, measured

    def column(self, arcs):
        """The least-slew column of every arc, load by load, and the window of each load.

        Each load's window comes from the results at the load before, scaled by the loads' ratio;
        where the column's own results call for a longer window, the load is run again with it."""
        slew, loads = self.cell.tables["slew_ns"][0], self.cell.tables["load_pf"]
        windows, results = [], {arc: [] for arc in arcs}
        for at, load in enumerate(loads):
            if at == 0:
                window = self.first_window(slew)
            else:
                before = [results[arc][-1] for arc in arcs]
                window = step_rule(self.step_ns, before, load / loads[at - 1])
            found = {arc: self.bench.edge(arc, slew, load, window) for arc in arcs}
            needed = step_rule(self.step_ns, found.values())
            if abs(needed - window) > 0.01 * window:
                window = needed
                found = {arc: self.bench.edge(arc, slew, load, window) for arc in arcs}
            windows.append(window)
            for arc in arcs:
                results[arc].append(found[arc])
        return windows, results

    def table(self, arc, windows, column):
        """Every point of the arc's table, in rows of rising slew, each load with its window."""
        slews, loads = self.cell.tables["slew_ns"], self.cell.tables["load_pf"]
        rows = [list(column)]
        for slew in slews[1:]:
            rows.append([self.bench.edge(arc, slew, load, window) for load, window in zip(loads, windows)])
        return rows

    def capacitance(self, pin):
        """(rise, fall) in pF, as charge over swing at the least slew and load."""
        arcs = [arc for output in self.cell.outputs for edge in ("rise", "fall")
                for arc in self.cell.arcs(pin, output, edge)]
        if not arcs:
            raise CharacteriseError(f"{self.cell.name}: {pin} moves no output, so no edge measures its capacitance")
        slew, load = self.cell.tables["slew_ns"][0], self.cell.tables["load_pf"][0]
        low, high = self.cell.swing(pin, self.corner.vdd)
        found = {}
        for rises in (True, False):
            arc = next(arc for arc in arcs if arc.input_rises == rises)
            edge = self.bench.edge(arc, slew, load, self.first_window(slew))
            found[rises] = abs(edge.input_charge_pc) / (high - low)
        return found[True], found[False]

    def leakage(self):
        return [(state, self.bench.leakage(state)) for state in self.cell.states()]


def to_table(rows, field):
    return [[round(getattr(edge, field), 6) for edge in row] for row in rows]
