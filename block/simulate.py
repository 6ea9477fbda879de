"""Timed simulation of gefacmp_dr_add4 under its testbench, with an SDF that OpenSTA writes for each corner."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = "gefacmp_dr_add4"
TESTBENCH = ROOT / "block" / "tb_gefacmp_dr_add4.v"
CELL_VERILOG = ROOT / "verilog"

# corner: kit Liberty, project Liberty
CORNERS = {
    "tt": ("sg13g2_stdcell_typ_1p20V_25C", "gefacmp_tt_1p20V_27C"),
    "ss": ("sg13g2_stdcell_slow_1p08V_125C", "gefacmp_ss_1p08V_125C"),
}
LOAD_PF = 0.005

WORDS = 2048
COUNTS = ("words", "wrong_valid", "wrong_return", "both_valid", "both_return", "timeout_valid", "timeout_return",
          "bank_wrong")
FIGURES = ("margin_ps", "delay_rise_ps", "delay_fall_ps")
ERRORS = COUNTS[1:]

# a guard only, as the testbench ends after its last word
VVP_SECONDS = 600

OUTPUTS = ("sdf.tcl", "sdf.log", "loops.tcl", "loops.log", f"{DESIGN}_sta.sdf", f"{DESIGN}.sdf", "iverilog.log",
           "bench.vvp", "vvp.log")
HEADER_DROPPED = ("VOLTAGE", "TEMPERATURE")
VVP_LINES = (
    re.compile(r"(SUMMARY|MARGIN|DETAIL|TRACE) .*"),
    re.compile(r"\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)"),
    re.compile(r"SDF WARNING: \S+:\d+: TIMINGCHECK not supported\."),
)


class SimulationError(Exception):
    pass


# sdf text

TOKEN = re.compile(r'\(|\)|"[^"]*"|[^\s()"]+')


class Node:
    def __init__(self, start):
        self.start = start
        self.end = None
        self.items = []

    @property
    def head(self):
        return self.items[0] if self.items and isinstance(self.items[0], str) else None

    def lists(self, head=None):
        return [item for item in self.items if isinstance(item, Node) and (head is None or item.head == head)]

    def atoms(self):
        return [item for item in self.items if isinstance(item, str)]


def parse_sdf(text):
    """The SDF as a tree of lists, each with its span in the text."""
    stack, top = [], []
    for match in TOKEN.finditer(text):
        token = match.group()
        if token == "(":
            stack.append(Node(match.start()))
        elif token == ")":
            if not stack:
                raise SimulationError(f"SDF: unmatched ) at offset {match.start()}")
            node = stack.pop()
            node.end = match.end()
            (stack[-1].items if stack else top).append(node)
        elif stack:
            stack[-1].items.append(token)
        else:
            raise SimulationError(f"SDF: {token!r} outside any list")
    if stack:
        raise SimulationError("SDF: a list is not closed")
    if len(top) != 1 or top[0].head != "DELAYFILE":
        raise SimulationError("SDF: no single DELAYFILE")
    return top[0]


def whole_lines(text, start, end):
    """The span widened to whole lines when nothing else shares them."""
    line_start = text.rfind("\n", 0, start) + 1
    line_end = text.find("\n", end)
    line_end = len(text) if line_end < 0 else line_end + 1
    if text[line_start:start].strip() or text[end:line_end].strip():
        return start, end
    return line_start, line_end


def values(node):
    """Every number in a delay value list such as (0.1:0.2:0.3)."""
    found = []
    for item in node.lists():
        for atom in item.atoms():
            for part in atom.split(":"):
                try:
                    found += [float(part)] if part else []
                except ValueError:
                    raise SimulationError(f"SDF: {atom!r} is not a delay") from None
    return found


def instance(cell):
    found = cell.lists("INSTANCE")
    if len(found) != 1:
        raise SimulationError("SDF: a CELL without one INSTANCE")
    return " ".join(found[0].atoms()[1:])


def delay_entries(cell):
    return [entry for delay in cell.lists("DELAY") for kind in delay.lists() for entry in kind.lists()]


def filter_sdf(text, fills=None):
    """The SDF as Icarus reads it: no VOLTAGE or TEMPERATURE, no top-level INTERCONNECT, and each arc of fills
    (instance, from, to) -> IOPATH text written over its zero entry."""
    fills = dict(fills or {})
    root = parse_sdf(text)
    edits = []

    for entry in root.lists():
        if entry.head in HEADER_DROPPED:
            edits.append((*whole_lines(text, entry.start, entry.end), ""))

    for cell in root.lists("CELL"):
        name = instance(cell)
        entries = delay_entries(cell)
        interconnects = [entry for entry in entries if entry.head == "INTERCONNECT"]
        if interconnects and name:
            raise SimulationError(f"SDF: INTERCONNECT inside instance {name}")
        # without parasitics every wire is written with zero delay
        for entry in interconnects:
            if any(values(entry)):
                raise SimulationError(f"SDF: INTERCONNECT {' '.join(entry.atoms()[1:])} carries a delay")
        others = [item for item in cell.lists() if item.head not in ("CELLTYPE", "INSTANCE", "DELAY")]
        if interconnects and len(interconnects) == len(entries) and not others:
            edits.append((*whole_lines(text, cell.start, cell.end), ""))
        else:
            edits += [(*whole_lines(text, entry.start, entry.end), "") for entry in interconnects]

        for entry in entries:
            if entry.head != "IOPATH" or len(entry.atoms()) != 3:
                continue
            arc = (name, *entry.atoms()[1:])
            if arc in fills:
                if any(values(entry)):
                    raise SimulationError(f"SDF: {'/'.join(arc)} already has a delay")
                edits.append((entry.start, entry.end, fills.pop(arc)))

    if fills:
        raise SimulationError(f"SDF: no zero IOPATH for {', '.join('/'.join(arc) for arc in fills)}")
    for start, end, new in sorted(edits, reverse=True):
        text = text[:start] + new + text[end:]
    return text


# sta

def kit_stdcell():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    folder = pathlib.Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    if not (folder / "verilog" / "sg13g2_stdcell.v").is_file():
        raise SimulationError(f"no ihp-sg13g2 standard cells under {root}")
    return folder


def liberties(corner, lib_dir):
    if corner not in CORNERS:
        raise SimulationError(f"no corner {corner!r}; known: {', '.join(CORNERS)}")
    kit, own = CORNERS[corner]
    paths = (kit_stdcell() / "lib" / f"{kit}.lib", pathlib.Path(lib_dir) / f"{own}.lib")
    for path in paths:
        if not path.is_file():
            raise SimulationError(f"{path}: no such Liberty file")
    return paths


def design_lines(libs, netlist):
    return ([f"read_liberty {path}" for path in libs]
            + [f"read_verilog {netlist}", f"link_design {DESIGN}", f"set_load {LOAD_PF} [all_outputs]"])


def run_sta(sta, folder, name, lines):
    script = folder / f"{name}.tcl"
    script.write_text("\n".join(lines) + "\n")
    try:
        run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", script.name], cwd=folder,
                             capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError(f"{sta} is not installed") from None
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.startswith(("Error", "Warning"))]
    if run.returncode != 0 or errors:
        raise SimulationError(f"{sta} failed on {script} (exit {run.returncode}): {' | '.join(errors[:3])}")
    return log


def loop_arcs(log):
    """Arcs that report_disabled_edges lists as cut to break a loop."""
    arcs = []
    for line in log.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise SimulationError(f"report_disabled_edges: unparsed line {line!r}")
        if fields[3] != "loop":
            raise SimulationError(f"report_disabled_edges: {' '.join(fields[:3])} is disabled by {fields[3]}")
        arcs.append(tuple(fields[:3]))
    return arcs


SECTION = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
DELAY = re.compile(r"^Delay = (-?[\d.]+)$")
MARK = re.compile(r"^arc (\S+) (\S+) (\S+) (min|max)$")


def arc_delays(log):
    """Rise and fall delay of each marked report_dcalc, by arc and by min or max."""
    found, key, edge = {}, None, None
    for line in log.splitlines():
        line = line.strip()
        if MARK.match(line):
            *arc, bound = MARK.match(line).groups()
            key = (tuple(arc), bound)
            found[key] = {}
            edge = None
        elif SECTION.match(line):
            edge = "rise" if SECTION.match(line).group(4) == "^" else "fall"
        elif DELAY.match(line):
            if key is None or edge is None:
                raise SimulationError(f"report_dcalc: a delay outside any arc: {line!r}")
            value = float(DELAY.match(line).group(1))
            bounds = found[key]
            pick = min if key[1] == "min" else max
            bounds[edge] = pick(value, bounds.get(edge, value))
            edge = None
    return found


def iopath(arc, found):
    """An IOPATH with min, typ and max as write_sdf gives them, typ the mean of the other two."""
    triples = []
    for edge in ("rise", "fall"):
        low, high = found.get((arc, "min"), {}).get(edge), found.get((arc, "max"), {}).get(edge)
        if low is None or high is None:
            raise SimulationError(f"report_dcalc: no {edge} delay of {'/'.join(arc)}")
        triples.append(f"({low:.4f}:{(low + high) / 2:.4f}:{high:.4f})")
    return f"(IOPATH {arc[1]} {arc[2]} {' '.join(triples)})"


def dcalc_fills(sta, folder, libs, netlist, arcs):
    """IOPATH text of each arc, (instance, from, to), from report_dcalc at min and at max."""
    lines = design_lines(libs, netlist)
    for arc in arcs:
        for bound in ("min", "max"):
            lines += [f'puts "arc {" ".join(arc)} {bound}"',
                      f"report_dcalc -from {arc[0]}/{arc[1]} -to {arc[0]}/{arc[2]} -{bound} -digits 4"]
    found = arc_delays(run_sta(sta, folder, "loops", lines))
    return {arc: iopath(arc, found) for arc in arcs}


def write_sdf(sta, folder, corner, netlist, lib_dir):
    """The filtered SDF of the corner, with the delays of loop-breaking arcs put back."""
    libs = liberties(corner, lib_dir)
    if not pathlib.Path(netlist).is_file():
        raise SimulationError(f"{netlist}: no such netlist")
    log = run_sta(sta, folder, "sdf", design_lines(libs, netlist) + [
        f"write_sdf -no_timestamp -no_version -digits 4 -include_typ {DESIGN}_sta.sdf",
        "report_disabled_edges"])

    # write_sdf gives an arc cut to break a loop zero delay, though report_dcalc still times it
    arcs = loop_arcs(log)
    fills = dcalc_fills(sta, folder, libs, netlist, arcs) if arcs else {}

    text = filter_sdf((folder / f"{DESIGN}_sta.sdf").read_text(), fills)
    path = folder / f"{DESIGN}.sdf"
    path.write_text(text)
    return path


# simulation

def compile_bench(iverilog, folder, netlist):
    kit = kit_stdcell() / "verilog"
    cells = sorted(CELL_VERILOG.glob("gefacmp_*.v"))
    if not cells:
        raise SimulationError(f"no cell Verilog in {CELL_VERILOG}")
    sources = [TESTBENCH, pathlib.Path(netlist).resolve(), *cells, kit / "sg13g2_udp.v", kit / "sg13g2_stdcell.v"]
    command = [iverilog, "-g2012", "-gspecify", "-s", "tb_gefacmp_dr_add4", "-o", "bench.vvp", *map(str, sources)]
    try:
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError(f"{iverilog} is not installed") from None
    log = run.stdout + run.stderr
    (folder / "iverilog.log").write_text(log)
    if run.returncode != 0 or not (folder / "bench.vvp").is_file():
        errors = [line for line in log.splitlines() if "error" in line.lower()]
        raise SimulationError(f"{iverilog} failed (exit {run.returncode}): {' | '.join(errors[:3])}")


def run_bench(vvp, folder, sdf, seconds=VVP_SECONDS):
    try:
        run = subprocess.run([vvp, "-n", "bench.vvp", f"+sdf={sdf.name}"], cwd=folder, capture_output=True,
                             text=True, timeout=seconds)
    except FileNotFoundError:
        raise SimulationError(f"{vvp} is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{vvp} still ran after {seconds} s") from None
    log = run.stdout + run.stderr
    (folder / "vvp.log").write_text(log)
    if run.returncode != 0:
        raise SimulationError(f"{vvp} failed (exit {run.returncode}): {' | '.join(log.splitlines()[-3:])}")
    return log


def unexpected(log):
    """Lines of the vvp log that neither the testbench nor a known harmless warning wrote."""
    return [line for line in log.splitlines() if line.strip() and not any(p.fullmatch(line) for p in VVP_LINES)]


def summary(log):
    """The SUMMARY line's values by key, counts as integers and figures in ps."""
    lines = [line for line in log.splitlines() if line.startswith("SUMMARY")]
    if not lines:
        raise SimulationError("no SUMMARY line")
    if len(lines) > 1:
        raise SimulationError(f"{len(lines)} SUMMARY lines")
    fields = lines[0].split()
    if fields[0] != "SUMMARY":
        raise SimulationError(f"garbled summary: {lines[0]!r}")
    found = {}
    for field in fields[1:]:
        key, equals, value = field.partition("=")
        if not equals or not key or not value:
            raise SimulationError(f"garbled summary field {field!r}")
        if key in found:
            raise SimulationError(f"summary key {key} given twice")
        if key in COUNTS:
            if not re.fullmatch(r"\d+", value):
                raise SimulationError(f"summary {key}={value} is not a count")
            found[key] = int(value)
        elif key in FIGURES:
            try:
                found[key] = float(value)
            except ValueError:
                raise SimulationError(f"summary {key}={value} is not a number") from None
            if not math.isfinite(found[key]):
                raise SimulationError(f"summary {key}={value} is not a number")
        else:
            raise SimulationError(f"unknown summary key {key}")
    missing = [key for key in COUNTS + FIGURES if key not in found]
    if missing:
        raise SimulationError(f"summary without {', '.join(missing)}")
    return found


def verdict(found):
    """Reasons that the summary fails; none when it passes."""
    reasons = []
    if found["words"] != WORDS:
        reasons.append(f"{found['words']} words run, not {WORDS}")
    reasons += [f"{key}={found[key]}" for key in ERRORS if found[key]]
    if found["margin_ps"] < 0:
        reasons.append(f"go rose {-found['margin_ps']:.1f} ps before the carry chain settled")
    for key in ("delay_rise_ps", "delay_fall_ps"):
        if found[key] <= 0:
            reasons.append(f"{key}={found[key]}, so the SDF was not applied")
    return reasons


def judge(log):
    """The summary of a vvp log, or SimulationError with every reason that it fails."""
    stray = unexpected(log)
    if stray:
        raise SimulationError(f"vvp printed {len(stray)} unexpected lines, first {stray[0]!r}")
    found = summary(log)
    reasons = verdict(found)
    if reasons:
        raise SimulationError("; ".join(reasons))
    return found


def simulate(corner, netlist, lib_dir, folder, tools=("sta", "iverilog", "vvp")):
    sta, iverilog, vvp = tools
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in OUTPUTS:
        (folder / stale).unlink(missing_ok=True)
    sdf = write_sdf(sta, folder, corner, pathlib.Path(netlist).resolve(), pathlib.Path(lib_dir).resolve())
    compile_bench(iverilog, folder, netlist)
    return judge(run_bench(vvp, folder, sdf))


def line(found):
    return " ".join(f"{key}={found[key]}" for key in COUNTS + FIGURES)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=pathlib.Path, default=ROOT / "block" / f"{DESIGN}.v")
    parser.add_argument("--lib-dir", type=pathlib.Path, default=ROOT / "lib")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="tt or ss; both by default")
    parser.add_argument("--run", type=pathlib.Path, default=ROOT / "build" / "block_sim",
                        help="one folder per corner, under this")
    parser.add_argument("--sta", default="sta")
    parser.add_argument("--iverilog", default="iverilog")
    parser.add_argument("--vvp", default="vvp")
    args = parser.parse_args(argv)

    failed = False
    for corner in args.corner or list(CORNERS):
        try:
            found = simulate(corner, args.netlist, args.lib_dir, args.run / corner,
                             (args.sta, args.iverilog, args.vvp))
        except SimulationError as error:
            print(f"block_sim {corner}: FAIL {error} (run in {args.run / corner})", file=sys.stderr)
            failed = True
            continue
        print(f"block_sim {corner}: {line(found)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
