"""Liberty tables of one cell at one corner, from the measured edges."""

import dataclasses

from char import deck

# a stated pulse width is this share above the shortest one found to work,
# and 30% below it no pulse works
PULSE_MARGIN = 1.1

DELAY_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
OPPOSITE = {"rise": "fall", "fall": "rise", "positive_unate": "negative_unate", "negative_unate": "positive_unate",
            "non_unate": "non_unate"}

# a complement pin repeats the arcs and output internal power of its true input, with the opposite sense;
# False leaves them out and keeps the complement's capacitance
COMPLEMENT_ARCS = True


class ResultError(Exception):
    pass


@dataclasses.dataclass
class Timing:
    pin: str
    side: dict           # None for the arc that holds the slowest side at every point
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


def combined_sense(senses):
    senses = set(senses)
    return senses.pop() if len(senses) == 1 else "non_unate"


class CellResult:
    def __init__(self, cell, corner, edges, leakage, pulses=(), quiet=(), slews=deck.SLEWS, loads=deck.LOADS):
        self.cell, self.corner = cell, corner
        self.slews, self.loads = slews, loads
        self.leakage = leakage
        nodes = cell.nodes()
        if len(leakage) != len(nodes):
            raise ResultError(f"{cell.name}: {len(leakage)} leakage states, not {len(nodes)}")
        self.leakage_mean = sum(state.power for state in leakage) / len(leakage)
        self.supply = {key(state.state): state.supply for state in leakage}
        self.steady = {key(state.state): state.inputs or {} for state in leakage}
        self.events = {}
        for edge in edges:
            window = edge.window
            if window.repeat:
                continue
            self.events.setdefault((window.pin, key(window.side), window.kind), []).append(edge)
        for (pin, side, kind), found in self.events.items():
            if len(found) != len(slews) * len(loads):
                raise ResultError(f"{cell.name}: {pin} {kind} in {dict(side)} has {len(found)} "
                                  f"of {len(slews) * len(loads)} index points")
        self.capacitance = {pin: self.pin_capacitance(pin) for pin in cell.input_pins}
        self.pulses = self.pulse_widths(pulses)
        self.quiet = list(quiet)
        expected = len(deck.quiet_events(cell)) * len(slews)
        if len(self.quiet) != expected:
            raise ResultError(f"{cell.name}: {len(self.quiet)} edges that move no output were measured, "
                              f"not {expected}")

    def event(self, pin, side, kind):
        found = self.events.get((pin, key(side), kind))
        if not found:
            raise ResultError(f"{self.cell.name}: no {kind} of {pin} was measured in {side}")
        return found

    def sensitised(self, pin, output):
        """Each side in which pin moves output, with the sense and the edges that raise and lower it."""
        for arc in self.cell.arcs():
            if arc.pin != pin or arc.output != output:
                continue
            side = dict(arc.side)
            moves = {"rise": None, "fall": None}
            for event in arc.events:
                moves[dict(event.switching)[output]] = self.event(pin, side, event.kind)
            yield side, arc.sense, moves

    def related_pins(self):
        return self.cell.input_pins if COMPLEMENT_ARCS else self.cell.inputs

    def arcs(self, output, pin):
        """Arcs from pin to output, one for each side; an arc holds only the edges that its side allows.
        A complement's arcs are its true input's edges, where both rails cross 50% at one time."""
        true = self.cell.true_pin(pin)
        found = []
        for side, sense, moves in self.sensitised(true, output):
            tables = {}
            for direction, edges in moves.items():
                if edges:
                    delay, transition = DELAY_TABLES[direction]
                    tables[delay] = grid(edges, "delay", output, self.slews, self.loads)
                    tables[transition] = grid(edges, "transition", output, self.slews, self.loads)
            found.append(Timing(pin, side, sense if pin == true else OPPOSITE[sense], tables))
        return found

    def timing(self, output):
        """Each pin's arcs, one for each side, then one that holds the slowest side at every point."""
        found = []
        for pin in self.related_pins():
            arcs = self.arcs(output, pin)
            if not arcs:
                continue
            names = [name for names in DELAY_TABLES.values() for name in names]
            worst = {name: pointwise_max([arc.tables[name] for arc in arcs if name in arc.tables])
                     for name in names if any(name in arc.tables for arc in arcs)}
            found += arcs
            found.append(Timing(pin, None, combined_sense(arc.sense for arc in arcs), worst))
        return found

    def event_energy(self, edge):
        """Supply energy of an edge less the leakage of the node before it up to the input's 50% point, and
        of the node after it from there on, in pJ."""
        window = edge.window
        crossing = self.slews[edge.slew] / deck.RAMP_SHARE / 2
        return edge.energy - self.static(window.before, window.after, crossing, edge.span)

    def internal(self, edges):
        """Energy of each event less the load's CV2 where an output rises, shared by the outputs that switch.
        A pass output's load is charged by an input's driver, not the supply, so its CV2 stays in."""
        rows = [[None] * len(self.loads) for _ in self.slews]
        vdd = self.corner.vdd
        for edge in edges:
            switching = dict(edge.window.switching)
            energy = self.event_energy(edge)
            for name, direction in switching.items():
                if direction == "rise" and name not in self.cell.pass_outputs:
                    energy -= self.loads[edge.load] * vdd * vdd
            rows[edge.slew][edge.load] = energy / len(switching)
        return rows

    def power(self, output):
        """Internal power of each related pin and side, then their mean; a complement repeats its true input's
        tables, since the one edge moves both rails."""
        found = []
        for pin in self.related_pins():
            groups = []
            for side, _, moves in self.sensitised(self.cell.true_pin(pin), output):
                tables = {f"{direction}_power": self.internal(edges) for direction, edges in moves.items() if edges}
                groups.append(Power(pin, side, tables))
            if groups:
                names = [name for name in ("rise_power", "fall_power") if any(name in group.tables for group in groups)]
                mean = {name: pointwise_mean([group.tables[name] for group in groups if name in group.tables])
                        for name in names}
                found += groups + [Power(pin, None, mean)]
        return found

    @staticmethod
    def at_rest(figures, before, after, crossing, span):
        """A figure at rest of the node before an edge up to its input's 50% point, then of the node after,
        times the time in ns."""
        return figures[key(dict(before))] * crossing + figures[key(dict(after))] * (span - crossing)

    def static(self, before, after, crossing, span):
        """Leakage energy in pJ of the node before an edge up to its input's 50% point, then of the node after."""
        return self.at_rest(self.supply, before, after, crossing, span) * 1e-9

    def input_power(self, pin):
        """Edges of pin that move no output, by side, each from the cell at rest; a full adder has none."""
        groups = {}
        for quiet in self.quiet:
            event = quiet.event
            if event.pin != pin:
                continue
            side = key(dict(self.cell.condition(event.before, pin)))
            crossing = self.slews[quiet.slew] / deck.RAMP_SHARE / 2
            energy = quiet.energy - self.static(event.before, event.after, crossing, quiet.span)
            tables = groups.setdefault(side, {})
            rows = tables.setdefault(f"{event.kind}_power", [[] for _ in self.slews])
            rows[quiet.slew].append(energy)
        order = [key(dict(side)) for side in self.cell.side_states(pin)]
        found = []
        for side in sorted(groups, key=order.index):
            tables = {name: [sum(values) / len(values) for values in rows] for name, rows in groups[side].items()}
            found.append(Power(pin, dict(side), tables))
        return found

    def steady_charge(self, edge, pin):
        """Charge in pC that pin's driver sends at rest over an edge's span: the current of the node before
        the edge up to its 50% point, then of the node after it; restorers against a pass device draw it."""
        crossing = self.slews[edge.slew] / deck.RAMP_SHARE / 2
        currents = {node: inputs.get(pin, 0.0) for node, inputs in self.steady.items()}
        return self.at_rest(currents, edge.window.before, edge.window.after, crossing, edge.span) * 1e3

    def pin_capacitance(self, pin):
        """Charge over swing at the fastest slew and smallest load, less the steady input current; the
        ranges span every side and load. A complement's charge is that of its own source, on the edges of
        its true input that move it the same way."""
        vdd = self.corner.vdd
        true = self.cell.true_pin(pin)
        figures = {}
        for kind in ("rise", "fall"):
            values = {}
            for (name, _, edge_kind), edges in self.events.items():
                if name != true or edge_kind != (kind if pin == true else OPPOSITE[kind]):
                    continue
                for edge in edges:
                    if edge.slew == 0:
                        moved = edge.charge if pin == true else edge.charges.get(pin)
                        if moved is None:
                            raise ResultError(f"{self.cell.name}: no charge of {pin} was measured on the "
                                              f"{edge_kind} of {true}")
                        charge = moved - self.steady_charge(edge, pin)
                        values.setdefault(edge.load, []).append(abs(charge) / vdd)
            if not values:
                raise ResultError(f"{self.cell.name}: no {kind} of {pin} was measured")
            smallest = values[min(values)]
            every = [value for load in values.values() for value in load]
            figures[kind] = sum(smallest) / len(smallest)
            figures[f"{kind}_range"] = (min(every), max(every))
        figures["capacitance"] = (figures["rise"] + figures["fall"]) / 2
        return figures

    def pulse_widths(self, pulses):
        """The shortest working pulse on each pin at each slew, over every state it is tried from, with margin."""
        found = {}
        for pulse in pulses:
            widths = found.setdefault(pulse.pin, [None] * len(self.slews))
            width = pulse.works * PULSE_MARGIN
            widths[pulse.slew] = width if widths[pulse.slew] is None else max(widths[pulse.slew], width)
        for pin in self.cell.pulses:
            if pin not in found or None in found[pin]:
                raise ResultError(f"{self.cell.name}: the pulse on {pin} was not measured at every slew")
        return found
