"""Figures of one chain's run, read from the binary raw file that ngspice wrote."""

import math
import pathlib

import numpy

from benches import walk


class MeasureError(Exception):
    pass


def read_raw(path):
    """Every vector of a real binary raw file, by lower-case name; a short or garbled file is an error."""
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [entry.split()[1].lower() for entry in header[number + 1:] if entry.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in its header") from None
    if "complex" in fields.get("Flags", "") or len(names) != count or points < 2:
        raise MeasureError(f"{path}: {len(names)} variables listed against {count}, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    table = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(table)) or numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: a value that is not finite, or time that does not increase")
    return {name: table[:, column] for column, name in enumerate(names)}


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, by linear interpolation."""
    above = value >= level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def level_at(time, value, at):
    return float(numpy.interp(at, time, value))


def energy(time, power, start, end):
    """Integral of power from start to end, trapezoidal on the simulator's own points."""
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or end > time[-1] + slack:
        raise MeasureError(f"window {start:.4g} s to {end:.4g} s outside the run, {time[0]:.4g} s to {time[-1]:.4g} s")
    inside = (time > start) & (time < end)
    points = numpy.concatenate(([start], time[inside], [end]))
    values = numpy.interp(points, time, power)
    return float(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(points)))


def carry_edges(time, ci, co, states, period, vdd):
    """(start, end, rising) of the CI and CO crossings at half VDD for each counted transition, and a
    reason for each transition whose edge cannot be read.

    CI is taken at its first crossing in its new direction inside the vector, and CO at its last
    crossing in its own, so that a glitch from A and B ahead of the carry is passed over."""
    edges, missing = [], []
    for index, rising in walk.carry_transitions(states):
        start, end = index * period, (index + 1) * period
        ci_rising = bool(walk.bits(states[index])[2])
        trig = [t for t in crossings(time, ci, vdd / 2, ci_rising) if start <= t < end]
        targ = [t for t in crossings(time, co, vdd / 2, rising) if start <= t < end]
        state = f"{walk.label(states[index - 1])} to {walk.label(states[index])}"
        if not trig:
            missing.append(f"CI never crosses half VDD from {state}")
        elif not targ:
            missing.append(f"CO never crosses half VDD from {state}")
        elif targ[-1] <= trig[0]:
            missing.append(f"CO crosses before CI from {state}")
        else:
            edges.append((trig[0], targ[-1], rising))
    return edges, missing


def carry_delay(edges):
    """Mean of the rising and the falling averages, with both averages."""
    rise = [end - start for start, end, rising in edges if rising]
    fall = [end - start for start, end, rising in edges if not rising]
    if not rise or not fall:
        raise MeasureError(f"{len(rise)} rising and {len(fall)} falling carry edges")
    rise, fall = sum(rise) / len(rise), sum(fall) / len(fall)
    return (rise + fall) / 2, rise, fall


def settled_levels(time, waves, states, period, expected, vdd, before=10e-12):
    """Errors, lowest high and highest low (percent of VDD) of the outputs just before each vector ends.

    expected maps each output to its logic level in every vector."""
    errors, highs, lows = 0, [], []
    if len(states) * period - before > time[-1] + 1e-9 * (time[-1] - time[0]):
        raise MeasureError(f"the run stops at {time[-1]:.4g} s, before the end of vector {len(states)}")
    for name, levels in expected.items():
        if name not in waves:
            raise MeasureError(f"no waveform of {name}")
        for index, level in enumerate(levels):
            value = level_at(time, waves[name], (index + 1) * period - before) / vdd * 100
            errors += (value > 50) != bool(level)
            (highs if level else lows).append(value)
    if not highs or not lows:
        raise MeasureError("no settled high or no settled low to judge")
    return errors, min(highs), max(lows)


def read_leakage(text):
    """Settled power of the middle cell in each of its eight states (W), from the lines the deck echoes."""
    found = {}
    for line in text.splitlines():
        if line.startswith("leakage_"):
            name, _, value = line.partition("=")
            state = name.strip()[len("leakage_"):]
            try:
                found[state] = float(value)
            except ValueError:
                raise MeasureError(f"unreadable leakage line: {line.strip()}") from None
            if not math.isfinite(found[state]):
                raise MeasureError(f"leakage that is not finite: {line.strip()}")
    missing = [walk.label(state) for state in range(walk.STATES) if walk.label(state) not in found]
    if missing:
        raise MeasureError(f"no leakage of state {', '.join(missing)}")
    return found


def worst(values):
    """The key of the greatest value; on equal values the first in the given order."""
    if not values:
        raise MeasureError("nothing to choose a worst from")
    best = None
    for key, value in values.items():
        if best is None or value > values[best]:
            best = key
    return best


def port_power(waves, pins, vdd):
    """Power into the middle cell, V times I summed over its supply and every signal pin."""
    try:
        power = -vdd * waves["i(vddm)"]
        for pin, net in pins.items():
            power = power + waves[f"v({net}_p)"] * waves[f"i(vp_{pin})"]
    except KeyError as error:
        raise MeasureError(f"no vector {error} in the raw file") from None
    return power


def current_balance(waves, pins):
    """Largest sum of the currents into the middle cell, supply and ground included, against the largest
    supply current; a pin that bypasses its zero-volt source shows here."""
    try:
        total = -waves["i(vddm)"] - waves["i(vssm)"]
        for pin in pins:
            total = total + waves[f"i(vp_{pin})"]
        supply = float(numpy.max(numpy.abs(waves["i(vddm)"])))
    except KeyError as error:
        raise MeasureError(f"no vector {error} in the raw file") from None
    return float(numpy.max(numpy.abs(total))), supply
