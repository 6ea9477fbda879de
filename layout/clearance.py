import argparse
import re
import sys

# a power grid drops via stacks onto the rails wherever a strap crosses
# them; their pads are 0.29 um tall on Metal2 and Metal4 and 0.20 um on
# Metal3 and Metal5, centred on the rail, and each needs 0.21 um of space
CLEARANCE_UM = {"Metal2": 0.355, "Metal3": 0.31, "Metal4": 0.355, "Metal5": 0.31}
FORBIDDEN = {"TopMetal1", "TopMetal2"}
NUMBER = r"-?\d+(?:\.\d+)?"
RECT = re.compile(rf"^RECT(?:\s+MASK\s+\d+)?\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*;$")
SIZE = re.compile(rf"^SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;$")


class ClearanceError(Exception):
    pass


def violations(text, source="LEF"):
    found = []
    macro = None
    height = None
    layer = None
    cells = 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) == 2:
            macro, height, layer = words[1], None, None
            cells += 1
        elif words[0] == "SIZE" and macro is not None:
            match = SIZE.match(line)
            if not match:
                raise ClearanceError(f"{source}:{number}: cannot read the size: {line}")
            height = float(match.group(2))
        elif words[0] == "LAYER" and macro is not None:
            layer = words[1].rstrip(";")
        elif words[0] == "END" and len(words) == 2 and words[1] == macro:
            macro, layer = None, None
        elif words[0] == "RECT" and macro is not None:
            match = RECT.match(line)
            if not match:
                raise ClearanceError(f"{source}:{number}: cannot read the rectangle: {line}")
            if height is None:
                raise ClearanceError(f"{source}:{number}: {macro} has a shape before its SIZE")
            if layer is None:
                raise ClearanceError(f"{source}:{number}: {macro} has a shape on no layer")
            y0, y1 = sorted((float(match.group(2)), float(match.group(4))))
            if layer in FORBIDDEN:
                found.append(f"{macro}: {layer} at line {number}, a layer of the power grid")
                continue
            keep = CLEARANCE_UM.get(layer)
            if keep is None:
                continue
            if round(y0 - keep, 4) < 0:
                found.append(f"{macro}: {layer} reaches y = {y0:.3f} at line {number}, within {keep} um of the VSS rail")
            if round(height - keep - y1, 4) < 0:
                found.append(f"{macro}: {layer} reaches y = {y1:.3f} at line {number}, within {keep} um of the VDD rail")
    if cells == 0:
        raise ClearanceError(f"{source}: no MACRO")
    if macro is not None:
        raise ClearanceError(f"{source}: MACRO {macro} has no END")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.clearance")
    parser.add_argument("lef", nargs="+")
    arguments = parser.parse_args(argv)
    failed = False
    for path in arguments.lef:
        try:
            with open(path) as handle:
                found = violations(handle.read(), path)
        except (OSError, ClearanceError) as error:
            print(f"rail clearance: {error}", file=sys.stderr)
            failed = True
            continue
        for item in found:
            print(f"rail clearance: {item}", file=sys.stderr)
        failed = failed or bool(found)
    if failed:
        return 1
    print(f"rail clearance: {len(arguments.lef)} LEF files keep Metal2 to Metal5 clear of the rails")
    return 0


if __name__ == "__main__":
    sys.exit(main())
