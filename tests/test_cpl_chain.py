import os
import pathlib
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from test_char_sim import simulate

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
CORNERS = {"tt_1p20V_27C": ("tt", 27, 1.2), "ss_1p08V_m40C": ("ss", -40, 1.08)}
CELLS = {"cpl_chain.sp": ("gefacmp_fa_cpl_1",), "kit_chain.sp": ("sg13g2_xor2_1", "sg13g2_and2_1", "sg13g2_a21oi_1")}
FIGURES = ["delay_rise", "delay_fall", "high", "low"]


def run_chain(folder, case, corner):
    """A chain deck of tests/cases/chain at one corner, on netlists that make extract wrote."""
    process, temp, vdd = CORNERS[corner]
    inverter = EXTRACTED / "sg13g2_inv_1.spice"
    missing = [path.name for path in [inverter] + [EXTRACTED / f"{name}.spice" for name in CELLS[case]]
               if not path.is_file()]
    if missing:
        pytest.fail(f"no extracted netlist {', '.join(missing)}; run make extract first")
    cells = folder / "cells.spice"
    cells.write_text("".join((EXTRACTED / f"{name}.spice").read_text() for name in CELLS[case]))
    return simulate(folder, case, cells, FIGURES, cases="chain", process=process, temp=temp, vdd=vdd,
                    half=vdd / 2, inverter=inverter)


@pytest.fixture(scope="module")
def chains(tmp_path_factory):
    """Carry delay of the middle cell and the last carry's levels, CPL and kit chains at two corners."""
    jobs = [(tmp_path_factory.mktemp(f"{case[:3]}_{corner}"), case, corner) for corner in CORNERS for case in CELLS]
    with ThreadPoolExecutor(max(1, min(4, len(os.sched_getaffinity(0))))) as pool:
        found = list(pool.map(lambda job: run_chain(*job), jobs))
    return {(case[:3], corner): figures for (_, case, corner), figures in zip(jobs, found)}


def mean_delay_ps(figures):
    return (figures["delay_rise"] + figures["delay_fall"]) / 2 * 1e12


@pytest.mark.parametrize("corner", list(CORNERS))
def test_cpl_chain_ripples_with_full_swing_inside_the_carry_row(chains, corner):
    figures, vdd = chains[("cpl", corner)], CORNERS[corner][2]
    assert figures["high"] > 0.9 * vdd and figures["low"] < 0.1 * vdd
    assert 0 < mean_delay_ps(figures) < 300


# a listed miss: each rising internal carry node of the CPL adder is charged through an nMOS pass device
# that stops a threshold below VDD and is finished by its keeper, so its carry is slower than the kit
# composition's a21oi_1 and inv_1 (152 ps against 108 ps at tt_1p20V_27C, 265 ps against 173 ps at
# ss_1p08V_m40C when this case was written)
@pytest.mark.xfail(strict=True, reason="finding: the CPL adder's carry is slower than the kit composition's")
@pytest.mark.parametrize("corner", list(CORNERS))
def test_cpl_carry_is_no_slower_than_the_kit_composition(chains, corner):
    assert mean_delay_ps(chains[("cpl", corner)]) <= mean_delay_ps(chains[("kit", corner)])


@pytest.mark.parametrize("output", [
    "delay_rise = 1.5e-10\nhigh = 1.2\nlow = 0\n",
    "delay_rise = 1.5e-10\nhigh = 1.2\nlow = 0\nmeas tran delay_fall failed!\n",
], ids=["missing", "failed"])
def test_a_chain_deck_that_reports_no_delay_fails(tmp_path, monkeypatch, output):
    if not (EXTRACTED / "gefacmp_fa_cpl_1.spice").is_file():
        pytest.fail("no extracted netlist of gefacmp_fa_cpl_1; run make extract first")
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, output, ""))
    with pytest.raises(AssertionError):
        run_chain(tmp_path, "cpl_chain.sp", "tt_1p20V_27C")
