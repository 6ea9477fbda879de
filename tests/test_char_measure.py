import pathlib

import pytest

from char import cell, deck, measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
CORNER = deck.Corner("tt_1p20V_27C", "tt", 1.2, 27)
SLEWS, LOADS = (0.0186,), (0.001,)
INVERTER = cell.load(CASES / "inv.toml", netlist=CASES / "inv.spice")
PLAN = deck.windows(INVERTER)
WIDTH = SLEWS[0] / deck.RAMP_SHARE + INVERTER.settle_ns     # 2.031 ns


def values(**changes):
    """Measures of one index point: Y falls in window 1 and rises in window 2."""
    start_1, start_2 = WIDTH, 2 * WIDTH
    found = {
        "v_0_y": 1.2, "v_1_y": 0.0, "v_2_y": 1.2,
        "e_1": -2e-15, "q_1": -3e-15, "e_2": -6e-15, "q_2": 3.1e-15,
        "t80_1_y": (start_1 + 0.019) * 1e-9, "t50_1_y": (start_1 + 0.030) * 1e-9, "t20_1_y": (start_1 + 0.045) * 1e-9,
        "t20_2_y": (start_2 + 0.020) * 1e-9, "t50_2_y": (start_2 + 0.036) * 1e-9, "t80_2_y": (start_2 + 0.060) * 1e-9,
    }
    found.update(changes)
    return found


def text(measures, begin=True, done=True, extra=()):
    lines = ["Circuit: * char inv tt_1p20V_27C"]
    if begin:
        lines.append("point 0 0 begins")
    lines += [f"{name:<20}=  {value!s}" for name, value in measures.items()]
    lines += list(extra)
    if done:
        lines.append("point 0 0 done")
    return "\n".join(lines) + "\n"


def measured(measures, **kwargs):
    points = measure.read_points(text(measures, **kwargs), SLEWS, LOADS)
    return measure.edges(INVERTER, CORNER, PLAN, points, slews=SLEWS, loads=LOADS)


def test_delay_transition_energy_and_charge():
    fall, rise = measured(values())
    ramp = SLEWS[0] / deck.RAMP_SHARE
    assert fall.window.kind == "rise" and rise.window.kind == "fall"
    # from the input's 50%, half way up its ramp, to the output's 50%
    assert fall.delay["Y"] == pytest.approx(0.030 - ramp / 2)
    assert rise.delay["Y"] == pytest.approx(0.036 - ramp / 2)
    assert fall.transition["Y"] == pytest.approx(0.026)
    assert rise.transition["Y"] == pytest.approx(0.040)
    assert fall.energy == pytest.approx(2e-15 * 1.2 * 1e12)
    assert fall.charge == pytest.approx(3e-3)
    assert rise.charge == pytest.approx(-3.1e-3)


@pytest.mark.parametrize("level, passes", [
    (1.2 * (1 - 0.019), True),
    (1.2 * (1 - 0.021), False),
])
def test_an_output_must_settle_within_two_percent(level, passes):
    measures = values(v_2_y=level)
    if passes:
        measured(measures)
    else:
        with pytest.raises(measure.MeasureError, match="not within 2% of 1.2 V.*raise settle_ns"):
            measured(measures)


@pytest.mark.parametrize("offset, passes", [(-0.001, True), (0.001, False)])
def test_an_edge_must_end_inside_its_window(offset, passes):
    measures = values(t80_2_y=(3 * WIDTH + offset) * 1e-9)
    if passes:
        measured(measures)
    else:
        with pytest.raises(measure.MeasureError, match="crosses after window 2 ends"):
            measured(measures)


def test_crossings_out_of_order_fail():
    with pytest.raises(measure.MeasureError, match="out of order"):
        measured(values(t20_1_y=(WIDTH + 0.010) * 1e-9))


@pytest.mark.parametrize("kwargs, message", [
    ({"done": False}, "never finished; the output is truncated"),
    ({"begin": False, "done": False}, "1 of 1 index points are missing"),
    ({"extra": [" meas tran t50_1_y when v(y)=0.6 fall=1 td=2.031n failed!"]}, "failed!"),
    ({"extra": ["Error: measure  t50_1_y  when(WHEN) : out of interval"]}, "out of interval"),
    ({"extra": ["doAnalyses: TRAN:  Timestep too small; time = 2e-09, timestep = 1.25e-21: cause unrecorded."]},
     "Timestep too small"),
])
def test_truncated_or_failed_output_fails(kwargs, message):
    with pytest.raises(measure.MeasureError, match=message):
        measured(values(), **kwargs)


@pytest.mark.parametrize("name, value, message", [
    ("e_1", "nan", "e_1 is nan"),
    ("q_2", "1.2e-1x5", "not a number"),
])
def test_garbled_numbers_fail(name, value, message):
    with pytest.raises(measure.MeasureError, match=message):
        measured(values(**{name: value}))


def test_a_missing_measure_fails():
    measures = values()
    del measures["t50_2_y"]
    with pytest.raises(measure.MeasureError, match="no measure t50_2_y"):
        measured(measures)


def leakage_text(**changes):
    found = {"leak_0": 2e-10, "supply_0": 1.9e-10, "level_0_y": 1.2, "pin_0_a": 1e-12,
             "leak_1": 3e-10, "supply_1": 2.5e-10, "level_1_y": 1e-6, "pin_1_a": -4e-6}
    found.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in found.items() if value is not None) + "\n"


def test_leakage_of_every_state():
    states = [{"A": 0}, {"A": 1}]
    found = measure.read_leakage(leakage_text(), INVERTER, CORNER, states)
    assert [state.power for state in found] == pytest.approx([200.0, 300.0])
    assert [state.supply for state in found] == pytest.approx([190.0, 250.0])
    # current into the pin is the opposite of the source's own
    assert [state.inputs["A"] for state in found] == pytest.approx([-1e-12, 4e-6])
    assert [state.levels["Y"] for state in found] == pytest.approx([1.2, 1e-6])


@pytest.mark.parametrize("level, passes", [
    (1.2 * 0.901, True), (1.2 * 0.899, False),
])
def test_a_settled_high_may_lie_within_ten_percent_of_its_rail(level, passes):
    text = leakage_text(level_0_y=level)
    if passes:
        measure.read_leakage(text, INVERTER, CORNER, [{"A": 0}, {"A": 1}])
    else:
        with pytest.raises(measure.MeasureError, match="settles at 89.9% of VDD in !A.*loses swing"):
            measure.read_leakage(text, INVERTER, CORNER, [{"A": 0}, {"A": 1}])


@pytest.mark.parametrize("level, passes", [(1.2 * 0.099, True), (1.2 * 0.101, False)])
def test_a_settled_low_may_lie_within_ten_percent_of_its_rail(level, passes):
    text = leakage_text(level_1_y=level)
    if passes:
        measure.read_leakage(text, INVERTER, CORNER, [{"A": 0}, {"A": 1}])
    else:
        with pytest.raises(measure.MeasureError, match="settles at 10.1% of VDD in A"):
            measure.read_leakage(text, INVERTER, CORNER, [{"A": 0}, {"A": 1}])


@pytest.mark.parametrize("changes, message", [
    ({"leak_1": None}, "no measure leak_1"),
    ({"supply_0": -1e-12}, "leakage in !A is"),
    ({"level_1_y": 0.13}, "Y settles at 10.8% of VDD in A"),
    ({"pin_1_a": None}, "no measure pin_1_a"),
    ({"pin_0_a": "1e-3e"}, "not a number"),
    ({"leak_0": "inf"}, "leak_0 is inf"),
])
def test_bad_leakage_fails(changes, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_leakage(leakage_text(**changes), INVERTER, CORNER, [{"A": 0}, {"A": 1}])


# windows judged against the levels at rest, and the load index of a pass output

SETTLED = {(("A", 0),): {"Y": 1.08}, (("A", 1),): {"Y": 0.0}}


@pytest.mark.parametrize("level, passes", [(1.08 - 0.023, True), (1.08 - 0.025, False), (1.08 + 0.023, True),
                                           (1.08 + 0.025, False)])
def test_an_output_settles_at_its_level_at_rest(level, passes):
    # 2% of 1.2 V is 24 mV, about the rest level of 1.08 V rather than the rail
    points = measure.read_points(text(values(v_0_y=level, v_2_y=level)), SLEWS, LOADS)
    if passes:
        measure.edges(INVERTER, CORNER, PLAN, points, slews=SLEWS, loads=LOADS, settled=SETTLED)
    else:
        with pytest.raises(measure.MeasureError, match="not within 2% of 1.08 V"):
            measure.edges(INVERTER, CORNER, PLAN, points, slews=SLEWS, loads=LOADS, settled=SETTLED)


MISS = "Error: measure  t20_1_y  when(WHEN) : out of interval"
TWO_SLEWS, THREE_LOADS = (0.0186, 0.0966), (0.001, 0.0234, 0.039)


def grid_text(failing):
    """Every point of two slews and three loads; failing maps a point to its trouble."""
    lines = []
    for slew_index, slew in enumerate(TWO_SLEWS):
        width = slew / deck.RAMP_SHARE + INVERTER.settle_ns
        for load_index in range(len(THREE_LOADS)):
            start_1, start_2 = width, 2 * width
            measures = values(**{
                "t80_1_y": (start_1 + 0.019) * 1e-9, "t50_1_y": (start_1 + 0.030) * 1e-9,
                "t20_1_y": (start_1 + 0.045) * 1e-9, "t20_2_y": (start_2 + 0.020) * 1e-9,
                "t50_2_y": (start_2 + 0.036) * 1e-9, "t80_2_y": (start_2 + 0.060) * 1e-9})
            trouble = failing.get((slew_index, load_index))
            if trouble == "miss":
                del measures["t20_1_y"]
            elif trouble == "late":
                measures["v_2_y"] = 0.9
            elif trouble == "lost":
                del measures["e_2"]
            lines.append(f"point {slew_index} {load_index} begins")
            lines += [f"{name} = {value}" for name, value in measures.items()]
            if trouble == "miss":
                lines.append(MISS)
            lines.append(f"point {slew_index} {load_index} done")
    return "\n".join(lines) + "\n"


def passed(failing):
    points = measure.read_points(grid_text(failing), TWO_SLEWS, THREE_LOADS, missed=True)
    return measure.pass_edges(INVERTER, CORNER, PLAN, points, slews=TWO_SLEWS, loads=THREE_LOADS)


def test_a_missed_crossing_fails_a_cell_without_pass_outputs():
    with pytest.raises(measure.MeasureError, match="out of interval"):
        measure.read_points(grid_text({(0, 2): "miss"}), TWO_SLEWS, THREE_LOADS)


def test_every_load_is_kept_when_every_edge_crosses_and_settles():
    edges, kept, reason = passed({})
    assert kept == 3 and reason is None and len(edges) == 2 * 3 * 2


@pytest.mark.parametrize("failing, kept", [
    ({(0, 2): "miss"}, 2),
    ({(1, 1): "late"}, 1),
    # the lower of two failing loads ends the index, in either slew order
    ({(0, 2): "late", (1, 1): "miss"}, 1),
    ({(0, 1): "miss", (1, 2): "late"}, 1),
])
def test_the_load_index_ends_before_the_first_failing_load(failing, kept):
    edges, found, reason = passed(failing)
    assert found == kept
    assert {edge.load for edge in edges} == set(range(kept))
    assert reason


def test_a_pass_output_that_fails_at_the_smallest_load_fails():
    with pytest.raises(measure.MeasureError, match="even the smallest load fails"):
        passed({(1, 0): "late"})


def test_a_missing_measure_at_a_heavy_load_fails_rather_than_ending_the_index():
    with pytest.raises(measure.MeasureError, match="no measure e_2"):
        passed({(1, 2): "lost"})


def test_other_trouble_still_fails_with_missed_crossings_allowed():
    text = grid_text({}).replace("point 1 1 done", "doAnalyses: TRAN:  Timestep too small\npoint 1 1 done")
    with pytest.raises(measure.MeasureError, match="Timestep too small"):
        measure.read_points(text, TWO_SLEWS, THREE_LOADS, missed=True)
