"""ngspice decks of a cell at one corner: the arc walk and the leakage states."""

import dataclasses
import math
import os
import pathlib

from char import boolean

# the kit's 7 by 7 grid, in ns and pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# share of a straight ramp between the 20% and 80% slew thresholds
RAMP_SHARE = 0.6

# levels are read this long before a window ends
END_NS = 0.001

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# held to a Gear reference with reltol=1e-6, see doc/characterisation.rst
RELTOL = 1e-3
OPTIONS = f".option noinit klu method=gear reltol={RELTOL:g} chgtol=1e-16 trtol=0.5"

# An output driven through pass devices edges slowly and follows its input's
# ramp, so a millivolt of error in its level moves a crossing by picoseconds,
# about 4 ps at the slowest slew. The walk of such a cell runs at a tighter
# reltol, given by the largest slew in ns that each value serves.
PASS_RELTOL = ((1.3, 1e-4), (math.inf, 1e-5))


class DeckError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclasses.dataclass(frozen=True)
class Window:
    index: int
    pin: str             # the input that moves at the window's start; "" for the first window
    kind: str            # settle, rise or fall
    after: tuple         # ((name, value), ...) of the inputs, then the state, from the window's start on
    switching: tuple     # ((output, rise or fall), ...)
    before: tuple = ()
    condition: tuple = ()    # the side that the Liberty's when names
    repeat: bool = False     # an edge already measured, taken again on the way to one that is not

    @property
    def state(self):
        return dict(self.after)

    @property
    def side(self):
        return dict(self.condition)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    kit = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / "models" / "cornerMOSlv.lib").is_file():
        raise DeckError(f"no ihp-sg13g2 ngspice models under {root}")
    return kit


def spiceinit():
    osdi = kit_root() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def header(title, corner, netlist):
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise DeckError(f"{netlist}: no such netlist; run make extract")
    models = kit_root() / "models" / "cornerMOSlv.lib"
    return [
        f"* {title}",
        f".lib {models} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".include {netlist.resolve()}",
        OPTIONS,
    ]


def walk(inputs):
    """Every input toggled once from every state: an Eulerian circuit of the input cube, from all low."""
    start = (0,) * len(inputs)
    unused = {}
    for state in boolean.states(inputs):
        key = tuple(state.values())
        unused[key] = list(range(len(inputs)))
    stack, edges, path = [start], [], []
    while stack:
        state = stack[-1]
        if unused[state]:
            pin = unused[state].pop(0)
            following = tuple(value ^ (position == pin) for position, value in enumerate(state))
            stack.append(following)
            edges.append((state, pin))
        else:
            stack.pop()
            if edges:
                path.append(edges.pop())
    path.reverse()
    return path


def route(cell):
    """Events in an order that takes each at least once from all low; repeats carry the walk between them."""
    if not cell.state:
        events = {(event.before, event.pin): event for event in cell.events()}
        node = cell.start()
        found = []
        for before, position in walk(cell.inputs):
            event = events[(node, cell.inputs[position])]
            if tuple(value for _, value in event.before) != before:
                raise DeckError(f"{cell.name}: the walk is broken at edge {len(found) + 1}")
            found.append((event, False))
            node = event.after
        return found

    events = cell.events()
    leaving = {}
    for event in events:
        leaving.setdefault(event.before, []).append(event)
    unused = set(events)
    node, found = cell.start(), []
    while unused:
        fresh = [event for event in leaving[node] if event in unused]
        if fresh:
            found.append((fresh[0], False))
            unused.discard(fresh[0])
            node = fresh[0].after
            continue
        # shortest way to a node that still has an edge to take
        paths, queue = {node: []}, [node]
        target = None
        while queue and target is None:
            current = queue.pop(0)
            for event in leaving[current]:
                if event.after not in paths:
                    paths[event.after] = paths[current] + [event]
                    if any(other in unused for other in leaving[event.after]):
                        target = event.after
                        break
                    queue.append(event.after)
        if target is None:
            raise DeckError(f"{cell.name}: {len(unused)} edges cannot be reached from all low")
        found += [(event, True) for event in paths[target]]
        node = target
    return found


def windows(cell):
    start = cell.start()
    found = [Window(0, "", "settle", start, (), start, ())]
    for event, repeat in route(cell):
        found.append(Window(len(found), event.pin, event.kind, event.after, event.switching, event.before,
                            cell.condition(event.before, event.pin), repeat))
    return found


def window_ns(cell, slew):
    return slew / RAMP_SHARE + cell.settle_ns


def reltol(cell, slew):
    if not cell.pass_outputs:
        return RELTOL
    return next(value for largest, value in PASS_RELTOL if slew <= largest)


def source(name, node, plan, pin, inverted=0):
    """PWL of pin over the walk; inverted gives its complement, on the same time points."""
    points, level = ["{0} {vdd}" if inverted else "{0} {0}"], 0
    for window in plan:
        if window.pin == pin:
            start = f"{window.index}*w"
            new = 1 - level
            points.append(f"{{{start}}} {{{level ^ inverted}*vdd}} {{{start}+ramp}} {{{new ^ inverted}*vdd}}")
            level = new
    return f"{name} {node} 0 pwl({' '.join(points)})"


def arc_deck(cell, corner, netlist, slews=SLEWS, loads=LOADS):
    """One copy of the cell walks every input edge for each slew and load in turn."""
    if not cell.ports:
        raise DeckError(f"{cell.name}: the port order of the extracted netlist is unknown")
    plan = windows(cell)
    lines = header(f"char {cell.name} {corner.name}", corner, netlist)
    first = slews[0]
    lines.append(f".param vdd={corner.vdd:g} ramp={first / RAMP_SHARE * 1e-9:.6g} "
                 f"w={window_ns(cell, first) * 1e-9:.6g}")

    connections = ["0" if port == "VSS" else port.lower() for port in cell.ports]
    lines.append(f"xc {' '.join(connections)} {cell.name}")
    lines.append("vdd vdd 0 {vdd}")
    for pin in cell.input_pins:
        lines.append(source(f"v{pin.lower()}", pin.lower(), plan, cell.true_pin(pin), int(pin in cell.pairs)))
    for output in cell.outputs:
        lines.append(f"cl_{output.lower()} {output.lower()} 0 {loads[0]:g}p")

    # seven loads in turn on one copy cost less than seven copies side by side,
    # whose union of time points each copy would have to follow
    lines += [".control", "set noaskquit"]
    for number, slew in enumerate(slews):
        if number:
            lines += [f"alterparam ramp={slew / RAMP_SHARE * 1e-9:.6g}",
                      f"alterparam w={window_ns(cell, slew) * 1e-9:.6g}", "reset"]
        for place, load in enumerate(loads):
            lines += [f"alter cl_{output.lower()} = {load * 1e-12:.6g}" for output in cell.outputs]
            lines += point(cell, corner, plan, number, place, slew)
        lines.append(f"echo \"slew {number} done\"")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", plan


def point(cell, corner, plan, slew_index, load_index, slew):
    width = window_ns(cell, slew)
    stop = len(plan) * width + END_NS
    lines = [f"echo \"point {slew_index} {load_index} begins\"",
             f"option reltol={reltol(cell, slew):g}",
             f"tran {min(width / 200, 0.05):.6g}n {stop:.6g}n 0 {width / 50:.6g}n"]
    vdd = corner.vdd
    for window in plan:
        start, end = window.index * width, (window.index + 1) * width - END_NS
        tag = f"{window.index}"
        for output in cell.outputs:
            lines.append(f"meas tran v_{tag}_{output.lower()} find v({output.lower()}) at={end:.6g}n")
        if window.kind == "settle":
            continue
        lines.append(f"meas tran e_{tag} integ i(vdd) from={start:.6g}n to={end:.6g}n")
        lines.append(f"meas tran q_{tag} integ i(v{window.pin.lower()}) from={start:.6g}n to={end:.6g}n")
        for complement in cell.complements(window.pin):
            lines.append(f"meas tran q_{tag}_{complement.lower()} integ i(v{complement.lower()}) "
                         f"from={start:.6g}n to={end:.6g}n")
        for output, edge in window.switching:
            for share in (20, 50, 80):
                lines.append(f"meas tran t{share}_{tag}_{output.lower()} when v({output.lower()})="
                             f"{vdd * share / 100:.6g} {edge}=1 td={start:.6g}n")
    lines.append(f"echo \"point {slew_index} {load_index} done\"")
    return lines


def preparation(cell, node):
    """A node whose state the inputs alone set, and the input whose edge leads from it to node."""
    def determined(candidate):
        values = dict(candidate)
        inputs = {pin: values[pin] for pin in cell.inputs}
        return len({tuple(cell.settle(inputs, {name: level for name in cell.state}).items())
                    for level in (0, 1)}) == 1

    if determined(node):
        return node, None
    for other in cell.nodes():
        if determined(other):
            for pin in cell.inputs:
                if cell.step(other, pin) == node:
                    return other, pin
    raise DeckError(f"{cell.name}: no single edge leads to {boolean.when(dict(node))} from a set state")


def powers(cell, corner, index=""):
    # gate current from the input drivers counts too
    sources = [f"i(vdd){index}*{corner.vdd:g}"]
    sources += [f"i(v{pin.lower()}){index}*v({pin.lower()}){index}" for pin in cell.input_pins]
    return f"-({' + '.join(sources)})", f"-i(vdd){index}*{corner.vdd:g}"


def leakage_deck(cell, corner, netlist):
    """Each node at its operating point; a held state is reached by sweeping one input from a set state."""
    if not cell.ports:
        raise DeckError(f"{cell.name}: the port order of the extracted netlist is unknown")
    lines = header(f"leakage {cell.name} {corner.name}", corner, netlist)
    # straight to gmin stepping: a first Newton step from all zero finds a
    # singular matrix on a held output, which ngspice mends but reports
    lines.append(".option noopiter")
    connections = ["0" if port == "VSS" else port.lower() for port in cell.ports]
    lines.append(f"xc {' '.join(connections)} {cell.name}")
    lines.append(f"vdd vdd 0 {corner.vdd:g}")
    for pin in cell.input_pins:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 0")
    lines += [".control", "set noaskquit"]
    nodes = cell.nodes()
    for number, node in enumerate(nodes):
        origin, pin = preparation(cell, node)
        values = cell.levels(dict(origin))
        for name in cell.input_pins:
            lines.append(f"alter v{name.lower()} dc={values[name] * corner.vdd:g}")
        if pin is None:
            lines.append("op")
            index = ""
        else:
            # a DC sweep starts each point from the last, so the state is carried along
            low, high = values[pin] * corner.vdd, (1 - values[pin]) * corner.vdd
            lines.append(f"dc v{pin.lower()} {low:g} {high:g} {(high - low) / 24:g}")
            lines.append(f"let last = length(v({cell.outputs[0].lower()})) - 1")
            index = "[last]"
        total, supply = powers(cell, corner, index)
        lines.append(f"let leak_{number} = {total}")
        lines.append(f"let supply_{number} = {supply}")
        lines.append(f"print supply_{number}")
        lines.append(f"print leak_{number}")
        for output in cell.outputs:
            lines.append(f"let level_{number}_{output.lower()} = v({output.lower()}){index}")
            lines.append(f"print level_{number}_{output.lower()}")
        for pin in cell.input_pins:
            lines.append(f"let pin_{number}_{pin.lower()} = i(v{pin.lower()}){index}")
            lines.append(f"print pin_{number}_{pin.lower()}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", [dict(node) for node in nodes]


def input_sources(cell, node, vdd, pin, at, ramp, target=None):
    """PWL points in ns of each input pin: from a set state, one edge at 0.1 ns into node where it is held,
    then pin's ramp from at to target (by default the other rail). A complement takes its true input's
    time points and the other rail."""
    origin, prepare = preparation(cell, node)
    values = dict(origin)
    found = {}
    for name in cell.inputs:
        level = values[name] * vdd
        points = [(0, level)]
        if name == prepare:
            points += [(0.1, level), (0.12, vdd - level)]
            level = vdd - level
        if name == pin:
            points += [(at, level), (at + ramp, vdd - level if target is None else target)]
        found[name] = points
    texts = {}
    for name in cell.input_pins:
        points = found[cell.true_pin(name)]
        if name in cell.pairs:
            points = [(time, vdd - value) for time, value in points]
        texts[name] = " ".join(f"{time:.6g}n {value:.6g}" for time, value in points)
    return texts


# a held state is set up this long before a pulse, and judged this long after it
PULSE_SETTLE_NS = 2.0
PULSE_STEPS = 10


def pulse_deck(cell, corner, netlist, slews=SLEWS, load=LOADS[0]):
    """Shortest pulse on each pin of cell.pulses that still leaves its change, by bisection in ngspice."""
    if not cell.ports:
        raise DeckError(f"{cell.name}: the port order of the extracted netlist is unknown")
    lines = header(f"pulse {cell.name} {corner.name}", corner, netlist)
    tests = []
    for pin in cell.pulses:
        for node in cell.pulse_tests(pin):
            for slew_index in range(len(slews)):
                tests.append((pin, slew_index, node))

    connections = ["0" if port == "VSS" else port.lower() for port in cell.ports]
    lines.append(f"xc {' '.join(connections)} {cell.name}")
    lines.append(f"vdd vdd 0 {corner.vdd:g}")
    # each input is two sources in series, so that a pulse's return edge may
    # start before its first edge ends
    for pin in cell.input_pins:
        lines.append(f"v{pin.lower()} {pin.lower()} {pin.lower()}_back pwl(0 0 1 0)")
        lines.append(f"v{pin.lower()}_back {pin.lower()}_back 0 pwl(0 0 1 0)")
    for output in cell.outputs:
        lines.append(f"cl_{output.lower()} {output.lower()} 0 {load:g}p")

    lines += [".control", "set noaskquit"]
    for number, (pin, slew_index, node) in enumerate(tests):
        lines += pulse_search(cell, corner, number, pin, slews[slew_index], node)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", tests


def pulse_search(cell, corner, number, pin, slew, node):
    vdd = corner.vdd
    level = 1 if cell.pulses[pin] == "high" else 0
    expected = dict(cell.step(cell.step(node, pin), pin))
    ramp = slew / RAMP_SHARE * 1e-9
    first = (0.1 + PULSE_SETTLE_NS) * 1e-9
    settle = PULSE_SETTLE_NS * 1e-9

    lines = []
    for name, text in input_sources(cell, node, vdd, pin, first * 1e9, ramp * 1e9, level * vdd).items():
        lines.append(f"alter @v{name.lower()}[pwl] = [ {text} ]")
        lines.append(f"alter @v{name.lower()}_back[pwl] = [ 0 0 1 0 ]")

    checks = []
    for output in cell.outputs:
        sign = "gt" if cell.value(output, expected) else "lt"
        checks.append(f"(v_{output.lower()} {sign} {vdd / 2:g})")
    away = (1 - 2 * level) * vdd
    tmax = max(ramp / 20, 5e-12)
    trial = [
        f"let returns = {first:.6g} + $width",
        f"let returned = returns + {ramp:.6g}",
        f"let ends = returned + {settle:.6g}",
        "set returns = \"$&returns\"",
        "set returned = \"$&returned\"",
        "let judged = ends - 1e-12",
        "set ends = \"$&ends\"",
        "set judged = \"$&judged\"",
        f"alter @v{pin.lower()}_back[pwl] = [ 0 0 $returns 0 $returned {away:g} ]",
    ]
    trial += [f"alter @v{complement.lower()}_back[pwl] = [ 0 0 $returns 0 $returned {-away:g} ]"
              for complement in cell.complements(pin)]
    trial.append(f"tran {tmax:.6g} $ends 0 {tmax:.6g}")
    trial += [f"meas tran v_{output.lower()} find v({output.lower()}) at=$judged" for output in cell.outputs]
    trial.append(f"let works = {' and '.join(checks)}")

    lines += [f"set width = {ramp + settle:.6g}"] + trial
    lines += ["if works = 0",
              f"  echo \"pulse {number} never\"",
              "end",
              "set lo = 0",
              f"set hi = {ramp + settle:.6g}",
              f"repeat {PULSE_STEPS}",
              "  let middle = ($lo + $hi) / 2",
              "  set width = \"$&middle\""]
    lines += [f"  {line}" for line in trial]
    lines += ["  if works = 0",
              "    set lo = \"$width\"",
              "  else",
              "    set hi = \"$width\"",
              "  end",
              "end",
              f"echo \"pulse {number} $lo $hi\""]
    return lines


# an edge that moves no output is given this long after its ramp
QUIET_NS = 2.0


def quiet_events(cell):
    return [event for event in cell.events() if not event.switching]


def input_energy_deck(cell, corner, netlist, slews=SLEWS, load=LOADS[0]):
    """Edges that move no output, each from the operating point of a set state, or one edge after it
    where the state is held, so that nodes left floating start where the cell leaves them at rest."""
    if not cell.ports:
        raise DeckError(f"{cell.name}: the port order of the extracted netlist is unknown")
    lines = header(f"input energy {cell.name} {corner.name}", corner, netlist)
    connections = ["0" if port == "VSS" else port.lower() for port in cell.ports]
    lines.append(f"xc {' '.join(connections)} {cell.name}")
    lines.append(f"vdd vdd 0 {corner.vdd:g}")
    for pin in cell.input_pins:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    for output in cell.outputs:
        lines.append(f"cl_{output.lower()} {output.lower()} 0 {load:g}p")
    lines += [".control", "set noaskquit"]

    vdd = corner.vdd
    edge_at = 0.1 + PULSE_SETTLE_NS
    tests = []
    for event in quiet_events(cell):
        for slew_index, slew in enumerate(slews):
            number = len(tests)
            tests.append((event, slew_index))
            ramp = slew / RAMP_SHARE
            for name, text in input_sources(cell, event.before, vdd, event.pin, edge_at, ramp).items():
                lines.append(f"alter @v{name.lower()}[pwl] = [ {text} ]")
            stop = edge_at + ramp + QUIET_NS
            tmax = max(ramp / 20, 0.005)
            lines.append(f"tran {tmax:.6g}n {stop:.6g}n 0 {tmax:.6g}n")
            lines.append(f"meas tran quiet_{number} integ i(vdd) from={edge_at:.6g}n to={stop:.6g}n")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", tests
