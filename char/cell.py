"""Characterisation description of a cell, from cells/NAME/NAME.toml."""

import dataclasses
import pathlib
import re
import tomllib

from char import boolean

KEYS = {"inputs", "outputs", "function", "settle_ns"}
SUPPLIES = ("VDD", "VSS")


class CellError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    side: tuple          # ((pin, value), ...) of the other inputs
    sense: str           # positive_unate or negative_unate


@dataclasses.dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    functions: dict      # output -> Liberty expression as written
    settle_ns: float
    area: float = 0.0
    ports: list = dataclasses.field(default_factory=list)
    trees: dict = dataclasses.field(default_factory=dict, repr=False)

    def value(self, output, state):
        if output not in self.trees:
            self.trees[output] = boolean.parse(self.functions[output])
        return boolean.evaluate(self.trees[output], state)

    def side_states(self, pin):
        others = [name for name in self.inputs if name != pin]
        return list(boolean.states(others))

    def switching(self, pin, side):
        """Outputs that follow an edge of pin in a side state, with their sense."""
        low, high = dict(side, **{pin: 0}), dict(side, **{pin: 1})
        result = {}
        for output in self.outputs:
            before, after = self.value(output, low), self.value(output, high)
            if before != after:
                result[output] = "positive_unate" if after else "negative_unate"
        return result

    def arcs(self):
        found = []
        for pin in self.inputs:
            for side in self.side_states(pin):
                for output, sense in self.switching(pin, side).items():
                    found.append(Arc(pin, output, tuple(side.items()), sense))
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
    if not inputs or not outputs:
        raise CellError(f"{path}: a cell needs inputs and outputs")
    if set(functions) != set(outputs):
        raise CellError(f"{path}: functions are given for {sorted(functions)}, the outputs are {sorted(outputs)}")
    for output, text in functions.items():
        try:
            used = boolean.names(boolean.parse(text))
        except boolean.ExpressionError as error:
            raise CellError(f"{path}: function of {output}: {error}") from None
        stray = used - set(inputs)
        if stray:
            raise CellError(f"{path}: function of {output} reads {', '.join(sorted(stray))}, which is no input")

    settle = float(data.get("settle_ns", 8.0))
    if settle <= 0:
        raise CellError(f"{path}: settle_ns must be positive")
    cell = Cell(name, inputs, outputs, functions, settle)

    if lef is not None:
        cell.area = read_lef_area(lef, name)
    if netlist is not None:
        cell.ports = read_ports(netlist, name)
        expected = set(inputs) | set(outputs) | set(SUPPLIES)
        if set(cell.ports) != expected:
            raise CellError(f"{netlist}: ports {' '.join(cell.ports)} differ from {path}'s pins and supplies")
    for pin in inputs:
        if not any(cell.switching(pin, side) for side in cell.side_states(pin)):
            raise CellError(f"{path}: input {pin} never changes an output")
    return cell
