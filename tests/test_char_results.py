import pytest

from char import boolean, cell, deck, measure, results

CORNER = deck.Corner("tt_1p20V_27C", "tt", 1.2, 27)
SLEWS, LOADS = (0.0186,), (0.001, 0.3)
HALF_ADDER = cell.Cell("half_adder", ["A", "B"], ["S", "C"], {"S": "A ^ B", "C": "A & B"}, 2.0)
MUX = cell.Cell("mux", ["A", "B", "S"], ["X"], {"X": "(A & !S) | (B & S)"}, 2.0)


def edges(subject, delay=lambda window, load: 0.1, energy=1.0, charge=0.01):
    found = []
    for window in deck.windows(subject)[1:]:
        for load in range(len(LOADS)):
            switching = dict(window.switching)
            found.append(measure.Edge(
                window, 0, load,
                {output: delay(window, load) for output in switching},
                {output: 0.05 for output in switching},
                energy, charge(window, load) if callable(charge) else charge, 10.0))
    return found


def leakage(subject, supply=100.0):
    return [measure.Leakage(state, supply + 1, supply) for state in boolean.states(subject.inputs)]


def quiet(subject, energy=2.0):
    span = SLEWS[0] / deck.RAMP_SHARE + deck.QUIET_NS
    return [measure.Quiet(event, 0, energy, span) for event in deck.quiet_events(subject)]


def result(subject, found, supply=100.0, energy=2.0):
    return results.CellResult(subject, CORNER, found, leakage(subject, supply), quiet=quiet(subject, energy),
                              slews=SLEWS, loads=LOADS)


def slow_in_turn(window, load):
    # with S low, B low is slower at the light load and B high at the heavy one
    if window.pin != "A":
        return 0.1
    if window.side == {"B": 0, "S": 0}:
        return 0.30 if load == 0 else 0.20
    return 0.25 if load == 0 else 0.40


@pytest.mark.parametrize("reverse", [False, True])
def test_the_arc_without_a_condition_takes_the_slowest_side_state(reverse):
    found = edges(MUX, delay=slow_in_turn)
    if reverse:
        found.reverse()
    arcs = result(MUX, found).timing("X")
    from_a = [arc for arc in arcs if arc.pin == "A"]
    assert [arc.side for arc in from_a] == [{"B": 0, "S": 0}, {"B": 1, "S": 0}, None]
    assert from_a[-1].sense == "positive_unate"
    assert from_a[-1].tables["cell_rise"] == [[0.30, 0.40]]
    assert from_a[-1].tables["cell_fall"] == [[0.30, 0.40]]
    assert from_a[0].tables["cell_rise"] == [[0.30, 0.20]]


def test_a_select_pin_with_both_senses_is_non_unate():
    arcs = result(MUX, edges(MUX)).timing("X")
    select = [arc for arc in arcs if arc.pin == "S"]
    assert {arc.sense for arc in select[:-1]} == {"positive_unate", "negative_unate"}
    assert select[-1].sense == "non_unate"


def test_internal_energy_leaves_out_the_load_and_leakage_and_is_shared():
    found = result(HALF_ADDER, edges(HALF_ADDER, energy=1.0), supply=100.0)
    static = 100.0 * 10.0 * 1e-9       # pW over 10 ns, in pJ
    groups = {(power.pin, None if power.side is None else tuple(power.side.items())): power
              for power in found.power("C")}
    # A rising with B high: S falls and C rises, so C's load is taken off and the rest is halved
    carry = groups[("A", (("B", 1),))]
    assert carry.tables["rise_power"][0][1] == pytest.approx((1.0 - static - 0.3 * 1.2 ** 2) / 2)
    assert carry.tables["fall_power"][0][1] == pytest.approx((1.0 - static - 0.3 * 1.2 ** 2) / 2)
    sums = {(power.pin, None if power.side is None else tuple(power.side.items())): power
            for power in found.power("S")}
    # A rising with B low: S alone rises
    assert sums[("A", (("B", 0),))].tables["rise_power"][0][0] == pytest.approx(1.0 - static - 0.001 * 1.44)
    # the mean over side states goes without a condition
    assert sums[("A", None)].tables["fall_power"][0][0] == pytest.approx(
        ((1.0 - static) + (1.0 - static - 0.001 * 1.44) / 2) / 2)


def test_the_load_of_a_pass_output_stays_in_its_internal_energy():
    # S is charged through the cell from an input's driver, C from the supply
    adder = cell.Cell("half_adder", ["A", "B"], ["S", "C"], {"S": "A ^ B", "C": "A & B"}, 2.0, pass_outputs=["S"])
    found = result(adder, edges(adder, energy=1.0), supply=100.0)
    static = 100.0 * 10.0 * 1e-9
    sums = {tuple(power.side.items()): power for power in found.power("S") if power.side is not None}
    assert sums[(("B", 0),)].tables["rise_power"][0][1] == pytest.approx(1.0 - static)
    carries = {tuple(power.side.items()): power for power in found.power("C") if power.side is not None}
    assert carries[(("B", 1),)].tables["rise_power"][0][1] == pytest.approx((1.0 - static - 0.3 * 1.2 ** 2) / 2)


def test_edges_that_switch_no_output_go_to_the_input_pin():
    found = result(MUX, edges(MUX), supply=100.0, energy=2.0)
    groups = found.input_power("A")
    assert [group.side for group in groups] == [{"B": 0, "S": 1}, {"B": 1, "S": 1}]
    span = SLEWS[0] / deck.RAMP_SHARE + deck.QUIET_NS
    assert groups[0].tables["rise_power"] == [pytest.approx(2.0 - 100.0 * span * 1e-9)]
    # the select moves nothing while both data inputs agree
    assert [group.side for group in found.input_power("S")] == [{"A": 0, "B": 0}, {"A": 1, "B": 1}]


def test_input_capacitance_is_charge_over_swing_with_its_ranges():
    def charge(window, load):
        sign = 1 if window.kind == "rise" else -1
        return sign * (0.012 if load == 0 else 0.015) + (0.0006 if window.side.get("B") else 0)
    found = result(HALF_ADDER, edges(HALF_ADDER, charge=charge))
    figures = found.capacitance["A"]
    assert figures["rise"] == pytest.approx((0.012 + 0.0126) / 2 / 1.2)
    assert figures["fall"] == pytest.approx((0.012 - 0.0006 + 0.012) / 2 / 1.2)
    assert figures["rise_range"] == pytest.approx((0.012 / 1.2, 0.0156 / 1.2))
    assert figures["fall_range"] == pytest.approx((0.0114 / 1.2, 0.015 / 1.2))
    assert figures["capacitance"] == pytest.approx((figures["rise"] + figures["fall"]) / 2)


def test_a_missing_index_point_fails():
    found = edges(HALF_ADDER)
    found.pop()
    with pytest.raises(results.ResultError, match="1 of 2 index points"):
        result(HALF_ADDER, found)


def test_missing_leakage_states_fail():
    with pytest.raises(results.ResultError, match="3 leakage states, not 4"):
        results.CellResult(HALF_ADDER, CORNER, edges(HALF_ADDER), leakage(HALF_ADDER)[:3],
                           slews=SLEWS, loads=LOADS)


def test_missing_quiet_edges_fail():
    with pytest.raises(results.ResultError, match="11 edges that move no output were measured, not 12"):
        results.CellResult(MUX, CORNER, edges(MUX), leakage(MUX), quiet=quiet(MUX)[1:], slews=SLEWS, loads=LOADS)


def test_leakage_is_taken_off_before_and_after_the_input_crosses():
    # the node before the edge leaks 100 pW, the node after it 400 pW
    supplies = {(("A", 0), ("B", 1)): 100.0, (("A", 1), ("B", 1)): 400.0}
    states = [measure.Leakage(state, 1.0, supplies.get(tuple(state.items()), 50.0))
              for state in boolean.states(HALF_ADDER.inputs)]
    found = results.CellResult(HALF_ADDER, CORNER, edges(HALF_ADDER, energy=1.0), states, slews=SLEWS, loads=LOADS)
    crossing = SLEWS[0] / 0.6 / 2
    static = (100.0 * crossing + 400.0 * (10.0 - crossing)) * 1e-9
    carry = [power for power in found.power("C") if power.side == {"B": 1}][0]
    assert carry.tables["rise_power"][0][0] == pytest.approx((1.0 - static - 0.001 * 1.44) / 2)


@pytest.mark.parametrize("tables, expected", [
    ([[[1, 5]], [[2, 4]]], [[2, 5]]),
    ([[[2, 4]], [[1, 5]]], [[2, 5]]),
])
def test_pointwise_max_in_both_orders(tables, expected):
    assert results.pointwise_max(tables) == expected


def test_steady_input_current_is_taken_off_the_charge():
    # A draws 2 uA at rest where A and B are high, as a restorer against a pass device would; over a
    # 10 ns span that is 20 fC, far more than the pin's own 12 fC
    states = []
    for state in boolean.states(HALF_ADDER.inputs):
        current = 2e-6 if state == {"A": 1, "B": 1} else 0.0
        states.append(measure.Leakage(state, 1.0, 1.0, {"S": 0.0, "C": 0.0}, {"A": current, "B": 0.0}))
    crossing = SLEWS[0] / deck.RAMP_SHARE / 2

    def charge(window, load):
        steady = 0.0
        if window.side.get("B"):
            steady = 2e-6 * ((10.0 - crossing) if window.kind == "rise" else crossing) * 1e3
        return (0.012 if window.kind == "rise" else -0.012) + steady

    found = results.CellResult(HALF_ADDER, CORNER, edges(HALF_ADDER, charge=charge), states, slews=SLEWS,
                               loads=LOADS)
    figures = found.capacitance["A"]
    assert figures["rise"] == pytest.approx(0.012 / 1.2)
    assert figures["fall"] == pytest.approx(0.012 / 1.2)
    assert figures["rise_range"] == pytest.approx((0.01, 0.01))
