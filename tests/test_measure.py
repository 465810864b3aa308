import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def ideal_edges(lsb=5e-3, codes=range(-64, 65)):
    return [(code, code * lsb) for code in codes]


def test_dnl_of_an_ideal_ramp_is_zero_and_lsb_exact():
    worst, lsb = measure.dnl(ideal_edges())
    assert worst == pytest.approx(0, abs=1e-12)
    assert lsb == pytest.approx(5e-3)


def test_dnl_finds_a_wide_step_at_the_major_carry():
    edges = [(code, code * 5e-3 + (2e-3 if code >= 32 else 0)) for code in range(-64, 65)]
    worst, lsb = measure.dnl(edges)
    mean = (128 * 5e-3 + 2e-3) / 128
    assert lsb == pytest.approx(mean)
    assert worst == pytest.approx((5e-3 + 2e-3) / mean - 1, rel=1e-9)
    assert 0.3 < worst < 0.5


def test_dnl_order_of_rows_does_not_matter():
    edges = [(code, code * 5e-3 + (1e-3 if code == 10 else 0)) for code in range(-64, 65)]
    assert measure.dnl(edges) == measure.dnl(list(reversed(edges)))


def test_dnl_rejects_falling_edges_and_gaps():
    with pytest.raises(measure.MeasureError):
        measure.dnl([(code, -code * 5e-3) for code in range(-64, 65)])
    with pytest.raises(measure.MeasureError):
        measure.dnl([(code, code * 5e-3) for code in (-2, -1, 1, 2)])


def test_dnl_report_takes_the_worse_comparator_in_both_orders(tmp_path):
    table = tmp_path / "edges.txt"
    for bad_column in (1, 2):
        lines = []
        for code in range(-64, 65):
            good = code * 5e-3
            bad = good + (2.5e-3 if code >= 0 else 0)
            hi, lo = (bad, good) if bad_column == 1 else (good, bad)
            lines.append(f"{code} {hi} {lo}")
        table.write_text("\n".join(lines) + "\n")
        worst, _ = measure.dnl_report(str(table))
        assert worst > 0.45


def test_track_error_known_answer():
    lsb = 5e-3
    # e at 12.3 LSB read as code 12: 0.2 LSB off the window centre
    assert measure.track_error([(12, 12.3 * lsb)], lsb) == pytest.approx(0.2)
    # a code of the wrong sign is far off
    assert measure.track_error([(-13, 12.3 * lsb)], lsb) == pytest.approx(24.8)


def test_track_error_takes_the_worst_in_both_orders():
    lsb = 5e-3
    points = [(7, 7.5 * lsb), (-50, -47.5 * lsb)]
    assert measure.track_error(points, lsb) == pytest.approx(2.0)
    assert measure.track_error(list(reversed(points)), lsb) == pytest.approx(2.0)


def test_signed_code():
    assert measure.signed_code([1, 1, 1, 1, 1, 1, 0]) == 63
    assert measure.signed_code([0, 0, 0, 0, 0, 0, 1]) == -64
    assert measure.signed_code([1, 0, 0, 0, 0, 0, 0]) == 1
    assert measure.signed_code([1, 1, 1, 1, 1, 1, 1]) == -1


def test_track_report_from_tables(tmp_path):
    points = tmp_path / "points.txt"
    lsb_table = tmp_path / "lsb.txt"
    # code +48 = 0110000, code -50 = 1001110 (two's complement)
    points.write_text("0.2421 0 0 0 0 1 1 0\n-0.2473 0 1 1 1 0 0 1\n")
    lsb_table.write_text("0.1612 -0.1588\n")
    worst, lsb, checkpoints = measure.track_report(str(points), str(lsb_table))
    assert lsb == pytest.approx(0.32 / 64)
    assert [code for code, _ in checkpoints] == [48, -50]
    assert worst == pytest.approx(48.5 - 0.2421 / lsb)


@pytest.mark.parametrize("name", ["measure_garbled.txt", "measure_short_row.txt", "missing.txt"])
def test_garbled_tables_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, name), 3)


def test_command_line_fails_without_its_table(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(os.path.dirname(measure.__file__), "measure.py"), "dnl"],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "dnl_lsb" not in result.stdout


def write_track_tables(folder, trace=True):
    (folder / "track_points.txt").write_text("0.2421 0 0 0 0 1 1 0\n-0.2473 0 1 1 1 0 0 1\n")
    (folder / "track_lsb.txt").write_text("0.1612 -0.1588\n")
    (folder / "track_kick.txt").write_text("0.305 1 1 0 1 1 1 0\n")
    if trace:
        (folder / "track_trace.txt").write_text("1.5e-05 0.0 0.0 0.0\n1.6e-05 0.037 7.0 1.2\n")


def run_track(folder):
    return subprocess.run([sys.executable, os.path.join(os.path.dirname(measure.__file__), "measure.py"), "track"],
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


def test_command_line_track_prints_trace_and_figure(tmp_path):
    write_track_tables(tmp_path)
    result = run_track(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "trace   16.0 us  e   +37.00 mV  code   +7  locked 1" in result.stdout
    assert "err_lsb = 0.0800" in result.stdout
    # code 59 at e = 61 LSB
    assert "kick_err_lsb = 1.5000" in result.stdout


def test_command_line_track_fails_without_its_trace(tmp_path):
    write_track_tables(tmp_path, trace=False)
    result = run_track(tmp_path)
    assert result.returncode != 0
    assert "err_lsb" not in result.stdout
