import pathlib
import re

import pytest

from char import boolean, cell, deck, liberty, measure, report, results, verilog

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
CORNER = deck.Corner("tt_1p20V_27C", "tt", 1.2, 27)
XOR = CASES / "cpl_xor.toml"
NETLIST = CASES / "cpl_xor.spice"
SLEWS, LOADS = (0.0186,), (0.001, 0.3)


def dual_and():
    return cell.Cell("dual_and", ["A", "B"], ["Y", "Y_N"], {"Y": "A & B", "Y_N": "!(A & B)"}, 2.0,
                     pairs={"A_N": "A", "B_N": "B"}, ports=["A", "A_N", "B", "B_N", "Y", "Y_N", "VDD", "VSS"])


# descriptions

def test_the_logic_runs_over_the_true_inputs():
    xor = cell.load(XOR, netlist=NETLIST)
    assert xor.inputs == ["A", "B"]
    assert xor.input_pins == ["A", "A_N", "B", "B_N"]
    assert xor.ports == ["A", "A_N", "B", "B_N", "Y", "Y_N", "VDD", "VSS"]
    assert len(xor.nodes()) == 4
    assert len(xor.events()) == 8
    assert {event.pin for event in xor.events()} == {"A", "B"}
    assert xor.levels({"A": 1, "B": 0}) == {"A": 1, "A_N": 0, "B": 0, "B_N": 1}


def test_three_pairs_give_eight_states():
    adder = cell.Cell("cpl", ["A", "B", "CI"], ["S", "S_N", "CO", "CO_N"],
                      {"S": "A ^ B ^ CI", "S_N": "!(A ^ B ^ CI)", "CO": "(A & B) | (CI & (A | B))",
                       "CO_N": "!((A & B) | (CI & (A | B)))"}, 8.0,
                      pairs={"A_N": "A", "B_N": "B", "CI_N": "CI"})
    assert adder.input_pins == ["A", "A_N", "B", "B_N", "CI", "CI_N"]
    assert len(adder.nodes()) == 8
    assert len(deck.windows(adder)) == 1 + 24
    for arc in adder.arcs():
        assert not set(dict(arc.side)) & set(adder.pairs)


@pytest.mark.parametrize("case, message", [
    ("pair_unknown_complement.toml", "pair A_N = 'A': A_N is no input of the cell"),
    ("pair_unknown_true.toml", "pair A_N = 'C': C is no input of the cell"),
    ("pair_twice.toml", "pair A_M = 'A': A is paired twice"),
    ("pair_chain.toml", "pair B = 'A_N': A_N is paired twice"),
    ("pair_output.toml", "pair Y_N = 'Y': Y_N is an output, and only inputs are paired"),
    ("pair_output_true.toml", "pair A_N = 'Y': Y is an output"),
    ("pair_self.toml", "pair A = 'A' pairs a pin with itself"),
    ("pair_not_table.toml", "pairs must be a table"),
    ("pair_not_a_name.toml", "give the name of the true input"),
    ("pair_complement_function.toml", "function of Y reads B_N, the complement of B"),
    ("pair_state.toml", "a cell with a \\[state\\] cannot have \\[pairs\\]"),
])
def test_bad_pairs_fail(case, message):
    with pytest.raises(cell.CellError, match=message):
        cell.load(CASES / case)


def test_the_netlist_must_carry_every_complement():
    with pytest.raises(cell.CellError, match="ports A B B_N Y Y_N VDD VSS differ"):
        cell.load(XOR, netlist=CASES / "cpl_xor_no_complement.spice")


# decks

def evaluate(text, params):
    expression = text.strip("{}")
    for name, value in params.items():
        expression = re.sub(rf"\b{name}\b", repr(value), expression)
    if not re.fullmatch(r"[\d.e+\-*/() ]+", expression):
        raise AssertionError(f"cannot evaluate {text}")
    return eval(expression)


def arc_points(text, name):
    params = {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", re.search(r"^\.param (.*)$", text,
                                                                                      re.M).group(1))}
    line = re.search(rf"^{name} \S+ 0 pwl\((.*)\)$", text, re.M).group(1).split()
    return [(evaluate(line[number], params), evaluate(line[number + 1], params))
            for number in range(0, len(line), 2)]


def assert_inverse(true, complement, vdd):
    assert [time for time, _ in true] == [time for time, _ in complement]
    for (_, high), (_, low) in zip(true, complement):
        assert high + low == pytest.approx(vdd, abs=1e-12)
        assert high in (pytest.approx(0.0), pytest.approx(vdd))


def test_the_walk_drives_each_complement_as_the_inverse_of_its_true_input():
    xor = cell.load(XOR, netlist=NETLIST)
    text, plan = deck.arc_deck(xor, CORNER, NETLIST)
    assert len(plan) == 9
    for true, complement in (("va", "va_n"), ("vb", "vb_n")):
        assert_inverse(arc_points(text, true), arc_points(text, complement), 1.2)
    # the true sources are those of the same walk without pairs
    single = cell.Cell("cpl_xor", ["A", "B"], xor.outputs, xor.functions, xor.settle_ns, ports=xor.ports)
    alone, _ = deck.arc_deck(single, CORNER, NETLIST)
    for name in ("va", "vb"):
        assert re.search(rf"^{name} .*$", text, re.M).group(0) == re.search(rf"^{name} .*$", alone, re.M).group(0)
    # each window measures the charge of both rails of the pin that moves
    window = next(window for window in plan if window.pin == "B")
    assert f"meas tran q_{window.index} integ i(vb) " in text
    assert f"meas tran q_{window.index}_b_n integ i(vb_n) " in text
    assert f"q_{window.index}_a_n" not in text


def test_leakage_holds_each_complement_at_the_other_rail():
    xor = cell.load(XOR, netlist=NETLIST)
    text, states = deck.leakage_deck(xor, CORNER, NETLIST)
    assert states == [{"A": 0, "B": 0}, {"A": 1, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 1}]
    blocks = text.split("\nop\n")[:-1]
    assert len(blocks) == 4
    for block, state in zip(blocks, states):
        levels = dict(re.findall(r"^alter v(\w+) dc=(\S+)$", block, re.M))
        for true in ("a", "b"):
            assert float(levels[true]) == pytest.approx(state[true.upper()] * 1.2)
            assert float(levels[true]) + float(levels[f"{true}_n"]) == pytest.approx(1.2)
    assert "i(va_n)*v(a_n)" in text and "i(vb_n)*v(b_n)" in text
    assert "let pin_3_b_n = i(vb_n)" in text


def alter_points(block, name):
    values = re.search(rf"alter @{name}\[pwl\] = \[ (.*?) \]", block).group(1).split()
    return [(float(values[number].rstrip("n")), float(values[number + 1])) for number in range(0, len(values), 2)]


def test_quiet_edges_move_both_rails():
    subject = dual_and()
    quiet = deck.quiet_events(subject)
    sides = {(event.pin, subject.condition(event.before, event.pin)) for event in quiet}
    assert sides == {("A", (("B", 0),)), ("B", (("A", 0),))}
    text, tests = deck.input_energy_deck(subject, CORNER, NETLIST, slews=SLEWS)
    assert "va_n a_n 0 pwl(0 0 1 0)" in text
    blocks = text.split("\ntran ")[:-1]
    assert len(blocks) == len(tests) == 4
    for block in blocks:
        for true in ("va", "vb"):
            assert_inverse(alter_points(block, true), alter_points(block, f"{true}_n"), 1.2)


def test_a_pulse_returns_both_rails():
    # the loader turns down a [state] with [pairs], and the pulse deck still drives each rail as the inverse
    # of the other
    element = cell.Cell("c2", ["A", "B"], ["Q"], {"Q": "IQ"}, 2.0, state={"IQ": "(A & B) | (IQ & (A | B))"},
                        pulses={"A": "low"}, pairs={"A_N": "A"}, ports=["A", "A_N", "B", "Q", "VDD", "VSS"])
    text, tests = deck.pulse_deck(element, CORNER, NETLIST, slews=SLEWS)
    assert tests
    assert "va_n a_n a_n_back pwl(0 0 1 0)" in text
    first = text.split("repeat ")[0]
    assert_inverse(alter_points(first, "va"), alter_points(first, "va_n"), 1.2)
    assert "alter @va_back[pwl] = [ 0 0 $returns 0 $returned 1.2 ]" in first
    assert "alter @va_n_back[pwl] = [ 0 0 $returns 0 $returned -1.2 ]" in first


# measures

def point_values(subject, plan, drop=None):
    width = deck.window_ns(subject, SLEWS[0])
    values = {}
    for window in plan:
        for output in subject.outputs:
            values[f"v_{window.index}_{output.lower()}"] = 1.2 if subject.value(output, window.state) else 0.0
        if window.kind == "settle":
            continue
        start = window.index * width
        values[f"e_{window.index}"] = -1e-15
        values[f"q_{window.index}"] = -2e-15
        for complement in subject.complements(window.pin):
            values[f"q_{window.index}_{complement.lower()}"] = 5e-15
        for output, edge in window.switching:
            times = (0.02, 0.03, 0.05) if edge == "rise" else (0.05, 0.03, 0.02)
            for share, time in zip((20, 50, 80), times):
                values[f"t{share}_{window.index}_{output.lower()}"] = (start + time) * 1e-9
    values.pop(drop, None)
    return values


def test_each_edge_reads_the_charge_of_both_rails():
    xor = cell.load(XOR)
    plan = deck.windows(xor)
    found = measure.point_edges(xor, CORNER, plan, point_values(xor, plan), 0, 0, SLEWS, LOADS, "test", None)
    assert len(found) == 8
    for edge in found:
        assert edge.charge == pytest.approx(2e-3)
        assert edge.charges == {f"{edge.window.pin}_N": pytest.approx(-5e-3)}


def test_a_missing_complement_charge_fails():
    xor = cell.load(XOR)
    plan = deck.windows(xor)
    with pytest.raises(measure.MeasureError, match="no measure q_3_b_n"):
        measure.point_edges(xor, CORNER, plan, point_values(xor, plan, drop="q_3_b_n"), 0, 0, SLEWS, LOADS,
                            "test", None)


def test_leakage_reads_the_current_of_every_rail():
    xor = cell.load(XOR)
    states = list(boolean.states(xor.inputs))
    lines = []
    for index, state in enumerate(states):
        lines += [f"leak_{index} = 1e-10", f"supply_{index} = 1e-10"]
        lines += [f"level_{index}_{output.lower()} = {1.2 * xor.value(output, state)}" for output in xor.outputs]
        lines += [f"pin_{index}_{pin.lower()} = -{number + 1}e-12" for number, pin in enumerate(xor.input_pins)]
    found = measure.read_leakage("\n".join(lines) + "\n", xor, CORNER, states)
    assert found[2].inputs == pytest.approx({"A": 1e-12, "A_N": 2e-12, "B": 3e-12, "B_N": 4e-12})
    with pytest.raises(measure.MeasureError, match="no measure pin_0_a_n"):
        measure.read_leakage("\n".join(line for line in lines if not line.startswith("pin_0_a_n")) + "\n",
                             xor, CORNER, states)


# tables

def synthetic_edges(subject, reverse=False, slews=SLEWS, loads=LOADS):
    """Delays differ by pin, side and edge; each rail's charge differs by pin, side, edge and load."""
    found = []
    for window in deck.windows(subject)[1:]:
        side = sum(window.side.values())
        rise = window.kind == "rise"
        delay = (0.1 if window.pin == "A" else 0.2) + 0.01 * side + (0.001 if rise else 0.002)
        for slew in range(len(slews)):
            for load in range(len(loads)):
                true = (0.003 if rise else 0.006) + 0.0006 * side + 0.0001 * load
                complement = (0.009 if rise else 0.0045) + 0.0009 * side + 0.0002 * load
                found.append(measure.Edge(window, slew, load, {output: delay for output in dict(window.switching)},
                                          {output: 0.05 for output in dict(window.switching)}, 1.0,
                                          true if rise else -true, 10.0,
                                          {name: -complement if rise else complement
                                           for name in subject.complements(window.pin)}))
    if reverse:
        found.reverse()
    return found


def xor_result(reverse=False, slews=SLEWS, loads=LOADS):
    xor = cell.load(XOR)
    leakage = [measure.Leakage(state, 10.0, 8.0, {"Y": 0.0, "Y_N": 0.0}, {}) for state in boolean.states(xor.inputs)]
    return results.CellResult(xor, CORNER, synthetic_edges(xor, reverse, slews, loads), leakage, slews=slews,
                              loads=loads)


def test_a_complement_arc_repeats_its_true_arc_with_the_opposite_sense():
    found = xor_result().timing("Y")
    arcs = {(arc.pin, None if arc.side is None else tuple(arc.side.items())): arc for arc in found}
    assert len(found) == 4 * 3
    for pin in ("A", "B"):
        for side in [key[1] for key in arcs if key[0] == pin]:
            true, complement = arcs[(pin, side)], arcs[(f"{pin}_N", side)]
            assert complement.tables == true.tables
            assert complement.sense == results.OPPOSITE[true.sense]
    assert arcs[("A", (("B", 0),))].sense == "positive_unate"
    assert arcs[("A_N", (("B", 0),))].sense == "negative_unate"
    assert arcs[("A_N", None)].sense == "non_unate"
    # with B high, Y falls as A rises and A_N falls
    assert arcs[("A_N", (("B", 1),))].tables["cell_fall"] == [[pytest.approx(0.111), pytest.approx(0.111)]]
    assert arcs[("A_N", (("B", 1),))].tables["cell_rise"] == [[pytest.approx(0.112), pytest.approx(0.112)]]


def test_a_complement_repeats_the_internal_power_of_its_true_input():
    found = xor_result().power("Y_N")
    groups = {(power.pin, None if power.side is None else tuple(power.side.items())): power for power in found}
    assert len(found) == 4 * 3
    for (pin, side), power in groups.items():
        if pin.endswith("_N"):
            assert power.tables == groups[(pin[:-2], side)].tables


@pytest.mark.parametrize("reverse", [False, True])
def test_each_rail_takes_its_own_charge_with_its_pair_switching(reverse):
    figures = xor_result(reverse).capacitance
    # A rises with A_N falling: A's rise is its own 3 fC and more with B high; A_N's fall is its 9 fC
    assert figures["A"]["rise"] == pytest.approx((0.003 + 0.0036) / 2 / 1.2)
    assert figures["A"]["fall"] == pytest.approx((0.006 + 0.0066) / 2 / 1.2)
    assert figures["A_N"]["fall"] == pytest.approx((0.009 + 0.0099) / 2 / 1.2)
    assert figures["A_N"]["rise"] == pytest.approx((0.0045 + 0.0054) / 2 / 1.2)
    # the ranges span both sides and both loads
    assert figures["A_N"]["fall_range"] == pytest.approx((0.009 / 1.2, 0.0101 / 1.2))
    assert figures["A_N"]["rise_range"] == pytest.approx((0.0045 / 1.2, 0.0056 / 1.2))
    assert figures["A"]["rise_range"] == pytest.approx((0.003 / 1.2, 0.0037 / 1.2))


def test_a_complement_takes_off_its_own_steady_current():
    xor = cell.load(XOR)
    # A_N draws 1 uA at rest wherever A is low, as a restorer on its rail would
    leakage = [measure.Leakage(state, 10.0, 8.0, {"Y": 0.0, "Y_N": 0.0},
                               {"A": 0.0, "A_N": 1e-6 if not state["A"] else 0.0, "B": 0.0, "B_N": 0.0})
               for state in boolean.states(xor.inputs)]
    crossing = SLEWS[0] / deck.RAMP_SHARE / 2
    edges = synthetic_edges(xor)
    for edge in edges:
        if edge.window.pin == "A":
            before = dict(edge.window.before)["A"]
            steady = (1e-6 * crossing * (1 - before) + 1e-6 * (10.0 - crossing) * before) * 1e3
            edge.charges["A_N"] += steady
    found = results.CellResult(xor, CORNER, edges, leakage, slews=SLEWS, loads=LOADS).capacitance
    assert found["A_N"]["fall"] == pytest.approx((0.009 + 0.0099) / 2 / 1.2)
    assert found["A_N"]["rise"] == pytest.approx((0.0045 + 0.0054) / 2 / 1.2)
    assert found["A"]["rise"] == pytest.approx((0.003 + 0.0036) / 2 / 1.2)


def test_a_missing_complement_charge_fails_the_tables():
    xor = cell.load(XOR)
    edges = synthetic_edges(xor)
    for edge in edges:
        edge.charges.pop("B_N", None)
    with pytest.raises(results.ResultError, match="no charge of B_N was measured"):
        results.CellResult(xor, CORNER, edges, xor_result().leakage, slews=SLEWS, loads=LOADS)


def test_a_quiet_edge_is_given_at_the_true_input_alone():
    subject = dual_and()
    leakage = [measure.Leakage(state, 10.0, 8.0, {"Y": 0.0, "Y_N": 0.0}, {})
               for state in boolean.states(subject.inputs)]
    span = SLEWS[0] / deck.RAMP_SHARE + deck.QUIET_NS
    quiet = [measure.Quiet(event, 0, 2.0, span) for event in deck.quiet_events(subject)]
    result = results.CellResult(subject, CORNER, synthetic_edges(subject), leakage, quiet=quiet, slews=SLEWS,
                                loads=LOADS)
    groups = result.input_power("A")
    assert [group.side for group in groups] == [{"B": 0}]
    assert groups[0].tables["rise_power"] == [pytest.approx(2.0 - 8.0 * span * 1e-9)]
    assert result.input_power("A_N") == [] and result.input_power("B_N") == []


def test_complement_arcs_can_be_left_out(monkeypatch):
    monkeypatch.setattr(results, "COMPLEMENT_ARCS", False)
    result = xor_result()
    assert {arc.pin for arc in result.timing("Y")} == {"A", "B"}
    assert {power.pin for power in result.power("Y")} == {"A", "B"}
    assert set(result.capacitance) == {"A", "A_N", "B", "B_N"}


# views

def library():
    result = xor_result(slews=deck.SLEWS, loads=deck.LOADS)
    result.cell.area = 5.0
    return liberty.parse(liberty.render("test_tt", CORNER, [result], "a test"))


def test_the_liberty_names_true_pins_in_its_conditions():
    group = library().one("cell", "cpl_xor")
    leakage = [power.attributes["when"] for power in group.find("leakage_power")]
    assert sorted(leakage) == ["!A&!B", "!A&B", "A&!B", "A&B"]
    output = group.one("pin", "Y")
    assert output.attributes["function"] == "A ^ B"
    for arc in output.find("timing") + output.find("internal_power"):
        assert "_N" not in arc.attributes.get("when", "")
        assert "_N" not in arc.attributes.get("sdf_cond", "")
    senses = {(arc.attributes["related_pin"], arc.attributes.get("when")): arc.attributes["timing_sense"]
              for arc in output.find("timing")}
    assert senses[("B", "A")] == "negative_unate" and senses[("B_N", "A")] == "positive_unate"
    pin = group.one("pin", "A_N")
    assert pin.attributes["direction"] == "input"
    assert float(pin.attributes["fall_capacitance"]) == pytest.approx((0.009 + 0.0099) / 2 / 1.2, rel=1e-5)
    assert [float(value) for value in pin.attributes["fall_capacitance_range"]] == pytest.approx(
        [0.009 / 1.2, 0.0111 / 1.2], rel=1e-5)


def test_the_verilog_view_has_paths_from_both_rails():
    cell_name, text = verilog.render(CASES / "cpl_xor.v.in", library(), "test_tt.lib")
    assert cell_name == "cpl_xor"
    assert "module cpl_xor (A, A_N, B, B_N, Y, Y_N);" in text
    assert "assign Y = A ^ B;" in text
    paths = dict(re.findall(r"^    (.*=> Y\)) = (\(.*\));$", text, re.M))
    assert paths["if (B == 1'b0) (A => Y)"] == paths["if (B == 1'b0) (A_N => Y)"] == "(0.101, 0.102)"
    assert paths["ifnone (B_N => Y)"] == paths["ifnone (B => Y)"]
    assert len(paths) == 12


def test_the_verilog_view_follows_a_liberty_without_complement_arcs(monkeypatch):
    monkeypatch.setattr(results, "COMPLEMENT_ARCS", False)
    _, text = verilog.render(CASES / "cpl_xor.v.in", library(), "test_tt.lib")
    assert "(A => Y)" in text and "(B => Y_N)" in text
    assert "_N =>" not in text


def test_the_levels_report_names_true_pins():
    xor = cell.load(XOR)
    xor.pass_outputs = ["Y"]

    class Result:
        cell, corner = xor, CORNER
        leakage = [measure.Leakage(state, 1.0, 2000.0, {output: 1.2 * xor.value(output, state)
                                                        for output in xor.outputs},
                                   {"A": 1e-6, "A_N": 2e-6, "B": 0.0, "B_N": 0.0})
                   for state in boolean.states(xor.inputs)]

    text = report.render([Result()], "a test")
    levels = [row.split("\n     - ") for row in text.split("power at rest")[0].split("   * - ")[2:]]
    assert [row[2] for row in levels] == ["Y", "Y_N"]
    assert levels[0][3:5] == ["100.00", "!A&B"]
    for row in levels:
        assert "_N" not in row[4] + row[6]
    # power of the inputs counts each rail that is high: A_N's 2 uA where A is low
    assert "   * - !A&!B\n     - 2.000\n     - 2400.0\n     - 1.000\n     - 2.000" in text
    assert "     - A\n     - A_N\n     - B\n     - B_N" in text
