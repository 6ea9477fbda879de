import re
import subprocess

import numpy
import pytest

from benches import measure, rca5, walk

VDD = 1.2
PERIOD = 2e-9
CORNER = "tt_1p20V_27C"
STEP = 1e-12

# pin order of each cell's subckt, outputs in the second field
CELL_PINS = {
    "sg13g2_inv_1": ("Y A", "Y"),
    "sg13g2_xor2_1": ("X A B", "X"),
    "sg13g2_and2_1": ("X A B", "X"),
    "sg13g2_a21oi_1": ("Y A1 A2 B1", "Y"),
    "gefacmp_fa_mirror_1": ("A B CI S CO", "S CO"),
    "gefacmp_fa_pt12_1": ("A B CI S CO", "S CO"),
    "gefacmp_fa_cpl_1": ("A A_N B B_N CI CI_N S S_N CO CO_N", "S S_N CO CO_N"),
}


def adder(pins):
    total = pins["A"] + pins["B"] + pins["CI"]
    return {"S": total % 2, "CO": total // 2}


def cpl_adder(pins):
    # a rail that is not the complement of its partner leaves the outputs unknown
    if any(pins[name + "_N"] != 1 - pins[name] for name in ("A", "B", "CI")):
        return {"S": None, "S_N": None, "CO": None, "CO_N": None}
    found = adder(pins)
    return {**found, "S_N": 1 - found["S"], "CO_N": 1 - found["CO"]}


CELL_LOGIC = {
    "sg13g2_inv_1": lambda pins: {"Y": 1 - pins["A"]},
    "sg13g2_xor2_1": lambda pins: {"X": pins["A"] ^ pins["B"]},
    "sg13g2_and2_1": lambda pins: {"X": pins["A"] & pins["B"]},
    "sg13g2_a21oi_1": lambda pins: {"Y": 1 - (pins["A1"] & pins["A2"] | pins["B1"])},
    "gefacmp_fa_mirror_1": adder,
    "gefacmp_fa_pt12_1": adder,
    "gefacmp_fa_cpl_1": cpl_adder,
}


# raw files

def write_raw(path, vectors, points=None, marker=True, cut=0, flags="real"):
    names = list(vectors)
    table = numpy.column_stack([numpy.asarray(vectors[name], dtype=float) for name in names])
    kinds = {"t": "time", "i": "current"}
    lines = ["Title: * rca5 measure test", "Date: Thu Jan  1 00:00:00  1970", "Command: ngspice-45",
             "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {len(table) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kinds.get(name[0].lower(), 'voltage')}" for index, name in enumerate(names)]
    header = "\n".join(lines) + "\n" + ("Binary:\n" if marker else "")
    body = table.astype("<f8").tobytes()
    path.write_bytes(header.encode("ascii") + body[:len(body) - cut])
    return path


def small_vectors():
    time = numpy.linspace(0.0, 1e-9, 11)
    return {"time": time, "i(vddm)": -1e-5 * numpy.ones(11), "V(C2_P)": numpy.linspace(0.0, VDD, 11)}


# waves

def grid(vectors):
    return numpy.arange(round(vectors * PERIOD / STEP) + 1) * STEP


def wave(time, corners):
    """A piecewise-linear wave through (time, volts) corners, flat outside them."""
    times, values = zip(*corners)
    return numpy.interp(time, times, values)


def step_wave(time, levels, delay, ramp=20e-12):
    """One logic level a vector, each change placed delay into its vector with a linear ramp."""
    corners = [(0.0, levels[0] * VDD)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * PERIOD + delay
            corners += [(start, levels[index - 1] * VDD), (start + ramp, levels[index] * VDD)]
    return wave(time, corners)


# deck text

def deck_lines(topology, **changes):
    arguments = {"corner": CORNER, "header": "header.spice", "netlist": "cells.spice", "vdd": VDD, "process": "tt"}
    arguments.update(changes)
    text = rca5.deck(topology, **arguments)
    return text.replace("\n+ ", " ").splitlines()


def netlist_part(lines):
    return lines[:lines.index(".control")]


def instances(lines):
    return [line.split() for line in netlist_part(lines) if line.startswith("x")]


def sources(lines):
    """Each voltage source by name: (positive node, negative node, value text)."""
    found = {}
    for line in netlist_part(lines):
        if line.startswith("v"):
            name, plus, minus, value = line.split(maxsplit=3)
            found[name] = (plus, minus, value)
    return found


def source_levels(value, vectors, period_ns):
    """Logic level of a source in the middle of each vector."""
    if value.startswith("dc "):
        return [round(float(value.split()[1]) / VDD)] * vectors
    match = re.fullmatch(r"pwl\((.*)\)", value)
    assert match, value
    numbers = match.group(1).split()
    times = [float(text.rstrip("n")) for text in numbers[0::2]]
    volts = [float(text) for text in numbers[1::2]]
    assert times == sorted(times)
    return [round(float(numpy.interp((index + 0.5) * period_ns, times, volts)) / VDD) for index in range(vectors)]


def chain_levels(lines, vector_levels):
    """Logic level of every net, the gates evaluated from the deck's instance lines.

    The zero-volt pin sources are taken as shorts between NET and NET_p."""
    alias = {}
    supplies = sources(lines)
    for name, (plus, minus, value) in supplies.items():
        if name.startswith("vp_"):
            assert value == "0"
            alias[minus] = plus
    levels = {"0": 0}
    for name in ("vdd", "vddm", "vssm"):
        plus, minus, value = supplies[name]
        assert minus == "0"
        levels[plus] = round(float(value) / VDD)
    for name, level in vector_levels.items():
        levels[supplies[name][0]] = level
    pending = []
    for fields in instances(lines):
        order, outputs = CELL_PINS[fields[-1]]
        assert len(order.split()) + 2 == len(fields) - 2, fields
        pins = dict(zip(order.split() + ["VDD", "VSS"], [alias.get(net, net) for net in fields[1:-1]]))
        pending.append((fields[0], fields[-1], pins, outputs.split()))
    while pending:
        ready = [job for job in pending if all(net in levels for pin, net in job[2].items()
                                                if pin not in job[3])]
        assert ready, f"no instance can be evaluated: {[job[0] for job in pending]}"
        for job in ready:
            name, cell, pins, outputs = job
            assert levels[pins["VDD"]] == 1 and levels[pins["VSS"]] == 0, name
            found = CELL_LOGIC[cell]({pin: levels[net] for pin, net in pins.items() if pin not in outputs})
            for pin in outputs:
                assert pins[pin] not in levels, f"{pins[pin]} driven twice"
                levels[pins[pin]] = found[pin]
            pending.remove(job)
    return levels


def op_levels(lines):
    """Value of every source at each echoed leakage state; an alter holds until the next one."""
    held = {name: value for name, (_, _, value) in sources(lines).items()}
    found = {}
    for line in lines[lines.index(".control"):]:
        if line.startswith("alter "):
            _, name, kind, value = line.split()
            assert kind == "dc"
            held[name] = f"dc {value}"
        elif line.startswith("echo leakage_"):
            found[line.split()[1][len("leakage_"):]] = dict(held)
    return found


def driver_of(lines, net):
    found = []
    for fields in instances(lines):
        order, outputs = CELL_PINS[fields[-1]]
        pins = dict(zip(order.split(), fields[1:]))
        if any(pins[pin] == net for pin in outputs.split()):
            found.append(fields)
    assert len(found) == 1, f"{net} driven by {found}"
    return found[0]


# walk

def test_walk_takes_every_ordered_pair_once():
    states = walk.euler_walk()
    pairs = list(zip(states, states[1:]))
    assert len(states) == 57
    assert len(pairs) == len(set(pairs)) == 56
    assert set(pairs) == {(old, new) for old in range(8) for new in range(8) if old != new}


def test_walk_counts_twelve_carry_transitions():
    states = walk.euler_walk()
    counted = walk.carry_transitions(states)
    found = {(walk.label(states[index - 1]), walk.label(states[index])): rising for index, rising in counted}
    rising = {(old, new): True for old in ("000", "010", "100") for new in ("011", "101")}
    falling = {(old, new): False for old in ("011", "101", "111") for new in ("010", "100")}
    assert len(counted) == 12
    assert sum(rising for _, rising in counted) == 6
    assert found == {**rising, **falling}
    assert ("001", "110") not in found


@pytest.mark.parametrize("states, counted", [
    ([0b000, 0b001, 0b110], []),
    ([0b110, 0b011], []),
    ([0b000, 0b011], [(1, True)]),
    ([0b011, 0b010], [(1, False)]),
    ([0b000, 0b011, 0b001, 0b110, 0b011, 0b010], [(1, True), (5, False)]),
])
def test_carry_transitions_of_a_short_walk(states, counted):
    assert walk.carry_transitions(states) == counted


# crossings

def test_crossings_on_a_linear_ramp():
    time = numpy.linspace(0.0, 1e-9, 11)
    ramp = numpy.linspace(0.0, VDD, 11)
    assert measure.crossings(time, ramp, 0.37, True) == pytest.approx([0.37 / VDD * 1e-9], rel=1e-12)
    assert len(measure.crossings(time, ramp, 0.37, False)) == 0
    assert measure.crossings(time, ramp[::-1], 0.37, False) == pytest.approx([(1 - 0.37 / VDD) * 1e-9], rel=1e-12)
    assert len(measure.crossings(time, ramp[::-1], 0.37, True)) == 0


def test_crossings_of_a_pulse():
    time = numpy.linspace(0.0, 4e-9, 401)
    pulse = wave(time, [(1e-9, 0.0), (1.1e-9, VDD), (3e-9, VDD), (3.3e-9, 0.0)])
    assert measure.crossings(time, pulse, VDD / 2, True) == pytest.approx([1.05e-9], rel=1e-9)
    assert measure.crossings(time, pulse, VDD / 2, False) == pytest.approx([3.15e-9], rel=1e-9)


def test_no_crossing_is_empty():
    time = numpy.linspace(0.0, 1e-9, 11)
    flat = numpy.full(11, 0.59)
    assert len(measure.crossings(time, flat, VDD / 2, True)) == 0
    assert len(measure.crossings(time, flat, VDD / 2, False)) == 0


# carry edges and delay

EDGE_STATES = [0b000, 0b011, 0b010]
CI_AT = (2.040e-9, 4.030e-9)
CO_AT = (2.140e-9, 4.190e-9)


def edge_waves(ci_corners=None, co_corners=None):
    time = grid(len(EDGE_STATES))
    ci = [(0.0, 0.0), (CI_AT[0] - 10e-12, 0.0), (CI_AT[0] + 10e-12, VDD),
          (CI_AT[1] - 10e-12, VDD), (CI_AT[1] + 10e-12, 0.0)]
    co = [(0.0, 0.0), (CO_AT[0] - 10e-12, 0.0), (CO_AT[0] + 10e-12, VDD),
          (CO_AT[1] - 10e-12, VDD), (CO_AT[1] + 10e-12, 0.0)]
    return time, wave(time, ci_corners or ci), wave(time, co_corners or co)


def test_carry_edges_rise_and_fall():
    edges, missing = measure.carry_edges(*edge_waves(), EDGE_STATES, PERIOD, VDD)
    assert missing == []
    assert [rising for _, _, rising in edges] == [True, False]
    assert [start for start, _, _ in edges] == pytest.approx(CI_AT, rel=1e-9)
    assert [end for _, end, _ in edges] == pytest.approx(CO_AT, rel=1e-9)

    delay, rise, fall = measure.carry_delay(edges)
    assert rise == pytest.approx(100e-12, rel=1e-6)
    assert fall == pytest.approx(160e-12, rel=1e-6)
    assert delay == pytest.approx(130e-12, rel=1e-6)


def test_carry_edges_take_the_last_co_crossing_after_a_glitch():
    glitch = [(0.0, 0.0), (2.000e-9, 0.0), (2.010e-9, VDD), (2.020e-9, 0.0), (CO_AT[0] - 10e-12, 0.0),
              (CO_AT[0] + 10e-12, VDD), (CO_AT[1] - 10e-12, VDD), (CO_AT[1] + 10e-12, 0.0)]
    time, ci, co = edge_waves(co_corners=glitch)
    assert len(measure.crossings(time, co, VDD / 2, True)) == 2
    edges, missing = measure.carry_edges(time, ci, co, EDGE_STATES, PERIOD, VDD)
    assert missing == []
    assert edges[0] == pytest.approx((CI_AT[0], CO_AT[0], True), rel=1e-9)


def test_carry_edges_list_a_co_that_never_crosses():
    stuck = [(0.0, 0.0), (CO_AT[0] - 10e-12, 0.0), (CO_AT[0] + 10e-12, VDD)]
    edges, missing = measure.carry_edges(*edge_waves(co_corners=stuck), EDGE_STATES, PERIOD, VDD)
    assert missing == ["CO never crosses half VDD from 011 to 010"]
    assert len(edges) == 1 and edges[0][2]
    assert all(end > start for start, end, _ in edges)


def test_carry_edges_list_a_co_ahead_of_ci():
    early = [(0.0, 0.0), (CO_AT[0] - 10e-12, 0.0), (CO_AT[0] + 10e-12, VDD),
             (4.005e-9, VDD), (4.015e-9, 0.0)]
    edges, missing = measure.carry_edges(*edge_waves(co_corners=early), EDGE_STATES, PERIOD, VDD)
    assert missing == ["CO crosses before CI from 011 to 010"]
    assert len(edges) == 1


def test_carry_edges_list_a_ci_that_never_crosses():
    stuck = [(0.0, 0.0), (CI_AT[0] - 10e-12, 0.0), (CI_AT[0] + 10e-12, VDD)]
    edges, missing = measure.carry_edges(*edge_waves(ci_corners=stuck), EDGE_STATES, PERIOD, VDD)
    assert missing == ["CI never crosses half VDD from 011 to 010"]
    assert len(edges) == 1


def test_carry_delay_keeps_rise_and_fall_apart():
    edges = [(1e-9, 1.1e-9, True), (3e-9, 3.3e-9, False), (5e-9, 5.12e-9, True), (7e-9, 7.1e-9, False)]
    delay, rise, fall = measure.carry_delay(edges)
    assert (rise, fall) == pytest.approx((110e-12, 200e-12), rel=1e-6)
    assert delay == pytest.approx(155e-12, rel=1e-6)

    swapped = [(start, end, not rising) for start, end, rising in edges]
    assert measure.carry_delay(swapped)[1:] == pytest.approx((200e-12, 110e-12), rel=1e-6)


@pytest.mark.parametrize("edges", [
    [(1e-9, 1.1e-9, True), (3e-9, 3.2e-9, True)],
    [(1e-9, 1.1e-9, False)],
    [],
])
def test_carry_delay_needs_both_senses(edges):
    with pytest.raises(measure.MeasureError):
        measure.carry_delay(edges)


# settled levels

def settled(values, expected, vectors=2):
    """Outputs held at the given percent of VDD through each vector."""
    time = grid(vectors)
    waves = {}
    for name, percents in values.items():
        corners = []
        for index, percent in enumerate(percents):
            corners += [(index * PERIOD + 50e-12, percent / 100 * VDD), ((index + 1) * PERIOD, percent / 100 * VDD)]
        waves[name] = wave(time, corners)
    return measure.settled_levels(time, waves, list(range(vectors)), PERIOD, expected, VDD)


@pytest.mark.parametrize("high, low, errors", [
    (50.1, 49.9, 0),
    (49.9, 49.9, 1),
    (50.1, 50.1, 1),
    (49.9, 50.1, 2),
])
def test_settled_levels_either_side_of_half(high, low, errors):
    found, high_min, low_max = settled({"s2": [high, low]}, {"s2": [1, 0]})
    assert found == errors
    assert (high_min, low_max) == pytest.approx((high, low), rel=1e-9)


@pytest.mark.parametrize("first, second", [((95.0, 3.0), (97.0, 5.0)), ((97.0, 5.0), (95.0, 3.0)),
                                           ((95.0, 5.0), (97.0, 3.0)), ((97.0, 3.0), (95.0, 5.0))])
def test_settled_levels_pick_lowest_high_and_highest_low(first, second):
    errors, high_min, low_max = settled({"s2": list(first), "c3": list(second)}, {"s2": [1, 0], "c3": [1, 0]})
    assert errors == 0
    assert (high_min, low_max) == pytest.approx((95.0, 5.0), rel=1e-9)


def test_settled_levels_need_every_output():
    with pytest.raises(measure.MeasureError, match="c3"):
        settled({"s2": [99.0, 1.0]}, {"s2": [1, 0], "c3": [0, 1]})


def test_settled_levels_need_a_high_and_a_low():
    with pytest.raises(measure.MeasureError):
        settled({"s2": [1.0, 1.0]}, {"s2": [0, 0]})


# waves that stop at the end of vector 0 while two vectors are judged
def test_settled_levels_past_the_end_of_the_waves():
    time = grid(1)
    waves = {"s2": numpy.full(len(time), VDD), "c3": numpy.zeros(len(time))}
    with pytest.raises(measure.MeasureError):
        measure.settled_levels(time, waves, [0, 1], PERIOD, {"s2": [1, 1], "c3": [0, 0]}, VDD)


# worst

@pytest.mark.parametrize("values, key", [
    ({"011": 2.0, "101": 3.0}, "101"),
    ({"101": 3.0, "011": 2.0}, "101"),
    ({"000": -1.0, "111": -0.5}, "111"),
    ({"010": 4.0, "110": 4.0}, "010"),
])
def test_worst_is_the_greatest(values, key):
    assert measure.worst(values) == key


def test_worst_of_nothing():
    with pytest.raises(measure.MeasureError):
        measure.worst({})


# leakage

def leakage_log(changes=None, drop=()):
    values = {walk.label(state): (state + 1) * 1.5e-10 for state in range(8)}
    values.update(changes or {})
    lines = ["Circuit: * rca5: five-bit ripple of mirror at tt_1p20v_27c", "Doing analysis at TEMP = 27.000000"]
    for label, value in values.items():
        if label not in drop:
            lines += [f"leakage_{label} = {value}", f"supply_{label} = 1.0E-10"]
    return "\n".join(lines) + "\n"


def test_read_leakage_of_eight_states():
    found = measure.read_leakage(leakage_log({"000": "3.08079E-10"}))
    assert set(found) == {walk.label(state) for state in range(8)}
    assert found["000"] == pytest.approx(3.08079e-10)
    assert found["111"] == pytest.approx(12e-10)


@pytest.mark.parametrize("changes, drop", [
    ({}, ("101",)),
    ({"011": "abc"}, ()),
    ({"011": "nan"}, ()),
    ({"011": "inf"}, ()),
    ({"011": ""}, ()),
])
def test_read_leakage_fails_on_a_missing_or_garbled_state(changes, drop):
    with pytest.raises(measure.MeasureError):
        measure.read_leakage(leakage_log(changes, drop))


def test_read_leakage_of_an_empty_log():
    with pytest.raises(measure.MeasureError):
        measure.read_leakage("")


# reading raw files

def test_read_raw_round_trip(tmp_path):
    vectors = small_vectors()
    found = measure.read_raw(write_raw(tmp_path / "rca5.raw", vectors))
    assert list(found) == ["time", "i(vddm)", "v(c2_p)"]
    for name, values in vectors.items():
        assert numpy.array_equal(found[name.lower()], values)


@pytest.mark.parametrize("changes", [
    {"cut": 8},
    {"points": 12},
    {"points": 10},
    {"marker": False},
    {"flags": "complex"},
])
def test_read_raw_fails_on_a_garbled_file(tmp_path, changes):
    path = write_raw(tmp_path / "rca5.raw", small_vectors(), **changes)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)


@pytest.mark.parametrize("time", [
    [0.0, 1e-10, 2e-10, 2e-10, 4e-10],
    [0.0, 1e-10, 3e-10, 2e-10, 4e-10],
])
def test_read_raw_fails_on_time_that_does_not_increase(tmp_path, time):
    path = write_raw(tmp_path / "rca5.raw", {"time": time, "v(c2_p)": [0.0] * 5})
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)


def test_read_raw_fails_on_a_value_that_is_not_finite(tmp_path):
    path = write_raw(tmp_path / "rca5.raw", {"time": [0.0, 1e-10, 2e-10], "v(c2_p)": [0.0, numpy.nan, 0.0]})
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)


def test_read_raw_fails_on_a_variable_count_that_disagrees(tmp_path):
    path = write_raw(tmp_path / "rca5.raw", small_vectors())
    text = path.read_bytes().replace(b"No. Variables: 3", b"No. Variables: 4")
    path.write_bytes(text)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)


def test_read_raw_fails_on_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "rca5.raw")


# energy

def test_energy_of_constant_power():
    time = numpy.linspace(0.0, 2e-9, 21)
    power = numpy.full(21, 2e-6)
    assert measure.energy(time, power, 0.35e-9, 1.72e-9) == pytest.approx(2e-6 * 1.37e-9, rel=1e-12)
    assert measure.energy(time, power, 0.3e-9, 1.7e-9) == pytest.approx(2e-6 * 1.4e-9, rel=1e-12)


def test_energy_between_samples_on_a_ramp():
    time = numpy.linspace(0.0, 2e-9, 21)
    slope = 3e-6 / 1e-9
    power = slope * time
    start, end = 0.25e-9, 1.83e-9
    assert measure.energy(time, power, start, end) == pytest.approx(slope * (end ** 2 - start ** 2) / 2, rel=1e-12)


def test_energy_past_the_end_of_the_waves():
    time = numpy.linspace(0.0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.energy(time, numpy.full(11, 2e-6), 0.0, 2e-9)


# port power

def port_waves(pins):
    points = 4
    waves = {"i(vddm)": numpy.full(points, -1e-4)}
    for pin, net in pins.items():
        waves[f"v({net}_p)"] = numpy.full(points, VDD)
        waves[f"i(vp_{pin})"] = numpy.zeros(points)
    waves["i(vp_a)"] = numpy.full(points, 1e-6)
    waves["i(vp_s)"] = numpy.full(points, -3e-6)
    waves["v(s2_p)"] = numpy.full(points, 0.6)
    waves["i(vssm)"] = numpy.full(points, 1e-4 + 1e-6 - 3e-6)
    return waves


def test_port_power_sign():
    pins = rca5.pin_names("mirror")
    power = measure.port_power(port_waves(pins), pins, VDD)
    # the supply delivers 100 uA, pin A takes 1 uA at VDD and pin S sends 3 uA out at 0.6 V
    assert power == pytest.approx(numpy.full(4, 1.2e-4 + 1.2e-6 - 1.8e-6), rel=1e-12)


@pytest.mark.parametrize("name", ["i(vddm)", "i(vp_co)", "v(c3_p)"])
def test_port_power_needs_every_vector(name):
    pins = rca5.pin_names("mirror")
    waves = port_waves(pins)
    del waves[name]
    with pytest.raises(measure.MeasureError):
        measure.port_power(waves, pins, VDD)


# current balance

def test_current_balance_of_a_cell_that_keeps_kirchhoff():
    pins = rca5.pin_names("mirror")
    imbalance, supply = measure.current_balance(port_waves(pins), pins)
    assert imbalance == pytest.approx(0.0, abs=1e-15)
    assert supply == pytest.approx(1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_current_balance_takes_the_largest(order):
    pins = rca5.pin_names("mirror")
    waves = port_waves(pins)
    waves["i(vddm)"] = numpy.array([-1e-4, -3e-4, -2e-4, -1e-4])[::order]
    waves["i(vssm)"] = -waves["i(vddm)"] + (1e-6 - 3e-6) + numpy.array([0.0, 2e-7, -5e-7, 1e-7])[::order]
    imbalance, supply = measure.current_balance(waves, pins)
    assert imbalance == pytest.approx(5e-7, rel=1e-6)
    assert supply == pytest.approx(3e-4)


def test_current_balance_shows_a_pin_left_out():
    pins = rca5.pin_names("mirror")
    waves = port_waves(pins)
    waves["i(vp_s)"] = numpy.zeros(4)
    assert measure.current_balance(waves, pins)[0] == pytest.approx(3e-6)


@pytest.mark.parametrize("name", ["i(vssm)", "i(vddm)", "i(vp_ci)"])
def test_current_balance_needs_every_vector(name):
    pins = rca5.pin_names("mirror")
    waves = port_waves(pins)
    del waves[name]
    with pytest.raises(measure.MeasureError):
        measure.current_balance(waves, pins)


# deck

MIDDLE_NODES = {
    "mirror": "xfa2 a2_p b2_p c2_p s2_p c3_p vddm vssm gefacmp_fa_mirror_1",
    "pt12": "xfa2 a2_p b2_p c2_p s2_p c3_p vddm vssm gefacmp_fa_pt12_1",
    "cpl": "xfa2 a2_p a2_n_p b2_p b2_n_p c2_p c2_n_p s2_p s2_n_p c3_p c3_n_p vddm vssm gefacmp_fa_cpl_1",
}


@pytest.mark.parametrize("topology", rca5.TOPOLOGIES)
def test_deck_middle_cell_on_its_own_supply(topology):
    lines = deck_lines(topology)
    middle = [fields for fields in instances(lines) if "vddm" in fields or "vssm" in fields]
    assert middle
    assert all(re.fullmatch(r"x\D+2", fields[0]) for fields in middle)
    assert all(fields[-3:-1] == ["vddm", "vssm"] for fields in middle)
    if topology != "kit":
        assert [" ".join(fields) for fields in middle] == [MIDDLE_NODES[topology]]
    else:
        assert len(middle) == 5
    for fields in instances(lines):
        if fields not in middle:
            assert not any(net.endswith("_p") for net in fields)
            assert fields[-3:-1] == ["vdd", "0"]

    found = sources(lines)
    assert found["vddm"] == ("vddm", "0", str(VDD))
    assert found["vssm"] == ("vssm", "0", "0")
    assert found["vdd"] == ("vdd", "0", str(VDD))
    pins = rca5.pin_names(topology)
    assert {name for name in found if name.startswith("vp_")} == {f"vp_{pin}" for pin in pins}
    for pin, net in pins.items():
        assert found[f"vp_{pin}"] == (net, f"{net}_p", "0")
        assert any(f"{net}_p" in fields[1:] for fields in middle)


@pytest.mark.parametrize("topology", rca5.TOPOLOGIES)
def test_deck_drives_every_input_through_two_inverters(topology):
    lines = deck_lines(topology)
    found = sources(lines)
    inputs = [f"{name}{bit}" for name in "ab" for bit in range(5)] + ["c0"]
    inputs += [net + "_n" for net in inputs] if topology == "cpl" else []
    for net in inputs:
        second = driver_of(lines, net)
        first = driver_of(lines, second[2])
        assert second[-1] == first[-1] == "sg13g2_inv_1"
        assert found[f"vs_{net}"][:2] == (first[2], "0")
        assert second[3:5] == first[3:5] == ["vdd", "0"]
    assert {name for name in found if name.startswith("vs_")} == {f"vs_{net}" for net in inputs}


@pytest.mark.parametrize("topology", rca5.TOPOLOGIES)
def test_deck_loads_each_sum_and_last_carry_with_two_inverters(topology):
    lines = deck_lines(topology)
    loaded = [f"s{bit}" for bit in range(5)] + ["c5"]
    loaded += [net + "_n" for net in loaded] if topology == "cpl" else []
    loads = [fields for fields in instances(lines) if fields[0].startswith("xl")]
    assert len(loads) == 2 * len(loaded)
    for net in loaded:
        first = [fields for fields in loads if fields[2] == net]
        assert len(first) == 1 and first[0][-1] == "sg13g2_inv_1"
        second = [fields for fields in loads if fields[2] == first[0][1]]
        assert len(second) == 1 and second[0][-1] == "sg13g2_inv_1"


@pytest.mark.parametrize("topology", rca5.TOPOLOGIES)
def test_deck_chain_computes_the_expected_outputs(topology):
    states = walk.euler_walk()
    lines = deck_lines(topology)
    period_ns, _ = rca5.timing("tt", len(states))
    driven = {name: source_levels(value, len(states), period_ns)
              for name, (_, _, value) in sources(lines).items() if name.startswith("vs_")}
    expected = rca5.expected(topology, states)
    for vector in range(len(states)):
        levels = chain_levels(lines, {name: values[vector] for name, values in driven.items()})
        for net in rca5.outputs(topology):
            assert levels[net] == expected[net][vector], (net, vector)


def test_deck_drives_each_cpl_rail_from_its_own_source():
    states = walk.euler_walk()
    lines = deck_lines("cpl")
    found = sources(lines)
    for net in ("a2", "b2", "c0"):
        true = source_levels(found[f"vs_{net}"][2], len(states), 2.0)
        complement = source_levels(found[f"vs_{net}_n"][2], len(states), 2.0)
        assert found[f"vs_{net}"][0] != found[f"vs_{net}_n"][0]
        assert complement == [1 - level for level in true]
    shift = {"a2": 2, "b2": 1, "c0": 0}
    for net, bit in shift.items():
        assert source_levels(found[f"vs_{net}"][2], len(states), 2.0) == [state >> bit & 1 for state in states]


@pytest.mark.parametrize("topology", rca5.TOPOLOGIES)
def test_deck_settles_each_state_for_its_leakage(topology):
    lines = deck_lines(topology)
    found = op_levels(lines)
    assert sorted(found) == [walk.label(state) for state in range(8)]
    for label, held in found.items():
        a, b, ci = (int(bit) for bit in label)
        levels = {"a2": a, "b2": b, "c0": ci}
        if topology == "cpl":
            levels.update({net + "_n": 1 - level for net, level in list(levels.items())})
        for net, level in levels.items():
            assert source_levels(held[f"vs_{net}"], 1, 0.0) == [level], (label, net)
    assert lines[-3:] == ["quit", ".endc", ".end"]


# a walk in which A never changes, as in a short debugging run
def test_deck_settles_each_state_for_a_short_walk():
    lines = deck_lines("mirror", states=[0b000, 0b001, 0b000])
    found = op_levels(lines)
    for label, held in found.items():
        for net, bit in (("a2", 0), ("b2", 1), ("c0", 2)):
            assert source_levels(held[f"vs_{net}"], 1, 0.0) == [int(label[bit])], (label, net)


@pytest.mark.parametrize("topology", rca5.TOPOLOGIES)
def test_deck_instances_have_no_multiplier(topology):
    for line in deck_lines(topology):
        if line.startswith("x"):
            assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line


def test_deck_carries_the_given_options_and_step():
    lines = deck_lines("kit", options="method=gear reltol=1e-4 chgtol=1e-16", step="2p", process="ss")
    assert [line for line in lines if line.startswith(".option")] == [".option method=gear reltol=1e-4 chgtol=1e-16"]
    assert "tran 2p 171.0000n" in lines
    assert lines[:3] == ["* rca5: five-bit ripple of kit at tt_1p20V_27C", ".include header.spice",
                         ".include cells.spice"]
    default = deck_lines("kit")
    assert [line for line in default if line.startswith(".option")] == [f".option {rca5.OPTIONS}"]
    assert f"tran {rca5.STEP} 114.0000n" in default


@pytest.mark.parametrize("topology", rca5.TOPOLOGIES)
def test_deck_writes_every_vector_the_figures_read(topology):
    written = next(line for line in deck_lines(topology) if line.startswith("write ")).split()
    assert written[1] == "rca5.raw"
    needed = {"i(vddm)", "i(vssm)"} | {f"i(vp_{pin})" for pin in rca5.pin_names(topology)}
    needed |= {f"v({net}_p)" for net in rca5.pin_names(topology).values()}
    needed |= {f"v({net})" for net in rca5.outputs(topology)}
    assert set(written[2:]) == needed


# expected levels

@pytest.mark.parametrize("topology", ["mirror", "cpl"])
def test_expected_follows_the_adder(topology):
    states = walk.euler_walk()
    found = rca5.expected(topology, states)
    for vector, state in enumerate(states):
        a, b, ci = state >> 2 & 1, state >> 1 & 1, state & 1
        # bits 0, 1, 3 and 4 propagate (A=1, B=0)
        first = 0b11011 | a << 2
        second = b << 2
        total = first + second + ci
        for bit in range(5):
            assert found[f"s{bit}"][vector] == total >> bit & 1
            low = (1 << bit + 1) - 1
            assert found[f"c{bit + 1}"][vector] == ((first & low) + (second & low) + ci) >> bit + 1
        assert found["s2"][vector] == (a + b + ci) % 2
        assert found["c3"][vector] == (a + b + ci) // 2
        if topology == "cpl":
            for net in rca5.outputs("mirror"):
                assert found[net + "_n"][vector] == 1 - found[net][vector]
    assert set(found) == set(rca5.outputs(topology))


# figures of a chain

def chain_waves(topology, states):
    """Waves of a chain that settles every output 200 ps into its vector, CO 100 ps after CI rising and
    160 ps falling, on a constant 12 uW supply."""
    time = grid(len(states))
    levels = {**rca5.expected(topology, states), **rca5.chain_inputs(topology, states)}
    waves = {"time": time, "i(vddm)": numpy.full(len(time), -1e-5), "i(vssm)": numpy.full(len(time), 1e-5)}
    for net in rca5.outputs(topology):
        waves[f"v({net})"] = step_wave(time, levels[net], 200e-12)
    for pin, net in rca5.pin_names(topology).items():
        waves[f"v({net}_p)"] = step_wave(time, levels[net], 200e-12 if pin.startswith("s") else 30e-12)
        waves[f"i(vp_{pin})"] = numpy.zeros(len(time))

    carry = levels["c3"]
    corners = [(0.0, carry[0] * VDD)]
    for index in range(1, len(states)):
        if carry[index] != carry[index - 1]:
            start = index * PERIOD + 30e-12 + (100e-12 if carry[index] else 160e-12)
            corners += [(start, carry[index - 1] * VDD), (start + 20e-12, carry[index] * VDD)]
    waves["v(c3_p)"] = wave(time, corners)
    return waves


def test_figures_of_a_short_walk():
    states = [0b000, 0b011, 0b010]
    leakage = {walk.label(state): 2e-10 for state in range(8)}
    leakage.update({"000": 3e-10, "101": 7e-10, "110": 6e-10})
    found, missing = rca5.figures(chain_waves("mirror", states), leakage, "mirror", states, PERIOD, VDD)
    assert missing == []
    assert found["power_uw"] == pytest.approx(12.0, rel=1e-9)
    assert found["energy_fj"] == pytest.approx(12e-6 * 3 * PERIOD / 3 * 1e15, rel=1e-9)
    assert found["carry_edges"] == 2
    assert found["carry_delay_rise_ps"] == pytest.approx(100.0, rel=1e-6)
    assert found["carry_delay_fall_ps"] == pytest.approx(160.0, rel=1e-6)
    assert found["carry_delay_ps"] == pytest.approx(130.0, rel=1e-6)
    assert found["power_window_uw"] == pytest.approx(12.0, rel=1e-6)
    assert found["pdp_aj"] == pytest.approx(1560.0, rel=1e-6)
    assert found["pdp_walk_aj"] == pytest.approx(1560.0, rel=1e-6)
    assert found["leakage_nw"] == pytest.approx(0.3)
    assert found["leakage_worst_nw"] == pytest.approx(0.7)
    assert (found["leakage_worst_a"], found["leakage_worst_b"], found["leakage_worst_ci"]) == (1, 0, 1)
    assert found["errors"] == 0
    assert found["high_min_pct"] == pytest.approx(100.0)
    assert found["low_max_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("share, passes", [(0.9e-3, True), (-0.9e-3, True), (1.1e-3, False), (-1.1e-3, False)])
def test_figures_hold_the_middle_cell_currents_to_balance(share, passes):
    states = [0b000, 0b011, 0b010]
    waves = chain_waves("mirror", states)
    waves["i(vp_a)"] = waves["i(vp_a)"] + share * 1e-5
    leakage = {walk.label(state): 2e-10 for state in range(8)}
    if passes:
        assert rca5.figures(waves, leakage, "mirror", states, PERIOD, VDD)[1] == []
    else:
        with pytest.raises(measure.MeasureError, match="sum to"):
            rca5.figures(waves, leakage, "mirror", states, PERIOD, VDD)


def figures_without(name):
    states = [0b000, 0b011, 0b010]
    waves = chain_waves("mirror", states)
    del waves[name]
    return rca5.figures(waves, {walk.label(state): 2e-10 for state in range(8)}, "mirror", states, PERIOD, VDD)


@pytest.mark.parametrize("name", ["v(c2_p)", "i(vp_co)", "i(vssm)"])
def test_figures_without_a_pin_vector(name):
    with pytest.raises(measure.MeasureError):
        figures_without(name)


@pytest.mark.parametrize("name", ["v(s4)", "time"])
def test_figures_without_an_output_or_time(name):
    with pytest.raises(measure.MeasureError):
        figures_without(name)


def test_figures_without_a_carry_edge():
    states = [0b000, 0b011, 0b010]
    waves = chain_waves("mirror", states)
    waves["v(c3_p)"] = numpy.zeros(len(waves["time"]))
    leakage = {walk.label(state): 2e-10 for state in range(8)}
    found, missing = rca5.figures(waves, leakage, "mirror", states, PERIOD, VDD)
    assert missing == ["CO never crosses half VDD from 000 to 011", "CO never crosses half VDD from 011 to 010"]
    assert "carry_delay_ps" not in found and "pdp_aj" not in found
    assert found["carry_edges"] == 0


# ratios and report

def test_ratios_against_the_kit():
    found = {
        "kit": {"carry_delay_ps": 100.0, "pdp_walk_aj": 2000.0, "leakage_nw": 0.5, "leakage_worst_nw": 0.8},
        "mirror": {"carry_delay_ps": 150.0, "leakage_nw": 0.25, "leakage_worst_nw": 1.0},
        "cpl": {"carry_delay_ps": 80.0, "pdp_walk_aj": 3000.0, "leakage_nw": 0.75, "leakage_worst_nw": 0.4},
    }
    ratios = rca5.ratios(found)
    assert set(ratios) == {"mirror", "cpl"}
    assert ratios["mirror"] == pytest.approx({"delay_ratio": 1.5, "leakage_ratio": 0.5, "leakage_worst_ratio": 1.25})
    assert ratios["cpl"] == pytest.approx({"delay_ratio": 0.8, "pdp_ratio": 1.5, "leakage_ratio": 1.5,
                                           "leakage_worst_ratio": 0.5})


def test_ratios_need_the_kit_figure():
    found = {"kit": {"leakage_nw": 0.5}, "pt12": {"carry_delay_ps": 150.0, "leakage_nw": 0.1}}
    assert rca5.ratios(found) == {"pt12": pytest.approx({"leakage_ratio": 0.2})}


def test_report_lines():
    found = {"mirror": {"carry_edges": 12, "carry_delay_ps": 158.39987, "leakage_nw": 3.067351e-10 * 1e9},
             "kit": {"carry_delay_ps": 107.2201, "pdp_walk_aj": 1453.35},
             "pt12": {"leakage_worst_nw": 51461.66}}
    lines = rca5.report(found)
    assert lines[:3] == ["mirror_carry_edges = 12", "mirror_carry_delay_ps = 158.4", "mirror_leakage_nw = 0.306735"]
    assert "kit_pdp_walk_aj = 1453.35" in lines
    assert "pt12_leakage_worst_nw = 51461.7" in lines
    assert "mirror_delay_ratio = 1.47733" in lines
    assert not [line for line in lines if line.startswith("mirror_pdp_ratio") or line.startswith("pt12_delay")]
    assert all(re.fullmatch(r"[a-z0-9]+_[a-z0-9_]+ = \S+", line) for line in lines)


def test_report_without_the_kit():
    assert rca5.report({"cpl": {"errors": 0}}) == ["cpl_errors = 0"]


# main

NAMES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_PROCESS", "SIGNOFF_CORNER")


@pytest.fixture
def environment(monkeypatch, tmp_path):
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice",
              "SIGNOFF_VDD": "1.2", "SIGNOFF_PROCESS": "tt", "SIGNOFF_CORNER": CORNER}
    for name, value in values.items():
        monkeypatch.setenv(name, value)

    def no_run(*arguments, **options):
        raise AssertionError("a chain was run")

    monkeypatch.setattr(rca5, "measure_chain", no_run)
    return monkeypatch


@pytest.mark.parametrize("name", NAMES)
def test_main_without_a_variable(environment, capsys, name):
    environment.delenv(name)
    assert rca5.main() == 1
    assert name in capsys.readouterr().err


def test_main_with_an_empty_variable(environment, capsys):
    environment.setenv("SIGNOFF_NETLIST", "")
    assert rca5.main() == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def test_main_with_a_garbled_supply(environment, capsys):
    environment.setenv("SIGNOFF_VDD", "abc")
    assert rca5.main() == 1
    assert capsys.readouterr().err.startswith("rca5: ")


# ngspice runs

@pytest.fixture
def ngspice(monkeypatch):
    """A stand-in for ngspice: each test sets its exit code, its output and whether it writes a raw file."""
    calls = []
    run = {"returncode": 0, "stdout": leakage_log(), "stderr": "", "raw": True, "calls": calls}

    def fake(command, cwd, **options):
        calls.append((command, cwd))
        assert (cwd / "rca5.sp").is_file() and (cwd / ".spiceinit").is_file()
        if run["raw"]:
            write_raw(cwd / "rca5.raw", small_vectors())
        return subprocess.CompletedProcess(command, run["returncode"], run["stdout"], run["stderr"])

    monkeypatch.setattr(rca5, "spiceinit", lambda: "set num_threads=1\n")
    monkeypatch.setattr(rca5.subprocess, "run", fake)
    return run


def test_run_chain_reads_its_raw_and_leakage(tmp_path, ngspice):
    waves, leakage = rca5.run_chain(tmp_path / "kit", "* deck\n.end\n")
    assert ngspice["calls"] == [(["ngspice", "-b", "rca5.sp"], tmp_path / "kit")]
    assert sorted(waves) == ["i(vddm)", "time", "v(c2_p)"]
    assert len(leakage) == 8
    assert (tmp_path / "kit" / "ngspice.log").read_text() == leakage_log()


@pytest.mark.parametrize("returncode, stdout, stderr", [
    (0, leakage_log() + "Error: unknown subckt: xfa2 a2_p b2_p c2_p s2_p c3_p vddm vssm nokit_fa\n", ""),
    (0, leakage_log(), "  error on line 12 : garbled value\n"),
    (1, leakage_log(), ""),
])
def test_run_chain_fails_on_a_garbled_run(tmp_path, ngspice, returncode, stdout, stderr):
    ngspice.update(returncode=returncode, stdout=stdout, stderr=stderr)
    with pytest.raises(rca5.BenchError):
        rca5.run_chain(tmp_path / "kit", "* deck\n.end\n")


def test_run_chain_fails_without_ngspice(tmp_path, monkeypatch):
    def missing(*arguments, **options):
        raise FileNotFoundError("ngspice")

    monkeypatch.setattr(rca5, "spiceinit", lambda: "set num_threads=1\n")
    monkeypatch.setattr(rca5.subprocess, "run", missing)
    with pytest.raises(rca5.BenchError, match="not installed"):
        rca5.run_chain(tmp_path / "kit", "* deck\n.end\n")


def test_run_chain_fails_without_a_raw_file(tmp_path, ngspice):
    ngspice["raw"] = False
    with pytest.raises(measure.MeasureError):
        rca5.run_chain(tmp_path / "kit", "* deck\n.end\n")


def test_run_chain_fails_without_leakage_lines(tmp_path, ngspice):
    ngspice["stdout"] = leakage_log(drop=("110",))
    with pytest.raises(measure.MeasureError):
        rca5.run_chain(tmp_path / "kit", "* deck\n.end\n")


# the folder keeps the raw file of an earlier corner or run, as it does under build/signoff
def test_run_chain_fails_on_a_stale_raw_file(tmp_path, ngspice):
    folder = tmp_path / "kit"
    folder.mkdir()
    write_raw(folder / "rca5.raw", small_vectors())
    ngspice["raw"] = False
    with pytest.raises(measure.MeasureError):
        rca5.run_chain(folder, "* deck\n.end\n")
