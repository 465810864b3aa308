import importlib.util
import os
import subprocess
import sys

import pytest

DOC = os.path.join(os.path.dirname(__file__), "..", "doc")
CASES = os.path.join(os.path.dirname(__file__), "cases")
spec = importlib.util.spec_from_file_location("plots", os.path.join(DOC, "plots.py"))
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_dnl_steps_of_a_wide_carry():
    edges = [(code, code * 5e-3 + (2e-3 if code >= 32 else 0)) for code in range(-64, 65)]
    steps = plots.dnl_steps(edges)
    mean = (128 * 5e-3 + 2e-3) / 128
    assert len(steps) == 128
    assert steps[95] == pytest.approx(7e-3 / mean - 1)  # step from 31 to 32
    assert steps[0] == pytest.approx(5e-3 / mean - 1)
    assert steps[95] > 0 > steps[0]


def test_dnl_steps_agree_with_the_bench_figure_in_both_orders():
    for narrow in (-40, 40):
        edges = [(code, code * 5e-3 - (3e-3 if code > narrow else 0)) for code in range(-64, 65)]
        worst, _ = plots.measure.dnl(edges)
        steps = plots.dnl_steps(list(reversed(edges)))
        assert max(abs(step) for step in steps) == pytest.approx(worst)
        assert steps[narrow + 64] < -0.5


def test_dnl_steps_reject_falling_edges():
    with pytest.raises(plots.measure.MeasureError):
        plots.dnl_steps([(code, -code * 5e-3) for code in range(-64, 65)])


def test_missing_run_folder_fails_with_its_name(tmp_path):
    (tmp_path / "spec").mkdir()
    result = subprocess.run([sys.executable, os.path.join(DOC, "plots.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "plots:" in result.stderr and "model" in result.stderr


def test_not_a_run_folder(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(DOC, "plots.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "not the build folder of a signoff run" in result.stderr


def test_garbled_dnl_table_fails(tmp_path):
    folder = tmp_path / "spec" / "dnl" / "tt_sample_1"
    folder.mkdir(parents=True)
    with open(os.path.join(CASES, "measure_garbled.txt")) as handle:
        (folder / "dnl_edges.txt").write_text(handle.read())
    with pytest.raises(plots.PlotError, match="dnl sample 1"):
        plots.dnl_samples(str(tmp_path / "spec"))
