import decimal
import pathlib
import re
import shutil
import subprocess

import pytest

from block import simulate

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block_sim"
FIXTURES = ROOT / "tests" / "fixtures" / "block_sim"
FAULTS = ROOT / "tests" / "faults"
NETLIST = ROOT / "block" / "gefacmp_dr_add4.v"
LIB_DIR = ROOT / "lib"

PASS_LOG = (FIXTURES / "pass.log").read_text()
GOOD_SUMMARY = next(line for line in PASS_LOG.splitlines() if line.startswith("SUMMARY"))


def patched(tmp_path, patch):
    """A copy of the block with the patch applied."""
    (tmp_path / "block").mkdir()
    shutil.copy(NETLIST, tmp_path / "block")
    run = subprocess.run(["git", "apply", "-p1", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return tmp_path / "block" / NETLIST.name


def with_summary(line):
    return PASS_LOG.replace(GOOD_SUMMARY, line)


def edited(old, new):
    assert old in GOOD_SUMMARY
    return with_summary(GOOD_SUMMARY.replace(old, new, 1))


# the block at both corners

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("block_sim")
    found = {}
    for corner in simulate.CORNERS:
        try:
            found[corner] = simulate.simulate(corner, NETLIST, LIB_DIR, folder / corner)
        except simulate.SimulationError as error:
            found[corner] = error
    return folder, found


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_the_block_passes(runs, corner):
    _, found = runs
    assert not isinstance(found[corner], Exception), str(found[corner])
    assert found[corner]["words"] == 2048
    assert found[corner]["margin_ps"] > 0


def test_the_loop_arcs_get_their_delays_back(runs):
    folder, _ = runs
    raw = (folder / "tt" / "gefacmp_dr_add4_sta.sdf").read_text()
    text = (folder / "tt" / "gefacmp_dr_add4.sdf").read_text()
    assert raw.count("(IOPATH A Y (0.0000:0.0000:0.0000))") == 5
    assert not re.search(r"^ +\(IOPATH \S+ \S+ \(0\.0000:0\.0000:0\.0000\)\)$", text, re.M)
    assert "INTERCONNECT" not in text and "VOLTAGE" not in text


# delays read by hand off the SDF against the traced word

def precision_ps(path):
    steps = set(re.findall(r"^`timescale 1ns/(\d+)ps", path.read_text(), re.M))
    assert len(steps) == 1, f"{path}: {steps}"
    return int(steps.pop())


def typical(sdf, instance, source, output):
    """Typical rise and fall of the unconditional IOPATH, read straight off the text."""
    cell = sdf.split(f"(INSTANCE {instance})\n", 1)[1].split(" (CELL\n", 1)[0]
    match = re.search(rf"^    \(IOPATH {source} {output} \(([\d.:]+)\) \(([\d.:]+)\)\)$", cell, re.M)
    assert match, f"no IOPATH {source} {output} in {instance}"
    return [decimal.Decimal(triple.split(":")[1]) for triple in match.groups()]


def rounded(value, step):
    """A delay in ps as the simulator holds it, on the time precision of its module."""
    return float((value * 1000 / step).quantize(decimal.Decimal(1), decimal.ROUND_HALF_UP) * step)


def trace(log):
    found = {}
    for line in log.splitlines():
        if line.startswith("TRACE "):
            _, net, edge, time = line.split()
            found.setdefault((net, edge), []).append(float(time))
    return found


def once(edges, net, edge):
    assert len(edges.get((net, edge), [])) == 1, f"{net} {edge}: {edges.get((net, edge))}"
    return edges[(net, edge)][0]


def first_after(edges, net, edge, time):
    later = [found for found in edges.get((net, edge), []) if found > time]
    assert later, f"no {net} {edge} after {time}"
    return min(later)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_the_traced_word_takes_the_sdf_delays(runs, corner):
    folder, found = runs
    assert not isinstance(found[corner], Exception), str(found[corner])
    sdf = (folder / corner / "gefacmp_dr_add4.sdf").read_text()
    edges = trace((folder / corner / "vvp.log").read_text())
    kit = precision_ps(simulate.kit_stdcell() / "verilog" / "sg13g2_stdcell.v")
    own = precision_ps(ROOT / "verilog" / "gefacmp_c2p_1.v")
    assert precision_ps(ROOT / "verilog" / "gefacmp_fa_cpl_1.v") == own

    # carry chain: ci arrives last in this word and flips sum bit 0
    ci = once(edges, "ci_t", "rise")
    rise, _ = typical(sdf, "u_cpl0", "CI", "S")
    assert first_after(edges, "sum0", "rise", ci) - ci == pytest.approx(rounded(rise, own), abs=1.0)
    _, fall = typical(sdf, "u_cpl0", "CI", "S_N")
    assert first_after(edges, "sum_n0", "fall", ci) - ci == pytest.approx(rounded(fall, own), abs=1.0)

    # matched delay, both edges
    for index, edge in enumerate(("rise", "fall")):
        hand = sum(rounded(typical(sdf, name, "A", "X")[index], kit) for name in ("u_delay0", "u_delay1", "u_go"))
        assert once(edges, "go", edge) - once(edges, "in_done7", edge) == pytest.approx(hand, abs=1.0)
        assert found[corner][f"delay_{edge}_ps"] == pytest.approx(hand, abs=1.0)

    # go to the true rail through its nor2b and c2p
    for index, edge in enumerate(("rise", "fall")):
        hand = (rounded(typical(sdf, "u_en_t0", "B_N", "Y")[index], kit)
                + rounded(typical(sdf, "u_q_t0", "A", "Q")[index], own))
        assert once(edges, "s_t0", edge) - once(edges, "go", edge) == pytest.approx(hand, abs=1.0)


# planted bugs

def test_a_rail_that_ignores_the_other_fails_in_the_return_phase(tmp_path):
    netlist = patched(tmp_path, FAULTS / "dr_add4_no_other_rail.patch")
    with pytest.raises(simulate.SimulationError, match=r"both_return=\d+") as error:
        simulate.simulate("tt", netlist, LIB_DIR, tmp_path / "run")
    assert "both_valid" not in str(error.value)
    found = simulate.summary((tmp_path / "run" / "vvp.log").read_text())
    assert found["both_return"] > 0 and found["both_valid"] == 0
    assert re.search(r"^DETAIL both_high word=\d+ order=[abcd] phase=return bit=s0 ",
                     (tmp_path / "run" / "vvp.log").read_text(), re.M)


def test_rails_that_carry_the_inverse_give_a_wrong_sum_each_word(tmp_path):
    netlist = patched(tmp_path, CASES / "sum1_rails_swapped.patch")
    with pytest.raises(simulate.SimulationError, match=r"^wrong_valid=2048$"):
        simulate.simulate("tt", netlist, LIB_DIR, tmp_path / "run")
    assert "DETAIL wrong_sum word=0 order=a phase=valid bit=s1 " in (tmp_path / "run" / "vvp.log").read_text()


def test_a_missing_acknowledge_is_a_counted_time_out(tmp_path):
    netlist = patched(tmp_path, CASES / "ack_never_rises.patch")
    with pytest.raises(simulate.SimulationError, match="timeout_valid=2048"):
        simulate.simulate("tt", netlist, LIB_DIR, tmp_path / "run")
    assert simulate.summary((tmp_path / "run" / "vvp.log").read_text())["words"] == 2048


def test_an_sdf_that_misses_the_kit_cells_fails(runs, tmp_path):
    folder, _ = runs
    shutil.copy(folder / "tt" / "bench.vvp", tmp_path)
    text = (folder / "tt" / "gefacmp_dr_add4.sdf").read_text()
    text, count = re.subn(r'\n \(CELL\n  \(CELLTYPE "sg13g2_.*?\n \)(?=\n)', "", text, flags=re.S)
    assert count == 36 and "sg13g2_" not in text
    sdf = tmp_path / "own_cells.sdf"
    sdf.write_text(text)
    log = simulate.run_bench("vvp", tmp_path, sdf)
    with pytest.raises(simulate.SimulationError, match="delay_rise_ps=0.0, so the SDF was not applied") as error:
        simulate.judge(log)
    assert "before the carry chain settled" in str(error.value)


def test_a_bench_past_its_time_fails(runs, tmp_path):
    folder, _ = runs
    shutil.copy(folder / "tt" / "bench.vvp", tmp_path)
    shutil.copy(folder / "tt" / "gefacmp_dr_add4.sdf", tmp_path)
    with pytest.raises(simulate.SimulationError, match="still ran after"):
        simulate.run_bench("vvp", tmp_path, tmp_path / "gefacmp_dr_add4.sdf", seconds=0.05)


# tools and inputs

def test_without_tools_on_the_path_the_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(simulate.SimulationError, match="sta is not installed"):
        simulate.simulate("tt", NETLIST, LIB_DIR, tmp_path / "run")


@pytest.mark.parametrize("tool", ["--sta", "--iverilog", "--vvp"])
def test_a_missing_tool_fails_the_command(tmp_path, capsys, tool):
    status = simulate.main(["--corner", "tt", "--run", str(tmp_path), tool, "no-such-tool"])
    assert status == 1
    assert "block_sim tt: FAIL no-such-tool is not installed" in capsys.readouterr().err


@pytest.mark.parametrize("setting, message", [(None, "PDK_ROOT is not set"),
                                              ("nokit", "no ihp-sg13g2 standard cells under")])
def test_the_run_needs_the_kit(tmp_path, monkeypatch, setting, message):
    if setting:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / setting))
    else:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(simulate.SimulationError, match=message):
        simulate.simulate("tt", NETLIST, LIB_DIR, tmp_path / "run")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(simulate.SimulationError, match="no such netlist"):
        simulate.simulate("tt", tmp_path / "none.v", LIB_DIR, tmp_path / "run")
    with pytest.raises(simulate.SimulationError, match="no such Liberty file"):
        simulate.simulate("tt", NETLIST, tmp_path, tmp_path / "run")
    with pytest.raises(simulate.SimulationError, match="no corner 'ff'"):
        simulate.simulate("ff", NETLIST, LIB_DIR, tmp_path / "run")


def test_a_garbled_netlist_fails_in_sta(tmp_path):
    netlist = tmp_path / NETLIST.name
    netlist.write_text(NETLIST.read_text().replace("endmodule", ""))
    with pytest.raises(simulate.SimulationError, match="sta failed"):
        simulate.simulate("tt", netlist, LIB_DIR, tmp_path / "run")


# summary

def test_the_good_log_passes():
    found = simulate.judge(PASS_LOG)
    assert found["words"] == 2048 and found["margin_ps"] == 877.0


def test_zero_errors_and_zero_margin_pass():
    found = simulate.judge(edited("margin_ps=877.0", "margin_ps=0"))
    assert found["margin_ps"] == 0.0


@pytest.mark.parametrize("key", simulate.ERRORS)
def test_one_error_of_any_kind_fails(key):
    with pytest.raises(simulate.SimulationError, match=f"{key}=1"):
        simulate.judge(edited(f"{key}=0", f"{key}=1"))


@pytest.mark.parametrize("words", ["2047", "2049", "0"])
def test_a_run_of_another_length_fails(words):
    with pytest.raises(simulate.SimulationError, match=f"{words} words run, not 2048"):
        simulate.judge(edited("words=2048", f"words={words}"))


def test_a_negative_margin_fails():
    with pytest.raises(simulate.SimulationError, match="go rose 0.1 ps before the carry chain settled"):
        simulate.judge(edited("margin_ps=877.0", "margin_ps=-0.1"))


@pytest.mark.parametrize("key", ["delay_rise_ps", "delay_fall_ps"])
def test_a_matched_delay_of_zero_fails(key):
    value = re.search(rf"{key}=(\S+)", GOOD_SUMMARY).group(1)
    with pytest.raises(simulate.SimulationError, match="the SDF was not applied"):
        simulate.judge(edited(f"{key}={value}", f"{key}=0.0"))
    assert simulate.judge(edited(f"{key}={value}", f"{key}=0.1"))[key] == 0.1


def test_every_reason_is_given():
    line = GOOD_SUMMARY.replace("both_valid=0", "both_valid=3").replace("margin_ps=877.0", "margin_ps=-5")
    with pytest.raises(simulate.SimulationError, match="both_valid=3; go rose 5.0 ps"):
        simulate.judge(with_summary(line))


@pytest.mark.parametrize("log, message", [
    (PASS_LOG.replace(GOOD_SUMMARY + "\n", ""), "no SUMMARY line"),
    (PASS_LOG + GOOD_SUMMARY + "\n", "2 SUMMARY lines"),
    (with_summary(GOOD_SUMMARY.replace("SUMMARY ", "SUMMARY:")), "garbled summary"),
    (edited("bank_wrong=0", "bank_wrong"), "garbled summary field 'bank_wrong'"),
    (edited("bank_wrong=0", "bank_wrong="), "garbled summary field 'bank_wrong='"),
    (edited(" delay_fall_ps=840.0", ""), "summary without delay_fall_ps"),
    (edited("words=2048", "words=2048 words=2048"), "summary key words given twice"),
    (edited("bank_wrong=0", "bank_wrong=0 glitches=0"), "unknown summary key glitches"),
    (edited("wrong_valid=0", "wrong_valid=-1"), "wrong_valid=-1 is not a count"),
    (edited("wrong_valid=0", "wrong_valid=0.5"), "wrong_valid=0.5 is not a count"),
    (edited("margin_ps=877.0", "margin_ps=none"), "margin_ps=none is not a number"),
    (edited("margin_ps=877.0", "margin_ps=nan"), "margin_ps=nan is not a number"),
    (edited("margin_ps=877.0", "margin_ps=inf"), "margin_ps=inf is not a number"),
])
def test_a_bad_summary_fails(log, message):
    with pytest.raises(simulate.SimulationError, match=re.escape(message)):
        simulate.summary(log)


@pytest.mark.parametrize("line", [
    "SDF ERROR: gefacmp_dr_add4.sdf:9: Chosen value not defined.",
    "SDF ERROR: gefacmp_dr_add4.sdf:95: Could not find intermodpath!",
    "SDF WARNING: gefacmp_dr_add4.sdf:12: loaded from tb.v:33: Unable to find u_cpl9 in scope tb.dut.",
    "VPI error: $sdf_annotate",
    "tb.v:40: warning: some other message",
])
def test_an_unexpected_vvp_line_fails(line):
    with pytest.raises(simulate.SimulationError, match="unexpected lines"):
        simulate.judge(PASS_LOG + line + "\n")


# sdf filter

def test_the_filter_drops_interconnect_and_keeps_every_iopath():
    text = (CASES / "small.sdf").read_text()
    filtered = simulate.filter_sdf(text)
    assert "INTERCONNECT" not in filtered
    assert "gefacmp_dr_add4\")\n  (INSTANCE)" not in filtered
    assert "VOLTAGE" not in filtered and "TEMPERATURE" not in filtered
    assert '(PROCESS "1.000::1.000")' in filtered and "(TIMESCALE 1ns)" in filtered
    kept = [line for line in text.splitlines() if "IOPATH" in line or "COND" in line or "WIDTH" in line]
    assert [line for line in filtered.splitlines() if line in kept] == kept
    assert simulate.parse_sdf(filtered).head == "DELAYFILE"


def test_the_filter_writes_a_fill_over_its_zero_arc():
    fill = "(IOPATH A Y (0.0481:0.0520:0.0559) (0.0401:0.0427:0.0453))"
    filtered = simulate.filter_sdf((CASES / "small.sdf").read_text(), {("u_en_t0", "A", "Y"): fill})
    assert f"    {fill}\n" in filtered and "(0.0000:0.0000:0.0000))\n   )" not in filtered


@pytest.mark.parametrize("arc, message", [
    (("u_en_t0", "B_N", "Y"), "u_en_t0/B_N/Y already has a delay"),
    (("u_en_t9", "A", "Y"), "no zero IOPATH for u_en_t9/A/Y"),
])
def test_a_fill_without_its_zero_arc_fails(arc, message):
    with pytest.raises(simulate.SimulationError, match=message):
        simulate.filter_sdf((CASES / "small.sdf").read_text(), {arc: "(IOPATH A Y (1) (1))"})


@pytest.mark.parametrize("old, new, message", [
    ("u_inv_a0/A (0.0000:0.0000:0.0000)", "u_inv_a0/A (0.0000:0.0010:0.0020)", "a_t\\[0\\] u_inv_a0/A carries a delay"),
    ("    (IOPATH B Q (0.1344:0.1393:0.1441))", "    (INTERCONNECT u_q_t0/Q u_x/A (0.0:0.0:0.0))",
     "INTERCONNECT inside instance u_q_t0"),
    ("u_inv_a0/A (0.0000:0.0000:0.0000)", "u_inv_a0/A (0.0000:zero:0.0000)", "'0.0000:zero:0.0000' is not a delay"),
    (" (TIMESCALE 1ns)\n", " (TIMESCALE 1ns)\n (", "a list is not closed"),
    ("(DELAYFILE", "(DELAYFILE)\n(DELAYFILE", "no single DELAYFILE"),
    ("(DELAYFILE", "DELAYFILE", "'DELAYFILE' outside any list"),
    (" )\n)\n", " )\n)\n)\n", "unmatched \\)"),
])
def test_a_bad_sdf_fails(old, new, message):
    text = (CASES / "small.sdf").read_text()
    assert old in text
    with pytest.raises(simulate.SimulationError, match=message):
        simulate.filter_sdf(text.replace(old, new, 1))


# loop arcs

def test_loop_arcs_are_read():
    assert simulate.loop_arcs((FIXTURES / "disabled_edges.log").read_text()) == [("u_en_t0", "A", "Y"),
                                                                              ("u_en_t1", "A", "Y")]


@pytest.mark.parametrize("line, message", [("u_inv_a0 A Y constant", "is disabled by constant"),
                                           ("u_en_t0 A Y", "unparsed line")])
def test_an_arc_disabled_otherwise_fails(line, message):
    with pytest.raises(simulate.SimulationError, match=message):
        simulate.loop_arcs((FIXTURES / "disabled_edges.log").read_text() + line + "\n")


def test_a_loop_arc_takes_min_typ_and_max_from_dcalc():
    found = simulate.arc_delays((FIXTURES / "dcalc.log").read_text())
    assert simulate.iopath(("u_en_t0", "A", "Y"), found) == \
        "(IOPATH A Y (0.0481:0.0520:0.0559) (0.0401:0.0427:0.0453))"


def dcalc_log(falls):
    lines = []
    for bound in ("min", "max"):
        lines += [f"arc u_en_t0 A Y {bound}", "A ^ -> Y ^", "Delay = 0.0500"]
        for edge, value in zip("^v", falls):
            lines += [f"A {edge} -> Y v", f"Delay = {value}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("falls", [("0.0401", "0.0453"), ("0.0453", "0.0401")])
def test_dcalc_keeps_the_least_at_min_and_the_greatest_at_max(falls):
    found = simulate.arc_delays(dcalc_log(falls))
    assert found[(("u_en_t0", "A", "Y"), "min")] == {"rise": 0.05, "fall": 0.0401}
    assert found[(("u_en_t0", "A", "Y"), "max")] == {"rise": 0.05, "fall": 0.0453}


def test_a_dcalc_without_a_fall_fails():
    text = (FIXTURES / "dcalc.log").read_text().replace("A ^ -> Y v\nTable value = 0.0453\nDelay = 0.0453\n", "")
    with pytest.raises(simulate.SimulationError, match="no fall delay of u_en_t0/A/Y"):
        simulate.iopath(("u_en_t0", "A", "Y"), simulate.arc_delays(text))


def test_a_delay_outside_an_arc_fails():
    with pytest.raises(simulate.SimulationError, match="a delay outside any arc"):
        simulate.arc_delays("Delay = 0.0401\n")


def test_the_fill_gives_what_write_sdf_gives_an_arc_in_no_loop(runs, tmp_path):
    folder, _ = runs
    libs = simulate.liberties("tt", LIB_DIR)
    arc = ("u_en_f0", "A", "Y")
    fill = simulate.dcalc_fills("sta", tmp_path, libs, NETLIST, [arc])[arc]
    written = re.search(r"\(INSTANCE u_en_f0\)\n  \(DELAY\n   \(ABSOLUTE\n    (\(IOPATH A Y .*\))\n",
                        (folder / "tt" / "gefacmp_dr_add4_sta.sdf").read_text()).group(1)
    numbers = [[float(value) for value in re.findall(r"[\d.]+", text)] for text in (fill, written)]
    assert len(numbers[0]) == len(numbers[1]) == 6
    assert numbers[0] == pytest.approx(numbers[1], abs=1.5e-4)
