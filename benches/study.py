"""Tables of the rca5 study from the folders of a sign-off run, and their comparison with the committed copy."""

import argparse
import json
import math
import pathlib
import re
import sys
from decimal import Decimal

from benches import walk
from benches.rca5 import TOPOLOGIES

CORNERS = ("tt_1p20V_m40C", "tt_1p20V_27C", "tt_1p20V_125C", "ss_1p08V_m40C", "ss_1p08V_27C", "ss_1p08V_125C")
TYPICAL = "tt_1p20V_27C"
HOT = "tt_1p20V_27C_temp_155"
POINTS = CORNERS + (HOT,)

FIGURES = ("power_uw", "energy_fj", "carry_edges", "carry_delay_ps", "carry_delay_rise_ps", "carry_delay_fall_ps",
           "power_window_uw", "pdp_aj", "pdp_walk_aj", "leakage_nw", "leakage_worst_nw", "leakage_worst_a",
           "leakage_worst_b", "leakage_worst_ci", "errors", "high_min_pct", "low_max_pct")
COUNTS = ("carry_edges", "errors", "leakage_worst_a", "leakage_worst_b", "leakage_worst_ci")
REQUIRED = ("errors", "high_min_pct", "low_max_pct", "power_uw", "energy_fj", "leakage_nw")
DELAY = ("carry_delay_ps", "carry_delay_rise_ps", "carry_delay_fall_ps", "power_window_uw", "pdp_aj", "pdp_walk_aj")
WORST = ("leakage_worst_nw", "leakage_worst_a", "leakage_worst_b", "leakage_worst_ci")
RATIOS = {"delay_ratio": "carry_delay_ps", "pdp_ratio": "pdp_walk_aj", "leakage_ratio": "leakage_nw",
          "leakage_worst_ratio": "leakage_worst_nw"}

CHAIN_COLUMNS = (("carry delay (ps)", "carry_delay_ps"), ("rise (ps)", "carry_delay_rise_ps"),
                 ("fall (ps)", "carry_delay_fall_ps"), ("power, walk (uW)", "power_uw"),
                 ("power, carry windows (uW)", "power_window_uw"), ("energy per vector (fJ)", "energy_fj"),
                 ("PDP (aJ)", "pdp_aj"), ("PDP, walk (aJ)", "pdp_walk_aj"), ("leakage, inputs low (nW)", "leakage_nw"),
                 ("worst leakage (nW)", "leakage_worst_nw"), ("worst state (ABC)", None), ("errors", "errors"),
                 ("lowest high (%)", "high_min_pct"), ("highest low (%)", "low_max_pct"))
RATIO_TITLES = {"delay_ratio": "Carry delay", "pdp_ratio": "Walk PDP",
                "leakage_ratio": "Leakage with all inputs low", "leakage_worst_ratio": "Worst leakage"}
HOT_ROWS = (("carry delay (ps)", "carry_delay_ps"), ("energy per vector (fJ)", "energy_fj"),
            ("leakage, inputs low (nW)", "leakage_nw"), ("worst leakage (nW)", "leakage_worst_nw"),
            ("errors", "errors"), ("lowest high (%)", "high_min_pct"), ("highest low (%)", "low_max_pct"))

LINE = re.compile(r"^(\w+) = (\S+)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
CELL = re.compile(r"^\s*(\* )?- (\S+)$")
NOTE = "rca5: "
NONE = "none"


class StudyError(Exception):
    pass


class Point:
    def __init__(self, name):
        self.name = name
        self.figures = {topology: {} for topology in TOPOLOGIES}
        self.ratios = {topology: {} for topology in TOPOLOGIES if topology != "kit"}
        self.notes = []


def split_name(name):
    for topology in TOPOLOGIES:
        if name.startswith(topology + "_"):
            figure = name[len(topology) + 1:]
            if figure in FIGURES:
                return topology, figure, False
            if figure in RATIOS and topology != "kit":
                return topology, figure, True
    return None


def read_log(path, name):
    """Figures, ratios and notes of one point's command.log, with every problem found in it."""
    point, problems = Point(name), []
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        return point, [f"{path}: cannot read: {error}"]

    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith(NOTE):
            point.notes.append(line[len(NOTE):].strip())
            continue
        match = LINE.match(line.strip())
        parts = split_name(match.group(1)) if match else None
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not match or not math.isfinite(value):
            problems.append(f"{path} line {number}: '{line}' does not parse as NAME = number")
            continue
        if parts is None:
            problems.append(f"{path} line {number}: {match.group(1)} is no figure of the rca5 bench")
            continue
        topology, figure, ratio = parts
        found = point.ratios[topology] if ratio else point.figures[topology]
        if figure in found:
            problems.append(f"{path} line {number}: {match.group(1)} printed twice")
        if figure in COUNTS and value != int(value):
            problems.append(f"{path} line {number}: {match.group(1)} is not a whole number")
        found[figure] = value

    for topology, figures in point.figures.items():
        for figure in REQUIRED:
            if figure not in figures:
                problems.append(f"{path}: no line {topology}_{figure}")
        for group in (DELAY, WORST):
            absent = [figure for figure in group if figure not in figures]
            if absent and len(absent) < len(group):
                problems.append(f"{path}: {topology} prints part of {', '.join(group)} (without {', '.join(absent)})")
        if "carry_delay_ps" not in figures and not any(note.startswith(f"{topology}: ") for note in point.notes):
            problems.append(f"{path}: no {topology}_carry_delay_ps and no 'rca5: {topology}: ' line to explain it")
        bits = [figures.get(figure) for figure in WORST[1:]]
        if any(bit not in (None, 0, 1) for bit in bits):
            problems.append(f"{path}: the worst leakage state of {topology} is not three bits")

    for topology, ratios in point.ratios.items():
        for ratio, figure in RATIOS.items():
            expected = figure in point.figures[topology] and figure in point.figures["kit"]
            if expected and ratio not in ratios:
                problems.append(f"{path}: no line {topology}_{ratio}")
            elif ratio in ratios and not expected:
                problems.append(f"{path}: {topology}_{ratio} is printed without {figure} of both chains")
    return point, problems


def read_runs(folder):
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise StudyError(f"{folder}: no runs folder; run signoff run signoff/gefacmp.toml first")
    problems = []
    extra = sorted(entry.name for entry in folder.iterdir() if entry.is_dir() and entry.name not in POINTS)
    if extra:
        problems.append(f"{folder}: folder of no known point: {', '.join(extra)}")
    points = {}
    for name in POINTS:
        log = folder / name / "command.log"
        if not (folder / name).is_dir():
            problems.append(f"{folder}: no point {name}")
        elif not log.is_file():
            problems.append(f"{log}: no such file")
        else:
            points[name], found = read_log(log, name)
            problems += found
    if problems:
        raise StudyError("\n".join(problems))
    return points


def read_verdict(path):
    path = pathlib.Path(path)
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise StudyError(f"{path}: unreadable report: {error}") from None
    verdict = report.get("verdict") if isinstance(report, dict) else None
    if not isinstance(verdict, str) or not verdict.strip() or "\n" in verdict:
        raise StudyError(f"{path}: the report holds no verdict")
    return verdict


def number(value, count=False):
    """value at 4 significant digits, positional from 1e-4 up to 1e6."""
    if value is None:
        return NONE
    if count:
        return str(int(value))
    text = f"{value + 0.0:#.4g}"
    if "e" in text and int(text.split("e")[1]) in (4, 5):
        text = format(Decimal(text), "f")
    return text.removesuffix(".")


def list_table(caption, header, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def chain_table(point):
    rows = []
    for topology in TOPOLOGIES:
        figures = point.figures[topology]
        row = [topology]
        for _, figure in CHAIN_COLUMNS:
            if figure is None:
                bits = [figures.get(name) for name in WORST[1:]]
                row.append(NONE if None in bits else "``" + "".join(str(int(bit)) for bit in bits) + "``")
            else:
                row.append(number(figures.get(figure), figure in COUNTS))
        rows.append(row)
    return list_table(f"Chains at {point.name}", ["chain"] + [title for title, _ in CHAIN_COLUMNS], rows)


def ratio_table(points, ratio):
    rows = [[topology] + [number(points[corner].ratios[topology].get(ratio)) for corner in CORNERS]
            for topology in TOPOLOGIES if topology != "kit"]
    caption = f"{RATIO_TITLES[ratio]} over the kit chain's, at the six corners"
    return list_table(caption, ["chain"] + list(CORNERS), rows)


def hot_table(points):
    rows = []
    for topology in TOPOLOGIES:
        for title, figure in HOT_ROWS:
            rows.append([topology, title] + [number(points[name].figures[topology].get(figure), figure in COUNTS)
                                             for name in (TYPICAL, HOT)])
    return list_table(f"Chains at {TYPICAL} and at {HOT}", ["chain", "figure", f"{TYPICAL} (27 C)", f"{HOT} (155 C)"],
                      rows)


def heading(text, mark):
    return [text, mark * len(text), ""]


def render(points, verdict):
    lines = [".. generated by `make study` (benches/study.py) from the last `signoff run signoff/gefacmp.toml`, "
             f"which reported the verdict {verdict}; do not edit", ""]
    lines += heading("rca5 study", "=")
    lines += ["These tables hold the figures that the 5-bit ripple bench rca5 (benches/rca5.py) printed at each "
              f"point of the sign-off run. The points are the six corners and {TYPICAL} at 155 C ({HOT}). "
              "Every figure is that of the middle cell of its chain, and every value is rounded to 4 significant "
              "digits. A figure that the bench did not print is shown as none, and the bench's notes at the end "
              "give the reason.", "",
              "The carry delay is the mean of the rising and the falling CI to CO delay, each averaged over the "
              f"carry edges of the walk. Power is averaged over the whole walk of {len(walk.euler_walk())} vectors "
              "and over the carry windows alone. PDP is the power in the carry windows times the carry delay, and "
              "the walk PDP is the power over the walk times the carry delay. Leakage is taken with all inputs low "
              "and in the worst input state, which is written as A, B and CI. The levels are the lowest settled "
              "high and the highest settled low of any output of the chain, in percent of VDD.", ""]

    lines += heading("Chains at each point", "-")
    for name in POINTS:
        lines += chain_table(points[name])

    lines += heading("Ratios to the kit chain", "-")
    lines += ["Each ratio is the figure of a chain over that of the kit chain in the same run. The walk PDP is "
              "the one compared.", ""]
    for ratio in RATIOS:
        lines += ratio_table(points, ratio)

    lines += heading("The 155 C point", "-")
    lines += hot_table(points)

    noted = [name for name in POINTS if points[name].notes]
    if noted:
        lines += heading("Notes of the bench", "-")
    for name in noted:
        lines += heading(f"Notes of the bench at {name}", "~")
        lines += [f"- ``{note}``" for note in points[name].notes] + [""]
    return "\n".join(lines).rstrip("\n") + "\n"


def write(runs, report, out):
    text = render(read_runs(runs), read_verdict(report))
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".tmp")
    partial.write_text(text)
    partial.replace(out)


def close(committed, built):
    """Whether a built value cell lies within 1% of the committed one; a count of errors or edges must be equal."""
    old, new = Decimal(committed), Decimal(built)
    return abs(new - old) <= abs(old) / 100


def value_cell(line):
    """The frame and the value of a table cell that holds one number or none."""
    match = CELL.match(line)
    if match and (match.group(2) == NONE or NUMBER.fullmatch(match.group(2))):
        return line[:match.start(2)], match.group(2)
    return None, None


def differences(committed, built):
    """Every line of built that differs from committed beyond the tolerance of its value."""
    found = []
    for number, (old, new) in enumerate(zip(committed, built), 1):
        if old == new:
            continue
        old_frame, old_value = value_cell(old)
        new_frame, new_value = value_cell(new)
        if old_frame is None or old_frame != new_frame:
            found.append(f"line {number}: '{new.strip()}' against '{old.strip()}'")
        elif NONE in (old_value, new_value):
            found.append(f"line {number}: {new_value} against {old_value}")
        elif not close(old_value, new_value):
            found.append(f"line {number}: {new_value} against {old_value}, more than 1% apart")
    for number in range(len(built) + 1, len(committed) + 1):
        found.append(f"line {number}: missing, '{committed[number - 1].strip()}' expected")
    for number in range(len(committed) + 1, len(built) + 1):
        found.append(f"line {number}: extra, '{built[number - 1].strip()}'")
    return found


def read_lines(path):
    path = pathlib.Path(path)
    try:
        return path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: cannot read: {error}") from None


def compare(committed, built):
    found = differences(read_lines(committed), read_lines(built))
    return [f"{built} {line}" for line in found]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.study")
    commands = parser.add_subparsers(dest="command", required=True)
    writing = commands.add_parser("write")
    writing.add_argument("--runs", required=True)
    writing.add_argument("--report", required=True)
    writing.add_argument("--out", required=True)
    comparing = commands.add_parser("compare")
    comparing.add_argument("committed")
    comparing.add_argument("built")
    args = parser.parse_args(argv)

    try:
        if args.command == "write":
            write(args.runs, args.report, args.out)
            print(f"study: wrote {args.out}")
            return 0
        found = compare(args.committed, args.built)
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(line)
    if found:
        print(f"study: {args.built} differs from {args.committed} in {len(found)} lines", file=sys.stderr)
        return 1
    print(f"study: {args.built} matches {args.committed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
