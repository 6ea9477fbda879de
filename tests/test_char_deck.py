import dataclasses
import pathlib
import re

import pytest

from char import cell, deck

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
SLOW = deck.Corner("ss_1p08V_m40C", "ss", 1.08, -40)


@pytest.mark.parametrize("count", [1, 2, 3, 4])
def test_the_walk_toggles_every_input_once_from_every_state(count):
    inputs = [f"I{number}" for number in range(count)]
    path = deck.walk(inputs)
    assert len(path) == count * 2 ** count
    assert len(set(path)) == len(path)
    state = (0,) * count
    for before, pin in path:
        assert before == state
        state = tuple(value ^ (position == pin) for position, value in enumerate(before))
    assert state == (0,) * count


def test_every_arc_of_the_mirror_has_both_edges_in_the_walk():
    adder = cell.load(ROOT / "cells" / "gefacmp_fa_mirror_1" / "gefacmp_fa_mirror_1.toml")
    plan = deck.windows(adder)
    assert plan[0].kind == "settle" and plan[0].state == {"A": 0, "B": 0, "CI": 0}
    seen = {(window.pin, tuple(window.side.items()), window.kind) for window in plan[1:]}
    for arc in adder.arcs():
        assert (arc.pin, arc.side, "rise") in seen
        assert (arc.pin, arc.side, "fall") in seen
    # CI rising with A high and B low lifts both outputs' opposite: S falls, CO rises
    window = next(w for w in plan if w.pin == "CI" and w.kind == "rise" and w.side == {"A": 1, "B": 0})
    assert dict(window.switching) == {"S": "fall", "CO": "rise"}


def test_the_arc_deck_runs_every_index_point_at_the_corner(monkeypatch):
    inverter = cell.load(CASES / "inv.toml", netlist=CASES / "inv.spice")
    text, plan = deck.arc_deck(inverter, SLOW, CASES / "inv.spice")
    assert len(re.findall(r"^tran ", text, re.M)) == len(deck.SLEWS) * len(deck.LOADS)
    assert re.search(r"^\.lib \S+/cornerMOSlv\.lib mos_ss$", text, re.M)
    assert "\n.temp -40\n" in text
    assert ".param vdd=1.08 " in text
    assert len(re.findall(r"^alterparam ramp=", text, re.M)) == len(deck.SLEWS) - 1
    assert "alter cl_y = 3e-13" in text
    assert "xc a y vdd 0 inv" in text
    # the slowest ramp runs from 0 to 100% in slew / 0.6
    assert f"alterparam ramp={deck.SLEWS[-1] / 0.6 * 1e-9:.6g}" in text


def test_a_pass_output_walk_tightens_reltol_with_the_slew():
    inverter = cell.load(CASES / "inv.toml", netlist=CASES / "inv.spice")
    passing = dataclasses.replace(inverter, pass_outputs=["Y"])
    assert [deck.reltol(inverter, slew) for slew in deck.SLEWS] == [1e-3] * len(deck.SLEWS)
    assert [deck.reltol(passing, slew) for slew in (1.3, 1.3001)] == [1e-4, 1e-5]
    assert [deck.reltol(passing, slew) for slew in deck.SLEWS] == [1e-4] * 6 + [1e-5]

    # every transient runs at the reltol of its own slew
    text, _ = deck.arc_deck(passing, SLOW, CASES / "inv.spice")
    found = re.findall(r"^option reltol=(\S+)\ntran ", text, re.M)
    assert found == [f"{deck.reltol(passing, slew):g}" for slew in deck.SLEWS for _ in deck.LOADS]
    assert len(re.findall(r"^tran ", text, re.M)) == len(found)


def test_a_deck_needs_the_kit(monkeypatch):
    inverter = cell.load(CASES / "inv.toml", netlist=CASES / "inv.spice")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(deck.DeckError, match="PDK_ROOT is not set"):
        deck.arc_deck(inverter, SLOW, CASES / "inv.spice")
    monkeypatch.setenv("PDK_ROOT", str(CASES))
    with pytest.raises(deck.DeckError, match="no ihp-sg13g2 ngspice models"):
        deck.spiceinit()


def test_a_deck_needs_the_netlist():
    inverter = cell.load(CASES / "inv.toml", netlist=CASES / "inv.spice")
    with pytest.raises(deck.DeckError, match="no such netlist"):
        deck.leakage_deck(inverter, SLOW, CASES / "missing.spice")


def test_a_deck_needs_the_port_order():
    inverter = cell.load(CASES / "inv.toml")
    with pytest.raises(deck.DeckError, match="port order"):
        deck.arc_deck(inverter, SLOW, CASES / "inv.spice")


def test_leakage_counts_the_input_drivers():
    inverter = cell.load(CASES / "inv.toml", netlist=CASES / "inv.spice")
    text, states = deck.leakage_deck(inverter, SLOW, CASES / "inv.spice")
    assert states == [{"A": 0}, {"A": 1}]
    assert "let leak_1 = -(i(vdd)*1.08 + i(va)*v(a))" in text
    assert "let supply_1 = -i(vdd)*1.08" in text
