import os
import pathlib
import re
import subprocess

import pytest

from char import lib, liberty, results

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "gefacmp_fa_mirror_1.spice"
TYPICAL = ROOT / "lib" / "gefacmp_tt_1p20V_27C.lib"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def simulate(folder, case, netlist, names, cases="char", **values):
    """Runs a case deck of tests/cases/CASES on an extracted netlist and returns its named figures; values fill
    the deck's other fields."""
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract before the tests")
    deck = (ROOT / "tests" / "cases" / cases / case).read_text()
    deck = deck.format(models=KIT / "models" / "cornerMOSlv.lib", netlist=netlist, **values)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {KIT / 'osdi' / name}\n"
                                                                       for name in ("psp103.osdi",)))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:]
    figures = dict(re.findall(rf"^({'|'.join(names)})\s*=\s*(\S+)", run.stdout, re.M))
    assert set(figures) == set(names), run.stdout[-2000:]
    return {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    """The mirror adder in a deck of its own, with a 2 ps step limit and reltol=1e-4."""
    return simulate(tmp_path_factory.mktemp("second"), "mirror_carry.sp", NETLIST,
                    ["delay_rise", "delay_fall", "leakage"])


def typical_cell():
    return liberty.parse(TYPICAL.read_text()).one("cell", "gefacmp_fa_mirror_1")


def test_carry_delay_agrees_with_a_second_simulation(second):
    carry = [arc for arc in typical_cell().one("pin", "CO").find("timing")
             if arc.attributes["related_pin"] == "CI" and arc.attributes.get("when") == "A&!B"][0]
    rise = carry.one("cell_rise").values()[1][1]
    fall = carry.one("cell_fall").values()[1][1]
    simulated_rise, simulated_fall = second["delay_rise"] * 1e9, second["delay_fall"] * 1e9
    assert rise == pytest.approx(simulated_rise, rel=0.02)
    assert fall == pytest.approx(simulated_fall, rel=0.02)
    # the two edges differ by more than the tolerance, so a swapped edge would fail
    assert abs(simulated_rise - simulated_fall) > 0.04 * simulated_rise


def test_leakage_agrees_with_a_second_simulation(second):
    states = {group.attributes["when"]: float(group.attributes["value"])
              for group in typical_cell().find("leakage_power")}
    assert states["A&!B&CI"] == pytest.approx(second["leakage"] * 1e12, rel=0.01)


PT12 = ROOT / "build" / "extracted" / "gefacmp_fa_pt12_1.spice"
SLOW = ROOT / "lib" / "gefacmp_ss_1p08V_m40C.lib"
LEVELS = ROOT / "doc" / "gefacmp_levels.rst"


@pytest.fixture(scope="module")
def restorer(tmp_path_factory):
    """The 12T adder in a deck of its own at ss_1p08V_m40C, with a 2 ps step limit and reltol=1e-4."""
    return simulate(tmp_path_factory.mktemp("restorer"), "pt12_restorer.sp", PT12,
                    ["level", "current", "after_180", "after_300"])


def report_row(cell, corner, output):
    rows = [row.split("\n     - ") for row in LEVELS.read_text().split("   * - ")[1:]]
    return [row for row in rows if row[:3] == [cell, corner, output]][0]


def test_a_settled_high_and_its_input_current_agree_with_a_second_simulation(restorer):
    row = report_row("gefacmp_fa_pt12_1", "ss_1p08V_m40C", "CO")
    assert row[4].strip() == "A&B&!CI"
    assert float(row[3]) == pytest.approx(restorer["level"] / 1.08 * 100, abs=0.05)
    # the 5.4% that CO stands below VDD is what the test can tell apart from a rail
    assert 100 - float(row[3]) > 1.0
    table = LEVELS.read_text().split("gefacmp_fa_pt12_1 at ss_1p08V_m40C")[1]
    vdd, inputs, current_a = (float(cell.removeprefix("     - ")) for cell in
                              table.split("   * - A&B&!CI\n")[1].split("\n     - ")[:3])
    assert current_a == pytest.approx(restorer["current"] * 1e6, rel=0.01)
    assert inputs == pytest.approx(restorer["current"] * 1.08 * 1e9, rel=0.01)


def test_max_capacitance_ends_where_the_restorer_still_settles_in_the_window(restorer):
    cell = liberty.parse(SLOW.read_text()).one("cell", "gefacmp_fa_pt12_1")
    assert float(cell.one("pin", "CO").attributes["max_capacitance"]) == pytest.approx(0.18)
    window = 0.0186 / 0.6 + 16.0
    # within 2% of VSS inside the window at 0.18 pF, past its end at 0.3 pF
    assert restorer["after_180"] * 1e9 < window < restorer["after_300"] * 1e9


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    """Five 12T adders that propagate a rising carry, at tt_1p20V_27C, as shares of VDD."""
    figures = simulate(tmp_path_factory.mktemp("chain"), "pt12_chain.sp", PT12,
                       ["carry_1", "carry_2", "carry_3", "carry_5"])
    return {name: value / 1.2 for name, value in figures.items()}


# a listed miss: every carry restorer draws its current through the pass devices and the driver ahead of
# it, so that the high falls at each cell (72%, 52% and 6% of VDD after one, two and three when this
# case was written); the 5-bit bench judges the chain
@pytest.mark.xfail(strict=True, reason="finding: the 12T adder's carry high collapses along a propagate chain")
def test_a_propagate_chain_keeps_its_carry_high(chain):
    assert chain["carry_5"] > 0.9


CPL = ROOT / "build" / "extracted" / "gefacmp_fa_cpl_1.spice"

# copies of the CPL adder whose CI and CI_N switch together at the fastest slew, by side state and load
CPL_COPIES = {2: ("A&!B", 0.001), 3: ("!A&B", 0.001), 4: ("!A&!B", 0.001), 5: ("A&B", 0.001),
              6: ("A&!B", 0.3), 7: ("!A&B", 0.3), 8: ("!A&!B", 0.3), 9: ("A&B", 0.3)}
CPL_FIGURES = ["delay_rise", "delay_fall", "delay_n_rise", "delay_n_fall", "leakage"]
CPL_FIGURES += [f"{pin}_{copy}_{edge}" for pin in ("ci", "cin") for copy in CPL_COPIES for edge in ("rise", "fall")]


@pytest.fixture(scope="module")
def cpl(tmp_path_factory):
    """The CPL adder in a deck of its own at tt_1p20V_27C, with a 2 ps step limit and reltol=1e-4."""
    return simulate(tmp_path_factory.mktemp("cpl"), "cpl_carry.sp", CPL, CPL_FIGURES)


def cpl_cell():
    return liberty.parse(TYPICAL.read_text()).one("cell", "gefacmp_fa_cpl_1")


def test_cpl_carry_delay_agrees_with_a_second_simulation(cpl):
    arcs = {arc.attributes["related_pin"]: arc for arc in cpl_cell().one("pin", "CO").find("timing")
            if arc.attributes.get("when") == "A&!B"}
    carry = arcs["CI"]
    assert carry.attributes["timing_sense"] == "positive_unate"
    simulated_rise, simulated_fall = cpl["delay_rise"] * 1e9, cpl["delay_fall"] * 1e9
    assert carry.one("cell_rise").values()[1][1] == pytest.approx(simulated_rise, rel=0.02)
    assert carry.one("cell_fall").values()[1][1] == pytest.approx(simulated_fall, rel=0.02)
    # the two edges differ by more than the tolerance, so a swapped edge would fail
    assert abs(simulated_rise - simulated_fall) > 0.04 * simulated_rise

    if not results.COMPLEMENT_ARCS:
        assert "CI_N" not in arcs
        return
    # CO rises as CI_N falls, and both rails cross 50% at one time
    assert "CI_N" in arcs
    complement = arcs["CI_N"]
    assert complement.attributes["timing_sense"] == "negative_unate"
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert complement.one(name).values() == carry.one(name).values()
    assert complement.one("cell_rise").values()[1][1] == pytest.approx(cpl["delay_n_rise"] * 1e9, rel=0.02)
    assert complement.one("cell_fall").values()[1][1] == pytest.approx(cpl["delay_n_fall"] * 1e9, rel=0.02)


def own_charge(cpl, pin, copy, edge):
    """Charge over swing in fF of a rail's own source on an edge of the pair, its steady current taken off."""
    return abs(cpl[f"{'ci' if pin == 'CI' else 'cin'}_{copy}_{edge}"]) / 1.2 * 1e15


@pytest.mark.parametrize("pin", ["CI", "CI_N"])
def test_cpl_pair_driven_capacitance_agrees_with_a_second_simulation(cpl, pin):
    # char's rise_capacitance and fall_capacitance are the mean over the four side states of the pin's own
    # source at 0.0186 ns and 1 fF, so that mean of copies 2 to 5 is compared; CI_N rises as CI falls
    written = cpl_cell().one("pin", pin).attributes
    other = "CI_N" if pin == "CI" else "CI"
    edges = {"rise": "rise", "fall": "fall"} if pin == "CI" else {"rise": "fall", "fall": "rise"}
    means = {}
    for kind, edge in edges.items():
        light = [own_charge(cpl, pin, copy, edge) for copy in (2, 3, 4, 5)]
        every = [own_charge(cpl, pin, copy, edge) for copy in CPL_COPIES]
        means[kind] = sum(light) / len(light)
        assert float(written[f"{kind}_capacitance"]) * 1e3 == pytest.approx(means[kind], rel=0.03)

        # A&!B at both loads lies in the range, which spans less than 1.88 to 1, so that a range or
        # figure off by a factor of 2 fails
        low, high = (float(value) * 1e3 for value in written[f"{kind}_capacitance_range"])
        assert 1.03 * high < 2 * 0.97 * low
        for copy in (2, 6):
            assert 0.97 * low < own_charge(cpl, pin, copy, edge) < 1.03 * high
        assert low == pytest.approx(min(every), rel=0.03)
        assert high == pytest.approx(max(every), rel=0.03)

        # the complement's charge on the same edge is over a quarter of the pin's own, so a figure with both
        # rails in would fail
        for copy in (2, 3, 4, 5):
            assert own_charge(cpl, other, copy, edge) > 0.25 * own_charge(cpl, pin, copy, edge)
    assert float(written["capacitance"]) * 1e3 == pytest.approx((means["rise"] + means["fall"]) / 2, rel=0.03)


def test_cpl_leakage_agrees_with_a_second_simulation(cpl):
    states = {group.attributes["when"]: float(group.attributes["value"])
              for group in cpl_cell().find("leakage_power")}
    assert states["A&!B&CI"] == pytest.approx(cpl["leakage"] * 1e12, rel=0.01)
    # the state that CI low gives differs by more than the tolerance, so a wrong state would fail
    assert abs(states["A&!B&!CI"] - states["A&!B&CI"]) > 0.02 * states["A&!B&CI"]


def test_cpl_figures_fail_on_a_missing_netlist(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="is missing"):
        simulate(tmp_path, "cpl_carry.sp", tmp_path / "gefacmp_fa_cpl_1.spice", CPL_FIGURES)


def test_cpl_figures_fail_on_a_netlist_without_the_cell(tmp_path):
    netlist = tmp_path / "gefacmp_fa_cpl_1.spice"
    netlist.write_text("* gefacmp_fa_cpl_1, truncated\n.subckt gefacmp_fa_cpl_1 A A_N B\n")
    with pytest.raises(AssertionError):
        simulate(tmp_path, "cpl_carry.sp", netlist, CPL_FIGURES)


@pytest.mark.parametrize("output, error", [
    ("delay_rise = 2.691000e-10\n", AssertionError),
    ("".join(f"{name} = 1.0e-15\n" for name in CPL_FIGURES).replace("leakage = 1.0e-15", "leakage = 3.08e-1O"),
     ValueError),
], ids=["truncated", "unparsed"])
def test_cpl_figures_fail_on_garbled_output(tmp_path, monkeypatch, output, error):
    netlist = tmp_path / "gefacmp_fa_cpl_1.spice"
    netlist.write_text("* stands in for the extracted netlist\n")
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, output, ""))
    with pytest.raises(error):
        simulate(tmp_path, "cpl_carry.sp", netlist, CPL_FIGURES)


LIMITS = ROOT / "signoff" / "gefacmp.limits.toml"

# one edge a row, at 2.5074 ns and 0.001 pF
SLOW_RAMP_ROWS = [
    ("ss_1p08V_125C", "A", "rise", "B&!CI", "S", "fall"),
    ("ss_1p08V_125C", "B", "rise", "A&!CI", "S", "fall"),
    ("tt_1p20V_m40C", "CI", "fall", "A&B", "S", "fall"),
]


def slow_ramp_figure(folder, corner, pin, edge, side, output, output_edge, netlist=PT12):
    corner = [found for found in lib.read_corners(LIMITS) if found.name == corner][0]
    levels = {name.lstrip("!"): 0.0 if name.startswith("!") else corner.vdd for name in side.split("&")}
    start, end = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    levels[pin] = f"pwl(0 {start:g} 1n {start:g} {{1n+ramp}} {end:g})"
    values = {name.lower(): f"{level}" for name, level in levels.items()}
    figures = simulate(folder, "pt12_slow_ramp.sp", netlist, ["delay"], process=corner.process,
                       temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", half=f"{corner.vdd / 2:g}", pin=pin.lower(),
                       edge=edge, output=output.lower(), output_edge=output_edge, **values)
    return figures["delay"] * 1e9


def slowest_ramp_entry(corner, pin, side, output, table):
    cell = liberty.parse((ROOT / "lib" / f"gefacmp_{corner}.lib").read_text()).one("cell", "gefacmp_fa_pt12_1")
    arc = [arc for arc in cell.one("pin", output).find("timing")
           if arc.attributes["related_pin"] == pin and arc.attributes.get("when") == side][0]
    return arc.one(table).values()[-1][0]


@pytest.mark.parametrize("corner, pin, edge, side, output, output_edge", SLOW_RAMP_ROWS)
def test_pass_output_delay_under_the_slowest_ramp_agrees_with_a_converged_simulation(
        tmp_path, corner, pin, edge, side, output, output_edge):
    simulated = slow_ramp_figure(tmp_path, corner, pin, edge, side, output, output_edge)
    written = slowest_ramp_entry(corner, pin, side, output, f"cell_{output_edge}")
    assert written == pytest.approx(simulated, abs=max(0.002, 0.05 * abs(simulated)))


@pytest.mark.parametrize("row", SLOW_RAMP_ROWS[:2])
def test_a_swapped_edge_would_fail_the_slow_ramp_rows(row):
    # S follows CI both ways through its transmission gate, so the third row's edges lie within 1 ps
    corner, pin, _, side, output, output_edge = row
    written = slowest_ramp_entry(corner, pin, side, output, f"cell_{output_edge}")
    other = slowest_ramp_entry(corner, pin, side, output, "cell_rise" if output_edge == "fall" else "cell_fall")
    assert abs(other - written) > 0.5


def test_slow_ramp_figure_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="is missing"):
        slow_ramp_figure(tmp_path, *SLOW_RAMP_ROWS[0], netlist=tmp_path / "gefacmp_fa_pt12_1.spice")
