import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "model"))
from fit import FitError, agreement, comparator_delay, fit_comparator, fit_kick, read_figures, read_table, step_points  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# STEP RECORDS
# Levels in mV against the centre of the found edges. Each pair of neighbours is one delay point,
# with overdrives from 1 to 20 mV and priors from 1 mV to well past the clamp, rising and falling.
# The response's own step (2.5 mV before, 3 mV past) is left out, so the fit never sees it.
LEVELS = [6, -20, 1.5, -6, 12, -1, 2, -0.8, 4, -2, 1, -4, 6, -12, 20]
MODES = {
    # wake segment, hold, maximum time step (s); the normal hold also covers a comparator at the lp
    # current (860 ns for the slowest step), so a bias slip moves the fit instead of stopping it
    "normal": (2e-6, 1.2e-6, 10e-9),
    "lp": (6e-6, 2e-6, 40e-9),
}
RELEASE = 22e-9  # pd released at the buffer input
KICK_AT, KICK_STOP = 2e-6, 14e-6
KICK_UNITS = 63


def schedule(mode):
    wake, hold, _ = MODES[mode]
    points = [(0.0, LEVELS[0] * 1e-3)]
    time = wake
    for level in LEVELS[1:]:
        points.append((time, level * 1e-3))
        time += hold
    return points, time


def pwl(points):
    values = [f"0 {points[0][1]:.6g}"]
    for index in range(1, len(points)):
        start, level = points[index]
        values.append(f"{start:.6g} {points[index - 1][1]:.6g}")
        values.append(f"{start + 2e-9:.6g} {level:.6g}")
    return " ".join(values)


def substitute(text, values):
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z0-9_]+@", text)
    if leftover:
        raise FitError(f"unfilled tokens: {sorted(set(leftover))}")
    return text


def blocks_deck(work, header, netlist, dvdd, cold):
    with open(os.path.join(ROOT, "benches", "model", "blocks.sp")) as handle:
        text = handle.read()
    values = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "OUT": work, "DVDD": dvdd,
              "LEVEL0": LEVELS[0] * 1e-3, "KICK_AT": KICK_AT, "KICK_EDGE": KICK_AT + 2e-9, "TSTOP_KICK": KICK_STOP,
              "TSTEP_KICK": 20e-9}
    for mode in MODES:
        points, stop = schedule(mode)
        step = 5e-9 if cold else MODES[mode][2]
        values[f"PWL_{mode.upper()}"] = pwl(points)
        values[f"TSTOP_{mode.upper()}"] = stop
        values[f"TSTEP_{mode.upper()}"] = step
        values[f"TSTOP_RESTART_{mode.upper()}"] = MODES[mode][0]
    path = os.path.join(work, "blocks.sp")
    with open(path, "w") as handle:
        handle.write(substitute(text, values))
    return path


# TRANSISTOR RESPONSE AT CODE 0
# The response benches' own decks and control code, with the codes and vrefs cut to code 0 at 0.75 V.
def response_deck(work, header, netlist, mode):
    deck = "response.sp" if mode == "normal" else "response_lp.sp"
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        text = handle.read()
    with open(os.path.join(ROOT, "benches", "lib", "response.ctl")) as handle:
        control = handle.read()
    cuts = [("set codes_mid = ( 0 40 -40 )", "set codes_mid = ( 0 )"),
            ("foreach vtag 075 050 100", "foreach vtag 075")]
    for old, new in cuts:
        if control.count(old) != 1:
            raise FitError(f"response.ctl has not exactly one '{old}'")
        control = control.replace(old, new)
    control_path = os.path.join(work, f"response_{mode}.ctl")
    with open(control_path, "w") as handle:
        handle.write(control.replace("$ROOT", ROOT))
    include = '.include "$ROOT/benches/lib/response.ctl"'
    if text.count(include) != 1:
        raise FitError(f"{deck} does not include response.ctl once")
    text = text.replace(include, f'.include "{control_path}"')
    title, rest = text.split("\n", 1)
    text = f'{title}\n.include "{header}"\n.include "{netlist}"\n{rest}'.replace("$ROOT", ROOT)
    path = os.path.join(work, f"response_{mode}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run_decks(decks):
    runs = []
    for deck in decks:
        log = deck[:-3] + ".log"
        runs.append((deck, log, subprocess.Popen(["ngspice", "-b", "-o", log, deck],
                                                 stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)))
    failed = []
    for deck, log, process in runs:
        if process.wait() != 0:
            failed.append(log)
    if failed:
        raise FitError(f"ngspice failed: {', '.join(failed)}")
    return [log for _, log, _ in runs]


# FIT
def fit_blocks(work, log, half):
    names = ["edge_rise_v", "edge_fall_v", "edge_rise_lp_v", "edge_fall_lp_v", "centre_normal_v",
             "shift_code0_v", "shift_code63_v"] + [f"shift_bit{bit}_v" for bit in range(7)]
    figures = read_figures(log, names)
    if "blocks done" not in open(log).read():
        raise FitError(f"{log} ends before the kick record")

    base = figures["shift_code0_v"]
    shifts = [figures[f"shift_bit{bit}_v"] - base for bit in range(7)]
    lsb = (figures["shift_code63_v"] - base) / 63
    if not 3e-3 < lsb < 8e-3:
        raise FitError(f"LSB of {lsb * 1e3:.3f} mV is outside any corner")
    params = {"lsb": lsb}
    for bit in range(7):
        params[f"weight{bit}"] = shifts[bit] / lsb
    offset = (figures["edge_rise_v"] + figures["edge_fall_v"]) / 2
    params["offset_hi"] = offset
    params["offset_lo"] = offset

    report = {}
    for mode, rise, fall in (("normal", "edge_rise_v", "edge_fall_v"),
                             ("lp", "edge_rise_lp_v", "edge_fall_lp_v")):
        rows = read_table(os.path.join(work, f"steps_{mode}.txt"), 3)
        points, _ = schedule(mode)
        steps = step_points(rows, points, figures[rise], figures[fall], half)
        fitted = fit_comparator(steps)
        ns = 1e9
        params[f"delay_rise_{mode}"] = fitted["delay_rise"] * ns
        params[f"delay_fall_{mode}"] = fitted["delay_fall"] * ns
        params[f"tau_{mode}"] = fitted["tau"] * ns
        params[f"clamp_{mode}"] = fitted["clamp"]
        report[f"fit_rms_{mode}_ns"] = fitted["rms"] * ns

        # Wake and restart: the first rise after the release, less the comparator's own delay from
        # the clamp at the same overdrive.
        restart = read_table(os.path.join(work, f"restart_{mode}.txt"), 3)
        for name, record in (("wake", rows), ("restart", restart)):
            params[f"{name}_{mode}"] = quiet_time(record, figures[rise], half, fitted) * ns
        kick = fit_kick(read_table(os.path.join(work, "kick.txt"), 2), KICK_AT, KICK_UNITS)
    params["kick_per_unit"] = kick["kick_per_unit"]
    params["line_tau"] = kick["line_tau"] * 1e9
    return params, report


def quiet_time(rows, edge_rise, half, fitted):
    rises = [row[0] for before, row in zip(rows, rows[1:]) if row[0] > RELEASE and before[2] < half <= row[2]]
    if not rises:
        raise FitError("no output rise after the release")
    overdrive = [row[1] for row in rows if row[0] >= RELEASE][0] - edge_rise
    if overdrive <= 0:
        raise FitError("the level after the release is not past the edge")
    delay = comparator_delay(True, 1.0, overdrive, fitted["delay_rise"], fitted["delay_fall"],
                             fitted["tau"], fitted["clamp"])
    return max(0.0, rises[0] - RELEASE - delay)


def write_params(path, params):
    with open(path, "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} {value:.9g}\n")


# MODEL RUNS
def icarus(work, top, sources, arguments):
    image = os.path.join(work, f"{top}.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", image] + sources,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise FitError(f"iverilog {top}: {build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", image] + arguments, capture_output=True, text=True,
                         timeout=600)
    log = os.path.join(work, f"{top}{''.join(a.replace('+', '_') for a in arguments if a == '+lp')}.log")
    with open(log, "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr or "ERROR" in run.stdout + run.stderr:
        raise FitError(f"vvp {top} failed, see {log}")
    return log


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "model")
    os.makedirs(work, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not os.path.exists(header) or not os.path.exists(netlist):
        raise FitError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
    try:
        dvdd = float(os.environ["SIGNOFF_DVDD"])
        cold = float(os.environ["SIGNOFF_TEMP"]) < 0
    except (KeyError, ValueError):
        raise FitError("SIGNOFF_DVDD and SIGNOFF_TEMP must give the corner's logic supply and temperature")

    decks = [blocks_deck(work, header, netlist, dvdd, cold),
             response_deck(work, header, netlist, "normal"),
             response_deck(work, header, netlist, "lp")]
    blocks_log, normal_log, lp_log = run_decks(decks)

    params, report = fit_blocks(work, blocks_log, dvdd / 2)
    params_path = os.path.join(work, "afe_params.txt")
    write_params(params_path, params)
    for name, value in params.items():
        print(f"param_{name} = {value:.6g}")
    for name, value in report.items():
        print(f"{name} = {value:.3f}")

    transistor, model = {}, {}
    afe = os.path.join(ROOT, "model", "rovtrack_afe.sv")
    plusargs = [f"+afe_params={params_path}", "+afe_time_step=0.5"]
    for mode, log in (("normal", normal_log), ("lp", lp_log)):
        times = read_figures(log, ["t_hi_c0_ns", "t_lo_c0_ns"])
        model_log = icarus(work, "response_tb", [afe, os.path.join(ROOT, "benches", "model", "response_tb.sv")],
                           plusargs + (["+lp"] if mode == "lp" else []))
        model_times = read_figures(model_log, ["t_hi_ns", "t_lo_ns"])
        for side in ("hi", "lo"):
            transistor[f"{side}_{mode}"] = times[f"t_{side}_c0_ns"]
            model[f"{side}_{mode}"] = model_times[f"t_{side}_ns"]
            print(f"t_{side}_{mode}_transistor_ns = {times[f't_{side}_c0_ns']:.2f}")
            print(f"t_{side}_{mode}_model_ns = {model_times[f't_{side}_ns']:.2f}")
    error, key = agreement(model, transistor)
    print(f"resp_err_worst = {key}")

    converge_log = icarus(work, "converge_tb",
                          ["-I", os.path.join(ROOT, "benches", "lib"), os.path.join(ROOT, "rtl", "rovtrack_ctrl.sv"),
                           afe, os.path.join(ROOT, "benches", "model", "converge_tb.sv")],
                          [f"+afe_params={params_path}", "+afe_time_step=2"])
    converge = read_figures(converge_log, ["conv_cycles", "conv_failures"])
    if converge["conv_failures"] > 0:
        print(f"model: {converge['conv_failures']:.0f} convergence steps never locked", file=sys.stderr)

    print(f"resp_err_pct = {error:.2f}")
    print(f"conv_cycles = {converge['conv_cycles']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
