import pathlib

import pytest

from char import cell, deck, liberty, measure, results

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
C2R = ROOT / "cells" / "gefacmp_c2r_1" / "gefacmp_c2r_1.toml"
C2P = ROOT / "cells" / "gefacmp_c2p_1" / "gefacmp_c2p_1.toml"
CORNER = deck.Corner("tt_1p20V_27C", "tt", 1.2, 27)


def arcs_of(subject):
    return {(arc.pin, arc.side): (arc.sense, tuple(event.kind for event in arc.events)) for arc in subject.arcs()}


def test_the_c_element_with_reset_reaches_ten_nodes_and_its_arcs_name_the_held_state():
    element = cell.load(C2R)
    assert len(element.nodes()) == 10
    assert len(element.events()) == 30
    arcs = arcs_of(element)
    assert arcs[("A", (("B", 1), ("RESET_B", 1), ("Q", 0)))] == ("positive_unate", ("rise",))
    assert arcs[("A", (("B", 0), ("RESET_B", 1), ("Q", 1)))] == ("positive_unate", ("fall",))
    # both edges of the reset move Q with A and B high, and no held state needs naming there
    assert arcs[("RESET_B", (("A", 1), ("B", 1)))] == ("positive_unate", ("rise", "fall"))
    assert ("RESET_B", (("A", 0), ("B", 0))) not in arcs
    assert len(arcs) == 7


def test_the_plus_input_only_raises_q():
    element = cell.load(C2P)
    arcs = arcs_of(element)
    assert arcs == {
        ("A", (("B", 1),)): ("positive_unate", ("rise", "fall")),
        ("A", (("B", 0), ("Q", 1))): ("positive_unate", ("fall",)),
        ("B", (("A", 1), ("Q", 0))): ("positive_unate", ("rise",)),
    }


def test_the_statetable_holds_where_the_inputs_disagree():
    lines = liberty.statetable(cell.load(C2R))
    text = "\n".join(lines)
    assert 'statetable ("A B RESET_B", "IQ")' in text
    for row, result in (("L L H", "L"), ("L H H", "N"), ("H L H", "N"), ("H H H", "H"), ("H H L", "L")):
        assert f"{row} : - : {result}" in text
    assert "direction : internal;" in text


@pytest.mark.parametrize("case, message", [
    ("toggle.toml", "never settles"),
    ("holderless.toml", "no output gives the state IQ"),
    ("state_as_pin.toml", "the state B is named as a pin"),
    ("sideways_pulse.toml", "pulse A = 'sideways'"),
    ("idle_pulse.toml", "no pulse on B leaves a change behind"),
])
def test_bad_state_descriptions_fail(case, message):
    with pytest.raises(cell.CellError, match=message):
        cell.load(CASES / case)


@pytest.mark.parametrize("path", [C2R, C2P])
def test_the_route_takes_every_edge_from_all_low(path):
    element = cell.load(path)
    plan = deck.windows(element)
    node = element.start()
    fresh = set()
    for window in plan[1:]:
        assert window.before == node
        assert window.after == element.step(node, window.pin)
        key = (window.before, window.pin)
        assert window.repeat == (key in fresh)
        fresh.add(key)
        node = window.after
    assert fresh == {(event.before, event.pin) for event in element.events()}


def test_a_held_state_is_prepared_by_one_edge_from_a_set_state():
    element = cell.load(C2P)
    held = element.node({"A": 1, "B": 0}, {"IQ": 1})
    origin, pin = deck.preparation(element, held)
    assert dict(origin) == {"A": 1, "B": 1, "IQ": 1} and pin == "B"
    start = element.start()
    assert deck.preparation(element, start) == (start, None)


def test_the_leakage_deck_sweeps_into_held_states():
    element = cell.load(C2P, netlist=CASES / "c2p.spice")
    text, states = deck.leakage_deck(element, CORNER, CASES / "c2p.spice")
    assert len(states) == 5
    assert text.count("\nop\n") == 3
    assert "dc vb 1.2 0 -0.05" in text and "dc va 0 1.2 0.05" in text
    assert "let leak_4 = -(i(vdd)[last]*1.2 + i(va)[last]*v(a)[last] + i(vb)[last]*v(b)[last])" in text


def test_the_pulse_deck_bisects_each_slew_from_each_held_state():
    element = cell.load(C2R, netlist=CASES / "c2r.spice")
    text, tests = deck.pulse_deck(element, CORNER, CASES / "c2r.spice")
    assert len(tests) == 2 * len(deck.SLEWS)
    assert text.count(f"repeat {deck.PULSE_STEPS}") == len(tests)
    assert "alter @vreset_b_back[pwl] = [ 0 0 $returns 0 $returned 1.2 ]" in text


PULSES = [("RESET_B", 0, "n1"), ("RESET_B", 0, "n2")]


@pytest.mark.parametrize("text, message", [
    ("pulse 0 never\npulse 1 1e-11 2e-11\n", "even the longest pulse"),
    ("pulse 0 1e-11\npulse 1 1e-11 2e-11\n", "has one bound"),
    ("pulse 0 1e-11 x\npulse 1 1e-11 2e-11\n", "is 'x', not a number"),
    ("pulse 0 3e-11 2e-11\npulse 1 1e-11 2e-11\n", "has bounds"),
    ("pulse 0 2e-11 2e-11\npulse 1 1e-11 2e-11\n", "has bounds"),
    ("pulse 0 -1e-12 2e-11\npulse 1 1e-11 2e-11\n", "has bounds"),
    ("pulse 0 1e-11 2e-11\n", "1 of 2 pulse searches are missing"),
    ("pulse 0 1e-11 2e-11\npulse 0 1e-11 2e-11\npulse 1 1e-11 2e-11\n", "given twice"),
    ("pulse 0 1e-11 2e-11\npulse 2 1e-11 2e-11\npulse 1 1e-11 2e-11\n", "never asked for"),
    ("Error: measure v_q find(AT) : out of interval\n", "out of interval"),
])
def test_bad_pulse_output_fails(text, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_pulses(text, PULSES)


def test_quiet_energy_needs_every_measure():
    tests = [("event", 0), ("event", 1)]
    with pytest.raises(measure.MeasureError, match="no measure quiet_1"):
        measure.read_quiet("quiet_0 = -1e-15\n", tests, 1.2)
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_quiet("quiet_0 = -1e-15\nquiet_1 = nan?\n", tests, 1.2)
    found = measure.read_quiet("quiet_0 = -1e-15\nquiet_1 = -2e-15\n", tests, 1.2)
    assert found[1].energy == pytest.approx(2.4e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_pulse_width_is_the_longest_over_held_states(reverse):
    element = cell.load(C2R)
    pulses = [measure.Pulse("RESET_B", slew, "first", 0.09, 0.10) for slew in range(2)]
    pulses += [measure.Pulse("RESET_B", slew, "second", 0.11, 0.12 if slew == 0 else 0.08) for slew in range(2)]
    if reverse:
        pulses.reverse()
    subject = results.CellResult.__new__(results.CellResult)
    subject.cell, subject.slews = element, (0.0186, 0.0966)
    widths = subject.pulse_widths(pulses)
    assert widths["RESET_B"] == pytest.approx([0.12 * results.PULSE_MARGIN, 0.10 * results.PULSE_MARGIN])
    with pytest.raises(results.ResultError, match="not measured at every slew"):
        subject.pulse_widths(pulses[:1])


def test_a_one_dimensional_table_interpolates_and_clamps():
    text = ('library (l) { cell (c) { pin (R) { timing () { fall_constraint (PULSE_7) { '
            'index_1 ("0.1, 0.3"); values ("1.0, 2.0"); } } } } }')
    table = liberty.parse(text).one("cell", "c").one("pin", "R").one("timing").one("fall_constraint")
    assert liberty.interpolate(table, 0.2) == pytest.approx(1.5)
    assert liberty.interpolate(table, 5.0) == pytest.approx(2.0)
    assert liberty.interpolate(table, 0.0) == pytest.approx(1.0)
    wide = liberty.parse(text.replace('values ("1.0, 2.0")', 'values ("1.0, 2.0", "3.0, 4.0")'))
    with pytest.raises(liberty.LibertyError, match="one row"):
        liberty.interpolate(wide.one("cell", "c").one("pin", "R").one("timing").one("fall_constraint"), 0.2)
