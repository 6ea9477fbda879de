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
    found = {"leak_0": 2e-10, "supply_0": 1.9e-10, "level_0_y": 1.2,
             "leak_1": 3e-10, "supply_1": 2.5e-10, "level_1_y": 1e-6}
    found.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in found.items() if value is not None) + "\n"


def test_leakage_of_every_state():
    states = [{"A": 0}, {"A": 1}]
    found = measure.read_leakage(leakage_text(), INVERTER, CORNER, states)
    assert [state.power for state in found] == pytest.approx([200.0, 300.0])
    assert [state.supply for state in found] == pytest.approx([190.0, 250.0])


@pytest.mark.parametrize("changes, message", [
    ({"leak_1": None}, "no measure leak_1"),
    ({"supply_0": -1e-12}, "leakage in !A is"),
    ({"level_1_y": 0.03}, "Y is at 0.03 V in A"),
    ({"leak_0": "inf"}, "leak_0 is inf"),
])
def test_bad_leakage_fails(changes, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_leakage(leakage_text(**changes), INVERTER, CORNER, [{"A": 0}, {"A": 1}])
