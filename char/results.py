"""Liberty tables of one cell at one corner, from the measured edges."""

import dataclasses

from char import deck


class ResultError(Exception):
    pass


@dataclasses.dataclass
class Timing:
    pin: str
    side: dict           # None for the arc that holds the slowest side state
    sense: str
    tables: dict


@dataclasses.dataclass
class Power:
    pin: str
    side: dict
    tables: dict


def key(side):
    return tuple(sorted(side.items()))


def grid(edges, figure, output=None, slews=deck.SLEWS, loads=deck.LOADS):
    rows = [[None] * len(loads) for _ in slews]
    for edge in edges:
        value = getattr(edge, figure)
        rows[edge.slew][edge.load] = value[output] if output else value
    for row in rows:
        if None in row:
            raise ResultError(f"an index point of {figure} {output or ''} was not measured")
    return rows


def pointwise_max(tables):
    return [[max(values) for values in zip(*rows)] for rows in zip(*tables)]


def pointwise_mean(tables):
    return [[sum(values) / len(values) for values in zip(*rows)] for rows in zip(*tables)]


class CellResult:
    def __init__(self, cell, corner, edges, leakage, slews=deck.SLEWS, loads=deck.LOADS):
        self.cell, self.corner = cell, corner
        self.slews, self.loads = slews, loads
        self.leakage = leakage
        if len(leakage) != 2 ** len(cell.inputs):
            raise ResultError(f"{cell.name}: {len(leakage)} leakage states, not {2 ** len(cell.inputs)}")
        self.leakage_mean = sum(state.power for state in leakage) / len(leakage)
        self.supply = {key(state.state): state.supply for state in leakage}
        self.events = {}
        for edge in edges:
            window = edge.window
            self.events.setdefault((window.pin, key(window.side), window.kind), []).append(edge)
        for (pin, side, kind), found in self.events.items():
            if len(found) != len(slews) * len(loads):
                raise ResultError(f"{cell.name}: {pin} {kind} in {dict(side)} has {len(found)} "
                                  f"of {len(slews) * len(loads)} index points")
        self.capacitance = {pin: self.pin_capacitance(pin) for pin in cell.inputs}

    def event(self, pin, side, kind):
        found = self.events.get((pin, key(side), kind))
        if not found:
            raise ResultError(f"{self.cell.name}: no {kind} of {pin} was measured in {side}")
        return found

    def sensitised(self, pin, output):
        """Side states in which pin moves output, with the sense and the input edges that raise and lower it."""
        for side in self.cell.side_states(pin):
            sense = self.cell.switching(pin, side).get(output)
            if sense:
                up, down = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
                yield side, sense, self.event(pin, side, up), self.event(pin, side, down)

    def arcs(self, output, pin):
        """Arcs from pin to output, one for each side state."""
        found = []
        for side, sense, up, down in self.sensitised(pin, output):
            tables = {
                "cell_rise": grid(up, "delay", output, self.slews, self.loads),
                "rise_transition": grid(up, "transition", output, self.slews, self.loads),
                "cell_fall": grid(down, "delay", output, self.slews, self.loads),
                "fall_transition": grid(down, "transition", output, self.slews, self.loads),
            }
            found.append(Timing(pin, side, sense, tables))
        return found

    def timing(self, output):
        """Each pin's arcs, one for each side state, then one that holds the slowest state at every point."""
        found = []
        for pin in self.cell.inputs:
            arcs = self.arcs(output, pin)
            if not arcs:
                continue
            senses = {arc.sense for arc in arcs}
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            worst = {name: pointwise_max([arc.tables[name] for arc in arcs]) for name in arcs[0].tables}
            found += arcs
            found.append(Timing(pin, None, sense, worst))
        return found

    def event_energy(self, edge):
        """Supply energy of an edge less its static leakage, the mean of the states before and after, in pJ."""
        window = edge.window
        after = window.state
        before = dict(after, **{window.pin: 1 - after[window.pin]})
        static = (self.supply[key(before)] + self.supply[key(after)]) / 2
        return edge.energy - static * edge.span * 1e-9

    def internal(self, edges):
        """Energy of each event less the load's CV2 where an output rises, shared by the outputs that switch."""
        rows = [[None] * len(self.loads) for _ in self.slews]
        vdd = self.corner.vdd
        for edge in edges:
            switching = dict(edge.window.switching)
            energy = self.event_energy(edge)
            for name, direction in switching.items():
                if direction == "rise":
                    energy -= self.loads[edge.load] * vdd * vdd
            rows[edge.slew][edge.load] = energy / len(switching)
        return rows

    def power(self, output):
        found = []
        for pin in self.cell.inputs:
            groups = [Power(pin, side, {"rise_power": self.internal(up), "fall_power": self.internal(down)})
                      for side, _, up, down in self.sensitised(pin, output)]
            if groups:
                mean = {name: pointwise_mean([group.tables[name] for group in groups]) for name in groups[0].tables}
                found += groups + [Power(pin, None, mean)]
        return found

    def input_power(self, pin):
        """Edges of pin that switch no output; a full adder has none."""
        found = []
        for side in self.cell.side_states(pin):
            if self.cell.switching(pin, side):
                continue
            tables = {}
            for kind, name in (("rise", "rise_power"), ("fall", "fall_power")):
                edges = self.event(pin, side, kind)
                tables[name] = [sum(self.event_energy(edge) for edge in edges if edge.slew == slew) / len(self.loads)
                                for slew in range(len(self.slews))]
            found.append(Power(pin, side, tables))
        return found

    def pin_capacitance(self, pin):
        """Charge over swing at the fastest slew; the ranges span every side state and load."""
        vdd = self.corner.vdd
        figures = {}
        for kind in ("rise", "fall"):
            values = {}
            for side in self.cell.side_states(pin):
                for edge in self.event(pin, side, kind):
                    if edge.slew == 0:
                        values.setdefault(edge.load, []).append(abs(edge.charge) / vdd)
            smallest = values[0]
            every = [value for load in values.values() for value in load]
            figures[kind] = sum(smallest) / len(smallest)
            figures[f"{kind}_range"] = (min(every), max(every))
        figures["capacitance"] = (figures["rise"] + figures["fall"]) / 2
        return figures
