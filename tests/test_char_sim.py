import os
import pathlib
import re
import subprocess

import pytest

from char import liberty

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "gefacmp_fa_mirror_1.spice"
TYPICAL = ROOT / "lib" / "gefacmp_tt_1p20V_27C.lib"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def simulate(folder, case, netlist, names):
    """Runs a case deck of tests/cases/char on an extracted netlist and returns its named figures."""
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract before the tests")
    deck = (ROOT / "tests" / "cases" / "char" / case).read_text()
    deck = deck.format(models=KIT / "models" / "cornerMOSlv.lib", netlist=netlist)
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
