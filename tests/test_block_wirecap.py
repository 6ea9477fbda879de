import os
import pathlib
import re
import shutil
import subprocess

import pytest

from block import wirecap
from kit_files import kit_liberty_path

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "block"
SPEF = FIXTURES / "gefacmp_dr_add4.spef"
FINAL_VERILOG = FIXTURES / "gefacmp_dr_add4.final.v"
PROJECT_LIBERTY = ROOT / "lib" / "gefacmp_tt_1p20V_27C.lib"

# figures of the fixture's *D_NET lines, in pF
GO = 0.0105209
SUM0 = 0.000761917
C_N2 = 0.00062362

# OpenSTA against this reader
AGREEMENT = 0.02


def spef_copy(tmp_path, *edits):
    text = SPEF.read_text()
    for old, new in edits:
        assert re.search(old, text, re.M), old
        text = re.sub(old, new, text, count=1, flags=re.M)
    path = tmp_path / "copy.spef"
    path.write_text(text)
    return path


def refused(path, nets, *words):
    with pytest.raises(wirecap.SpefError) as error:
        wirecap.capacitances(path, nets)
    for word in words:
        assert word in str(error.value)
    assert wirecap.main(["--spef", str(path), *nets]) == 1


# figures of the fixture

def test_fixture_figures():
    found = wirecap.capacitances(SPEF, ["go", "sum[0]", "c_n[2]"])
    assert found["go"] == pytest.approx(GO * 1000, rel=1e-9)
    assert found["sum[0]"] == pytest.approx(SUM0 * 1000, rel=1e-9)
    assert found["c_n[2]"] == pytest.approx(C_N2 * 1000, rel=1e-9)


def test_nets_come_in_the_order_asked():
    assert list(wirecap.capacitances(SPEF, ["sum[0]", "go"])) == ["sum[0]", "go"]
    assert list(wirecap.capacitances(SPEF, ["go", "sum[0]"])) == ["go", "sum[0]"]


def test_escaped_names_are_the_same_net():
    escaped = wirecap.capacitances(SPEF, [r"sum\[0\]", "a_t[0]", r"a_t\[0\]"])
    assert escaped[r"sum\[0\]"] == pytest.approx(SUM0 * 1000, rel=1e-9)
    assert escaped["a_t[0]"] == escaped[r"a_t\[0\]"] > 0


def test_whole_table():
    table = wirecap.read(SPEF)
    assert len(table) == 127
    assert table["go"] == pytest.approx(GO * 1000, rel=1e-9)
    assert "sum_n[3]" in table and "a_f[0]" in table


def test_block_option_prints_every_output(capsys):
    assert wirecap.main(["--spef", str(SPEF), "--block"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == wirecap.BLOCK_NETS
    assert len(lines) == 17
    assert lines[0] == "go 10.521 fF"
    assert "sum[0] 0.762 fF" in lines and "c_n[2] 0.624 fF" in lines
    assert all(line.endswith(" fF") for line in lines)


def test_nets_or_block_but_not_both():
    with pytest.raises(SystemExit):
        wirecap.main(["--spef", str(SPEF), "--block", "go"])
    with pytest.raises(SystemExit):
        wirecap.main(["--spef", str(SPEF)])


# units

def scaled(text, factor):
    return re.sub(r"^(\*D_NET \S+) (\S+)$", lambda match: f"{match.group(1)} {float(match.group(2)) * factor!r}",
                  text, flags=re.M)


@pytest.mark.parametrize("unit, factor", [("1 FF", 1000), ("10 FF", 100), ("1 PF", 1), ("1e-3 PF", 1000)])
def test_units_give_the_same_figures(tmp_path, unit, factor):
    path = tmp_path / "scaled.spef"
    path.write_text(scaled(SPEF.read_text(), factor).replace("*C_UNIT 1 PF", f"*C_UNIT {unit}", 1))
    found = wirecap.capacitances(path, wirecap.BLOCK_NETS)
    reference = wirecap.capacitances(SPEF, wirecap.BLOCK_NETS)
    for net in wirecap.BLOCK_NETS:
        assert found[net] == pytest.approx(reference[net], rel=1e-9)


@pytest.mark.parametrize("unit", ["1 NOKIT", "1 NF", "1", "0 PF", "-1 PF", "one PF"])
def test_bad_unit_fails(tmp_path, unit):
    path = spef_copy(tmp_path, (r"^\*C_UNIT 1 PF$", f"*C_UNIT {unit}"))
    refused(path, ["go"], f"{path}:12: ")


def test_missing_unit_fails(tmp_path):
    path = spef_copy(tmp_path, (r"^\*C_UNIT 1 PF\n", ""))
    refused(path, ["go"], "no *C_UNIT")


def test_second_unit_fails(tmp_path):
    path = spef_copy(tmp_path, (r"^\*C_UNIT 1 PF$", "*C_UNIT 1 PF\n*C_UNIT 1 FF"))
    refused(path, ["go"], ":13: a second *C_UNIT")


# unreadable inputs

def test_missing_net_fails(tmp_path, capsys):
    refused(SPEF, ["go", "nokit_net", "sum[4]"], "no net nokit_net, sum[4]")
    assert "wirecap: " in capsys.readouterr().err


@pytest.mark.parametrize("line", [r"*D_NET *51", r"*D_NET *51 0.01 0.02", r"*D_NET *51 lots", r"*D_NET *51 -0.01",
                                  r"*D_NET *x51 0.01"])
def test_garbled_d_net_fails(tmp_path, line):
    path = spef_copy(tmp_path, (r"^\*D_NET \*51 0\.0105209$", line.replace("\\", "\\\\")))
    refused(path, ["sum[0]"], f"{path}:1465: garbled *D_NET line")


def test_missing_name_map_entry_fails(tmp_path):
    path = spef_copy(tmp_path, (r"^\*51 go\n", ""))
    refused(path, ["sum[0]"], "no name map entry for *51")


def test_garbled_name_map_entry_fails(tmp_path):
    path = spef_copy(tmp_path, (r"^\*51 go$", "*51 go spare"))
    refused(path, ["sum[0]"], f"{path}:67: garbled name map entry")


def test_net_twice_fails(tmp_path):
    path = spef_copy(tmp_path, (r"^\*D_NET \*102 ", "*D_NET *51 "))
    refused(path, ["go"], "net go twice")


def test_nets_apart_only_in_escapes_fail(tmp_path):
    path = spef_copy(tmp_path, (r"^\*51 go$", r"*51 a_t\\[0\\]"))
    refused(path, ["go"], r":1465: nets a_t[0] and a_t\[0\] differ only in escapes")


def test_not_a_spef_fails(tmp_path):
    path = tmp_path / "other.spef"
    path.write_text("*D_NET go 1.0\n")
    refused(path, ["go"], "not a SPEF file")
    path.write_text("\n")
    refused(path, ["go"], "empty file")
    path.write_text("\n".join(SPEF.read_text().splitlines()[:400]) + "\n")
    refused(path, ["go"], "no *D_NET")


def test_missing_file_fails(tmp_path):
    refused(tmp_path / "nothing.spef", ["go"], "nothing.spef: no such file")


# a second reader: OpenSTA

def sta_wire_capacitance(tmp_path, nets, coupling_factor):
    """OpenSTA's wire capacitance of each net in fF, with coupling capacitors grounded at the given factor."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    for path in (PROJECT_LIBERTY, FINAL_VERILOG, SPEF):
        if not path.is_file():
            pytest.fail(f"no {path}")
    script = tmp_path / f"wirecap_{coupling_factor}.tcl"
    reports = "\n".join(f"report_net -digits 6 {{{net}}}" for net in nets)
    script.write_text(
        f"read_liberty {kit_liberty_path()}\n"
        f"read_liberty {PROJECT_LIBERTY}\n"
        f"read_verilog {FINAL_VERILOG}\n"
        "link_design gefacmp_dr_add4\n"
        f"read_spef -coupling_reduction_factor {coupling_factor} {SPEF}\n"
        "set_cmd_units -capacitance fF\n"
        "report_units\n"
        f"{reports}\n")
    run = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"^(Error|Warning)", output, re.M), output
    assert re.search(r"^\s*capacitance 1fF$", output, re.M), output
    found = {}
    for net, low, high in re.findall(r"^Net (\S+)\n(?:.*\n)*? Wire capacitance: ([\d.]+)(?:-([\d.]+))?$", output, re.M):
        found[net] = (float(low), float(high or low))
    assert list(found) == [wirecap.normalise(net) for net in nets], output
    return found


def coupling(net):
    """Sum of the fixture's coupling capacitors on one net, in fF."""
    text = SPEF.read_text()
    names = dict(re.findall(r"^(\*\d+) (\S+)$", text, re.M))
    (index,) = [index for index, name in names.items() if wirecap.normalise(name) == wirecap.normalise(net)]
    section = re.search(rf"^\*D_NET {re.escape(index)} .*?^\*RES$", text, re.M | re.S).group()
    caps = section.split("*CAP\n", 1)[1]
    return sum(float(fields[3]) for fields in (line.split() for line in caps.splitlines()) if len(fields) == 4) * 1000


def test_opensta_reads_the_same_wire_capacitance(tmp_path):
    # read_spef grounds every coupling capacitor at its full value by default, so the wire
    # capacitance that report_net gives is the *D_NET total, ground and coupling together
    nets = ["go", r"c_n\[2\]"]
    ours = wirecap.capacitances(SPEF, nets)
    theirs = sta_wire_capacitance(tmp_path, nets, 1.0)
    for net in nets:
        for value in theirs[wirecap.normalise(net)]:
            assert value == pytest.approx(ours[net], rel=AGREEMENT)


def test_opensta_without_coupling_is_the_total_less_coupling(tmp_path):
    # with the coupling capacitors left out, OpenSTA's figure is the grounded part alone; the
    # coupling of go is about a sixth of its total, well past the agreement
    nets = ["go", "c_n[2]"]
    ours = wirecap.capacitances(SPEF, nets)
    theirs = sta_wire_capacitance(tmp_path, nets, 0.0)
    assert coupling("go") > 4 * AGREEMENT * ours["go"]
    for net in nets:
        for value in theirs[net]:
            assert value == pytest.approx(ours[net] - coupling(net), rel=AGREEMENT)
