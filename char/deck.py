"""ngspice decks of a cell at one corner: the arc walk and the leakage states."""

import dataclasses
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

# held to a Gear reference with reltol=1e-4 and a 5 ps step limit, see doc/characterisation.rst
OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.5"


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
    after: tuple         # ((input, value), ...) from the window's start on
    switching: tuple     # ((output, rise or fall), ...)

    @property
    def state(self):
        return dict(self.after)

    @property
    def side(self):
        return {pin: value for pin, value in self.after if pin != self.pin}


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


def windows(cell):
    state = {pin: 0 for pin in cell.inputs}
    found = [Window(0, "", "settle", tuple(state.items()), ())]
    for before, position in walk(cell.inputs):
        if tuple(state.values()) != before:
            raise DeckError(f"{cell.name}: the walk is broken at window {len(found)}")
        pin = cell.inputs[position]
        rising = not state[pin]
        side = {name: value for name, value in state.items() if name != pin}
        switching = tuple((output, "rise" if (sense == "positive_unate") == rising else "fall")
                          for output, sense in cell.switching(pin, side).items())
        state[pin] = int(rising)
        found.append(Window(len(found), pin, "rise" if rising else "fall", tuple(state.items()), switching))
    return found


def window_ns(cell, slew):
    return slew / RAMP_SHARE + cell.settle_ns


def source(name, node, plan, pin):
    points, level = ["{0} {0}"], 0
    for window in plan:
        if window.pin == pin:
            start = f"{window.index}*w"
            new = 1 - level
            points.append(f"{{{start}}} {{{level}*vdd}} {{{start}+ramp}} {{{new}*vdd}}")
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
    for pin in cell.inputs:
        lines.append(source(f"v{pin.lower()}", pin.lower(), plan, pin))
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
        for output, edge in window.switching:
            for share in (20, 50, 80):
                lines.append(f"meas tran t{share}_{tag}_{output.lower()} when v({output.lower()})="
                             f"{vdd * share / 100:.6g} {edge}=1 td={start:.6g}n")
    lines.append(f"echo \"point {slew_index} {load_index} done\"")
    return lines


def leakage_deck(cell, corner, netlist):
    if not cell.ports:
        raise DeckError(f"{cell.name}: the port order of the extracted netlist is unknown")
    lines = header(f"leakage {cell.name} {corner.name}", corner, netlist)
    connections = ["0" if port == "VSS" else port.lower() for port in cell.ports]
    lines.append(f"xc {' '.join(connections)} {cell.name}")
    lines.append(f"vdd vdd 0 {corner.vdd:g}")
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 0")
    lines += [".control", "set noaskquit"]
    states = list(boolean.states(cell.inputs))
    for number, state in enumerate(states):
        for pin, value in state.items():
            lines.append(f"alter v{pin.lower()} dc={value * corner.vdd:g}")
        lines.append("op")
        # gate current from the input drivers counts too
        sources = [f"i(vdd)*{corner.vdd:g}"] + [f"i(v{pin.lower()})*v({pin.lower()})" for pin in cell.inputs]
        lines.append(f"let leak_{number} = -({' + '.join(sources)})")
        lines.append(f"let supply_{number} = -i(vdd)*{corner.vdd:g}")
        lines.append(f"print supply_{number}")
        lines.append(f"print leak_{number}")
        for output in cell.outputs:
            lines.append(f"let level_{number}_{output.lower()} = v({output.lower()})")
            lines.append(f"print level_{number}_{output.lower()}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", states
