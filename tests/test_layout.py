import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"


def draw(script, tmp_path):
    result = subprocess.run(
        [str(ROOT / "layout" / "draw.sh"), str(script), str(tmp_path)],
        capture_output=True, text=True, timeout=120,
    )
    return result.returncode, result.stdout + result.stderr


def test_clean_cell_is_written(tmp_path):
    status, output = draw(CASES / "gefacmp_case_clean.tcl", tmp_path)
    assert status == 0, output
    assert (tmp_path / "gds" / "gefacmp_case_clean.gds").stat().st_size > 0
    assert (tmp_path / "mag" / "gefacmp_case_clean.mag").is_file()


def test_spacing_error_stops_the_cell(tmp_path):
    status, output = draw(CASES / "gefacmp_case_spacing.tcl", tmp_path)
    assert status != 0
    assert "Magic finds 2 DRC errors" in output
    assert "M1.b" in output
    assert not (tmp_path / "gds" / "gefacmp_case_spacing.gds").exists()


def test_garbled_script_fails(tmp_path):
    status, output = draw(CASES / "gefacmp_case_garbled.tcl", tmp_path)
    assert status != 0
    assert "layout of gefacmp_case_garbled failed" in output


def test_missing_script_fails(tmp_path):
    status, output = draw(CASES / "gefacmp_case_missing.tcl", tmp_path)
    assert status != 0
    assert "layout of gefacmp_case_missing failed" in output


def test_stale_gds_is_removed_on_failure(tmp_path):
    (tmp_path / "gds").mkdir()
    stale = tmp_path / "gds" / "gefacmp_case_spacing.gds"
    stale.write_bytes(b"old")
    status, _ = draw(CASES / "gefacmp_case_spacing.tcl", tmp_path)
    assert status != 0
    assert not stale.exists()
