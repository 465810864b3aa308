import math
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))

import fit  # noqa: E402
import model  # noqa: E402

TRUE = {"delay_rise": 60e-9, "delay_fall": 95e-9, "tau": 170e-9, "clamp": 1.3e-3}


def delay(rising, prior, overdrive):
    return fit.comparator_delay(rising, prior, overdrive, TRUE["delay_rise"], TRUE["delay_fall"],
                                TRUE["tau"], TRUE["clamp"])


# COMPARATOR FIT
def test_fit_recovers_known_comparator():
    points = [(rising, prior, overdrive, delay(rising, prior, overdrive))
              for rising in (True, False)
              for prior, overdrive in ((20e-3, 1.5e-3), (1e-3, 2e-3), (6e-3, 12e-3), (0.8e-3, 4e-3),
                                       (2e-3, 1e-3), (4e-3, 6e-3))]
    result = fit.fit_comparator(points)
    assert result["delay_rise"] == pytest.approx(60e-9, rel=0.02)
    assert result["delay_fall"] == pytest.approx(95e-9, rel=0.02)
    assert result["tau"] == pytest.approx(170e-9, rel=0.05)
    assert result["clamp"] == pytest.approx(1.3e-3, rel=0.05)
    assert result["rms"] < 1e-9


def test_fit_needs_both_directions():
    points = [(True, 2e-3, 3e-3, 100e-9), (True, 4e-3, 3e-3, 110e-9), (False, 2e-3, 3e-3, 120e-9)]
    with pytest.raises(fit.FitError):
        fit.fit_comparator(points)


# STEP RECORD
def synthetic_steps(levels, hold, delays, half=0.6):
    """e at the pins as ideal steps of 2 ns, and an output that switches a known time after each."""
    rows = []
    step = 1e-9
    times = [index * hold for index in range(len(levels))]
    switch = [times[index] + 1e-9 + delays[index] for index in range(len(levels))]
    total = times[-1] + hold
    time = 0.0
    while time <= total + 1e-12:
        index = max(i for i in range(len(levels)) if times[i] <= time + 1e-15)
        e = levels[index]
        if index > 0 and time < times[index] + 2e-9:
            share = (time - times[index]) / 2e-9
            e = levels[index - 1] + share * (levels[index] - levels[index - 1])
        state = levels[0] > 0
        for i in range(1, len(levels)):
            if time >= switch[i]:
                state = levels[i] > 0
        rows.append([time, e, 2 * half if state else 0.0])
        time += step
    return rows, [(times[i], levels[i]) for i in range(len(levels))]


def test_step_points_known_delays_both_directions():
    levels = [6e-3, -20e-3, 1.5e-3, -6e-3]
    delays = [0.0, 120e-9, 80e-9, 200e-9]
    rows, schedule = synthetic_steps(levels, 600e-9, delays)
    points = fit.step_points(rows, schedule, 0.0, 0.0, 0.6)
    assert [point[0] for point in points] == [False, True, False]
    assert [point[3] for point in points] == pytest.approx(delays[1:], abs=1.5e-9)
    assert points[1][1] == pytest.approx(20e-3, rel=1e-3)
    assert points[1][2] == pytest.approx(1.5e-3, rel=1e-3)
    assert points[2][1] == pytest.approx(1.5e-3, rel=1e-3)
    assert points[2][2] == pytest.approx(6e-3, rel=1e-3)


def test_step_points_output_that_never_moves_fails():
    levels = [6e-3, -20e-3, 1.5e-3]
    rows, schedule = synthetic_steps(levels, 600e-9, [0.0, 120e-9, 900e-9])
    with pytest.raises(fit.FitError):
        fit.step_points(rows, schedule, 0.0, 0.0, 0.6)


# UNIT-LINE KICK
@pytest.mark.parametrize("amplitude", [1.2e-3, -0.8e-3])
def test_kick_known_amplitude_and_time_constant(amplitude):
    final = 0.32
    rows = [[index * 20e-9, final * (1 + (amplitude * math.exp(-(index * 20e-9 - 2e-6) / 2e-6)
                                          if index * 20e-9 >= 2e-6 else -1))]
            for index in range(int(30e-6 / 20e-9) + 1)]
    result = fit.fit_kick(rows, 2e-6, 63)
    assert result["kick_per_unit"] == pytest.approx(amplitude / 63, rel=0.05)
    assert result["line_tau"] == pytest.approx(2e-6, rel=0.05)


def test_kick_without_shift_fails():
    rows = [[index * 20e-9, 0.0] for index in range(1000)]
    with pytest.raises(fit.FitError):
        fit.fit_kick(rows, 2e-6, 63)


# AGREEMENT
def test_agreement_takes_the_worst_in_both_orders():
    transistor = {"hi_normal": 100.0, "lo_normal": 200.0}
    assert fit.agreement({"hi_normal": 110.0, "lo_normal": 240.0}, transistor) == (
        pytest.approx(20.0), "lo_normal")
    assert fit.agreement({"hi_normal": 120.0, "lo_normal": 210.0}, transistor) == (
        pytest.approx(20.0), "hi_normal")


def test_agreement_is_relative_to_the_transistors():
    error, _ = fit.agreement({"a": 50.0}, {"a": 100.0})
    assert error == pytest.approx(50.0)
    error, _ = fit.agreement({"a": 200.0}, {"a": 100.0})
    assert error == pytest.approx(100.0)


def test_agreement_with_missing_time_fails():
    with pytest.raises(fit.FitError):
        fit.agreement({"hi_normal": 100.0}, {"hi_normal": 100.0, "lo_normal": 100.0})
    with pytest.raises(fit.FitError):
        fit.agreement({"a": 0.0}, {"a": 100.0})


# LOGS AND TABLES
def test_read_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\nt_hi_c0_ns = 117.9\nt_lo_c0_ns = 161.6\n")
    assert fit.read_figures(str(log), ["t_hi_c0_ns", "t_lo_c0_ns"]) == {
        "t_hi_c0_ns": 117.9, "t_lo_c0_ns": 161.6}


@pytest.mark.parametrize("text", ["t_hi_c0_ns = 117.9\n", "t_hi_c0_ns = 117.9\nt_lo_c0_ns = \n",
                                  "t_hi_c0_ns = 117.9\nt_lo_c0_ns = 1\nt_lo_c0_ns = 2\n"])
def test_read_figures_missing_garbled_or_twice_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(fit.FitError):
        fit.read_figures(str(log), ["t_hi_c0_ns", "t_lo_c0_ns"])


def test_read_figures_missing_file_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_figures(str(tmp_path / "none.log"), ["t_ns"])


@pytest.mark.parametrize("body", ["", "time v(epin) v(out)\n1 2 3\n",
                                  "time v(epin) v(out)\n" + "0 1 x\n" * 20,
                                  "time v(epin) v(out)\n" + "0 1\n" * 20])
def test_read_table_short_or_garbled_fails(tmp_path, body):
    table = tmp_path / "steps.txt"
    table.write_text(body)
    with pytest.raises(fit.FitError):
        fit.read_table(str(table), 3)


# TRANSISTOR DECKS
def test_response_deck_needs_the_code_lists(tmp_path, monkeypatch):
    for folder in ("benches", os.path.join("benches", "lib")):
        os.makedirs(tmp_path / folder, exist_ok=True)
    shutil.copy(os.path.join(ROOT, "benches", "response.sp"), tmp_path / "benches")
    control = open(os.path.join(ROOT, "benches", "lib", "response.ctl")).read()
    (tmp_path / "benches" / "lib" / "response.ctl").write_text(
        control.replace("set codes_mid = ( 0 40 -40 )", "set codes_mid = ( 0 40 )"))
    monkeypatch.setattr(model, "ROOT", str(tmp_path))
    with pytest.raises(fit.FitError):
        model.response_deck(str(tmp_path), "header.spice", "cells.spice", "normal")


def test_response_deck_cuts_to_code_0(tmp_path):
    path = model.response_deck(str(tmp_path), "/h.spice", "/c.spice", "lp")
    text = open(path).read()
    control = open(os.path.join(tmp_path, "response_lp.ctl")).read()
    assert '.include "/h.spice"' in text and '.include "/c.spice"' in text
    assert "$ROOT" not in text and "lp_on=1" in text
    assert "set codes_mid = ( 0 )" in control and "foreach vtag 075\n" in control
