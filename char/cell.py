"""Characterisation description of a cell, from cells/NAME/NAME.toml."""

import collections
import dataclasses
import pathlib
import re
import tomllib

from char import boolean

KEYS = {"inputs", "outputs", "function", "settle_ns", "state", "pulse", "pass_outputs", "pairs"}
SUPPLIES = ("VDD", "VSS")
LEVELS = {"low": 0, "high": 1}


class CellError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Event:
    """One input edge from one reachable node; a node holds the inputs, then the state."""
    before: tuple        # ((name, value), ...)
    pin: str
    after: tuple
    switching: tuple     # ((output, rise or fall), ...)

    @property
    def kind(self):
        return "rise" if dict(self.after)[self.pin] else "fall"


@dataclasses.dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    side: tuple          # ((pin, value), ...): the other inputs, and the output that holds the state where it matters
    sense: str           # positive_unate, negative_unate or non_unate
    events: tuple = ()   # the events of this side, one for each edge of the output


@dataclasses.dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    functions: dict      # output -> Liberty expression as written
    settle_ns: float
    state: dict = dataclasses.field(default_factory=dict)     # node -> next state expression
    pulses: dict = dataclasses.field(default_factory=dict)    # input -> level of its shortest pulse
    pass_outputs: list = dataclasses.field(default_factory=list)   # driven through pass devices
    pairs: dict = dataclasses.field(default_factory=dict)     # complement -> true input, driven as one
    area: float = 0.0
    ports: list = dataclasses.field(default_factory=list)
    trees: dict = dataclasses.field(default_factory=dict, repr=False)

    @property
    def input_pins(self):
        """Every input pin, each true input followed by its complement."""
        return [name for pin in self.inputs for name in [pin] + self.complements(pin)]

    def complements(self, pin):
        return [complement for complement, true in self.pairs.items() if true == pin]

    def true_pin(self, pin):
        return self.pairs.get(pin, pin)

    def levels(self, state):
        """Level of every input pin where the true inputs stand as in state."""
        return {pin: int(state[self.true_pin(pin)]) ^ (pin in self.pairs) for pin in self.input_pins}

    def tree(self, name, text):
        if name not in self.trees:
            self.trees[name] = boolean.parse(text)
        return self.trees[name]

    def value(self, output, state):
        return boolean.evaluate(self.tree(output, self.functions[output]), state)

    def settle(self, inputs, state):
        """The state that the inputs leave, from a given state; a cell that never settles fails."""
        current = dict(state)
        for _ in range(2 ** len(self.state) + 1):
            values = dict(inputs, **current)
            following = {node: int(boolean.evaluate(self.tree(f"next {node}", text), values))
                         for node, text in self.state.items()}
            if following == current:
                return current
            current = following
        raise CellError(f"{self.name}: the state never settles with {boolean.when(inputs)}")

    def node(self, inputs, state=None):
        state = self.settle(inputs, state or {node: 0 for node in self.state})
        return tuple((pin, int(inputs[pin])) for pin in self.inputs) + tuple(state.items())

    def start(self):
        return self.node({pin: 0 for pin in self.inputs})

    def step(self, node, pin):
        values = dict(node)
        inputs = {name: values[name] for name in self.inputs}
        inputs[pin] = 1 - inputs[pin]
        return self.node(inputs, {name: values[name] for name in self.state})

    def switching(self, before, after):
        found = []
        for output in self.outputs:
            old, new = self.value(output, dict(before)), self.value(output, dict(after))
            if old != new:
                found.append((output, "rise" if new else "fall"))
        return tuple(found)

    def nodes(self):
        """Every node that the inputs can reach from all low, in the order first reached."""
        found, queue = [self.start()], collections.deque([self.start()])
        while queue:
            node = queue.popleft()
            for pin in self.inputs:
                following = self.step(node, pin)
                if following not in found:
                    found.append(following)
                    queue.append(following)
        return found

    def events(self):
        found = []
        for node in self.nodes():
            for pin in self.inputs:
                after = self.step(node, pin)
                found.append(Event(node, pin, after, self.switching(node, after)))
        return found

    def holder(self, node_name):
        for output in self.outputs:
            if self.functions[output].strip() == node_name:
                return output
        raise CellError(f"{self.name}: no output gives the state {node_name} as it is")

    def condition(self, node, pin=None):
        """Side of an edge of pin, or a whole node: the other inputs, and each state that they leave open."""
        values = dict(node)
        side = [(name, values[name]) for name in self.inputs if name != pin]
        if self.state:
            inputs = {name: values[name] for name in self.inputs}
            open_states = {tuple(dict(other)[name] for name in self.state) for other in self.nodes()
                           if all(dict(other)[name] == inputs[name] for name in self.inputs)}
            if len(open_states) > 1:
                side += [(self.holder(name), values[name]) for name in self.state]
        return tuple(side)

    def side_states(self, pin):
        """Sides from which an edge of pin starts, each once."""
        found = []
        for event in self.events():
            if event.pin == pin:
                side = self.condition(event.before, pin)
                if side not in found:
                    found.append(side)
        return found

    def arcs(self):
        """For each pin and output, one arc for each side that moves the output."""
        groups = {}
        for event in self.events():
            for output, edge in event.switching:
                side = self.condition(event.before, event.pin)
                groups.setdefault((event.pin, output, side), []).append((event, edge))
        found = []
        for (pin, output, side), members in groups.items():
            senses = {"positive_unate" if event.kind == edge else "negative_unate" for event, edge in members}
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            found.append(Arc(pin, output, side, sense, tuple(event for event, _ in members)))
        order = {pin: number for number, pin in enumerate(self.inputs)}
        found.sort(key=lambda arc: (self.outputs.index(arc.output), order[arc.pin]))
        return found

    def pulse_tests(self, pin):
        """Nodes from which a pulse on pin, out to its level and back, leaves another state."""
        level = LEVELS[self.pulses[pin]]
        found = []
        for node in self.nodes():
            if dict(node)[pin] == level:
                continue
            back = self.step(self.step(node, pin), pin)
            if back != node:
                found.append(node)
        return found


def read_lef_area(path, name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CellError(f"{path}: no such LEF")
    text = path.read_text()
    macro = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not macro:
        raise CellError(f"{path}: no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise CellError(f"{path}: MACRO {name} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def read_ports(netlist, name):
    """Port order of the cell's subcircuit in an extracted netlist."""
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise CellError(f"{netlist}: no such netlist; run make extract")
    text = netlist.read_text()
    header = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not header:
        raise CellError(f"{netlist}: no .subckt {name}")
    if not re.search(r"^\.ends\b", text[header.end():], re.M | re.I):
        raise CellError(f"{netlist}: .subckt {name} has no .ends")
    return header.group(1).split()


def check_expressions(path, kind, expressions, known, pairs=None):
    for name, text in expressions.items():
        try:
            used = boolean.names(boolean.parse(text))
        except boolean.ExpressionError as error:
            raise CellError(f"{path}: {kind} of {name}: {error}") from None
        paired = sorted(used & set(pairs or {}))
        if paired:
            raise CellError(f"{path}: {kind} of {name} reads {paired[0]}, the complement of "
                            f"{pairs[paired[0]]}; write it in the true inputs")
        stray = used - known
        if stray:
            raise CellError(f"{path}: {kind} of {name} reads {', '.join(sorted(stray))}, "
                            f"which is no input{' or state' if kind == 'function' else ''}")


def check_pairs(path, pairs, inputs, outputs):
    seen = set()
    for complement, true in pairs.items():
        label = f"{path}: pair {complement} = {true!r}"
        if not isinstance(true, str):
            raise CellError(f"{label}: give the name of the true input")
        if complement == true:
            raise CellError(f"{label} pairs a pin with itself")
        for member in (complement, true):
            if member in outputs:
                raise CellError(f"{label}: {member} is an output, and only inputs are paired")
            if member not in inputs:
                raise CellError(f"{label}: {member} is no input of the cell")
            if member in seen:
                raise CellError(f"{label}: {member} is paired twice")
            seen.add(member)


def load(path, lef=None, netlist=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CellError(f"{path}: no such file")
    name = path.name.removesuffix(".toml")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from None

    unknown = set(data) - KEYS
    if unknown:
        raise CellError(f"{path}: unknown key {', '.join(sorted(unknown))}")
    for key in ("inputs", "outputs", "function"):
        if key not in data:
            raise CellError(f"{path}: no {key}")
    inputs, outputs, functions = list(data["inputs"]), list(data["outputs"]), dict(data["function"])
    state, pulses = dict(data.get("state", {})), dict(data.get("pulse", {}))
    if not inputs or not outputs:
        raise CellError(f"{path}: a cell needs inputs and outputs")
    pairs = data.get("pairs", {})
    if not isinstance(pairs, dict):
        raise CellError(f"{path}: pairs must be a table of complement = true input")
    check_pairs(path, pairs, inputs, outputs)
    # the leakage deck sweeps one source into a held state, which would leave its pair's rails apart
    if pairs and state:
        raise CellError(f"{path}: a cell with a [state] cannot have [pairs]")
    if set(functions) != set(outputs):
        raise CellError(f"{path}: functions are given for {sorted(functions)}, the outputs are {sorted(outputs)}")
    clash = set(state) & (set(inputs) | set(outputs))
    if clash:
        raise CellError(f"{path}: the state {', '.join(sorted(clash))} is named as a pin")
    inputs = [pin for pin in inputs if pin not in pairs]
    check_expressions(path, "function", functions, set(inputs) | set(state), pairs)
    check_expressions(path, "next state", state, set(inputs) | set(state))
    for pin, level in pulses.items():
        if pin not in inputs or level not in LEVELS:
            raise CellError(f"{path}: pulse {pin} = {level!r}; give an input and low or high")
    passing = list(data.get("pass_outputs", []))
    stray = set(passing) - set(outputs)
    if stray:
        raise CellError(f"{path}: pass_outputs names {', '.join(sorted(stray))}, which is no output")

    settle = float(data.get("settle_ns", 8.0))
    if settle <= 0:
        raise CellError(f"{path}: settle_ns must be positive")
    cell = Cell(name, inputs, outputs, functions, settle, state, pulses, passing, pairs=pairs)
    for node in state:
        cell.holder(node)

    if lef is not None:
        cell.area = read_lef_area(lef, name)
    if netlist is not None:
        cell.ports = read_ports(netlist, name)
        expected = set(cell.input_pins) | set(outputs) | set(SUPPLIES)
        if set(cell.ports) != expected:
            raise CellError(f"{netlist}: ports {' '.join(cell.ports)} differ from {path}'s pins and supplies")
    moving = {event.pin for event in cell.events() if event.switching}
    for pin in inputs:
        if pin not in moving:
            raise CellError(f"{path}: input {pin} never changes an output")
    for pin in pulses:
        if not cell.pulse_tests(pin):
            raise CellError(f"{path}: no pulse on {pin} leaves a change behind")
    return cell

