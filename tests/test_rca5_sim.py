import dataclasses
import math
import os
import pathlib
import re
from concurrent.futures import ThreadPoolExecutor

import numpy
import pytest

from benches import measure, rca5, walk
from char import boolean, deck, liberty
from kit_files import kit_liberty_path

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
STATES = walk.euler_walk()

KIT_CELLS = ("sg13g2_inv_1", "sg13g2_xor2_1", "sg13g2_and2_1", "sg13g2_a21oi_1")
NETLISTS = {"pt12": ("sg13g2_inv_1", "gefacmp_fa_pt12_1"), "kit": KIT_CELLS}
TRAP = (rca5.OPTIONS, rca5.STEP)

# name: topology, process, temperature, vdd, (options, step)
CHAINS = {
    "pt12_ss_reference": ("pt12", "ss", -40, 1.08, rca5.REFERENCE),
    "pt12_ss": ("pt12", "ss", -40, 1.08, TRAP),
    "kit_tt": ("kit", "tt", 27, 1.2, TRAP),
    "kit_tt_25": ("kit", "tt", 25, 1.2, TRAP),
    "pt12_tt": ("pt12", "tt", 27, 1.2, TRAP),
}

# middle cell's pins and their chain nets, written out here rather than taken from the bench
PINS = {"a": "a2", "b": "b2", "ci": "c2", "s": "s2", "co": "c3"}

# transient settings against the reference
ENERGY_SHARE = 0.01
LEVEL_SHARE = 0.005
EDGE_FLOOR = 2e-12
EDGE_SHARE = 0.01

# second reading of the carry edges
MEAS_LIMIT = 0.5e-12
MEAS_NAMES = {True: "carry_rise", False: "carry_fall"}

# hand energy of the kit bit
ENERGY_BAND = (0.6, 1.5)

# pins against supply
PIN_SHARE_PASS = 0.5
PIN_SHARE_KIT_WALK = 0.05
PIN_SHARE_KIT_SETTLED = 0.2
RESTORER_RATIO = 100
SUM_SHARE = 1e-9

# leakage against the kit Liberty
LEAKAGE_BAND = (0.7, 1.4)
LEAKAGE_SPREAD = 0.05
LEAKAGE_STATES = ("000", "100", "110")


class CheckError(Exception):
    pass


# inputs of the runs

def kit_models():
    try:
        return deck.kit_root() / "models" / "cornerMOSlv.lib"
    except deck.DeckError as error:
        pytest.fail(str(error))


def write_header(path, process, temp):
    path.write_text(f".lib {kit_models()} mos_{process}\n.temp {temp:g}\n")
    return path


def write_netlist(path, cells, folder=EXTRACTED):
    missing = [cell for cell in cells if not (folder / f"{cell}.spice").is_file()]
    if missing:
        pytest.fail(f"no extracted netlist of {', '.join(missing)} in {folder}; run make extract")
    path.write_text("".join((folder / f"{cell}.spice").read_text() for cell in cells))
    return path


def edited(text, after_tran, vectors):
    """A copy of a chain deck with lines after its tran line and more vectors on its write line."""
    lines = text.splitlines()
    trans = [number for number, line in enumerate(lines) if line.startswith("tran ")]
    writes = [number for number, line in enumerate(lines) if line.startswith("write ")]
    quits = [number for number, line in enumerate(lines) if line.strip() == "quit"]
    if len(trans) != 1 or len(writes) != 1 or len(quits) != 1 or not trans[0] < writes[0] < quits[0]:
        raise CheckError(f"{len(trans)} tran, {len(writes)} write and {len(quits)} quit lines, in another order "
                         "than a chain deck's")
    lines[writes[0]] += "".join(f" {vector}" for vector in vectors)
    lines[trans[0] + 1:trans[0] + 1] = after_tran
    return "\n".join(lines) + "\n"


def first_carries(transitions):
    """Vector index of the earliest counted rising and of the earliest counted falling carry."""
    found = {}
    for index, rising in transitions:
        found[rising] = min(index, found.get(rising, index))
    if set(found) != {True, False}:
        raise CheckError(f"counted carries of one sense only: {transitions}")
    return found


def carry_meas(name, index, rising, period_ns, vdd):
    """A meas line from CI's first crossing in its new direction to CO's last crossing in its own, both in the
    vector."""
    ci_rising = walk.bits(STATES[index])[2]
    start, end = index * period_ns, (index + 1) * period_ns
    trig = f"trig v(c2_p) val={vdd / 2:g} {'rise' if ci_rising else 'fall'}=1 td={start:g}n"
    targ = f"targ v(c3_p) val={vdd / 2:g} {'rise' if rising else 'fall'}=last from={start:g}n to={end:g}n"
    return f"meas tran {name} {trig} {targ}"


def kit_probes(text, vdd, process):
    period = rca5.period_ns(process)
    lines = [carry_meas(MEAS_NAMES[rising], index, rising, period, vdd)
             for rising, index in first_carries(walk.carry_transitions(STATES)).items()]
    return edited(text, lines, ["v(h2)", "v(g2)", "v(con2)"])


EDITS = {"kit_tt": kit_probes}


# runs

@dataclasses.dataclass
class Chain:
    waves: dict
    leakage: dict
    figures: dict
    missing: list
    log: str
    vdd: float
    period: float


def run(name, folder, header, netlist):
    topology, process, _, vdd, (options, step) = CHAINS[name]
    text = rca5.deck(topology, name, header, netlist, vdd, process, options, STATES, step)
    if name in EDITS:
        text = EDITS[name](text, vdd, process)
    waves, leakage = rca5.run_chain(folder / "run", text)
    period = rca5.period_ns(process) * 1e-9
    figures, missing = rca5.figures(waves, leakage, topology, STATES, period, vdd)
    return Chain(waves, leakage, figures, missing, (folder / "run" / "ngspice.log").read_text(), vdd, period)


@pytest.fixture(scope="module")
def runs(request, tmp_path_factory):
    """Every chain that the selected tests read, started at once, at most three ngspice processes together."""
    here = pathlib.Path(__file__).resolve()
    wanted = {name for item in request.session.items if pathlib.Path(item.path).resolve() == here
              for name in CHAINS if name in getattr(item, "fixturenames", ())}
    inputs = {}
    for name in CHAINS:
        if name in wanted:
            topology, process, temp, _, _ = CHAINS[name]
            folder = tmp_path_factory.mktemp(name)
            inputs[name] = (folder, write_header(folder / "header.spice", process, temp),
                            write_netlist(folder / "cells.spice", NETLISTS[topology]))
    pool = ThreadPoolExecutor(max(1, min(3, len(os.sched_getaffinity(0)))))
    # the reference is listed first to start first, as it runs longest
    jobs = {name: pool.submit(run, name, *inputs[name]) for name in inputs}
    yield jobs
    pool.shutdown(wait=True, cancel_futures=True)


def result(runs, name):
    if name not in runs:
        pytest.fail(f"{name} was not started; no selected test named it")
    try:
        return runs[name].result()
    except (rca5.BenchError, measure.MeasureError, CheckError) as error:
        pytest.fail(f"{name}: {error}")


@pytest.fixture(scope="module")
def pt12_ss_reference(runs):
    return result(runs, "pt12_ss_reference")


@pytest.fixture(scope="module")
def pt12_ss(runs):
    return result(runs, "pt12_ss")


@pytest.fixture(scope="module")
def kit_tt(runs):
    return result(runs, "kit_tt")


@pytest.fixture(scope="module")
def kit_tt_25(runs):
    return result(runs, "kit_tt_25")


@pytest.fixture(scope="module")
def pt12_tt(runs):
    return result(runs, "pt12_tt")


# checks

def close(name, value, reference, share):
    difference = (value - reference) / reference
    if not abs(difference) <= share:
        raise CheckError(f"{name} {value:.6g} against {reference:.6g}, {difference * 100:+.3f}% "
                         f"(limit {share * 100:g}%)")
    return difference


def in_band(name, ratio, band):
    low, high = band
    if not low <= ratio <= high:
        raise CheckError(f"{name} ratio {ratio:.4g} outside {low:g} to {high:g}")
    return ratio


def half_crossings(waves, nets, vdd, period, count):
    """Each net's crossings of half VDD by vector, (time, rising) in time order."""
    found = {}
    for net in nets:
        if net not in waves:
            raise CheckError(f"no vector {net}")
        vectors = [[] for _ in range(count)]
        for rising in (True, False):
            for time in measure.crossings(waves["time"], waves[net], vdd / 2, rising):
                index = int(time // period)
                if index < count:
                    vectors[index].append((float(time), rising))
        found[net] = [sorted(vector) for vector in vectors]
    return found


def pair_crossings(first, second, period):
    """Crossings of the first run without a partner in the second, and every pair as (difference over its limit,
    net, vector, difference, delay from the vector start in the second run)."""
    if set(first) != set(second):
        raise CheckError(f"nets {sorted(set(first) ^ set(second))} in one run only")
    unpaired, pairs = [], []
    for net in second:
        if len(first[net]) != len(second[net]):
            raise CheckError(f"{net}: {len(first[net])} vectors against {len(second[net])}")
        for index, (mine, theirs) in enumerate(zip(first[net], second[net])):
            if [rising for _, rising in mine] != [rising for _, rising in theirs]:
                unpaired.append(f"{net} in vector {index}: {[f'{time * 1e9:.4f}' for time, _ in mine]} ns against "
                                f"{[f'{time * 1e9:.4f}' for time, _ in theirs]} ns")
                continue
            for (time, _), (reference, _) in zip(mine, theirs):
                delay = reference - index * period
                limit = max(EDGE_FLOOR, EDGE_SHARE * delay)
                pairs.append((abs(time - reference) / limit, net, index, time - reference, delay))
    return unpaired, pairs


def worst_pair(pairs):
    if not pairs:
        raise CheckError("no crossing to compare")
    return max(pairs, key=lambda pair: pair[0])


def level_differences(first, second, nets, vdd, period, count, before=10e-12):
    """(difference as a share of VDD, net, vector) of each net's level just before each vector ends."""
    found = []
    for net in nets:
        if net not in first or net not in second:
            raise CheckError(f"no vector {net}")
        for index in range(count):
            at = (index + 1) * period - before
            if at > first["time"][-1] or at > second["time"][-1]:
                raise CheckError(f"{net}: a run stops before the end of vector {index}")
            level = measure.level_at(first["time"], first[net], at)
            reference = measure.level_at(second["time"], second[net], at)
            found.append((abs(level - reference) / vdd, net, index))
    return found


def read_meas(log, name):
    """Delay, trig and targ times of one meas line of an ngspice log."""
    lines = [line for line in log.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise CheckError(f"{len(lines)} lines of meas {name}")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\S+)\s+targ=\s*(\S+)\s+trig=\s*(\S+)\s*", lines[0])
    try:
        values = [float(value) for value in match.groups()]
    except (AttributeError, ValueError):
        raise CheckError(f"unreadable meas line: {lines[0].strip()}") from None
    if not all(math.isfinite(value) for value in values):
        raise CheckError(f"meas that is not finite: {lines[0].strip()}")
    delay, targ, trig = values
    return delay, trig, targ


def edge_in(edges, index, period):
    """The carry edge whose CI crossing lies in a vector."""
    found = [edge for edge in edges if index * period <= edge[0] < (index + 1) * period]
    if len(found) != 1:
        raise CheckError(f"{len(found)} carry edges in vector {index}")
    return found[0]


def read_echoes(log, kind):
    """Values of the eight kind_ABC lines of an ngspice log, in W."""
    found = {}
    for line in log.splitlines():
        if not line.startswith(f"{kind}_"):
            continue
        match = re.fullmatch(rf"{kind}_([01]{{3}})\s*=\s*(\S+)\s*", line)
        try:
            state, value = match.group(1), float(match.group(2))
        except (AttributeError, ValueError):
            raise CheckError(f"unreadable line: {line.strip()}") from None
        if state in found or not math.isfinite(value):
            raise CheckError(f"a repeated state or a value that is not finite: {line.strip()}")
        found[state] = value
    missing = [walk.label(state) for state in range(walk.STATES) if walk.label(state) not in found]
    if missing:
        raise CheckError(f"no {kind} line of state {', '.join(missing)}")
    return found


def walk_powers(waves, vdd, end):
    """Supply-only power and each pin's power into the middle cell over the walk, in uW."""
    try:
        supply = measure.energy(waves["time"], -vdd * waves["i(vddm)"], 0.0, end) / end * 1e6
        pins = {pin: measure.energy(waves["time"], waves[f"v({net}_p)"] * waves[f"i(vp_{pin})"], 0.0, end) / end * 1e6
                for pin, net in PINS.items()}
    except KeyError as error:
        raise CheckError(f"no vector {error}") from None
    return supply, pins


def pin_shares(leakage, supply):
    """Share of each settled state's all-ports power that enters through the signal pins."""
    if set(leakage) != set(supply):
        raise CheckError(f"states {sorted(set(leakage) ^ set(supply))} in one list only")
    return {state: 1 - supply[state] / leakage[state] for state in leakage}


def largest(values):
    if not values:
        raise CheckError("nothing to choose from")
    return max(values.items(), key=lambda item: item[1])


# kit Liberty

PREFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def unit(text, base):
    match = re.fullmatch(rf"(1|10|100)([fpnum]?)(?i:{base})", text.strip())
    if not match:
        raise CheckError(f"unit {text!r} is not one of {base}")
    return float(match.group(1)) * PREFIXES[match.group(2).lower()]


def units(library):
    """Leakage power (W), capacitance (F) and voltage (V) units of a Liberty library."""
    try:
        leakage = unit(library.attributes["leakage_power_unit"], "W")
        capacitance = unit("".join(library.attributes["capacitive_load_unit"]), "F")
        voltage = unit(library.attributes["voltage_unit"], "V")
    except (KeyError, TypeError):
        raise CheckError("no leakage_power_unit, capacitive_load_unit or voltage_unit") from None
    return leakage, capacitance, voltage


def cell_leakage(library, cell, values):
    """Leakage power (W) of the one leakage_power group of a cell whose when holds for the pin values."""
    scale = units(library)[0]
    found = []
    try:
        for group in library.one("cell", cell).find("leakage_power"):
            if boolean.evaluate(boolean.parse(group.attributes["when"]), values):
                found.append(float(group.attributes["value"]) * scale)
    except (liberty.LibertyError, boolean.ExpressionError, KeyError, ValueError) as error:
        raise CheckError(f"{cell}: unreadable leakage_power: {error}") from None
    if len(found) != 1:
        raise CheckError(f"{cell}: {len(found)} leakage_power groups hold for {values}")
    return found[0]


def bit_leakage(library, state):
    """Liberty leakage (W) of the kit bit's five cells in a state ABC."""
    a, b, ci = (int(bit) for bit in state)
    h, g = a ^ b, a & b
    con = 1 - (h & ci | g)
    return (cell_leakage(library, "sg13g2_xor2_1", {"A": a, "B": b, "X": h})
            + cell_leakage(library, "sg13g2_xor2_1", {"A": h, "B": ci, "X": h ^ ci})
            + cell_leakage(library, "sg13g2_and2_1", {"A": a, "B": b, "X": g})
            + cell_leakage(library, "sg13g2_a21oi_1", {"A1": h, "A2": ci, "B1": g, "Y": con})
            + cell_leakage(library, "sg13g2_inv_1", {"A": con, "Y": 1 - con}))


def pin_capacitance(library, cell, pin):
    try:
        return float(library.one("cell", cell).one("pin", pin).attributes["capacitance"]) * units(library)[1]
    except (liberty.LibertyError, KeyError, ValueError) as error:
        raise CheckError(f"{cell} {pin}: no capacitance: {error}") from None


def own_capacitance(library, cell, pin, vdd):
    """Capacitance (F) that draws at vdd, per cycle, the energy of a cell's output internal_power: rise_power plus
    fall_power at the smallest slew and load, mean over the groups without a when."""
    _, capacitance, voltage = units(library)
    try:
        groups = [group for group in library.one("cell", cell).one("pin", pin).find("internal_power")
                  if "when" not in group.attributes]
        cycles = [group.one("rise_power").values()[0][0] + group.one("fall_power").values()[0][0] for group in groups]
    except (liberty.LibertyError, IndexError, ValueError) as error:
        raise CheckError(f"{cell} {pin}: unreadable internal_power: {error}") from None
    if not cycles:
        raise CheckError(f"{cell} {pin}: no internal_power without a when")
    # energy in the library's capacitance unit times its voltage unit squared
    return sum(cycles) / len(cycles) * capacitance * voltage ** 2 / vdd ** 2


@pytest.fixture(scope="module")
def kit_library():
    try:
        return liberty.parse(kit_liberty_path().read_text())
    except liberty.LibertyError as error:
        pytest.fail(f"unreadable kit Liberty: {error}")


# middle kit bit: node, its driving cell and pin, the kit inputs on it
NODES = {
    "v(h2)": (("sg13g2_xor2_1", "X"), [("sg13g2_xor2_1", "A"), ("sg13g2_a21oi_1", "A1")]),
    "v(g2)": (("sg13g2_and2_1", "X"), [("sg13g2_a21oi_1", "B1")]),
    "v(con2)": (("sg13g2_a21oi_1", "Y"), [("sg13g2_inv_1", "A")]),
    "v(s2_p)": (("sg13g2_xor2_1", "X"), [("sg13g2_inv_1", "A")]),
    "v(c3_p)": (("sg13g2_inv_1", "Y"), [("sg13g2_xor2_1", "B"), ("sg13g2_a21oi_1", "A2")]),
}
INPUT_NODES = ("v(a2_p)", "v(b2_p)", "v(c2_p)")


def hand_energy(library, rises, vdd):
    """Energy (J) of the counted full cycles of each node, C times VDD squared each."""
    total = 0.0
    for node, ((cell, pin), loads) in NODES.items():
        if node not in rises:
            raise CheckError(f"no count of {node}")
        capacitance = own_capacitance(library, cell, pin, vdd)
        capacitance += sum(pin_capacitance(library, *load) for load in loads)
        total += rises[node] * capacitance * vdd ** 2
    return total


# DR-21: transient settings against the reference

def chain_nets():
    return [f"v({net})" for net in rca5.outputs("pt12")] + ["v(c2_p)", "v(c3_p)"]


@pytest.mark.parametrize("name", ["energy_fj", "power_uw"])
def test_walk_energy_agrees_with_the_reference(pt12_ss, pt12_ss_reference, name):
    close(name, pt12_ss.figures[name], pt12_ss_reference.figures[name], ENERGY_SHARE)


def test_settled_levels_agree_with_the_reference(pt12_ss, pt12_ss_reference):
    found = level_differences(pt12_ss.waves, pt12_ss_reference.waves, [f"v({net})" for net in rca5.outputs("pt12")],
                              pt12_ss.vdd, pt12_ss.period, len(STATES))
    share, net, index = max(found)
    assert share <= LEVEL_SHARE, f"{net} in vector {index} differs by {share * 100:.3f}% of VDD"


@pytest.fixture(scope="module")
def crossing_pairs(pt12_ss, pt12_ss_reference):
    nets, count, vdd, period = chain_nets(), len(STATES), pt12_ss.vdd, pt12_ss.period
    return pair_crossings(half_crossings(pt12_ss.waves, nets, vdd, period, count),
                          half_crossings(pt12_ss_reference.waves, nets, vdd, period, count), period)


def test_every_crossing_has_a_partner_in_the_reference(crossing_pairs):
    unpaired, pairs = crossing_pairs
    assert not unpaired, f"{len(unpaired)} unpaired: " + "; ".join(unpaired[:5])
    assert pairs


# c2 of the pt12 chain only just crosses half VDD (2 mV above it at its peak in vector 43 of the reference), so
# a few millivolts of integration error move its crossing by tens of ps; the bench's step limit is set by this case
def test_every_crossing_agrees_in_time_with_the_reference(crossing_pairs):
    _, pairs = crossing_pairs
    share, net, index, difference, delay = worst_pair(pairs)
    late = [pair for pair in pairs if pair[0] > 1]
    largest_ps = max(abs(pair[3]) for pair in pairs) * 1e12
    assert not late, (f"{len(late)} of {len(pairs)} crossings past the limit; worst {net} in vector {index}, "
                      f"{difference * 1e12:+.2f} ps at {delay * 1e12:.1f} ps ({difference / delay * 100:+.2f}%), "
                      f"largest difference {largest_ps:.2f} ps")


# carry edges read a second time by ngspice meas

def test_carry_edges_agree_with_ngspice_meas(kit_tt):
    waves = kit_tt.waves
    edges, _ = measure.carry_edges(waves["time"], waves["v(c2_p)"], waves["v(c3_p)"], STATES, kit_tt.period,
                                   kit_tt.vdd)
    delays = {}
    for rising, index in first_carries(walk.carry_transitions(STATES)).items():
        delay, trig, targ = read_meas(kit_tt.log, MEAS_NAMES[rising])
        start, end, sense = edge_in(edges, index, kit_tt.period)
        assert sense == rising
        assert abs(trig - start) <= MEAS_LIMIT, f"CI at {trig:.6e} s by meas, {start:.6e} s by carry_edges"
        assert abs(targ - end) <= MEAS_LIMIT, f"CO at {targ:.6e} s by meas, {end:.6e} s by carry_edges"
        assert abs(delay - (end - start)) <= MEAS_LIMIT
        delays[rising] = delay
    # the two senses differ by more than the limit, so a swapped edge would fail
    assert abs(delays[True] - delays[False]) > MEAS_LIMIT


# kit bit's energy against C times VDD squared

# the hand figure leaves out the energy of internal nodes that switch while the output holds (the kit Liberty
# has no input internal_power), short-circuit current past that at 18.6 ps, the coupling between nodes, glitches
# that stay short of half VDD, and leakage. The driving cell's drain and wire capacitance are in its
# internal_power at 18.6 ps and 1 fF. The input pins' own charge comes back out through the pins, so their
# swings add nothing.
def test_kit_bit_energy_agrees_with_its_switched_capacitance(kit_tt, kit_library):
    waves, vdd = kit_tt.waves, kit_tt.vdd
    end = len(STATES) * kit_tt.period
    rises = {}
    for node in list(NODES) + list(INPUT_NODES):
        rises[node] = len([time for time in measure.crossings(waves["time"], waves[node], vdd / 2, True)
                           if time <= end])
    hand = hand_energy(kit_library, rises, vdd) / len(STATES) * 1e15
    ratio = hand / kit_tt.figures["energy_fj"]
    counts = ", ".join(f"{node} {count}" for node, count in rises.items())
    assert all(rises[node] > 0 for node in INPUT_NODES), counts
    in_band(f"hand {hand:.3f} fJ against {kit_tt.figures['energy_fj']:.3f} fJ ({counts})", ratio, ENERGY_BAND)
    assert not ENERGY_BAND[0] <= 2 * ratio <= ENERGY_BAND[1] and not ENERGY_BAND[0] <= ratio / 2 <= ENERGY_BAND[1]


# DR-14: all-ports power against supply-only power

def test_pass_cell_draws_its_walk_power_through_its_pins(pt12_tt):
    end = len(STATES) * pt12_tt.period
    supply, pins = walk_powers(pt12_tt.waves, pt12_tt.vdd, end)
    total = pt12_tt.figures["power_uw"]
    assert abs(total - supply - sum(pins.values())) <= SUM_SHARE * abs(total), (total, supply, pins)
    share = (total - supply) / total
    assert share > PIN_SHARE_PASS, f"pins {share * 100:.2f}% of {total:.4g} uW, supply {supply:.4g} uW"


def test_pass_cell_restorer_state_draws_through_its_pins(pt12_tt):
    leakage, supply = read_echoes(pt12_tt.log, "leakage"), read_echoes(pt12_tt.log, "supply")
    assert leakage == pytest.approx(pt12_tt.leakage, rel=1e-12)
    ratio = leakage["101"] / supply["101"]
    assert ratio >= RESTORER_RATIO, f"state 101: {leakage['101']:.4g} W all ports, {supply['101']:.4g} W supply"


def test_kit_bit_draws_its_walk_power_from_its_supply(kit_tt):
    end = len(STATES) * kit_tt.period
    supply, pins = walk_powers(kit_tt.waves, kit_tt.vdd, end)
    total = kit_tt.figures["power_uw"]
    assert abs(total - supply - sum(pins.values())) <= SUM_SHARE * abs(total), (total, supply, pins)
    share = (total - supply) / total
    assert abs(share) < PIN_SHARE_KIT_WALK, f"pins {share * 100:.3f}% of {total:.4g} uW"


def test_kit_bit_settles_on_its_supply(kit_tt):
    # the kit's inputs carry only gate leakage, about a tenth of the bit's leakage
    state, share = largest(pin_shares(read_echoes(kit_tt.log, "leakage"), read_echoes(kit_tt.log, "supply")))
    assert share < PIN_SHARE_KIT_SETTLED, f"state {state}: pins {share * 100:.2f}% of the all-ports power"


# leakage against the kit Liberty at 25 C

def test_kit_liberty_is_at_the_leakage_run_corner(kit_library):
    assert float(kit_library.attributes["nom_temperature"]) == CHAINS["kit_tt_25"][2]
    assert float(kit_library.attributes["nom_voltage"]) == CHAINS["kit_tt_25"][3]


def test_kit_bit_leakage_agrees_with_the_kit_liberty(kit_tt_25, kit_library):
    ratios = {state: kit_tt_25.leakage[state] / bit_leakage(kit_library, state) for state in LEAKAGE_STATES}
    text = ", ".join(f"{state} {ratio:.3f}" for state, ratio in ratios.items())
    for state, ratio in ratios.items():
        in_band(f"state {state} ({text})", ratio, LEAKAGE_BAND)
        assert not LEAKAGE_BAND[0] <= 2 * ratio <= LEAKAGE_BAND[1]
        assert not LEAKAGE_BAND[0] <= ratio / 2 <= LEAKAGE_BAND[1]
    # the states' Liberty figures differ by 7% and more, so a state read for another would fail here
    for state in LEAKAGE_STATES[1:]:
        close(f"state {state} against 000 ({text})", ratios[state], ratios["000"], LEAKAGE_SPREAD)


# helpers, without a simulation

def test_header_names_the_models_and_temperature(tmp_path):
    text = write_header(tmp_path / "header.spice", "ss", -40).read_text()
    assert text == f".lib {kit_models()} mos_ss\n.temp -40\n"


def test_header_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(pytest.fail.Exception, match="no ihp-sg13g2 ngspice models"):
        write_header(tmp_path / "header.spice", "tt", 27)


def test_liberty_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pytest.fail.Exception, match="no typical sg13g2_stdcell Liberty"):
        kit_liberty_path()


def test_netlist_concatenates_the_cells(tmp_path):
    (tmp_path / "one.spice").write_text(".subckt one\n.ends\n")
    (tmp_path / "two.spice").write_text(".subckt two\n.ends\n")
    path = write_netlist(tmp_path / "cells.spice", ["two", "one"], tmp_path)
    assert path.read_text() == ".subckt two\n.ends\n.subckt one\n.ends\n"


def test_netlist_without_an_extracted_cell_fails(tmp_path):
    (tmp_path / "sg13g2_inv_1.spice").write_text(".subckt sg13g2_inv_1\n.ends\n")
    with pytest.raises(pytest.fail.Exception, match="run make extract"):
        write_netlist(tmp_path / "cells.spice", NETLISTS["pt12"], tmp_path)


DECK = "* deck\nv1 a 0 1\n.control\ntran 1p 2n\nwrite x.raw v(a)\nop\nquit\n.endc\n.end\n"


def test_edited_deck_measures_after_tran_and_writes_more():
    lines = edited(DECK, ["meas tran x when v(a)=0.5"], ["v(b)"]).splitlines()
    assert lines[3:6] == ["tran 1p 2n", "meas tran x when v(a)=0.5", "write x.raw v(a) v(b)"]


@pytest.mark.parametrize("old, new", [("tran 1p 2n\n", ""), ("write x.raw v(a)\n", ""), ("quit\n", ""),
                                      ("op\n", "tran 1p 2n\n")])
def test_edited_deck_needs_one_tran_write_and_quit(old, new):
    with pytest.raises(CheckError):
        edited(DECK.replace(old, new), [], [])


def test_kit_probes_measure_the_first_counted_carries():
    text = kit_probes(DECK, 1.2, "tt")
    assert "meas tran carry_rise trig v(c2_p) val=0.6 rise=1 td=10n targ v(c3_p) val=0.6 rise=last from=10n " \
           "to=12n" in text
    assert "meas tran carry_fall trig v(c2_p) val=0.6 fall=1 td=52n targ v(c3_p) val=0.6 fall=last from=52n " \
           "to=54n" in text
    assert "write x.raw v(a) v(h2) v(g2) v(con2)" in text


@pytest.mark.parametrize("transitions", [[(5, True), (9, True), (26, False), (27, True)],
                                         [(27, True), (26, False), (9, True), (5, True)]])
def test_first_carries_are_the_earliest_of_each_sense(transitions):
    assert first_carries(transitions) == {True: 5, False: 26}


def test_first_carries_need_both_senses():
    with pytest.raises(CheckError):
        first_carries([(5, True), (9, True)])


@pytest.mark.parametrize("value, passes", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_close_either_side_of_its_limit(value, passes):
    if passes:
        close("x", value, 1.0, ENERGY_SHARE)
    else:
        with pytest.raises(CheckError):
            close("x", value, 1.0, ENERGY_SHARE)


@pytest.mark.parametrize("band", [ENERGY_BAND, LEAKAGE_BAND], ids=["energy", "leakage"])
def test_bands_hold_their_limits(band):
    low, high = band
    for ratio in (low * 1.001, high * 0.999):
        in_band("x", ratio, band)
    # just past each limit, and a ratio of one doubled or halved
    for ratio in (low * 0.999, high * 1.001, 2.0, 0.5):
        with pytest.raises(CheckError):
            in_band("x", ratio, band)


def crossing_pair(difference, delay, period=2e-9, index=1):
    start = index * period
    return ({"v(x)": [[], [(start + delay + difference, True)]]}, {"v(x)": [[], [(start + delay, True)]]})


@pytest.mark.parametrize("difference, delay, passes", [
    (1.99e-12, 100e-12, True), (-1.99e-12, 100e-12, True), (2.01e-12, 100e-12, False), (-2.01e-12, 100e-12, False),
    (4.99e-12, 500e-12, True), (5.01e-12, 500e-12, False), (-5.01e-12, 500e-12, False),
])
def test_crossing_limit_is_two_ps_or_one_percent(difference, delay, passes):
    unpaired, pairs = pair_crossings(*crossing_pair(difference, delay), 2e-9)
    assert not unpaired
    assert (pairs[0][0] <= 1) == passes


@pytest.mark.parametrize("first, second", [
    ({"v(x)": [[(1e-10, True)], []]}, {"v(x)": [[(1e-10, True)], [(2.1e-9, False)]]}),
    ({"v(x)": [[(1e-10, True)], [(2.1e-9, False)]]}, {"v(x)": [[(1e-10, True)], []]}),
    ({"v(x)": [[(1e-10, True)]]}, {"v(x)": [[(1e-10, False)]]}),
    ({"v(x)": [[(1e-10, True), (3e-10, False)]]}, {"v(x)": [[(3e-10, False), (5e-10, True)]]}),
], ids=["missing_in_first", "missing_in_second", "other_sense", "shifted"])
def test_a_crossing_without_a_partner_is_listed(first, second):
    unpaired, _ = pair_crossings(first, second, 2e-9)
    assert len(unpaired) == 1


@pytest.mark.parametrize("first, second", [({"v(x)": [[]]}, {"v(y)": [[]]}), ({"v(x)": [[]]}, {"v(x)": [[], []]})])
def test_crossings_of_other_nets_or_vectors_fail(first, second):
    with pytest.raises(CheckError):
        pair_crossings(first, second, 2e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pair_is_the_largest_share_in_either_order(order):
    pairs = [(0.4, "v(x)", 1, 1e-12, 1e-10), (1.3, "v(y)", 2, 3e-12, 1e-10)][::order]
    assert worst_pair(pairs)[1] == "v(y)"


def test_worst_pair_of_nothing_fails():
    with pytest.raises(CheckError):
        worst_pair([])


def level_waves(values, period=1e-9):
    time = numpy.array([0.0, period, 2 * period])
    return {"time": time, **{net: numpy.full(3, value) for net, value in values.items()}}


@pytest.mark.parametrize("level, passes", [(0.004, True), (0.0059, True), (0.0061, False), (-0.0061, False)])
def test_level_limit_is_half_a_percent_of_vdd(level, passes):
    (share, _, _), = level_differences(level_waves({"v(x)": level}), level_waves({"v(x)": 0.0}), ["v(x)"], 1.2,
                                       2e-9, 1)
    assert (share <= LEVEL_SHARE) == passes


@pytest.mark.parametrize("order", [1, -1])
def test_worst_level_is_the_largest_in_either_order(order):
    nets = ["v(x)", "v(y)"][::order]
    found = level_differences(level_waves({"v(x)": 0.01, "v(y)": 0.1}), level_waves({"v(x)": 0.0, "v(y)": 0.0}),
                              nets, 1.2, 2e-9, 1)
    assert max(found)[1] == "v(y)"


def test_levels_of_a_missing_net_or_a_short_run_fail():
    with pytest.raises(CheckError):
        level_differences(level_waves({"v(x)": 0.0}), level_waves({"v(y)": 0.0}), ["v(x)"], 1.2, 2e-9, 1)
    with pytest.raises(CheckError):
        level_differences(level_waves({"v(x)": 0.0}), level_waves({"v(x)": 0.0}), ["v(x)"], 1.2, 2e-9, 2)


def test_half_crossings_by_vector():
    time = numpy.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    waves = {"time": time, "v(x)": numpy.array([0.0, 0.0, 1.2, 0.0, 0.0])}
    (rise,), (fall,) = half_crossings(waves, ["v(x)"], 1.2, 2e-9, 2)["v(x)"]
    assert rise == (pytest.approx(1.5e-9), True) and fall == (pytest.approx(2.5e-9), False)
    with pytest.raises(CheckError):
        half_crossings(waves, ["v(y)"], 1.2, 2e-9, 2)


MEAS_LOG = ("No. of Data Rows : 4226\ncarry_rise          =  1.049506e-10 targ=  1.037479e-08 trig=  1.026984e-08\n"
            "carry_fall          =  1.095462e-10 targ=  5.239413e-08 trig=  5.228458e-08\n")


def test_read_meas():
    assert read_meas(MEAS_LOG, "carry_rise") == (1.049506e-10, 1.026984e-08, 1.037479e-08)


@pytest.mark.parametrize("log", [
    MEAS_LOG.replace("carry_rise ", "carry_other "),
    MEAS_LOG.replace("1.049506e-10", "failed"),
    MEAS_LOG.replace("targ=  1.037479e-08 ", ""),
    MEAS_LOG.replace("1.049506e-10", "nan"),
    MEAS_LOG + MEAS_LOG,
    " meas tran carry_rise trig v(c2_p) val=0.6 rise=1 td=10n targ v(c3_p) val=0.6 rise=last failed!\n",
], ids=["missing", "garbled", "no_targ", "nan", "twice", "failed"])
def test_read_meas_fails_on_a_missing_or_garbled_line(log):
    with pytest.raises(CheckError):
        read_meas(log, "carry_rise")


def test_edge_in_a_vector():
    edges = [(10.2e-9, 10.3e-9, True), (18.2e-9, 18.3e-9, True)]
    assert edge_in(edges, 9, 2e-9) == edges[1]
    with pytest.raises(CheckError):
        edge_in(edges, 6, 2e-9)


def echo_log(kind, changes=None, drop=()):
    values = {walk.label(state): f"{state + 1}E-10" for state in range(walk.STATES)}
    values.update(changes or {})
    return "".join(f"{kind}_{state} = {value}\n" for state, value in values.items() if state not in drop)


def test_read_echoes():
    log = echo_log("supply") + echo_log("leakage", {"101": "5.1E-05"})
    assert read_echoes(log, "leakage")["101"] == 5.1e-05
    assert read_echoes(log, "supply")["101"] == 6e-10


@pytest.mark.parametrize("log", [
    echo_log("supply", drop=["101"]), echo_log("supply", {"101": "garbled"}), echo_log("supply", {"101": "nan"}),
    echo_log("supply") + "supply_101 = 1E-10\n", echo_log("supply") + "supply_1010 = 1E-10\n", "",
], ids=["missing", "garbled", "nan", "twice", "unparsed", "empty"])
def test_read_echoes_fails_on_a_missing_or_garbled_state(log):
    with pytest.raises(CheckError):
        read_echoes(log, "supply")


def test_walk_powers_sum_each_pin():
    time = numpy.array([0.0, 1e-9])
    waves = {"time": time, "i(vddm)": numpy.full(2, -1e-6)}
    for pin, net in PINS.items():
        waves[f"v({net}_p)"] = numpy.full(2, 1.2)
        waves[f"i(vp_{pin})"] = numpy.full(2, 1e-6 if pin == "a" else 0.0)
    supply, pins = walk_powers(waves, 1.2, 1e-9)
    assert supply == pytest.approx(1.2)
    assert pins == pytest.approx({"a": 1.2, "b": 0, "ci": 0, "s": 0, "co": 0})
    del waves["i(vp_co)"]
    with pytest.raises(CheckError):
        walk_powers(waves, 1.2, 1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_pin_share_in_either_order(order):
    states = ["011", "111"][::order]
    leakage = {"011": 1.0, "111": 1.0}
    supply = {"011": 0.95, "111": 0.9}
    shares = pin_shares({state: leakage[state] for state in states}, {state: supply[state] for state in states})
    assert largest(shares) == ("111", pytest.approx(0.1))


def test_pin_shares_need_the_same_states():
    with pytest.raises(CheckError):
        pin_shares({"000": 1.0}, {"001": 1.0})
    with pytest.raises(CheckError):
        largest({})


LIBERTY = """library (small) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1nW";
  voltage_unit : "1V";
  cell (sg13g2_inv_1) {
    leakage_power () { value : 0.08; when : "A&!Y"; }
    leakage_power () { value : 0.04; when : "!A&Y"; }
    pin (A) { direction : input; capacitance : 0.003; }
    pin (Y) {
      direction : output;
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.1"); index_2 ("0.001, 0.1"); values ("0.0015, 0.002", "0.0016, 0.0021");
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.1"); index_2 ("0.001, 0.1"); values ("0.0017, 0.002", "0.0018, 0.0021");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (POWER_7x7) { index_1 ("0.0186"); index_2 ("0.001"); values ("0.5"); }
        fall_power (POWER_7x7) { index_1 ("0.0186"); index_2 ("0.001"); values ("0.5"); }
      }
    }
  }
}
"""


def small_library(old="", new=""):
    return liberty.parse(LIBERTY.replace(old, new))


def test_cell_leakage_in_the_library_unit():
    assert cell_leakage(small_library(), "sg13g2_inv_1", {"A": 1, "Y": 0}) == pytest.approx(0.08e-9)
    assert cell_leakage(small_library('"1nW"', '"1pW"'), "sg13g2_inv_1", {"A": 0, "Y": 1}) == pytest.approx(0.04e-12)


@pytest.mark.parametrize("old, new", [
    ('"1nW"', '"1 furlong"'), ('leakage_power_unit : "1nW";', ""), ('"A&!Y"', '"!A"'), ('"!A&Y"', '"!A&&Y"'),
    ("value : 0.04", "value : x"), ('"A&!Y"', '"!A&Y&!B"'),
], ids=["unit", "no_unit", "two_match", "garbled_when", "garbled_value", "unknown_pin"])
def test_cell_leakage_fails_on_a_garbled_library(old, new):
    with pytest.raises(CheckError):
        cell_leakage(small_library(old, new), "sg13g2_inv_1", {"A": 0, "Y": 1})


def test_cell_leakage_of_a_state_that_no_group_holds():
    with pytest.raises(CheckError):
        cell_leakage(small_library(), "sg13g2_inv_1", {"A": 1, "Y": 1})


def test_own_capacitance_from_internal_power():
    # (1.5 + 1.7) fJ a cycle over 1.2 V squared
    assert own_capacitance(small_library(), "sg13g2_inv_1", "Y", 1.2) == pytest.approx(3.2e-15 / 1.44)
    assert pin_capacitance(small_library(), "sg13g2_inv_1", "A") == pytest.approx(3e-15)


@pytest.mark.parametrize("old, new", [("internal_power () {\n        related_pin : \"A\";\n        rise", "group () {\n"
                                       "        related_pin : \"A\";\n        rise"),
                                      ('values ("0.0015, 0.002", "0.0016, 0.0021")', 'values ("x")'),
                                      ("capacitive_load_unit (1,pf);", "")],
                         ids=["no_plain_group", "garbled_table", "no_unit"])
def test_own_capacitance_fails_on_a_garbled_library(old, new):
    with pytest.raises(CheckError):
        own_capacitance(small_library(old, new), "sg13g2_inv_1", "Y", 1.2)


def test_pin_capacitance_of_a_missing_pin_fails():
    with pytest.raises(CheckError):
        pin_capacitance(small_library(), "sg13g2_inv_1", "B")


def test_bit_leakage_sums_five_cells(kit_library):
    # state 000: xor2 at 00 twice, and2 at 00, a21oi at 000 with Y high, inv with A high
    expected = (194.557 * 2 + 119.205 + 92.6331 + 82.469) * 1e-12
    assert bit_leakage(kit_library, "000") == pytest.approx(expected, rel=1e-9)
    expected = (194.606 + 194.557 + 177.219 + 124.775 + 43.5374) * 1e-12
    assert bit_leakage(kit_library, "110") == pytest.approx(expected, rel=1e-9)


def test_hand_energy_needs_every_node(kit_library):
    rises = {node: 1 for node in NODES}
    assert hand_energy(kit_library, rises, 1.2) > 0
    del rises["v(c3_p)"]
    with pytest.raises(CheckError):
        hand_energy(kit_library, rises, 1.2)
