import os
import re

import pytest

from test_bench_searches import CASES, figures, number, run_deck

DECK = "duty_window.sp"
SUFFIX = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
POWER_FIGURES = ("normal_period_us", "lp_period_us", "normal_uw", "lp_uw")
DECISION_LINE = re.compile(r"^decision at (\S+) us: code (\S+), e \S+ mV, bits (\d) (\d), expected (\d) (\d)$", re.MULTILINE)
SLEEP_REASON = "duty: the sleep edges do not fall in the normal and lp windows of the run"
CODE_REASON = "duty: the code is not 0 at the ends of the measured periods"


def deck_defaults():
    with open(os.path.join(CASES, DECK)) as handle:
        text = handle.read()
    values = {}
    for line in re.findall(r"^\.param (.*)$", text, flags=re.MULTILINE):
        for name, value in re.findall(r"(\w+)=([-0-9.]+[mun]?)(?=\s|$)", line):
            values[name] = float(value.rstrip("mun")) * SUFFIX.get(value[-1], 1)
    return values


DEFAULTS = deck_defaults()


def duty_run(tmp_path, params=None, edits=(), netlist_edits=()):
    returncode, output = run_deck(tmp_path, DECK, params, edits, netlist_edits)
    return returncode, output, figures(output)


# MEAN POWER


def mean_power(params, start, stop):
    # every level takes effect at the midpoint of its ramp, 6 ns after its edge
    p = {**DEFAULTS, **params}
    steps = [(0.0, p["p_normal"])]
    for index, idle_level, awake_level in (
        (1, "p_normal_idle", "p_normal"),
        (2, "p_normal_idle", "p_normal"),
        (3, "p_normal_idle", "p_lp"),
        (4, "p_lp_idle", "p_lp"),
    ):
        steps += [(p[f"s{index}"] + 6e-9, p[idle_level]), (p[f"w{index}"] + 6e-9, p[awake_level])]
    steps += [(p["s5"] + 6e-9, p["p_lp_idle"]), (1.0, 0.0)]
    energy = 0.0
    for (t_from, level), (t_to, _) in zip(steps, steps[1:]):
        energy += level * max(0.0, min(t_to, stop) - max(t_from, start))
    return energy / (stop - start)


def period_window(params, first, second):
    p = {**DEFAULTS, **params}
    return p[f"s{first}"] + 20e-9, p[f"s{second}"] + 20e-9


POWER_CASES = [
    {},
    {"p_normal": 22e-6, "p_normal_idle": 7e-6, "p_lp": 90e-6, "p_lp_idle": 9e-6},
]


@pytest.mark.parametrize("params", POWER_CASES, ids=["normal_above_lp", "lp_above_normal"])
def test_duty_power_is_the_mean_over_the_known_periods(tmp_path, params):
    returncode, output, found = duty_run(tmp_path, params)
    assert returncode == 0, output
    normal = mean_power(params, *period_window(params, 1, 2)) * 1e6
    lp = mean_power(params, *period_window(params, 4, 5)) * 1e6

    # the case must tell the measured periods from their neighbours and from each other
    for wrong in (
        mean_power(params, *period_window(params, 2, 3)) * 1e6,
        mean_power(params, *period_window(params, 3, 4)) * 1e6,
        lp,
    ):
        assert abs(wrong - normal) > 0.05 * normal
    assert abs(mean_power(params, *period_window(params, 3, 4)) * 1e6 - lp) > 0.05 * lp

    assert number(found, "normal_uw") == pytest.approx(normal, rel=2e-3)
    assert number(found, "lp_uw") == pytest.approx(lp, rel=2e-3)
    assert number(found, "normal_period_us") == pytest.approx(19, abs=1e-3)
    assert number(found, "lp_period_us") == pytest.approx(73.5, abs=1e-3)


# DECISIONS

DECISION_TIMES = [12, 31, 50, 51, 59.5, 63, 136.5]
DECISION_BITS = [(0, 1), (0, 1), (1, 1), (0, 1), (0, 0), (0, 1), (0, 1)]
DECISION_CODES = [0, 0, 0, 1, 1, 0, 0]


def decision_lines(output):
    return [
        (float(time), int(float(code)), (int(got_hi), int(got_lo)), (int(want_hi), int(want_lo)))
        for time, code, got_hi, got_lo, want_hi, want_lo in DECISION_LINE.findall(output)
    ]


def test_duty_decisions_with_bits_that_agree_with_e(tmp_path):
    returncode, output, found = duty_run(tmp_path)
    assert returncode == 0, output
    lines = decision_lines(output)
    assert [line[0] for line in lines] == pytest.approx(DECISION_TIMES)
    assert [line[1] for line in lines] == DECISION_CODES
    assert [line[2] for line in lines] == DECISION_BITS
    assert [line[3] for line in lines] == DECISION_BITS
    assert number(found, "decisions") == 7
    assert number(found, "burst_errors") == 0


@pytest.mark.parametrize(
    "params, wrong_at, errors",
    [
        ({"hi_wrong_at": 50e-6, "lo_wrong_at": 50e-6}, [50], 1),
        ({"hi_wrong_at": 31e-6}, [31], 1),
        ({"lo_wrong_at": 51e-6}, [51], 1),
        ({"hi_wrong_at": 63e-6}, [63], 1),
        ({"lo_wrong_at": 59.5e-6}, [59.5], 1),
        ({"hi_wrong_at": 12e-6, "lo_wrong_at": 136.5e-6}, [12, 136.5], 2),
    ],
    ids=["both_bits", "hi_alone", "lo_alone", "hi_at_lp", "lo_at_lp_code_1", "two_decisions"],
)
def test_duty_counts_planted_wrong_bits(tmp_path, params, wrong_at, errors):
    returncode, output, found = duty_run(tmp_path, params)
    assert returncode == 0, output
    lines = decision_lines(output)
    assert [line[0] for line in lines] == pytest.approx(DECISION_TIMES)
    assert [line[0] for line in lines if line[2] != line[3]] == pytest.approx(wrong_at)
    assert [line[3] for line in lines] == DECISION_BITS
    assert number(found, "decisions") == 7
    assert number(found, "burst_errors") == errors


# RUNS THAT MUST PRINT NO FIGURE


def printed(found):
    # a name echoed with no number after it is no figure
    return {name for name, value in found.items() if value}


def assert_no_figure(found, output, reason):
    assert reason in output, output
    assert not {*POWER_FIGURES, "burst_errors"} & printed(found), output


@pytest.mark.parametrize(
    "params, edits",
    [
        ({"code_down": 200e-6}, []),
        ({"code_up": 20e-6}, []),
        ({}, [("vcode6 code6 0 dc 0", "vcode6 code6 0 dc {dv}")]),
    ],
    ids=["code_1_at_the_lp_ends", "code_1_at_the_second_normal_end", "code_minus_64_throughout"],
)
def test_duty_code_away_from_0_at_a_period_end(tmp_path, params, edits):
    _, output, found = duty_run(tmp_path, params, edits)
    assert_no_figure(found, output, CODE_REASON)


@pytest.mark.parametrize(
    "params",
    [{"s2": 34.5e-6}, {"s5": 200e-6}],
    ids=["second_normal_sleep_after_the_step", "no_sleep_after_the_last_lp_burst"],
)
def test_duty_sleep_edges_outside_their_windows(tmp_path, params):
    _, output, found = duty_run(tmp_path, params)
    assert_no_figure(found, output, SLEEP_REASON)


@pytest.mark.parametrize(
    "params",
    [
        {"s3": 51e-6},
        {"d3": 51e-6},
    ],
    ids=["burst_above_sleeps_after_one_decision", "burst_above_starts_one_cycle_late"],
)
def test_duty_fewer_than_7_decisions(tmp_path, params):
    _, output, found = duty_run(tmp_path, params)
    assert_no_figure(found, output, "duty: 6 decisions, at least 7 expected")


# MISSING VECTORS

RESTART_FIGURES = tuple(
    f"{mode}_{name}" for mode in ("normal", "lp") for name in ("vbp_restart_ns", "bits_restart_ns", "vbt_first_mv", "vbu_first_mv")
)

MISSING_NODES = [
    ("valid", (*POWER_FIGURES, "burst_errors")),
    ("pvdda", ("normal_uw", "lp_uw")),
    ("code3", (*POWER_FIGURES, "burst_errors")),
    ("epin", ("burst_errors",)),
    ("mlp", ("burst_errors",)),
    ("bit_lo", ("burst_errors",)),
    ("idle", RESTART_FIGURES),
    ("vbp", ("normal_vbp_restart_ns", "lp_vbp_restart_ns")),
    ("chi", ("normal_bits_restart_ns", "lp_bits_restart_ns")),
    ("out_lo", ("normal_bits_restart_ns", "lp_bits_restart_ns")),
]


@pytest.mark.parametrize("node, lost", MISSING_NODES, ids=[node for node, _ in MISSING_NODES])
def test_duty_missing_vector_fails_or_prints_no_figure(tmp_path, node, lost):
    returncode, output, found = duty_run(tmp_path, netlist_edits=[(node, node + "_x")])
    assert returncode != 0 or not set(lost) & printed(found), output


def test_duty_without_found_edges_prints_no_burst_errors(tmp_path):
    returncode, output, found = duty_run(tmp_path, edits=[("let edge_hi = 5.4e-3", "")])
    assert returncode != 0 or "burst_errors" not in printed(found), output


# RESTART AFTER A WAKE


def restart_expected(params):
    p = {**DEFAULTS, **params}
    expected = {}
    for mode in ("normal", "lp"):
        expected[f"{mode}_vbp_restart_ns"] = max(0.0, p[f"vbp_{mode}"]) * 1e9
        expected[f"{mode}_bits_restart_ns"] = max(0.0, p[f"hi_{mode}"], p[f"lo_{mode}"]) * 1e9
        expected[f"{mode}_vbt_first_mv"] = p[f"vbt_{mode}"] * 1e3
        expected[f"{mode}_vbu_first_mv"] = p[f"vbu_{mode}"] * 1e3
    return expected


@pytest.mark.parametrize(
    "params",
    [
        {},
        {"vbp_normal": 450e-9, "hi_normal": 90e-9, "lo_normal": 210e-9, "vbp_lp": 70e-9, "hi_lp": 520e-9, "lo_lp": 250e-9,
         "vbt_normal": 30e-3, "vbt_lp": -95e-3, "vbu_normal": -0.2e-3, "vbu_lp": -1.3e-3},
        {"vbp_normal": -100e-9, "hi_normal": -100e-9, "lo_normal": -100e-9},
    ],
    ids=["hi_later_in_normal_lo_later_in_lp", "lo_later_in_normal_hi_later_in_lp", "settled_before_the_normal_wake"],
)
def test_duty_restart_figures_after_the_known_wakes(tmp_path, params):
    returncode, output, found = duty_run(tmp_path, params)
    assert returncode == 0, output
    for name, value in restart_expected(params).items():
        tolerance = 1.0 if name.endswith("_ns") else 1e-3
        assert number(found, name) == pytest.approx(value, abs=tolerance), name


def test_duty_restart_without_an_lp_wake_prints_no_lp_figure(tmp_path):
    params = {"w4": 200e-6, "d5": 250e-6, "s5": 300e-6}
    _, output, found = duty_run(tmp_path, params)
    assert "duty: no idle time ends at the lp wake" in output, output
    assert not {name for name in RESTART_FIGURES if name.startswith("lp_")} & printed(found), output
    for name, value in restart_expected(params).items():
        if name.startswith("normal_"):
            tolerance = 1.0 if name.endswith("_ns") else 1e-3
            assert number(found, name) == pytest.approx(value, abs=tolerance), name
