"""The paper's 5-bit ripple bench: one chain of each topology, its middle cell measured beside the kit chain's."""

import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from benches import measure, walk
from char.deck import spiceinit

TOPOLOGIES = ("mirror", "pt12", "cpl", "kit")
CELLS = {"mirror": "gefacmp_fa_mirror_1", "pt12": "gefacmp_fa_pt12_1", "cpl": "gefacmp_fa_cpl_1"}
INVERTER = "sg13g2_inv_1"
BITS = 5
MIDDLE = 2
EDGE_NS = 0.02
OPTIONS = "method=trap chgtol=1e-16"
STEP = "15p"
REFERENCE = ("method=gear reltol=1e-4 chgtol=1e-16", "2p")


class BenchError(Exception):
    pass


def period_ns(process):
    """Vector period of a corner, long enough for the slowest chain's five-bit ripple at its ss corners."""
    return 2.0 if process == "tt" else 3.0


def rails(topology):
    return ("", "_n") if topology == "cpl" else ("",)


def pin_names(topology):
    """Middle cell's signal pins, each with the net of the chain that it sits on."""
    names = {"a": f"a{MIDDLE}", "b": f"b{MIDDLE}", "ci": f"c{MIDDLE}", "s": f"s{MIDDLE}", "co": f"c{MIDDLE + 1}"}
    return {pin + rail: net + rail for pin, net in names.items() for rail in rails(topology)}


def outputs(topology):
    """Every output of the chain: each sum and carry, with its complement on the CPL rails."""
    nets = [f"s{bit}" for bit in range(BITS)] + [f"c{bit + 1}" for bit in range(BITS)]
    return [net + rail for net in nets for rail in rails(topology)]


def chain_inputs(topology, states):
    """Levels (0 or 1) of every input of the chain for each vector; the other bits propagate."""
    levels = {}
    for bit in range(BITS):
        if bit == MIDDLE:
            levels[f"a{bit}"] = [state >> 2 & 1 for state in states]
            levels[f"b{bit}"] = [state >> 1 & 1 for state in states]
        else:
            levels[f"a{bit}"] = [1] * len(states)
            levels[f"b{bit}"] = [0] * len(states)
    levels["c0"] = [state & 1 for state in states]
    if topology == "cpl":
        levels.update({net + "_n": [1 - level for level in values] for net, values in list(levels.items())})
    return levels


def pwl(levels, period, vdd):
    """A source's value: constant, or a piecewise-linear wave with an edge of EDGE_NS at each change."""
    if len(set(levels)) == 1:
        return f"dc {levels[0] * vdd:g}"
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * period
            points += [(start, levels[index - 1]), (start + EDGE_NS, levels[index])]
    pairs = [f"{time:.4f}n {level * vdd:g}" for time, level in points]
    rows = [" ".join(pairs[row:row + 6]) for row in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def bit_lines(topology, bit):
    """One bit of the chain; the middle one sits on its own supply and behind a zero-volt source on each pin."""
    middle = bit == MIDDLE
    supply = "vddm vssm" if middle else "vdd 0"
    names = (f"a{bit}", f"b{bit}", f"c{bit}", f"s{bit}", f"c{bit + 1}")
    nets = [name + rail + ("_p" if middle else "") for name in names for rail in rails(topology)]
    if topology == "kit":
        a, b, ci, s, co = nets
        return [f"xh{bit} h{bit} {a} {b} {supply} sg13g2_xor2_1",
                f"xs{bit} {s} h{bit} {ci} {supply} sg13g2_xor2_1",
                f"xg{bit} g{bit} {a} {b} {supply} sg13g2_and2_1",
                f"xc{bit} con{bit} h{bit} {ci} g{bit} {supply} sg13g2_a21oi_1",
                f"xo{bit} {co} con{bit} {supply} sg13g2_inv_1"]
    return [f"xfa{bit} {' '.join(nets)} {supply} {CELLS[topology]}"]


def driver_lines(net, levels, period, vdd):
    """An ideal source through two cascaded sg13g2_inv_1 onto net."""
    return [f"vs_{net} {net}_s 0 {pwl(levels, period, vdd)}",
            f"xd1_{net} {net}_m {net}_s vdd 0 {INVERTER}",
            f"xd2_{net} {net} {net}_m vdd 0 {INVERTER}"]


def load_lines(net):
    return [f"xl1_{net} {net}_l {net} vdd 0 {INVERTER}",
            f"xl2_{net} {net}_ll {net}_l vdd 0 {INVERTER}"]


def timing(process, count):
    """Period and stop time of the walk, in ns."""
    period = period_ns(process)
    return period, count * period


def deck(topology, corner, header, netlist, vdd, process, options=OPTIONS, states=None, step=STEP):
    """The walk in one transient run, then every state of the middle cell settled in an operating point."""
    states = states or walk.euler_walk()
    period, stop = timing(process, len(states))
    pins = pin_names(topology)
    lines = [f"* rca5: five-bit ripple of {topology} at {corner}",
             f".include {header}", f".include {netlist}", f".option {options}", "",
             f"vdd vdd 0 {vdd}", f"vddm vddm 0 {vdd}", "vssm vssm 0 0", ""]
    inputs = chain_inputs(topology, states)
    for net, levels in inputs.items():
        lines += driver_lines(net, levels, period, vdd)
    lines.append("")
    for pin, net in pins.items():
        lines.append(f"vp_{pin} {net} {net}_p 0")
    lines.append("")
    for bit in range(BITS):
        lines += bit_lines(topology, bit)
    lines.append("")
    for net in outputs(topology):
        if net.startswith("s") or net.startswith(f"c{BITS}"):
            lines += load_lines(net)
    vectors = ["i(vddm)", "i(vssm)"] + [f"i(vp_{pin})" for pin in pins]
    vectors += [f"v({net}_p)" for net in pins.values()]
    vectors += [f"v({net})" for net in outputs(topology)]
    power = " + ".join([f"-{vdd} * i(vddm)"] + [f"v({net}_p) * i(vp_{pin})" for pin, net in pins.items()])
    lines += ["", ".control", "set filetype=binary", f"tran {step} {stop:.4f}n",
              f"write rca5.raw {' '.join(vectors)}"]
    for state in range(walk.STATES):
        for net, (level,) in chain_inputs(topology, [state]).items():
            lines.append(f"alter vs_{net} dc {level * vdd:g}")
        label = walk.label(state)
        lines += ["op", f"let leakage = {power}", f"let supply = -{vdd} * i(vddm)",
                  f"echo leakage_{label} = $&leakage", f"echo supply_{label} = $&supply"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def expected(topology, schedule):
    """Logic level of every output of the chain in each vector, by the full adder's function."""
    levels = chain_inputs(topology, schedule)
    found = {net: [] for net in outputs("mirror")}
    for vector in range(len(schedule)):
        carry = levels["c0"][vector]
        for bit in range(BITS):
            total, carry = walk.full_adder(levels[f"a{bit}"][vector], levels[f"b{bit}"][vector], carry)
            found[f"s{bit}"].append(total)
            found[f"c{bit + 1}"].append(carry)
    if topology == "cpl":
        found.update({net + "_n": [1 - level for level in found[net]] for net in list(found)})
    return found


def figures(waves, leakage, topology, states, period, vdd):
    """Every figure of one chain by name, in its printed unit, and the carry edges that could not be read."""
    missing = [name for name in ["time"] + [f"v({net})" for net in outputs(topology)] if name not in waves]
    if missing:
        raise measure.MeasureError(f"no vector {', '.join(missing)} in the raw file")
    time = waves["time"]
    pins = pin_names(topology)
    power = measure.port_power(waves, pins, vdd)
    imbalance, supply = measure.current_balance(waves, pins)
    if imbalance > 1e-3 * supply:
        raise measure.MeasureError(f"currents into the middle cell sum to {imbalance:.3g} A against "
                                   f"{supply:.3g} A from its supply")
    walk_end = len(states) * period
    found = {}

    walk_energy = measure.energy(time, power, 0.0, walk_end)
    found["power_uw"] = walk_energy / walk_end * 1e6
    found["energy_fj"] = walk_energy / len(states) * 1e15

    edges, missing = measure.carry_edges(time, waves[f"v({pins['ci']}_p)"], waves[f"v({pins['co']}_p)"],
                                         states, period, vdd)
    found["carry_edges"] = len(edges)
    if not missing:
        delay, rise, fall = measure.carry_delay(edges)
        found["carry_delay_ps"] = delay * 1e12
        found["carry_delay_rise_ps"] = rise * 1e12
        found["carry_delay_fall_ps"] = fall * 1e12
        window_energy = sum(measure.energy(time, power, start, end) for start, end, _ in edges)
        window_time = sum(end - start for start, end, _ in edges)
        found["power_window_uw"] = window_energy / window_time * 1e6
        found["pdp_aj"] = found["power_window_uw"] * found["carry_delay_ps"]
        found["pdp_walk_aj"] = found["power_uw"] * found["carry_delay_ps"]

    leakage = {state: value * 1e9 for state, value in leakage.items()}
    worst = measure.worst(leakage)
    found["leakage_nw"] = leakage["000"]
    found["leakage_worst_nw"] = leakage[worst]
    found["leakage_worst_a"], found["leakage_worst_b"], found["leakage_worst_ci"] = (int(bit) for bit in worst)

    levels = expected(topology, states)
    waves_out = {net: waves[f"v({net})"] for net in outputs(topology)}
    found["errors"], found["high_min_pct"], found["low_max_pct"] = measure.settled_levels(
        time, waves_out, states, period, levels, vdd)
    return found, missing


def run_chain(folder, text):
    """One chain in its own ngspice process and folder; returns its raw vectors and its leakage in each state."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("rca5.raw", "ngspice.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "rca5.sp").write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", "rca5.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().lstrip().startswith("error")]
    if run.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {folder} (exit {run.returncode}): {' | '.join(errors[:3])}")
    return measure.read_raw(folder / "rca5.raw"), measure.read_leakage(log)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_PROCESS", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}


def measure_chain(topology, folder, corner, header, netlist, vdd, process, options=OPTIONS, step=STEP, states=None):
    states = states or walk.euler_walk()
    period, _ = timing(process, len(states))
    text = deck(topology, corner, header, netlist, vdd, process, options, states, step)
    waves, leakage = run_chain(folder, text)
    return figures(waves, leakage, topology, states, period * 1e-9, vdd)


def ratios(found):
    """Each topology over the kit chain, on the figures that the specification's ratio rows name."""
    pairs = {"delay_ratio": "carry_delay_ps", "pdp_ratio": "pdp_walk_aj", "leakage_ratio": "leakage_nw",
             "leakage_worst_ratio": "leakage_worst_nw"}
    kit = found["kit"]
    return {topology: {ratio: figures[name] / kit[name] for ratio, name in pairs.items()
                       if name in figures and name in kit}
            for topology, figures in found.items() if topology != "kit"}


def report(found):
    """Printed lines of every figure, TOPOLOGY_FIGURE = value."""
    lines = []
    for topology, figures in found.items():
        for name, value in figures.items():
            lines.append(f"{topology}_{name} = {value:.6g}")
    if "kit" in found:
        for topology, values in ratios(found).items():
            lines += [f"{topology}_{name} = {value:.6g}" for name, value in values.items()]
    return lines


def main():
    try:
        env = environment()
        vdd = float(env["vdd"])
    except (BenchError, ValueError) as error:
        print(f"rca5: {error}", file=sys.stderr)
        return 1
    folder = pathlib.Path(env["dir"])
    workers = max(1, min(len(TOPOLOGIES), len(os.sched_getaffinity(0))))

    def one(topology):
        return measure_chain(topology, folder / topology, env["corner"], env["header"], env["netlist"], vdd,
                             env["process"])

    with ThreadPoolExecutor(workers) as pool:
        jobs = {topology: pool.submit(one, topology) for topology in TOPOLOGIES}
    found, failed = {}, []
    for topology, job in jobs.items():
        try:
            found[topology], missing = job.result()
        except (BenchError, measure.MeasureError) as error:
            failed.append(f"{topology}: {error}")
            continue
        for reason in missing:
            print(f"rca5: {topology}: no carry delay, {reason}", file=sys.stderr)
    print("\n".join(report(found)))
    for line in failed:
        print(f"rca5: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
