import os
import pathlib
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "chain"
EXTRACTED = ROOT / "build" / "extracted"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CORNERS = {"tt_1p20V_27C": ("tt", 27, 1.2), "ss_1p08V_m40C": ("ss", -40, 1.08)}
KIT_CELLS = ("sg13g2_xor2_1", "sg13g2_and2_1", "sg13g2_a21oi_1")
FIGURES = ("delay_rise", "delay_fall", "high", "low")


def chain_deck(case, corner, folder):
    """A chain deck of tests/cases/chain at one corner, on netlists that signoff extract wrote."""
    process, temp, vdd = CORNERS[corner]
    needed = ["sg13g2_inv_1"] + (["gefacmp_fa_cpl_1"] if case == "cpl_chain.sp" else list(KIT_CELLS))
    missing = [name for name in needed if not (EXTRACTED / f"{name}.spice").is_file()]
    if missing:
        pytest.fail(f"no extracted netlist of {', '.join(missing)}; run make extract and signoff extract first")
    cells = folder / "cells.spice"
    cells.write_text("".join((EXTRACTED / f"{name}.spice").read_text() for name in needed[1:]))
    text = (CASES / case).read_text().format(models=KIT / "models" / "cornerMOSlv.lib", process=process, temp=temp,
                                             vdd=vdd, half=vdd / 2, netlist=cells,
                                             inverter=EXTRACTED / "sg13g2_inv_1.spice")
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {KIT / 'osdi' / 'psp103.osdi'}\n")


def read_figures(text):
    figures = dict(re.findall(rf"^({'|'.join(FIGURES)})\s*=\s*(\S+)", text, re.M))
    if set(figures) != set(FIGURES) or re.search(r"failed|error", text, re.I):
        raise AssertionError(f"the chain deck did not report {', '.join(FIGURES)}:\n{text[-2000:]}")
    return {name: float(value) for name, value in figures.items()}


def run_chain(folder):
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:]
    return read_figures(run.stdout)


@pytest.fixture(scope="module")
def chains(tmp_path_factory):
    """Carry delay of the middle cell and the last carry's levels, CPL and kit chains at two corners."""
    jobs = {}
    for corner in CORNERS:
        for case in ("cpl_chain.sp", "kit_chain.sp"):
            folder = tmp_path_factory.mktemp(f"{case[:3]}_{corner}")
            chain_deck(case, corner, folder)
            jobs[(case[:3], corner)] = folder
    with ThreadPoolExecutor(max(1, min(4, len(os.sched_getaffinity(0))))) as pool:
        found = dict(zip(jobs, pool.map(run_chain, jobs.values())))
    return found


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


def test_a_chain_deck_that_reports_no_delay_fails():
    with pytest.raises(AssertionError):
        read_figures("delay_rise = 1.5e-10\nhigh = 1.2\nlow = 0\n")
    with pytest.raises(AssertionError):
        read_figures("delay_rise = 1.5e-10\ndelay_fall = 1.6e-10\nhigh = 1.2\nlow = 0\nmeas tran delay_fall failed!\n")
