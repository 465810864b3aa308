import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
FIGURE_LINE = re.compile(r"^([a-z][a-z_0-9]*) = (.*)$", re.MULTILINE)


def run_deck(folder, name, params=None, edits=(), netlist_edits=()):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    with open(os.path.join(CASES, name)) as handle:
        text = handle.read().replace("$ROOT", ROOT)

    for key, value in (params or {}).items():
        text, count = re.subn(rf"^(\.param .*\b{key})=\S+", rf"\g<1>={value}", text, flags=re.MULTILINE)
        assert count == 1, f"no parameter {key} in {name}"
    for old, new in edits:
        assert old in text, f"'{old}' is not in {name}"
        text = text.replace(old, new)

    # netlist edits rename a node or source everywhere above the control block
    netlist, control = text.split(".control", 1)
    for old, new in netlist_edits:
        assert old in netlist, f"'{old}' is not in the netlist of {name}"
        netlist = re.sub(rf"\b{re.escape(old)}\b", new, netlist)
    deck = os.path.join(folder, name)
    with open(deck, "w") as handle:
        handle.write(netlist + ".control" + control)

    env = {**os.environ, "PDK_ROOT": pdk_root, "PDK": "ihp-sg13g2"}
    result = subprocess.run([ngspice, "-b", name], cwd=folder, capture_output=True, text=True, timeout=120, env=env)
    return result.returncode, result.stdout + result.stderr


def figures(output):
    found = {}
    for name, value in FIGURE_LINE.findall(output):
        assert name not in found, f"'{name}' printed twice in:\n{output}"
        found[name] = value.strip()
    return found


def number(found, name):
    assert name in found, f"no '{name} = ' line"
    return float(found[name])


# RESPONSE SEARCH

LSB = 5e-3
OVERDRIVE = 3e-3
RAMP = 2e-9
HOLD_NS = 600
RESPONSE_CODES = {"075": (0, 40, -40), "050": (0,), "100": (0,)}
WINDOW_WIDE = {"off_hi": 1.2e-3, "off_lo": -0.8e-3, "gain_hi": 2e-3, "gain_lo": -1e-3, "delay_hi": 40e-9, "delay_lo": 70e-9}
WINDOW_NARROW = {"off_hi": -1.7e-3, "off_lo": 1.1e-3, "gain_hi": -1.5e-3, "gain_lo": 2.5e-3, "delay_hi": 90e-9, "delay_lo": 35e-9}
NEVER = {"slow_hi_code": 99, "slow_lo_code": 99}
SLOW = 130e-9


def response_tag(code, vtag):
    tag = "c0" if code == 0 else f"{'p' if code > 0 else 'm'}{abs(code)}"
    return tag if vtag == "075" else f"{tag}_vref{vtag}"


def response_expected(params):
    edges, times, worst = {}, {}, {}
    for vtag, codes in RESPONSE_CODES.items():
        vref = int(vtag) / 100
        worst[vtag] = 0
        for code in codes:
            tag = response_tag(code, vtag)
            edge_hi = LSB * (code + 1) + params["off_hi"] + params["gain_hi"] * (vref - 0.75)
            edge_lo = LSB * code + params["off_lo"] + params["gain_lo"] * (vref - 0.75)
            edges[f"edge_hi_{tag}_mv"] = edge_hi * 1e3
            edges[f"edge_lo_{tag}_mv"] = edge_lo * 1e3

            # the step starts at the window centre, so each edge is crossed at the same fraction of the ramp
            half_width = (edge_hi - edge_lo) / 2
            trip_after_midpoint = RAMP * (half_width / (half_width + OVERDRIVE) - 0.5)
            for side in ("hi", "lo"):
                delay = params[f"delay_{side}"]
                if params.get(f"slow_{side}_code") == code and abs(params.get(f"slow_{side}_vref", 0) - vref) < 1e-6:
                    delay = params["delay_slow"]
                times[f"t_{side}_{tag}_ns"] = (delay + trip_after_midpoint) * 1e9
                worst[vtag] = max(worst[vtag], times[f"t_{side}_{tag}_ns"])
    return edges, times, worst


@pytest.mark.parametrize(
    "params",
    [
        {**WINDOW_WIDE, **NEVER},
        {**WINDOW_WIDE, "slow_hi_code": 99, "slow_lo_code": 0, "slow_lo_vref": 0.5, "delay_slow": SLOW},
        {**WINDOW_NARROW, "slow_hi_code": -40, "slow_hi_vref": 0.75, "slow_lo_code": 99, "delay_slow": SLOW},
        {**WINDOW_NARROW, "slow_hi_code": 0, "slow_hi_vref": 1.0, "slow_lo_code": 99, "delay_slow": SLOW},
        {**WINDOW_WIDE, **NEVER, "gain_hi": 8e-3, "gain_lo": 8e-3},
    ],
    ids=["wide_lo_slower", "wide_slow_lo_at_vref050", "narrow_slow_hi_at_m40", "narrow_slow_hi_at_vref100", "vref_moves_edges_past_the_guess"],
)
def test_response_finds_known_edges_and_delays(tmp_path, params):
    returncode, output = run_deck(tmp_path, "response_window.sp", params)
    assert returncode == 0, output
    found = figures(output)
    edges, times, worst = response_expected(params)
    for name, value in edges.items():
        assert number(found, name) == pytest.approx(value, abs=2e-3), name
    for name, value in times.items():
        assert number(found, name) == pytest.approx(value, abs=0.3), name
    for vtag, value in worst.items():
        assert number(found, f"t_vref{vtag}_ns") == pytest.approx(value, abs=0.3)
    assert number(found, "t_ns") == pytest.approx(max(worst.values()), abs=0.3)


STUCK_HI = [("v=0.6*(1 + tanh((v(epin) - v(edge_hi))/100u))", "v=0")]


@pytest.mark.parametrize(
    "edits, netlist_edits",
    [(STUCK_HI, []), ([], [("vstep", "vramp")])],
    ids=["out_hi_never_moves", "no_step_source"],
)
def test_response_bit_that_never_moves_reads_as_the_hold(tmp_path, edits, netlist_edits):
    _, output = run_deck(tmp_path, "response_window.sp", {**WINDOW_WIDE, **NEVER}, edits, netlist_edits)
    found = figures(output)
    assert number(found, "t_ns") == HOLD_NS
    if edits:
        assert found["edge_hi_c0_mv"] == ""


@pytest.mark.parametrize(
    "params",
    [
        {**WINDOW_WIDE, **NEVER, "off_hi": 40e-3},
        {**WINDOW_WIDE, **NEVER, "off_lo": -40e-3},
    ],
    ids=["hi_edge_above_the_range", "lo_edge_below_the_range"],
)
def test_response_edge_outside_the_search_range_fails(tmp_path, params):
    returncode, output = run_deck(tmp_path, "response_window.sp", params)
    found = figures(output)
    assert returncode != 0 or "t_ns" not in found or number(found, "t_ns") == HOLD_NS, output


def test_response_without_a_fine_step_fails(tmp_path):
    returncode, output = run_deck(tmp_path, "response_window.sp", {**WINDOW_WIDE, **NEVER}, [("set fine_step = 20e-6", "")])
    assert returncode != 0
    assert "t_ns" not in figures(output)


# WAKE EDGE SEARCH

RAMP_SLOPE = 14e-3 / 2e-6
WAKE_FIGURES = ("edge_hi_mv", "edge_lo_mv", "lag_hi_mv", "lag_lo_mv", "step_centre_mv", "step_above_mv")


@pytest.mark.parametrize(
    "params",
    [
        {"edge_hi": 5.4e-3, "edge_lo": 0.3e-3, "delay_hi": 160e-9, "delay_lo": 90e-9, "pin_shift": 0.4e-3},
        {"edge_hi": -1.5e-3, "edge_lo": 4.6e-3, "delay_hi": 60e-9, "delay_lo": 150e-9, "pin_shift": -0.6e-3},
    ],
    ids=["hi_above_lo", "hi_below_lo"],
)
def test_wake_edge_search_finds_known_edges_and_lags(tmp_path, params):
    returncode, output = run_deck(tmp_path, "wake_window.sp", params)
    assert returncode == 0, output
    found = figures(output)
    expected = {
        "edge_hi_mv": params["edge_hi"],
        "edge_lo_mv": params["edge_lo"],
        "lag_hi_mv": RAMP_SLOPE * params["delay_hi"],
        "lag_lo_mv": RAMP_SLOPE * params["delay_lo"],
        "step_centre_mv": (params["edge_hi"] + params["edge_lo"]) / 2 - params["pin_shift"],
        "step_above_mv": params["edge_hi"] - params["pin_shift"] + OVERDRIVE,
    }
    for name, value in expected.items():
        assert number(found, name) == pytest.approx(value * 1e3, abs=0.01), name


@pytest.mark.parametrize(
    "params, netlist_edits",
    [
        ({"edge_hi": 15e-3}, []),
        ({"edge_lo": -5e-3}, []),
        ({}, [("out_lo", "out_lx")]),
        ({}, [("vstep", "vramp")]),
    ],
    ids=["hi_edge_above_the_ramp", "lo_edge_below_the_ramp", "no_out_lo", "no_step_source"],
)
def test_wake_edge_search_without_a_crossing_prints_no_figure(tmp_path, params, netlist_edits):
    _, output = run_deck(tmp_path, "wake_window.sp", params, netlist_edits=netlist_edits)
    found = figures(output)
    assert not set(WAKE_FIGURES) & set(found), output


# WAKE CASE JUDGING

WAKE_WINDOW_NS = 4000


@pytest.mark.parametrize(
    "params, expected",
    [
        ({}, {"t_a_ns": 1990, "t_b_ns": 2490, "normal_ns": 1990, "lp_ns": 2490, "t_ns": 2490}),
        ({"lp_a": 1, "lp_b": 0}, {"t_a_ns": 1990, "t_b_ns": 2490, "normal_ns": 2490, "lp_ns": 1990, "t_ns": 2490}),
        ({"wake_a": 2.49e-6, "wake_b": 1.99e-6},
         {"t_a_ns": 2490, "t_b_ns": 1990, "normal_ns": 2490, "lp_ns": 1990, "t_ns": 2490}),
        ({"wake_a": 2.49e-6, "wake_b": 1.99e-6, "lp_a": 1, "lp_b": 0},
         {"t_a_ns": 2490, "t_b_ns": 1990, "normal_ns": 1990, "lp_ns": 2490, "t_ns": 2490}),
    ],
    ids=["lp_later", "normal_later", "first_later_in_normal", "first_later_in_lp"],
)
def test_wake_judging_reads_known_wakes(tmp_path, params, expected):
    returncode, output = run_deck(tmp_path, "wake_judge.sp", params)
    assert returncode == 0, output
    found = figures(output)
    for name, value in expected.items():
        assert number(found, name) == pytest.approx(value, abs=1), name
    assert number(found, "t_analog_a_ns") == pytest.approx(200, abs=5)
    assert number(found, "t_analog_b_ns") == pytest.approx(350, abs=5)
    assert "wake:" not in output, output


@pytest.mark.parametrize(
    "params, netlist_edits, failed",
    [
        ({"settle_a": 2.5e-6}, [], ("a",)),
        ({"wake_b": 4.5e-6}, [], ("b",)),
        ({"code_a": 1}, [], ("a",)),
        ({"valid_at_release_b": 1}, [], ("b",)),
        ({}, [("mpd", "mpx")], ("a", "b")),
        ({}, [("bit_hi", "bit_hx")], ("a", "b")),
        ({}, [("valid", "valx")], ("a", "b")),
    ],
    ids=["bits_settle_after_valid", "no_valid_in_window", "code_not_0", "valid_high_at_release", "no_pd_pin",
         "no_bit_hi", "no_valid"],
)
def test_wake_judging_reads_a_failed_case_as_the_window(tmp_path, params, netlist_edits, failed):
    _, output = run_deck(tmp_path, "wake_judge.sp", params, netlist_edits=netlist_edits)
    found = figures(output)
    for case in failed:
        assert number(found, f"t_{case}_ns") == WAKE_WINDOW_NS, output
        assert f"wake: {case} case has no valid" in output, output
        assert f"t_analog_{case}_ns" not in found, output
    assert number(found, "t_ns") == WAKE_WINDOW_NS, output


# TRIM SEARCH


@pytest.mark.parametrize(
    "params, code_hi, code_lo",
    [
        ({"off_hi": -5e-3, "off_lo": 3.7e-3}, 7, -5),
        ({"off_hi": 5e-3, "off_lo": -3.7e-3}, -6, 4),
        ({"off_hi": 3.1e-3, "step_hi": 0.45e-3, "off_lo": -9e-3, "step_lo": 0.7e-3}, -6, 12),
        ({"off_hi": -11.8e-3, "off_lo": 11.7e-3}, 15, -15),
    ],
    ids=["hi_up_lo_down", "hi_down_lo_up", "unequal_steps", "end_codes"],
)
def test_trim_search_finds_the_known_code(tmp_path, params, code_hi, code_lo):
    returncode, output = run_deck(tmp_path, "trim_search_window.sp", params)
    assert returncode == 0, output
    found = figures(output)
    assert number(found, "trim_hi_code") == code_hi
    assert number(found, "trim_lo_code") == code_lo
    assert number(found, "held_hi_code") == pytest.approx(code_hi, abs=1e-6)
    assert number(found, "held_lo_code") == pytest.approx(code_lo, abs=1e-6)


def test_trim_search_fails_away_from_27_c(tmp_path):
    returncode, output = run_deck(tmp_path, "trim_search_window.sp", edits=[("option temp=27", "option temp=50")])
    assert returncode != 0
    assert "trim_hi_code" not in figures(output)


TRIM_MISSES = "ngspice reports a failed alter or a missing vector and goes on, so the bisection prints a code"


@pytest.mark.parametrize(
    "params, netlist_edits",
    [
        pytest.param(
            {"off_hi": -13e-3},
            [],
            marks=pytest.mark.xfail(
                strict=True,
                reason="a comparator that still fires at code +15 reads as code 15, the same as one that code 15 trims, "
                "so an offset beyond the trim range passes the search unflagged",
            ),
        ),
        pytest.param({}, [("vt4l", "vt4x")], marks=pytest.mark.xfail(strict=True, reason=TRIM_MISSES + " that is not on the lines")),
        pytest.param({}, [("out_lo", "out_lx")], marks=pytest.mark.xfail(strict=True, reason=TRIM_MISSES + " from no comparator")),
    ],
    ids=["beyond_the_trim_range", "no_sign_line_source", "no_out_lo"],
)
def test_trim_search_fails_on_a_missing_trip_or_line(tmp_path, params, netlist_edits):
    returncode, output = run_deck(tmp_path, "trim_search_window.sp", params, netlist_edits=netlist_edits)
    found = figures(output)
    assert returncode != 0 or "trim_hi_code" not in found or "trim_lo_code" not in found, output


# HELD TRIP SEARCH


def held_expected(params):
    expected = {
        "untrimmed_hi_mv": params["trip_hi"],
        "untrimmed_lo_mv": params["trip_lo"],
    }
    for mode, lp in (("normal", 0), ("lp", 1)):
        for vtag in ("050", "075", "100"):
            vref = int(vtag) / 100
            for side in ("hi", "lo"):
                trip = params[f"trip_{side}"] + params[f"gain_{side}"] * (vref - 0.75) + lp * params[f"lp_{side}"]
                expected[f"held_{mode}_vref{vtag}_{side}_mv"] = trip
    return expected


HELD_PAIR = {"trip_hi": 0.35e-3, "trip_lo": -0.18e-3, "gain_hi": 1.2e-3, "gain_lo": -0.9e-3, "lp_hi": 0.1e-3, "lp_lo": 0.27e-3}


@pytest.mark.parametrize(
    "params",
    [
        HELD_PAIR,
        {"trip_hi": -2.3e-3, "trip_lo": 1.6e-3, "gain_hi": -2e-3, "gain_lo": 1.5e-3, "lp_hi": -0.4e-3, "lp_lo": -0.7e-3},
    ],
    ids=["hi_above_lo", "hi_below_lo"],
)
def test_held_trip_search_finds_known_trips(tmp_path, params):
    returncode, output = run_deck(tmp_path, "held_trip_window.sp", params)
    assert returncode == 0, output
    found = figures(output)
    for name, value in held_expected(params).items():
        assert number(found, name) == pytest.approx(value * 1e3, abs=1e-3), name


@pytest.mark.parametrize(
    "params, edits, netlist_edits",
    [
        ({**HELD_PAIR, "gain_hi": 40e-3}, [], []),
        ({**HELD_PAIR, "trip_lo": -30e-3}, [], []),
        (HELD_PAIR, [("0.5 + (v(vfb) - v(vref) - v(edge_lo))", "0.5 - (v(vfb) - v(vref) - v(edge_lo))")], []),
        (HELD_PAIR, [], [("out_lo", "out_lx")]),
    ],
    ids=["hi_outside_at_one_vref", "lo_outside_the_untrimmed_range", "falling_lo", "no_out_lo"],
)
def test_held_trip_search_fails_without_a_rising_trip(tmp_path, params, edits, netlist_edits):
    returncode, output = run_deck(tmp_path, "held_trip_window.sp", params, edits=edits, netlist_edits=netlist_edits)
    assert returncode != 0, output
    assert not [name for name in figures(output) if name.startswith("held_")]
