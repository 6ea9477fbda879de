import pathlib
import re

import pytest

from block import netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCE = ROOT / "block" / "gefacmp_dr_add4.v"
FINAL = ROOT / "tests" / "fixtures" / "block" / "gefacmp_dr_add4.instances"
CASES = ROOT / "tests" / "cases" / "block"
PORT_BUFFERS = [f"input{number}" for number in range(1, 10)]


def final_copy(tmp_path, *edits, drop=(), extra=()):
    """The fixture's instance list with lines replaced, dropped by instance name, and added."""
    lines = FINAL.read_text().splitlines()
    for old, new in edits:
        hits = [index for index, line in enumerate(lines) if re.search(old, line)]
        assert len(hits) == 1, old
        lines[hits[0]] = re.sub(old, new, lines[hits[0]])
    for name in drop:
        kept = [line for line in lines if line.split()[0] != name]
        assert len(kept) == len(lines) - 1, name
        lines = kept
    path = tmp_path / "final.instances"
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return path


def source_copy(tmp_path, old, new):
    text = SOURCE.read_text()
    assert text.count(old) == 1
    path = tmp_path / "block.v"
    path.write_text(text.replace(old, new))
    return path


def line_of(path, text):
    return next(number for number, line in enumerate(path.read_text().splitlines(), 1) if text in line)


def fails(source, final, *reasons):
    outcome = netlist.check(source, final)
    assert not outcome.passed
    for reason in reasons:
        assert any(reason in error for error in outcome.errors), (reason, outcome.errors)
    return outcome


def refused(source, final, *words):
    with pytest.raises(netlist.NetlistError) as error:
        netlist.check(source, final)
    for word in words:
        assert word in str(error.value)
    assert netlist.main(["--source", str(source), "--instances", str(final)]) == 1


# the fixture of the flow

def test_fixture_keeps_every_instance_and_net():
    outcome = netlist.check(SOURCE, FINAL)
    assert outcome.errors == []
    assert outcome.kept == 70
    counts = {group: len(names) for group, names in outcome.groups.items()}
    assert counts == {"decap": 155, "fill": 54, "tie": 0, "antenna": 0, "port buffers": 9, "other": 0}
    assert outcome.groups["port buffers"] == PORT_BUFFERS
    assert outcome.details["input9"] == "sg13g2_buf_1 on ci_f"


def test_fixture_summary_line(capsys):
    assert netlist.main(["--source", str(SOURCE), "--instances", str(FINAL)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "  input1 sg13g2_buf_1 on a_f[0]" in lines
    assert lines[-1] == ("netlist: 70 instances kept with their masters, connectivity unchanged; "
                         "added 155 decap, 54 fill, 9 port buffers")


def test_every_source_instance_is_in_the_fixture():
    source = netlist.read_source(SOURCE)
    final = netlist.read_instances(FINAL)
    assert len(source.instances) == 70 and len(final) == 288
    assert set(source.instances) <= set(final)


# instances and masters

def test_removed_instance_fails(tmp_path, capsys):
    final = final_copy(tmp_path, drop=["u_cpl2"])
    fails(SOURCE, final, "u_cpl2 (gefacmp_fa_cpl_1) is missing")
    assert netlist.main(["--source", str(SOURCE), "--instances", str(final)]) == 1
    assert "u_cpl2 (gefacmp_fa_cpl_1) is missing" in capsys.readouterr().err


def test_changed_master_fails(tmp_path):
    final = final_copy(tmp_path, (r"^u_mirror1 gefacmp_fa_mirror_1 ", "u_mirror1 gefacmp_fa_pt12_1 "))
    outcome = fails(SOURCE, final, "u_mirror1 is gefacmp_fa_pt12_1 in the final netlist, gefacmp_fa_mirror_1 in the source")
    assert outcome.kept == 69


def test_removed_delay_cells_fail(tmp_path):
    final = final_copy(tmp_path, (r"^u_go (\S+) A=delay\\\[1\\\]", r"u_go \1 A=in_done\\[7\\]"),
                       drop=["u_delay0", "u_delay1"])
    fails(SOURCE, final, "u_delay0 (sg13g2_dlygate4sd3_1) is missing", "u_delay1 (sg13g2_dlygate4sd3_1) is missing",
          "final net in_done[7] joins source nets delay[1], in_done[7]")


# connectivity

def test_buffer_on_a_carry_net_fails(tmp_path):
    final = final_copy(tmp_path, (r"^(u_pt2 .*) CI=pc\\\[1\\\]", r"\1 CI=net99"),
                       extra=[r"rebuffer1 sg13g2_buf_1 A=pc\[1\] X=net99"])
    fails(SOURCE, final, "source net pc[1] is split over net99, pc[1]",
          "added instance rebuffer1 (sg13g2_buf_1) is no fill, decap, tie, antenna or port buffer")


def test_short_between_two_nets_fails(tmp_path):
    final = final_copy(tmp_path, (r"CO=mc\\\[0\\\]", r"CO=pc\\[0\\]"), (r"CI=mc\\\[0\\\]", r"CI=pc\\[0\\]"))
    fails(SOURCE, final, "final net pc[0] joins source nets mc[0], pc[0]")


def test_unconnected_pin_fails(tmp_path):
    final = final_copy(tmp_path, (r"CI_N=c_n\\\[1\\\]", "CI_N=-"))
    fails(SOURCE, final, "u_cpl1 pin CI_N is unconnected")


def test_missing_pin_fails(tmp_path):
    final = final_copy(tmp_path, (r"^(u_en_t2 .*) B_N=go", r"\1"))
    outcome = fails(SOURCE, final, "u_en_t2 pin B_N is missing from the final netlist")
    assert len(outcome.errors) == 1


def test_extra_connected_pin_fails(tmp_path):
    final = final_copy(tmp_path, (r"^(u_go .*)$", r"\1 Z=go"))
    fails(SOURCE, final, "u_go pin Z is on go in the final netlist, not connected in the source")


def test_swapped_port_nets_fail(tmp_path):
    # the partition of pins is unchanged; only the port check sees it
    final = final_copy(tmp_path, (r"^(u_mirror0 .*) A=x\[0\]", r"\1 A=x[1]"), (r"^(u_mirror1 .*) A=x\[1\]", r"\1 A=x[0]"),
                       (r"^(u_pt0 .*) A=x\[0\]", r"\1 A=x[1]"), (r"^(u_pt1 .*) A=x\[1\]", r"\1 A=x[0]"))
    outcome = fails(SOURCE, final, "source port net x[0] is on port x[1]", "source port net x[1] is on port x[0]")
    assert not any("split" in error or "joins" in error for error in outcome.errors)


def test_port_buffer_on_another_port_fails(tmp_path):
    final = final_copy(tmp_path, (r"^input1 sg13g2_buf_1 A=a_f\[0\]", "input1 sg13g2_buf_1 A=a_f[1]"))
    outcome = fails(SOURCE, final, "source port net a_f[0] is on port a_f[1]")
    assert len(outcome.errors) == 1


def test_internal_net_on_a_port_fails(tmp_path):
    final = final_copy(tmp_path, (r"^(u_go .*) X=go", r"\1 X=spare"),
                       *[(rf"^(u_en_{rail}{bit} .*) B_N=go", r"\1 B_N=spare") for rail in "tf" for bit in range(5)],
                       extra=["output1 sg13g2_buf_1 A=spare X=ack"])
    outcome = fails(SOURCE, final, "source net go is on port ack")
    assert "output1" in outcome.groups["port buffers"]


# added cells

def test_output_port_buffer_passes(tmp_path):
    final = final_copy(tmp_path, (r"^(u_mirror3 .*) CO=mco", r"\1 CO=net60"),
                       extra=["output1 sg13g2_buf_4 A=net60 X=mco"])
    outcome = netlist.check(SOURCE, final)
    assert outcome.errors == []
    assert outcome.groups["port buffers"] == PORT_BUFFERS + ["output1"]
    assert outcome.details["output1"] == "sg13g2_buf_4 on mco"


def test_port_buffer_facing_the_wrong_way_fails(tmp_path):
    # an input port drives pin A of its buffer, an output port is driven by pin X
    final = final_copy(tmp_path, (r"^input1 sg13g2_buf_1 A=a_f\[0\] X=net1", "input1 sg13g2_buf_1 A=net1 X=a_f[0]"))
    fails(SOURCE, final, "added instance input1 (sg13g2_buf_1) is no fill")
    final = final_copy(tmp_path, (r"^(u_mirror3 .*) CO=mco", r"\1 CO=net60"),
                       extra=["output1 sg13g2_buf_1 A=mco X=net60"])
    fails(SOURCE, final, "added instance output1 (sg13g2_buf_1) is no fill")


def test_inverter_on_a_port_fails(tmp_path):
    # an inverter flips every pin behind it, which the partition of pins can't show
    final = final_copy(tmp_path, (r"^input1 sg13g2_buf_1 ", "input1 sg13g2_inv_1 "))
    fails(SOURCE, final, "added instance input1 (sg13g2_inv_1) is no fill")


def test_buffer_chain_on_a_port_fails(tmp_path):
    final = final_copy(tmp_path, (r"^input1 sg13g2_buf_1 A=a_f\[0\] X=net1", "input1 sg13g2_buf_1 A=a_f[0] X=net90"),
                       extra=["input10 sg13g2_buf_1 A=net90 X=net1"])
    outcome = fails(SOURCE, final, "added instance input1 (sg13g2_buf_1) is no fill")
    assert "input10" in outcome.groups["other"]


def test_inverter_between_source_pins_fails(tmp_path):
    final = final_copy(tmp_path, extra=[r"extra1 sg13g2_inv_1 A=c\[1\] Y=c\[2\]"])
    outcome = fails(SOURCE, final, "added instance extra1 (sg13g2_inv_1) is no fill")
    assert outcome.groups["other"] == ["extra1"]


def test_extra_gate_fails(tmp_path, capsys):
    final = final_copy(tmp_path, extra=["extra2 sg13g2_nand2_1 A=x[0] B=y[0] Y=net77"])
    fails(SOURCE, final, "added instance extra2 (sg13g2_nand2_1) is no fill")
    assert netlist.main(["--source", str(SOURCE), "--instances", str(final)]) == 1
    captured = capsys.readouterr()
    assert "added other: 1\n  extra2 sg13g2_nand2_1\n" in captured.out
    assert "netlist: 1 problems" in captured.err


# the small case: ranges both ways, an open pin, tie, antenna and an output buffer

def test_small_case_passes():
    outcome = netlist.check(CASES / "small.v", CASES / "small.instances")
    assert outcome.errors == []
    assert outcome.kept == 4
    counts = {group: len(names) for group, names in outcome.groups.items()}
    assert counts == {"decap": 0, "fill": 1, "tie": 1, "antenna": 1, "port buffers": 1, "other": 0}
    source = netlist.read_source(CASES / "small.v")
    assert source.ports == {"p[0]": "input", "p[1]": "input", "q": "input", "r": "input", "y": "output", "z": "output"}
    assert source.instances["u_c"].pins == {"A1": "n[1]", "A2": "r", "B1": None, "Y": "y"}


def test_antenna_on_a_port_buffer_net_passes(tmp_path):
    final = tmp_path / "small.instances"
    final.write_text((CASES / "small.instances").read_text() + "ANTENNA_2 sg13g2_antennanp A=net1\n")
    outcome = netlist.check(CASES / "small.v", final)
    assert outcome.errors == []
    assert outcome.groups["antenna"] == ["ANTENNA_1", "ANTENNA_2"]


def test_tie_on_an_open_source_pin_fails(tmp_path):
    final = tmp_path / "small.instances"
    final.write_text((CASES / "small.instances").read_text().replace("B1=-", "B1=net2"))
    fails(CASES / "small.v", final, "u_c pin B1 is open in the source, on net2", "tie cell tie1 drives source pins u_c.B1")


# unreadable inputs

def test_garbled_instance_line_fails(tmp_path):
    final = final_copy(tmp_path, (r"^u_go sg13g2_buf_2 A=delay\\\[1\\\] X=go$", r"u_go sg13g2_buf_2 A delay\\[1\\] X=go"))
    refused(SOURCE, final, f"{final}:{line_of(final, 'u_go ')}: garbled connection A")


@pytest.mark.parametrize("line, words", [
    ("u_lone", "garbled instance line"),
    ("u_twice sg13g2_inv_1 A=x[0] A=x[1]", "u_twice pin A listed twice"),
    ("u_go sg13g2_buf_2 A=delay\\[1\\] X=go", "instance u_go listed twice"),
    ("u_bad sg13g2_inv_1 A=", "garbled connection A="),
])
def test_bad_instance_lines_fail(tmp_path, line, words):
    final = final_copy(tmp_path, extra=[line])
    refused(SOURCE, final, f":{len(FINAL.read_text().splitlines()) + 1}: {words}")


def test_empty_instance_list_fails(tmp_path):
    (tmp_path / "empty.instances").write_text("\n")
    refused(SOURCE, tmp_path / "empty.instances", "no instances")


def test_missing_files_fail(tmp_path):
    refused(SOURCE, tmp_path / "nothing.instances", "nothing.instances: no such file")
    refused(tmp_path / "nothing.v", FINAL, "nothing.v: no such file")


@pytest.mark.parametrize("old, new, words", [
    ("endmodule", "    assign ack_copy = ack;\nendmodule", "unsupported statement starting with assign"),
    ("endmodule", "endmodule\nmodule other ();\nendmodule", "a second module"),
    ("\nendmodule", "\n", "no endmodule"),
    (".CO(pco));", ".CO(pco);", "unbalanced parentheses"),
    (".CO(pco));", ".CO(pco)));", "unbalanced parentheses"),
    (".CO(pco));", ".CO(pco))", "statement without a semicolon"),
    (".CI(pc[2])", ".CI(pc[3])", "pin CI is on pc[3], outside the bus"),
    (".CI(pc[2])", ".CI(pc)", "pin CI is on the whole bus pc"),
    (".CI(pc[2])", ".CI(pcc[2])", "pin CI is on undeclared net pcc"),
    (".CI(pc[2])", ".CI(go[0])", "pin CI indexes scalar go"),
    (".CI(pc[2])", ".CI(pc[2]), .CI(pc[2])", "pin CI connected twice"),
    (".CI(pc[2])", ".CI(pc[2]) .B2(y[3])", "expected , or ) after pin CI"),
    ("    wire       go;", "    wire       go;\n    wire go;", "go declared twice"),
    ("    wire       go;", "    reg        go;", "unsupported statement starting with reg"),
    ("u_pt3 (", "#(1) u_pt3 (", "expected a name, found #"),
    ("gefacmp_fa_pt12_1 u_pt3", "gefacmp_fa_pt12_1 u_pt2", "instance u_pt2 twice"),
])
def test_bad_source_fails(tmp_path, old, new, words):
    source = source_copy(tmp_path, old, new)
    with pytest.raises(netlist.NetlistError, match=re.escape(words)) as error:
        netlist.read_source(source)
    assert re.match(rf"{re.escape(str(source))}:\d+: ", str(error.value))


def test_assign_is_refused_at_its_line(tmp_path):
    source = source_copy(tmp_path, "endmodule", "    assign ack_copy = ack;\nendmodule")
    refused(source, FINAL, f"{source}:{line_of(source, 'assign')}: unsupported statement")


def test_port_list_without_directions_fails(tmp_path):
    source = tmp_path / "plain.v"
    source.write_text("module plain (a, y);\n  input a;\n  output y;\n"
                      "  sg13g2_inv_1 u (.A(a), .Y(y));\nendmodule\n")
    with pytest.raises(netlist.NetlistError, match=r"plain.v:1: only ANSI port lists"):
        netlist.read_source(source)
