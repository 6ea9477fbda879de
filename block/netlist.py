"""Check that place and route kept the block's instances, their masters and the connectivity among their pins."""

import argparse
import dataclasses
import pathlib
import re
import sys
from collections import defaultdict

TOKEN = re.compile(r"//[^\n]*|/\*.*?\*/|\s+|[A-Za-z_][A-Za-z0-9_$]*|\d+|.", re.S)
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
PIN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(\[\d+\])?")
DIRECTIONS = ("input", "output", "inout")

# words that start a Verilog statement other than an instance
KEYWORDS = {
    "always", "assign", "defparam", "function", "generate", "genvar", "initial", "inout", "input",
    "integer", "localparam", "module", "output", "parameter", "reg", "specify", "supply0", "supply1",
    "task", "tri", "wand", "wire", "wor",
}

# added cells by kind, in the order they are reported
GROUPS = ("decap", "fill", "tie", "antenna", "port buffers", "other")
KINDS = (
    ("fill", re.compile(r"sg13g2_fill_\d+")),
    ("decap", re.compile(r"sg13g2_decap_\d+")),
    ("tie", re.compile(r"sg13g2_tie(hi|lo)(_\d+)?")),
    ("antenna", re.compile(r"sg13g2_antennanp(_\d+)?")),
)
BUFFER = re.compile(r"sg13g2_buf_\d+")


class NetlistError(Exception):
    pass


@dataclasses.dataclass
class Instance:
    master: str
    pins: dict
    line: int


@dataclasses.dataclass
class Source:
    module: str
    ports: dict
    instances: dict


@dataclasses.dataclass
class Outcome:
    kept: int
    groups: dict
    details: dict
    errors: list

    @property
    def passed(self):
        return not self.errors


def normalise(net):
    return re.sub(r"\\([\[\]])", r"\1", net)


def tokens(text):
    line = 1
    for match in TOKEN.finditer(text):
        token = match.group()
        if not (token.isspace() or token.startswith("//") or token.startswith("/*")):
            yield token, line
        line += token.count("\n")


def statements(path, text):
    """The module's statements as lists of (token, line), split at semicolons and endmodule."""
    found, current, depth = [], [], 0
    last = 1
    for token, line in tokens(text):
        last = line
        if token == "endmodule" and not current:
            found.append([(token, line)])
            continue
        current.append((token, line))
        if token == "(":
            depth += 1
        elif token == ")":
            depth -= 1
            if depth < 0:
                raise NetlistError(f"{path}:{line}: unbalanced parentheses")
        elif token == ";":
            if depth:
                raise NetlistError(f"{path}:{current[0][1]}: unbalanced parentheses")
            found.append(current)
            current = []
    if current:
        problem = "unbalanced parentheses" if depth else "statement without a semicolon"
        raise NetlistError(f"{path}:{current[0][1]}: {problem}")
    return found, last


class Cursor:
    def __init__(self, path, statement):
        self.path = path
        self.statement = statement
        self.index = 0

    def peek(self):
        return self.statement[self.index][0] if self.index < len(self.statement) else None

    def line(self):
        return self.statement[min(self.index, len(self.statement) - 1)][1]

    def take(self, expected=None):
        token = self.peek()
        if token is None or (expected is not None and token != expected):
            wanted = f"'{expected}'" if expected else "more"
            raise NetlistError(f"{self.path}:{self.line()}: expected {wanted}, found {token or 'the end'}")
        self.index += 1
        return token

    def name(self):
        token = self.take()
        if not IDENTIFIER.fullmatch(token) or token in KEYWORDS or token == "endmodule":
            raise NetlistError(f"{self.path}:{self.statement[self.index - 1][1]}: expected a name, found {token}")
        return token

    def number(self):
        token = self.take()
        if not token.isdigit():
            raise NetlistError(f"{self.path}:{self.statement[self.index - 1][1]}: expected a number, found {token}")
        return int(token)

    def bits(self):
        if self.peek() != "[":
            return None
        self.take("[")
        high = self.number()
        self.take(":")
        low = self.number()
        self.take("]")
        step = 1 if low >= high else -1
        return list(range(high, low + step, step))

    def done(self):
        if self.peek() is not None:
            raise NetlistError(f"{self.path}:{self.line()}: unexpected {self.peek()}")


def read_source(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    found, last = statements(path, path.read_text())
    if not found:
        raise NetlistError(f"{path}: no module")

    # header and ANSI port list
    header = Cursor(path, found[0])
    if header.peek() != "module":
        raise NetlistError(f"{path}:{header.line()}: expected a module, found {header.peek()}")
    header.take()
    module = header.name()
    declared = {}
    ports = {}

    def declare(cursor, name, bits):
        if name in declared:
            raise NetlistError(f"{path}:{cursor.line()}: {name} declared twice")
        declared[name] = bits

    header.take("(")
    direction = None
    while header.peek() != ")":
        if header.peek() in DIRECTIONS:
            direction = header.take()
            if header.peek() == "wire":
                header.take()
            bits = header.bits()
        elif direction is None:
            raise NetlistError(f"{path}:{header.line()}: only ANSI port lists are read, found {header.peek()}")
        name = header.name()
        declare(header, name, bits)
        for bit in [name] if bits is None else [f"{name}[{index}]" for index in bits]:
            ports[bit] = direction
        if header.peek() == ",":
            header.take()
            if header.peek() == ")":
                raise NetlistError(f"{path}:{header.line()}: expected a port, found )")
    header.take(")")
    header.take(";")
    header.done()

    # wires and instances
    instances = {}
    ended = False
    for statement in found[1:]:
        cursor = Cursor(path, statement)
        first, line = statement[0]
        if ended:
            what = "a second module" if first == "module" else f"{first} after endmodule"
            raise NetlistError(f"{path}:{line}: {what}")
        if first == "endmodule":
            ended = True
        elif first == "wire":
            cursor.take()
            bits = cursor.bits()
            while True:
                declare(cursor, cursor.name(), bits)
                if cursor.take() == ";":
                    break
                if cursor.statement[cursor.index - 1][0] != ",":
                    raise NetlistError(f"{path}:{cursor.line()}: unparsed wire declaration")
            cursor.done()
        elif first == "module":
            raise NetlistError(f"{path}:{line}: a second module")
        elif first in KEYWORDS or not IDENTIFIER.fullmatch(first):
            raise NetlistError(f"{path}:{line}: unsupported statement starting with {first}")
        else:
            master, name, pins = instance(cursor)
            if name in instances:
                raise NetlistError(f"{path}:{line}: instance {name} twice")
            instances[name] = Instance(master, pins, line)
    if not ended:
        raise NetlistError(f"{path}:{last}: no endmodule")
    if not instances:
        raise NetlistError(f"{path}: the module has no instances")

    # every connection names a declared net or bit
    for name, cell in instances.items():
        for pin, (net, index, line) in cell.pins.items():
            if net is None:
                continue
            if net not in declared:
                raise NetlistError(f"{path}:{line}: {name} pin {pin} is on undeclared net {net}")
            bits = declared[net]
            if bits is None and index is not None:
                raise NetlistError(f"{path}:{line}: {name} pin {pin} indexes scalar {net}")
            if bits is not None and index is None:
                raise NetlistError(f"{path}:{line}: {name} pin {pin} is on the whole bus {net}")
            if bits is not None and index not in bits:
                raise NetlistError(f"{path}:{line}: {name} pin {pin} is on {net}[{index}], outside the bus")
        cell.pins = {pin: None if net is None else net if index is None else f"{net}[{index}]"
                     for pin, (net, index, line) in cell.pins.items()}
    return Source(module, ports, instances)


def instance(cursor):
    path = cursor.path
    master = cursor.name()
    name = cursor.name()
    cursor.take("(")
    pins = {}
    while cursor.peek() != ")":
        line = cursor.line()
        cursor.take(".")
        pin = cursor.take()
        if not IDENTIFIER.fullmatch(pin):
            raise NetlistError(f"{path}:{line}: expected a pin name, found {pin}")
        cursor.take("(")
        net = index = None
        if cursor.peek() != ")":
            net = cursor.name()
            if cursor.peek() == "[":
                cursor.take()
                index = cursor.number()
                cursor.take("]")
        cursor.take(")")
        if pin in pins:
            raise NetlistError(f"{path}:{line}: {name} pin {pin} connected twice")
        pins[pin] = (net, index, line)
        if cursor.peek() == ",":
            cursor.take()
            if cursor.peek() == ")":
                raise NetlistError(f"{path}:{cursor.line()}: expected a pin, found )")
        elif cursor.peek() != ")":
            raise NetlistError(f"{path}:{cursor.line()}: expected , or ) after pin {pin}")
    cursor.take(")")
    cursor.take(";")
    cursor.done()
    return master, name, pins


def read_instances(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    instances = {}
    for number, text in enumerate(path.read_text().splitlines(), 1):
        fields = text.split()
        if not fields:
            continue
        if len(fields) < 2 or not IDENTIFIER.fullmatch(fields[1]):
            raise NetlistError(f"{path}:{number}: garbled instance line")
        name, master = fields[:2]
        pins = {}
        for field in fields[2:]:
            pin, equals, net = field.partition("=")
            if not equals or not PIN.fullmatch(pin) or not net or "=" in net:
                raise NetlistError(f"{path}:{number}: garbled connection {field}")
            if pin in pins:
                raise NetlistError(f"{path}:{number}: {name} pin {pin} listed twice")
            pins[pin] = None if net == "-" else normalise(net)
        if name in instances:
            raise NetlistError(f"{path}:{number}: instance {name} listed twice")
        instances[name] = Instance(master, pins, number)
    if not instances:
        raise NetlistError(f"{path}: no instances")
    return instances


def kind(master):
    for group, pattern in KINDS:
        if pattern.fullmatch(master):
            return group
    return None


def compare(source, final):
    errors = []

    # instances and masters
    kept = 0
    for name, cell in source.instances.items():
        if name not in final:
            errors.append(f"{name} ({cell.master}) is missing from the final netlist")
        elif final[name].master != cell.master:
            errors.append(f"{name} is {final[name].master} in the final netlist, {cell.master} in the source")
        else:
            kept += 1

    # pins of source instances
    source_net, final_net = {}, {}
    for name, cell in source.instances.items():
        if name not in final:
            continue
        placed = final[name].pins
        for pin, net in cell.pins.items():
            if net is None:
                if placed.get(pin) is not None:
                    errors.append(f"{name} pin {pin} is open in the source, on {placed[pin]} in the final netlist")
            elif pin not in placed:
                errors.append(f"{name} pin {pin} is missing from the final netlist")
            elif placed[pin] is None:
                errors.append(f"{name} pin {pin} is unconnected in the final netlist")
            else:
                source_net[name, pin] = net
                final_net[name, pin] = placed[pin]
        for pin, net in placed.items():
            if pin not in cell.pins and net is not None:
                errors.append(f"{name} pin {pin} is on {net} in the final netlist, not connected in the source")

    # every pin of every final net
    reaches = defaultdict(list)
    for name, cell in final.items():
        for pin, net in cell.pins.items():
            if net is not None:
                reaches[net].append((name, pin))

    # added instances by kind
    groups = {group: [] for group in GROUPS}
    details = {}
    buffered = {}
    for name, cell in final.items():
        if name in source.instances:
            continue
        group = kind(cell.master)
        if group == "tie":
            driven = [f"{load}.{pin}" for net in cell.pins.values() if net is not None
                      for load, pin in reaches[net] if load in source.instances]
            if driven:
                errors.append(f"tie cell {name} drives source pins {', '.join(driven)}")
        if group is None and BUFFER.fullmatch(cell.master):
            found = port_buffer(name, cell, source, final, reaches)
            if found:
                port, inner = found
                buffered[inner] = port
                groups["port buffers"].append(name)
                details[name] = f"{cell.master} on {port}"
                continue
        if group is None:
            group = "other"
            errors.append(f"added instance {name} ({cell.master}) is no fill, decap, tie, antenna or port buffer")
        groups[group].append(name)
        details.setdefault(name, cell.master)

    # partition of source pins into nets
    split, joined = defaultdict(set), defaultdict(set)
    for key, net in source_net.items():
        split[net].add(final_net[key])
        joined[final_net[key]].add(net)
    for net, nets in sorted(split.items()):
        if len(nets) > 1:
            errors.append(f"source net {net} is split over {', '.join(sorted(nets))} in the final netlist")
    for net, nets in sorted(joined.items()):
        if len(nets) > 1:
            errors.append(f"final net {net} joins source nets {', '.join(sorted(nets))}")

    # port nets stay on their own port, directly or through its buffer
    for net, nets in sorted(split.items()):
        if len(nets) != 1:
            continue
        (placed,) = nets
        reached = buffered.get(placed, placed if placed in source.ports else None)
        if net in source.ports and reached != net:
            where = f"port {reached}" if reached else f"{placed}, which reaches no port"
            errors.append(f"source port net {net} is on {where} in the final netlist")
        elif net not in source.ports and reached is not None:
            errors.append(f"source net {net} is on port {reached} in the final netlist")

    return Outcome(kept, groups, details, errors)


def port_buffer(name, cell, source, final, reaches):
    """The port and inner net of a buffer between a port bit and pins of source instances, or None."""
    if set(cell.pins) != {"A", "X"} or None in cell.pins.values():
        return None
    for port_pin, inner_pin, directions in (("A", "X", ("input", "inout")), ("X", "A", ("output", "inout"))):
        port, inner = cell.pins[port_pin], cell.pins[inner_pin]
        if source.ports.get(port) not in directions or inner in source.ports:
            continue
        others = [load for load, pin in reaches[inner] if load != name]
        if not any(load in source.instances for load in others):
            continue
        if all(load in source.instances or kind(final[load].master) == "antenna" for load in others):
            return port, inner
    return None


def check(source_path, instances_path):
    return compare(read_source(source_path), read_instances(instances_path))


def summary(outcome):
    added = []
    for group in GROUPS[:-1]:
        count = len(outcome.groups[group])
        if count:
            added.append(f"{count} {group.removesuffix('s') if count == 1 else group}")
    return (f"netlist: {outcome.kept} instances kept with their masters, connectivity unchanged; "
            f"added {', '.join(added) if added else 'nothing'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", required=True, help="structural Verilog of the block")
    parser.add_argument("--instances", required=True, help="instance list of the final database")
    args = parser.parse_args(argv)

    try:
        outcome = check(args.source, args.instances)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1

    for group in GROUPS:
        names = outcome.groups[group]
        print(f"added {group}: {len(names)}")
        if group in ("port buffers", "other"):
            for name in names:
                print(f"  {name} {outcome.details[name]}")
    if not outcome.passed:
        for error in outcome.errors:
            print(f"netlist: {error}", file=sys.stderr)
        print(f"netlist: {len(outcome.errors)} problems with the final netlist", file=sys.stderr)
        return 1
    print(summary(outcome))
    return 0


if __name__ == "__main__":
    sys.exit(main())
