"""Total wire capacitance of nets in a SPEF, in fF."""

import argparse
import pathlib
import re
import sys

from block.netlist import normalise

UNITS = {"FF": 1.0, "PF": 1000.0}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
KEYWORD = re.compile(r"\*[A-Z_]+")

# the go net and the outputs of the pass-transistor adders
BLOCK_NETS = (["go"] + [f"sum[{bit}]" for bit in range(4)] + [f"sum_n[{bit}]" for bit in range(4)]
              + [f"c[{bit}]" for bit in range(1, 5)] + [f"c_n[{bit}]" for bit in range(1, 5)])


class SpefError(Exception):
    pass


def number(text):
    return float(text) if NUMBER.fullmatch(text) else None


def read(path):
    """Every net of the SPEF with its total capacitance in fF, by name without escapes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpefError(f"{path}: no such file")
    scale = None
    names = {}
    totals = []
    section = None
    first = True
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("//", 1)[0].split()
        if not fields:
            continue
        if first:
            if fields[0] != "*SPEF":
                raise SpefError(f"{path}:{line_number}: not a SPEF file")
            first = False
        if KEYWORD.fullmatch(fields[0]):
            section = fields[0]

        if fields[0] == "*C_UNIT":
            if scale is not None:
                raise SpefError(f"{path}:{line_number}: a second *C_UNIT")
            value = number(fields[1]) if len(fields) == 3 else None
            if value is None or value <= 0:
                raise SpefError(f"{path}:{line_number}: garbled *C_UNIT")
            if fields[2].upper() not in UNITS:
                raise SpefError(f"{path}:{line_number}: unknown capacitance unit {fields[2]}")
            scale = value * UNITS[fields[2].upper()]
        elif section == "*NAME_MAP" and fields[0] != "*NAME_MAP":
            if len(fields) != 2 or not re.fullmatch(r"\*\d+", fields[0]):
                raise SpefError(f"{path}:{line_number}: garbled name map entry")
            if fields[0] in names:
                raise SpefError(f"{path}:{line_number}: name map entry {fields[0]} twice")
            names[fields[0]] = fields[1]
        elif fields[0] == "*D_NET":
            total = number(fields[2]) if len(fields) == 3 else None
            if total is None or total < 0:
                raise SpefError(f"{path}:{line_number}: garbled *D_NET line")
            totals.append((fields[1], total, line_number))

    if first:
        raise SpefError(f"{path}: empty file")
    if scale is None:
        raise SpefError(f"{path}: no *C_UNIT")
    if not totals:
        raise SpefError(f"{path}: no *D_NET")

    # nets by name without escapes
    table, raw = {}, {}
    for net, total, line_number in totals:
        if re.fullmatch(r"\*\d+", net):
            if net not in names:
                raise SpefError(f"{path}:{line_number}: no name map entry for {net}")
            net = names[net]
        elif net.startswith("*"):
            raise SpefError(f"{path}:{line_number}: garbled *D_NET line")
        name = normalise(net)
        if name in table:
            what = f"net {net} twice" if raw[name] == net else f"nets {raw[name]} and {net} differ only in escapes"
            raise SpefError(f"{path}:{line_number}: {what}")
        table[name] = total * scale
        raw[name] = net
    return table


def capacitances(path, nets):
    """The total capacitance in fF of each net asked for, in the order asked."""
    table = read(path)
    found, missing = {}, []
    for net in nets:
        name = normalise(net)
        if name not in table:
            missing.append(net)
        else:
            found[net] = table[name]
    if missing:
        raise SpefError(f"{path}: no net {', '.join(missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spef", required=True)
    parser.add_argument("--block", action="store_true", help="the block's go net and adder outputs")
    parser.add_argument("nets", nargs="*")
    args = parser.parse_args(argv)
    if args.block == bool(args.nets):
        parser.error("give either nets or --block")

    try:
        found = capacitances(args.spef, BLOCK_NETS if args.block else args.nets)
    except SpefError as error:
        print(f"wirecap: {error}", file=sys.stderr)
        return 1
    for net, value in found.items():
        print(f"{net} {value:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
