import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pins"
SCRIPT = ROOT / "layout" / "pin_access.tcl"
ORIENTS = ["R0", "MX", "MY", "R180"]


def run(lefs, tmp_path, **changes):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not installed")
    environment = dict(os.environ, GEFACMP_LEFS=" ".join(str(lef) for lef in lefs))
    for name, value in changes.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    result = subprocess.run(
        ["openroad", "-threads", str(len(os.sched_getaffinity(0))), "-exit", "-no_init", "-log", str(tmp_path / "pins.log"), str(SCRIPT)],
        cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=600,
    )
    return result.returncode, result.stdout + result.stderr


def test_reachable_pin_passes(tmp_path):
    status, output = run([CASES / "reachable.lef"], tmp_path)
    assert status == 0, output
    assert "pin access: PASS, every one of 28 pins" in output
    assert "gefacmp_case_1 in R0 at offsets 0 1 2 3 4 5 6" in output


def test_every_offset_is_placed_whatever_the_width(tmp_path):
    status, output = run([CASES / "six_sites.lef"], tmp_path)
    assert status == 0, output
    for orient in ORIENTS:
        assert f"gefacmp_case_1 in {orient} at offsets 0 1 2 3 4 5 6" in output


def test_covered_pin_fails(tmp_path):
    status, output = run([CASES / "covered.lef"], tmp_path)
    assert status != 0
    assert "gefacmp_case_1" in output and "/A" in output


def test_missing_lef_fails(tmp_path):
    status, output = run([CASES / "missing.lef"], tmp_path)
    assert status != 0
    assert "no LEF at" in output


def test_lef_without_gefacmp_cell_fails(tmp_path):
    status, output = run([CASES / "no_cell.lef"], tmp_path)
    assert status != 0
    assert "hold no gefacmp cell" in output


def test_committed_cells_pass(tmp_path):
    lefs = sorted((ROOT / "lef").glob("gefacmp_*.lef"))
    assert lefs, "no committed LEF under lef/"
    status, output = run(lefs, tmp_path)
    assert status == 0, output
    assert "pin access: PASS" in output
    for lef in lefs:
        for orient in ORIENTS:
            assert f"pin access: {lef.stem} in {orient} at offsets 0 1 2 3 4 5 6" in output


@pytest.mark.parametrize("pin", ["S", "A"])
def test_obstruction_over_a_pin_fails(tmp_path, pin):
    status, output = run([CASES / f"obs_over_{pin.lower()}.lef"], tmp_path)
    assert status != 0
    assert f"pin access: gefacmp_fa_mirror_1/{pin} lies under an obstruction on Metal1" in output
    assert "pins under an obstruction: 1" in output


def test_obstruction_that_only_touches_a_pin_passes(tmp_path):
    status, output = run([CASES / "obs_touching.lef"], tmp_path)
    assert status == 0, output
    assert "lies under" not in output
    assert "pin access: PASS, every one of 28 pins" in output


@pytest.mark.parametrize("case", ["obs_over_top", "obs_over_side"])
def test_obstruction_one_unit_into_a_pin_fails(tmp_path, case):
    status, output = run([CASES / f"{case}.lef"], tmp_path)
    assert status != 0
    assert "pin access: gefacmp_case_1/A lies under an obstruction on Metal1" in output


def test_via_obstruction_over_a_pin_fails(tmp_path):
    status, output = run([CASES / "obs_via.lef"], tmp_path)
    assert status != 0
    assert "pin access: gefacmp_case_1/A lies under an obstruction on Metal1" in output


def test_pin_on_poly_alone_fails(tmp_path):
    status, output = run([CASES / "poly_pin.lef"], tmp_path)
    assert status != 0
    assert "gefacmp_case_1" in output and "/A" in output
    assert "pin access: PASS" not in output


def test_garbled_lef_fails(tmp_path):
    status, output = run([CASES / "garbled.lef"], tmp_path)
    assert status != 0
    assert "cannot read" in output and "garbled.lef" in output


def test_unset_flow_home_fails(tmp_path):
    status, output = run([CASES / "reachable.lef"], tmp_path, FLOW_HOME=None)
    assert status != 0
    assert "FLOW_HOME is not set" in output


def test_flow_home_without_the_platform_fails(tmp_path):
    status, output = run([CASES / "reachable.lef"], tmp_path, FLOW_HOME=str(tmp_path))
    assert status != 0
    assert "no make_tracks.tcl" in output and "FLOW_HOME" in output
