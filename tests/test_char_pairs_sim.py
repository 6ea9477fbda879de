import pathlib
import re

import pytest

from char import cell, lib, liberty, report
from test_char_pairs import arc_points, assert_inverse
from test_char_sim import simulate

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
NETLIST = CASES / "cpl_xor.spice"

# charge of each rail of A at the fastest slew in the second simulation: copies 1 and 2 have B low, 3 and 4
# B high, at 1 fF and 300 fF
COPIES = {1: (0, 0), 2: (0, 6), 3: (1, 0), 4: (1, 6)}
FIGURES = [f"{pin}_{copy}_{edge}" for pin in ("a", "an") for copy in COPIES for edge in ("rise", "fall")]


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """char on the dual-rail CPL XOR at tt_1p20V_27C."""
    folder = tmp_path_factory.mktemp("cpl_xor")
    xor = cell.load(CASES / "cpl_xor.toml", netlist=NETLIST)
    corner, = lib.read_corners(ROOT / "signoff" / "gefacmp.limits.toml", ["tt_1p20V_27C"])
    result = lib.characterise(xor, corner, NETLIST, folder, lib.Progress(1))
    group = liberty.parse(liberty.render("cpl_xor_tt", corner, [result], "a test")).one("cell", "cpl_xor")
    return folder, result, group, report.render([result], "a test")


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    """The CPL XOR in a deck of its own, with a 2 ps step limit and reltol=1e-4, in C."""
    return simulate(tmp_path_factory.mktemp("second"), "cpl_xor_charge.sp", NETLIST, FIGURES)


def test_every_deck_drives_each_complement_as_the_inverse_of_its_true_input(run):
    folder = run[0]
    text = (folder / "arcs" / "deck.sp").read_text()
    for true in ("va", "vb"):
        assert_inverse(arc_points(text, true), arc_points(text, f"{true}_n"), 1.2)
    leakage = (folder / "leakage" / "deck.sp").read_text()
    for block in leakage.split("\nop\n")[:-1]:
        levels = {name: float(value) for name, value in re.findall(r"^alter v(\w+) dc=(\S+)$", block, re.M)}
        assert levels["a"] + levels["a_n"] == pytest.approx(1.2)
        assert levels["b"] + levels["b_n"] == pytest.approx(1.2)
    assert not (folder / "quiet").exists() and not (folder / "pulse").exists()


def test_both_rails_of_a_pair_give_equal_tables_and_opposite_senses(run):
    group = run[2]
    for output in ("Y", "Y_N"):
        arcs = {(arc.attributes["related_pin"], arc.attributes.get("when")): arc
                for arc in group.one("pin", output).find("timing")}
        assert len(arcs) == 4 * 3
        for (pin, when), arc in arcs.items():
            if pin.endswith("_N"):
                continue
            other = arcs[(f"{pin}_N", when)]
            assert {"positive_unate": "negative_unate", "negative_unate": "positive_unate",
                    "non_unate": "non_unate"}[arc.attributes["timing_sense"]] == other.attributes["timing_sense"]
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                assert other.one(name).values() == arc.one(name).values()
    arc = [arc for arc in group.one("pin", "Y").find("timing")
           if arc.attributes["related_pin"] == "A_N" and arc.attributes.get("when") == "!B"][0]
    assert arc.attributes["timing_sense"] == "negative_unate"


def test_leakage_holds_the_four_legal_states(run):
    group = run[2]
    states = sorted(power.attributes["when"] for power in group.find("leakage_power"))
    assert states == ["!A&!B", "!A&B", "A&!B", "A&B"]


def own_charge(result, pin, side, kind, load):
    """Charge over swing in fF of one rail on one edge of A at the fastest slew, as char takes it."""
    edge = [edge for edge in result.event("A", {"B": side}, kind) if edge.slew == 0 and edge.load == load][0]
    moved = edge.charge if pin == "A" else edge.charges[pin]
    return abs(moved - result.steady_charge(edge, pin)) / 1.2 * 1e3


def simulated(second, pin, copy, edge):
    return abs(second[f"{'a' if pin == 'A' else 'an'}_{copy}_{edge}"]) / 1.2 * 1e15


@pytest.mark.parametrize("pin", ["A", "A_N"])
def test_each_rail_charge_agrees_with_a_second_simulation_at_both_loads(run, second, pin):
    result = run[1]
    for copy, (side, load) in COPIES.items():
        for kind in ("rise", "fall"):
            assert own_charge(result, pin, side, kind, load) == pytest.approx(simulated(second, pin, copy, kind),
                                                                              rel=0.03)


def test_the_pair_driven_capacitance_agrees_with_a_second_simulation(run, second):
    group, figures = run[2], {}
    for pin in ("A", "A_N"):
        # A_N rises as A falls
        edges = {"rise": "rise", "fall": "fall"} if pin == "A" else {"rise": "fall", "fall": "rise"}
        written = group.one("pin", pin).attributes
        for kind, edge in edges.items():
            light = [simulated(second, pin, copy, edge) for copy in (1, 3)]
            every = [simulated(second, pin, copy, edge) for copy in COPIES]
            figures[(pin, kind)] = sum(light) / 2
            assert float(written[f"{kind}_capacitance"]) * 1e3 == pytest.approx(sum(light) / 2, rel=0.03)
            low, high = (float(value) * 1e3 for value in written[f"{kind}_capacitance_range"])
            assert low == pytest.approx(min(every), rel=0.03)
            assert high == pytest.approx(max(every), rel=0.03)
    # the rails and the edges differ by more than the tolerance, so that a swapped rail or edge would fail
    assert figures[("A_N", "fall")] > 1.1 * figures[("A", "fall")]
    assert figures[("A", "fall")] > 1.5 * figures[("A", "rise")]
    assert figures[("A_N", "fall")] > 1.5 * figures[("A_N", "rise")]


def test_the_levels_report_lists_both_outputs_in_true_states(run):
    text = run[3]
    rows = [row.split("\n     - ") for row in text.split("   * - ")[2:]]
    assert [row[2] for row in rows] == ["Y", "Y_N"]
    for row in rows:
        assert row[4].strip() in ("!A&B", "A&!B", "!A&!B", "A&B")
        assert row[6].strip() in ("!A&B", "A&!B", "!A&!B", "A&B")
