import pathlib

import pytest

from char import boolean, cell

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
MIRROR = ROOT / "cells" / "gefacmp_fa_mirror_1" / "gefacmp_fa_mirror_1.toml"


@pytest.mark.parametrize("text, values, expected", [
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, False),
    ("A | B & C", {"A": 1, "B": 0, "C": 0}, True),
    ("(A | B) & C", {"A": 1, "B": 0, "C": 0}, False),
    ("A ^ B ^ CI", {"A": 1, "B": 1, "CI": 1}, True),
    ("!A & B", {"A": 0, "B": 1}, True),
    ("~A", {"A": 1}, False),
    ("A ^ B & C", {"A": 1, "B": 1, "C": 0}, True),
    ("1 & !0", {}, True),
])
def test_expressions_follow_liberty_precedence(text, values, expected):
    assert boolean.evaluate(boolean.parse(text), values) is expected


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A $ B", "A B", "!", "A | )"])
def test_garbled_expressions_fail(text):
    with pytest.raises(boolean.ExpressionError):
        boolean.parse(text)


def test_an_unassigned_name_fails():
    with pytest.raises(boolean.ExpressionError, match="no value for C"):
        boolean.evaluate(boolean.parse("A & C"), {"A": 1})


def test_conditions_are_written_in_liberty_and_verilog_forms():
    state = {"B": 0, "CI": 1}
    assert boolean.when(state) == "!B&CI"
    assert boolean.sdf_cond(state) == "B == 1'b0 && CI == 1'b1"


def test_mirror_arcs_and_senses():
    adder = cell.load(MIRROR)
    arcs = adder.arcs()
    assert len([arc for arc in arcs if arc.output == "S"]) == 12
    assert len([arc for arc in arcs if arc.output == "CO"]) == 6
    carry = {(arc.pin, arc.side): arc.sense for arc in arcs if arc.output == "CO"}
    assert set(carry.values()) == {"positive_unate"}
    assert (("CI", (("A", 1), ("B", 0)))) in carry
    assert (("CI", (("A", 1), ("B", 1)))) not in carry
    sums = {arc.side: arc.sense for arc in arcs if arc.output == "S" and arc.pin == "A"}
    assert sums[(("B", 0), ("CI", 0))] == "positive_unate"
    assert sums[(("B", 1), ("CI", 0))] == "negative_unate"


def test_mirror_takes_its_area_and_ports_from_its_views():
    adder = cell.load(MIRROR, lef=ROOT / "lef" / "gefacmp_fa_mirror_1.lef")
    assert adder.area == pytest.approx(8.16 * 3.78)
    inverter = cell.load(CASES / "inv.toml", lef=CASES / "inv.lef", netlist=CASES / "inv.spice")
    assert inverter.ports == ["A", "Y", "VDD", "VSS"]
    assert inverter.area == pytest.approx(1.44 * 3.78)


@pytest.mark.parametrize("case, message", [
    ("missing.toml", "no such file"),
    ("garbled.toml", "garbled.toml"),
    ("unknown_key.toml", "unknown key drive"),
    ("no_function.toml", "no function"),
    ("stray_pin.toml", "reads D, which is no input"),
    ("bad_expression.toml", "function of Y"),
    ("idle_input.toml", "input B never changes an output"),
    ("extra_output.toml", "functions are given for"),
    ("stray_pass_output.toml", "pass_outputs names Z, which is no output"),
])
def test_bad_descriptions_fail(case, message):
    with pytest.raises(cell.CellError, match=message):
        cell.load(CASES / case)


@pytest.mark.parametrize("netlist, message", [
    ("missing.spice", "no such netlist; run make extract"),
    ("wrong_ports.spice", "ports A Z VDD VSS differ"),
    ("no_ends.spice", "has no .ends"),
])
def test_netlists_that_do_not_fit_fail(netlist, message):
    with pytest.raises(cell.CellError, match=message):
        cell.load(CASES / "inv.toml", netlist=CASES / netlist)


@pytest.mark.parametrize("lef, message", [
    ("missing.lef", "no such LEF"),
    ("no_size.lef", "has no SIZE"),
])
def test_lefs_without_a_size_fail(lef, message):
    with pytest.raises(cell.CellError, match=message):
        cell.load(CASES / "inv.toml", lef=CASES / lef)


def test_a_lef_without_the_cell_fails():
    with pytest.raises(cell.CellError, match="no MACRO inv"):
        cell.load(CASES / "inv.toml", lef=ROOT / "lef" / "gefacmp_fa_mirror_1.lef")
