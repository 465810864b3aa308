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


def write_lock_tables(folder):
    rows = step_table([(1, 0), (3, 0), (2, 0), (2, 1), (2, 1)])
    # e one LSB above window 2 at the sample edge of the decision that raises locked
    positions = [0.5, 0.5, 3.0, 3.0, 2.0, 2.0, 2.5, 4.0, 2.5, 2.5, 2.5, 2.5]
    rows = [(time, position * 0.32 / 64, code, locked)
            for (time, _, code, locked), position in zip(rows, positions, strict=True)]
    write_edges(folder / "track_edges.txt", rows)
    (folder / "track_steps.txt").write_text(f"# t_start t_end\n{rows[1][0] + 1e-9:.9e} {rows[-1][0] + 1e-9:.9e}\n")


def write_track_tables(folder, trace=True):
    (folder / "track_points.txt").write_text("0.2421 0 0 0 0 1 1 0\n-0.2473 0 1 1 1 0 0 1\n")
    (folder / "track_lsb.txt").write_text("0.1612 -0.1588\n")
    (folder / "track_kick.txt").write_text("0.305 1 1 0 1 1 1 0\n")
    if trace:
        (folder / "track_trace.txt").write_text("1.5e-05 0.0 0.0 0.0\n1.6e-05 0.037 7.0 1.2\n")
    write_lock_tables(folder)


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


# DECISIONS AND LOCK
PERIOD = 500e-9
LSB = 5e-3


def edge_rows(states, start=14.5e-6):
    """Edges from (e/LSB, code, locked) per edge, one clock period apart."""
    return [(start + index * PERIOD, position * LSB, code, locked)
            for index, (position, code, locked) in enumerate(states)]


def write_edges(path, rows):
    lines = ["# t e code locked"]
    lines += [f"{time:.9e} {error:.6e} {float(code)} {float(locked)}" for time, error, code, locked in rows]
    path.write_text("\n".join(lines) + "\n")


# Decisions at odd rows: the code first changes at row 1. Decision row 3 raises locked on
# code 2 with e one LSB above the window at its sample edge (row 2), but inside at row 3
# itself and at row 4, so the decision edge or the next edge would give 0.
ODD_PARITY = [
    (0.5, 0, 0),
    (0.5, 2, 0),
    (4.0, 2, 0),
    (2.5, 2, 1),
    (2.5, 2, 1),
    (2.5, 2, 1),
]


def test_window_distance_known_answers():
    assert measure.window_distance(4.0, 2) == pytest.approx(1.0)
    assert measure.window_distance(1.0, 2) == pytest.approx(1.0)
    assert measure.window_distance(-14.95, 0) == pytest.approx(14.95)
    assert measure.window_distance(2.0, 2) == 0.0
    assert measure.window_distance(3.0, 2) == 0.0
    assert measure.window_distance(2.5, 2) == 0.0


def test_lock_excess_takes_e_at_the_sample_edge():
    worst, judged = measure.lock_excess(edge_rows(ODD_PARITY), LSB)
    assert worst == pytest.approx(1.0)
    assert [(round(time * 1e9), code) for time, code, _, _ in judged] == [(16000, 2), (17000, 2)]
    assert judged[0][2] == pytest.approx(4.0)


def test_lock_excess_with_even_parity():
    rows = [(0.5, 0, 0)] + ODD_PARITY
    assert measure.decision_rows(edge_rows(rows)) == [2, 4, 6]
    worst, judged = measure.lock_excess(edge_rows(rows), LSB)
    assert worst == pytest.approx(1.0)
    assert len(judged) == 2


def test_decision_parity_from_the_first_code_change():
    assert measure.decision_rows(edge_rows(ODD_PARITY)) == [1, 3, 5]
    # locked changes at row 2 before the code does; the code fixes the parity, so this is an error
    rows = [(0.5, 0, 0), (0.5, 0, 0), (0.5, 0, 1), (0.5, 1, 1)]
    with pytest.raises(measure.MeasureError):
        measure.decision_rows(edge_rows(rows))


def test_lock_excess_below_the_window_and_in_both_orders():
    def table(distances):
        states = [(0.5, 0, 0), (0.5, 10, 0)]
        for distance in distances:
            states += [(10 - distance, 10, states[-1][2]), (10.5, 10, 1)]
        return edge_rows(states)

    for distances in ([0.3, 0.7], [0.7, 0.3]):
        worst, judged = measure.lock_excess(table(distances), LSB)
        assert worst == pytest.approx(0.7)
        assert [distance for *_, distance in judged] == pytest.approx(distances)


def test_lock_excess_rejects_a_bad_lsb_and_a_table_without_lock():
    with pytest.raises(measure.MeasureError):
        measure.lock_excess(edge_rows(ODD_PARITY), 0.0)
    unlocked = [(position, code, 0) for position, code, _ in ODD_PARITY]
    with pytest.raises(measure.MeasureError):
        measure.lock_excess(edge_rows(unlocked), LSB)


def step_table(decided, start_rows=2, tail=()):
    """Two edges at code 0 with locked high, then one decision every second edge, then tail."""
    states = [(0.5, 0, 1)] * start_rows
    for code, locked in decided:
        states += [(0.5, code, locked), (0.5, code, locked)]
    states += list(tail)
    return edge_rows(states)


def test_kick_code_diff_known_answer():
    # the first decision of the step keeps locked on code 0 from a stale sample, then locked
    # drops and first rises on 57
    rows = step_table([(0, 1), (1, 0), (3, 0), (7, 0), (15, 0), (31, 0), (63, 0), (47, 0), (55, 0),
                       (57, 0), (57, 1), (58, 0), (58, 1), (58, 1)])
    steps = [(rows[1][0] + 1e-9, rows[-1][0] + 1e-9)]
    worst, results = measure.kick_code_diff(rows, steps)
    assert worst == 1
    (_, _, rise_time, rise_code, settled), = results
    assert (rise_code, settled) == (57, 58)
    assert rise_time == pytest.approx(rows[22][0])


def test_kick_code_diff_settled_code_is_the_last_edge_before_the_end():
    rows = step_table([(5, 0), (5, 1), (5, 1)], tail=[(0.5, 9, 0), (0.5, 9, 0)])
    steps = [(rows[1][0] + 1e-9, rows[-2][0] - 1e-9)]
    worst, _ = measure.kick_code_diff(rows, steps)
    assert worst == 0
    steps = [(rows[1][0] + 1e-9, rows[-1][0] + 1e-9)]
    worst, _ = measure.kick_code_diff(rows, steps)
    assert worst == 4


def test_kick_code_diff_takes_the_worst_step_in_both_orders():
    first = [(-20, 0), (-20, 1), (-19, 0), (-19, 1)]
    second = [(30, 0), (30, 1), (27, 0), (27, 1)]
    rows = step_table(first + second)
    middle = rows[9][0] + 1e-9
    steps = [(rows[1][0] + 1e-9, middle), (middle, rows[-1][0] + 1e-9)]
    assert measure.kick_code_diff(rows, steps)[0] == 3
    assert measure.kick_code_diff(rows, list(reversed(steps)))[0] == 3


def test_kick_code_diff_fails_without_a_rise_of_locked():
    rows = step_table([(4, 0), (8, 0), (8, 0)])
    with pytest.raises(measure.MeasureError):
        measure.kick_code_diff(rows, [(rows[1][0] + 1e-9, rows[-1][0] + 1e-9)])


def test_kick_code_diff_fails_on_a_step_outside_the_table():
    rows = step_table([(4, 0), (4, 1)])
    with pytest.raises(measure.MeasureError):
        measure.kick_code_diff(rows, [(rows[1][0] + 1e-9, rows[-1][0] + 10e-6)])
    with pytest.raises(measure.MeasureError):
        measure.kick_code_diff(rows, [(rows[0][0] - 1e-6, rows[-1][0])])
    with pytest.raises(measure.MeasureError):
        measure.kick_code_diff(rows, [])


def test_edge_table_reads_the_deck_format(tmp_path):
    table = tmp_path / "edges.txt"
    write_edges(table, edge_rows(ODD_PARITY))
    edges = measure.edge_table(str(table))
    assert [code for _, _, code, _ in edges] == [0, 2, 2, 2, 2, 2]
    assert edges[2][1] == pytest.approx(4.0 * LSB)


@pytest.mark.parametrize("garble", [
    lambda lines: lines[:3] + [lines[3].rsplit(" ", 1)[0]] + lines[4:],
    lambda lines: lines[:3] + [lines[3].replace("2.0 ", "x ")] + lines[4:],
    lambda lines: lines[:3] + [lines[3].replace("2.0 ", "2.5 ")] + lines[4:],
    lambda lines: lines[:3] + [lines[3].replace("2.0 ", "64.0 ")] + lines[4:],
    lambda lines: lines[:3] + [lines[3][:-3] + "0.6"] + lines[4:],
    lambda lines: lines[:3] + lines[4:],
    lambda lines: lines[:1],
])
def test_edge_table_rejects_a_garbled_table(tmp_path, garble):
    table = tmp_path / "edges.txt"
    write_edges(table, edge_rows(ODD_PARITY))
    lines = table.read_text().splitlines()
    table.write_text("\n".join(garble(lines)) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.edge_table(str(table))


def test_edge_table_fails_when_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.edge_table(str(tmp_path / "track_edges.txt"))


def test_no_decision_edge_without_a_code_change():
    rows = edge_rows([(0.5, 3, 1)] * 6)
    with pytest.raises(measure.MeasureError):
        measure.decision_rows(rows)
    with pytest.raises(measure.MeasureError):
        measure.lock_excess(rows, LSB)


def test_command_line_track_prints_kick_and_lock_figures(tmp_path):
    write_track_tables(tmp_path)
    result = run_track(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "kick_code_diff = 0" in result.stdout.splitlines()
    assert "lock_excess_lsb = 1.0000" in result.stdout.splitlines()
    assert "lock 18.50 us: code +2 with e/LSB +4.00 at the sample, 1.00 LSB outside" in result.stdout
    assert "kick step 15.00 to 20.00 us: locked rises at 18.50 us on code +2, settled +2" in result.stdout
    assert "err_lsb = 0.0800" in result.stdout


@pytest.mark.parametrize("name", ["track_edges.txt", "track_steps.txt"])
def test_command_line_track_fails_without_a_lock_table(tmp_path, name):
    write_track_tables(tmp_path)
    (tmp_path / name).unlink()
    result = run_track(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_command_line_track_fails_on_a_step_without_lock(tmp_path):
    write_track_tables(tmp_path)
    edges = measure.edge_table(str(tmp_path / "track_edges.txt"))
    write_edges(tmp_path / "track_edges.txt", [(time, error, code, 0) for time, error, code, _ in edges])
    result = run_track(tmp_path)
    assert result.returncode != 0
    assert "kick_code_diff" not in result.stdout
