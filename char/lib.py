"""Liberty of every cell at every corner, from ngspice runs on the extracted netlists."""

import argparse
import concurrent.futures
import os
import pathlib
import subprocess
import sys
import threading
import time
import tomllib

from char import cell as cells
from char import deck, liberty, measure, report, results

COMMAND = "make lib (python3 -m char.lib)"


class RunError(Exception):
    pass


def read_corners(path, names=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such limits file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(deck.Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as error:
            raise RunError(f"{path}: a corner has no {error.args[0]}") from None
    if not corners:
        raise RunError(f"{path}: no [[corner]]")
    if names:
        unknown = set(names) - {corner.name for corner in corners}
        if unknown:
            raise RunError(f"{path}: no corner named {', '.join(sorted(unknown))}")
        corners = [corner for corner in corners if corner.name in names]
    return corners


class Progress:
    def __init__(self, total):
        self.total, self.done = total, 0
        self.lock = threading.Lock()

    def say(self, text):
        with self.lock:
            print(text, flush=True)

    def finished(self, text):
        with self.lock:
            self.done += 1
            print(f"char {self.done}/{self.total} decks: {text}", flush=True)


def run_deck(folder, text, label, progress, slews=None):
    """Runs ngspice in its own folder; says each slew as it finishes."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(deck.spiceinit())
    start = time.monotonic()
    lines = []
    try:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise RunError("ngspice is not installed") from None
    for line in process.stdout:
        lines.append(line)
        if slews and line.startswith("slew ") and line.rstrip().endswith("done"):
            number = int(line.split()[1]) + 1
            progress.say(f"char {label}: slew {number} of {slews}")
    status = process.wait()
    output = "".join(lines)
    (folder / "ngspice.log").write_text(output)
    if status != 0:
        tail = "".join(lines[-8:])
        raise RunError(f"ngspice failed on {label} (exit {status}); see {folder / 'ngspice.log'}\n{tail}")
    return output, time.monotonic() - start


def characterise(cell, corner, netlist, run, progress):
    label = f"{cell.name} {corner.name}"
    text, states = deck.leakage_deck(cell, corner, netlist)
    output, seconds = run_deck(run / "leakage", text, label, progress)
    leakage = measure.read_leakage(output, cell, corner, states, source=str(run / "leakage" / "ngspice.log"))

    # a window has settled when each output is back at its level at rest
    text, plan = deck.arc_deck(cell, corner, netlist)
    output, more = run_deck(run / "arcs", text, label, progress, slews=len(deck.SLEWS))
    seconds += more
    passing = bool(cell.pass_outputs)
    points = measure.read_points(output, deck.SLEWS, deck.LOADS, source=str(run / "arcs" / "ngspice.log"),
                                 missed=passing)
    settled = dict(state.settled() for state in leakage)
    loads = deck.LOADS
    if passing:
        edges, kept, reason = measure.pass_edges(cell, corner, plan, points, source=label, settled=settled)
        loads = deck.LOADS[:kept]
        if reason:
            progress.say(f"char {label}: the load index ends at {loads[-1]:g} pF; at the next, {reason}")
    else:
        edges = measure.edges(cell, corner, plan, points, source=label, settled=settled)

    pulses = []
    if cell.pulses:
        text, tests = deck.pulse_deck(cell, corner, netlist)
        output, more = run_deck(run / "pulse", text, label, progress)
        seconds += more
        pulses = measure.read_pulses(output, tests, source=str(run / "pulse" / "ngspice.log"))

    quiet = []
    if deck.quiet_events(cell):
        text, tests = deck.input_energy_deck(cell, corner, netlist)
        output, more = run_deck(run / "quiet", text, label, progress)
        seconds += more
        quiet = measure.read_quiet(output, tests, corner.vdd, source=str(run / "quiet" / "ngspice.log"))
    progress.finished(f"{label} in {seconds:.0f} s")
    return results.CellResult(cell, corner, edges, leakage, pulses, quiet, loads=loads)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", required=True, help="the [[corner]] tables")
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--run", required=True, type=pathlib.Path, help="one folder per deck, under this")
    parser.add_argument("--extracted", required=True, type=pathlib.Path)
    parser.add_argument("--lef", required=True, type=pathlib.Path)
    parser.add_argument("--library", default="gefacmp")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("sources", nargs="+", help="cells/NAME/NAME.toml")
    args = parser.parse_args(argv)

    try:
        corners = read_corners(args.limits, args.corner)
        loaded = []
        for source in args.sources:
            name = pathlib.Path(source).name.removesuffix(".toml")
            loaded.append(cells.load(source, lef=args.lef / f"{name}.lef",
                                     netlist=args.extracted / f"{name}.spice"))
        # cells go into each library by name, whatever order make lists them in
        loaded.sort(key=lambda cell: cell.name)
    except (RunError, cells.CellError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1

    progress = Progress(len(corners) * len(loaded))
    started = time.monotonic()
    failures = []
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        jobs = {}
        # the longest walks go first, so that the last workers are not left with them
        longest = sorted(loaded, key=lambda cell: -len(deck.windows(cell)))
        for corner in corners:
            for cell in longest:
                run = args.run / cell.name / corner.name
                netlist = args.extracted / f"{cell.name}.spice"
                jobs[pool.submit(characterise, cell, corner, netlist, run, progress)] = (cell, corner)
        for job in concurrent.futures.as_completed(jobs):
            cell, corner = jobs[job]
            try:
                found[(cell.name, corner.name)] = job.result()
            except (RunError, deck.DeckError, measure.MeasureError, results.ResultError) as error:
                failures.append(f"{cell.name} {corner.name}: {error}")

    if failures:
        for failure in failures:
            print(f"char: {failure}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        name = f"{args.library}_{corner.name}"
        text = liberty.render(name, corner, [found[(cell.name, corner.name)] for cell in loaded], COMMAND)
        (args.out / f"{name}.lib").write_text(text)
        print(f"lib {name}")
    ordered = [found[(cell.name, corner.name)] for cell in loaded for corner in corners]
    (args.out / f"{args.library}_levels.rst").write_text(report.render(ordered, COMMAND))
    print(f"lib {args.library}_levels.rst")
    print(f"char: {len(found)} cell corners in {time.monotonic() - started:.0f} s on {args.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
