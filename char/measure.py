"""Figures from the output of the characterisation decks."""

import dataclasses
import math
import re

from char import boolean, deck

LINE = re.compile(r"^(\w+)\s*=\s*(\S+)")
MARK = re.compile(r"^point (\d+) (\d+) (begins|done)$")
TROUBLE = re.compile(r"\bfailed\b|^error|\berror:|^fatal|singular matrix|timestep too small|\baborted\b", re.I)
# a crossing that a measure never finds, which ends the load index of a pass output
MISSED = re.compile(r"^error: measure\s+(t\d+_\d+_\w+)\s+when\(WHEN\) : out of interval$", re.I)
MISSING = "missed"

# an output counts as settled within this share of the supply of the level
# that it holds in its state at rest
SETTLED = 0.02

# a settled level further than this share of the supply from its rail is a
# lost swing, as in signoff's logic check
SWING = 0.10


class MeasureError(Exception):
    pass


class Unsettled(MeasureError):
    """An output that has not crossed or settled when its window ends."""


def number(name, value, where):
    try:
        found = float(value)
    except ValueError:
        raise MeasureError(f"{where}: {name} is {value!r}, not a number") from None
    if not math.isfinite(found):
        raise MeasureError(f"{where}: {name} is {value}")
    return found


def read_points(text, slews, loads, source="ngspice output", missed=False):
    """Measures of each slew and load index, from the arc deck's output. With missed, a crossing that is
    never found marks its point as missed instead of failing the run."""
    points, current, opened = {}, None, None
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"{source}, line {line_number}"
        found = MISSED.match(line)
        if missed and found and current is not None:
            current.setdefault(MISSING, f"{found.group(1)} is never reached")
            continue
        if TROUBLE.search(line):
            raise MeasureError(f"{where}: {line}")
        mark = MARK.match(line)
        if mark:
            key, what = (int(mark.group(1)), int(mark.group(2))), mark.group(3)
            if what == "begins":
                if current is not None or key in points:
                    raise MeasureError(f"{where}: point {key} begins out of order")
                current, opened = {}, key
            else:
                if current is None or key != opened:
                    raise MeasureError(f"{where}: point {key} ends without its start")
                points[key] = current
                current = None
            continue
        match = LINE.match(line)
        if match and current is not None:
            current[match.group(1)] = number(match.group(1), match.group(2), where)
    if current is not None:
        raise MeasureError(f"{source}: point {opened} never finished; the output is truncated")
    expected = {(slew, load) for slew in range(len(slews)) for load in range(len(loads))}
    missing = sorted(expected - set(points))
    if missing:
        raise MeasureError(f"{source}: {len(missing)} of {len(expected)} index points are missing, "
                           f"first {missing[0]}; the output is truncated")
    return points


def take(values, name, where):
    if name not in values:
        raise MeasureError(f"{where}: no measure {name}")
    return values[name]


@dataclasses.dataclass
class Edge:
    """One input edge at one slew and load index."""
    window: object
    slew: int
    load: int
    delay: dict          # output -> ns, from the input's 50% to the output's 50%
    transition: dict     # output -> ns, 20% to 80%
    energy: float        # pJ from the supply over the window, leakage included
    charge: float        # pC into the switching input over the window
    span: float          # ns over which energy and charge are taken
    charges: dict = dataclasses.field(default_factory=dict)   # complement -> pC into it over the window


def edges(cell, corner, plan, points, slews=deck.SLEWS, loads=deck.LOADS, source="deck", settled=None):
    """Edges of every window; settled holds each state's output levels at rest, by default the rails."""
    found = []
    for (slew_index, load_index), values in sorted(points.items()):
        found += point_edges(cell, corner, plan, values, slew_index, load_index, slews, loads, source, settled)
    return found


def pass_edges(cell, corner, plan, points, slews=deck.SLEWS, loads=deck.LOADS, source="deck", settled=None):
    """Edges up to the largest load at which every window of every slew crosses 80% and settles; that load
    is the outputs' max_capacitance. Returns the edges and the number of loads kept."""
    kept, reason = len(loads), None
    found = {}
    for (slew_index, load_index), values in sorted(points.items()):
        if load_index >= kept:
            continue
        try:
            if MISSING in values:
                raise Unsettled(values[MISSING])
            found[(slew_index, load_index)] = point_edges(cell, corner, plan, values, slew_index, load_index,
                                                          slews, loads, source, settled)
        except Unsettled as error:
            kept, reason = load_index, f"slew {slews[slew_index]} ns, load {loads[load_index]} pF: {error}"
    if kept == 0:
        raise MeasureError(f"{source}: even the smallest load fails: {reason}")
    edges = [edge for (_, load_index), point in sorted(found.items()) if load_index < kept for edge in point]
    return edges, kept, reason


def point_edges(cell, corner, plan, values, slew_index, load_index, slews, loads, source, settled):
    found = []
    vdd = corner.vdd
    slew = slews[slew_index]
    width = deck.window_ns(cell, slew)
    ramp = slew / deck.RAMP_SHARE
    where = f"{source}, slew {slew} ns, load {loads[load_index]} pF"
    for window in plan:
        tag = f"{window.index}"
        levels = {output: take(values, f"v_{tag}_{output.lower()}", where) for output in cell.outputs}
        check_levels(cell, window, levels, vdd, f"{where}, window {window.index}", settled)
        if window.kind == "settle":
            continue
        start = window.index * width
        delay, transition = {}, {}
        for output, edge in window.switching:
            times = {share: take(values, f"t{share}_{tag}_{output.lower()}", where) * 1e9
                     for share in (20, 50, 80)}
            order = [times[20], times[50], times[80]]
            if edge == "fall":
                order.reverse()
            if order != sorted(order):
                raise MeasureError(f"{where}: {output} crosses 20%, 50% and 80% out of order in window "
                                   f"{window.index}")
            if order[-1] > start + width:
                raise Unsettled(f"{where}: {output} crosses after window {window.index} ends")
            delay[output] = times[50] - (start + ramp / 2)
            transition[output] = abs(times[80] - times[20])
        energy = -take(values, f"e_{tag}", where) * vdd * 1e12
        charge = -take(values, f"q_{tag}", where) * 1e12
        charges = {complement: -take(values, f"q_{tag}_{complement.lower()}", where) * 1e12
                   for complement in cell.complements(window.pin)}
        found.append(Edge(window, slew_index, load_index, delay, transition, energy, charge,
                          width - deck.END_NS, charges))
    return found


def check_levels(cell, window, levels, vdd, where, settled=None):
    state = window.state
    for output, level in levels.items():
        if settled is None:
            expected = vdd if cell.value(output, state) else 0.0
        else:
            expected = settled[tuple(sorted(state.items()))][output]
        if abs(level - expected) > SETTLED * vdd:
            raise Unsettled(f"{where}: {output} is at {level:.4g} V, not within {SETTLED:.0%} of "
                            f"{expected:.4g} V at the end of the window; raise settle_ns")


@dataclasses.dataclass
class Leakage:
    state: dict
    power: float         # pW from every source, input drivers included
    supply: float        # pW from the supply alone
    levels: dict = None  # output -> V at rest
    inputs: dict = None  # input -> A that its driver sends into the pin at rest

    def settled(self):
        return tuple(sorted(self.state.items())), self.levels


PULSE = re.compile(r"^pulse (\d+) (\S+)(?: (\S+))?$")


@dataclasses.dataclass
class Pulse:
    pin: str
    slew: int
    node: tuple
    fails: float         # ns, the longest pulse found to leave no change
    works: float         # ns, the shortest found to leave it


def read_pulses(text, tests, source="ngspice output"):
    found = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"{source}, line {line_number}"
        if TROUBLE.search(line):
            raise MeasureError(f"{where}: {line}")
        match = PULSE.match(line)
        if not match:
            continue
        index = int(match.group(1))
        if index >= len(tests):
            raise MeasureError(f"{where}: pulse {index} was never asked for")
        pin, slew, node = tests[index]
        if match.group(2) == "never":
            raise MeasureError(f"{where}: even the longest pulse on {pin} at slew index {slew} leaves no change")
        if match.group(3) is None:
            raise MeasureError(f"{where}: pulse {index} has one bound")
        fails = number("lower bound", match.group(2), where) * 1e9
        works = number("upper bound", match.group(3), where) * 1e9
        if not 0 <= fails < works:
            raise MeasureError(f"{where}: pulse {index} has bounds {fails:g} and {works:g} ns")
        if index in found:
            raise MeasureError(f"{where}: pulse {index} is given twice")
        found[index] = Pulse(pin, slew, node, fails, works)
    missing = [index for index in range(len(tests)) if index not in found]
    if missing:
        raise MeasureError(f"{source}: {len(missing)} of {len(tests)} pulse searches are missing, "
                           f"first {missing[0]}; the output is truncated")
    return [found[index] for index in range(len(tests))]


def read_values(text, source):
    """Every NAME = VALUE line of a run's output; any trouble line fails."""
    values = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"{source}, line {line_number}"
        if TROUBLE.search(line):
            raise MeasureError(f"{where}: {line}")
        match = LINE.match(line)
        if match:
            values[match.group(1)] = number(match.group(1), match.group(2), where)
    return values


def read_leakage(text, cell, corner, states, source="ngspice output"):
    values = read_values(text, source)
    found = []
    for index, state in enumerate(states):
        power = take(values, f"leak_{index}", source)
        supply = take(values, f"supply_{index}", source)
        if power <= 0 or supply <= 0:
            raise MeasureError(f"{source}: leakage in {boolean.when(state)} is {power:g} W, "
                               f"{supply:g} W from the supply")
        levels = {}
        for output in cell.outputs:
            level = take(values, f"level_{index}_{output.lower()}", source)
            expected = corner.vdd if cell.value(output, state) else 0.0
            if abs(level - expected) > SWING * corner.vdd:
                raise MeasureError(f"{source}: {output} settles at {level / corner.vdd:.1%} of VDD in "
                                   f"{boolean.when(state)}, more than {SWING:.0%} from its rail: the cell "
                                   f"loses swing, and char writes no Liberty for a reduced swing")
            levels[output] = level
        inputs = {pin: -take(values, f"pin_{index}_{pin.lower()}", source) for pin in cell.input_pins}
        found.append(Leakage(state, power * 1e12, supply * 1e12, levels, inputs))
    return found


@dataclasses.dataclass
class Quiet:
    event: object
    slew: int
    energy: float        # pJ from the supply, leakage included
    span: float          # ns over which it is taken


def read_quiet(text, tests, vdd, slews=deck.SLEWS, source="ngspice output"):
    values = read_values(text, source)
    found = []
    for index, (event, slew) in enumerate(tests):
        energy = -take(values, f"quiet_{index}", source) * vdd * 1e12
        found.append(Quiet(event, slew, energy, slews[slew] / deck.RAMP_SHARE + deck.QUIET_NS))
    return found
