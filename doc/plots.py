#!/usr/bin/env python3
import argparse
import glob
import importlib.util
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import measure  # noqa: E402
import fit  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
WIDTH, HEIGHT, DPI = 6.0, 4.0, 100  # 600 x 400 px
MAX_BYTES = 60_000


class PlotError(Exception):
    pass


def model_bench():
    """benches/model.py as a module, for its step schedule; it shares its name with benches/model/."""
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# RUN FOLDERS
def spec_folder(build):
    for candidate in (os.path.join(build, "rovtrack", "spec"), os.path.join(build, "spec")):
        if os.path.isdir(candidate):
            return candidate
    raise PlotError(f"{build}: no rovtrack/spec or spec folder, so this is not the build folder of a signoff run")


def run_folder(spec, bench, where):
    folder = os.path.join(spec, bench, where)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: missing; the {bench} bench has no run at {where}")
    return folder


def sample_folders(spec, bench, corner):
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)$")
    found = []
    for path in glob.glob(os.path.join(spec, bench, f"{corner}_sample_*")):
        match = pattern.search(path)
        if match:
            found.append((int(match.group(1)), path))
    if not found:
        raise PlotError(f"{os.path.join(spec, bench)}: no mismatch sample at {corner}")
    return sorted(found)


def figures(path, names):
    try:
        return fit.read_figures(path, names)
    except fit.FitError as error:
        raise PlotError(str(error)) from None


def corner_settings():
    with open(os.path.join(ROOT, "signoff", "rovtrack.limits.toml"), "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner for corner in limits["corner"]}


# DNL PER CODE
def dnl_steps(edges):
    """DNL of every step in LSB against the mean step, as measure.dnl defines it, lowest code first."""
    _, mean = measure.dnl(edges)
    volts = [volt for _, volt in sorted(edges)]
    return [(second - first) / mean - 1 for first, second in zip(volts, volts[1:])]


def dnl_samples(spec):
    samples = []
    for number, folder in sample_folders(spec, "dnl", "tt"):
        try:
            rows = measure.read_table(os.path.join(folder, "dnl_edges.txt"), 3)
            hi = dnl_steps([(row[0], row[1]) for row in rows])
            lo = dnl_steps([(row[0], row[2]) for row in rows])
        except measure.MeasureError as error:
            raise PlotError(f"dnl sample {number}: {error}") from None
        samples.append((number, [row[0] for row in rows[1:]], hi, lo))
    return samples


# TABLES OF THE RUNS
def response_points(spec, corner):
    """Transistor delay points of the model bench's step records, and the model's fitted parameters."""
    bench = model_bench()
    folder = run_folder(spec, "model", corner)
    half = corner_settings()[corner]["params"]["dvdd"] / 2
    edges = figures(os.path.join(folder, "blocks.log"),
                    ["edge_rise_v", "edge_fall_v", "edge_rise_lp_v", "edge_fall_lp_v"])
    params = {}
    try:
        with open(os.path.join(folder, "afe_params.txt")) as handle:
            for line in handle:
                name, value = line.split()
                params[name] = float(value)
    except (OSError, ValueError) as error:
        raise PlotError(f"{folder}/afe_params.txt: {error}") from None
    result = {}
    for mode, rise, fall in (("normal", "edge_rise_v", "edge_fall_v"), ("lp", "edge_rise_lp_v", "edge_fall_lp_v")):
        try:
            rows = fit.read_table(os.path.join(folder, f"steps_{mode}.txt"), 3)
            points, _ = bench.schedule(mode)
            steps = fit.step_points(rows, points, edges[rise], edges[fall], half)
        except fit.FitError as error:
            raise PlotError(f"model run at {corner}, {mode}: {error}") from None
        missing = [f"{key}_{mode}" for key in ("delay_rise", "delay_fall", "tau", "clamp")
                   if f"{key}_{mode}" not in params]
        if missing:
            raise PlotError(f"{folder}/afe_params.txt: no {', '.join(missing)}")
        result[mode] = (steps, {key: params[f"{key}_{mode}"] for key in ("delay_rise", "delay_fall", "tau", "clamp")})
    return result


def trim_offsets(spec):
    offsets = {}
    for corner in CORNERS:
        rows = []
        for number, folder in sample_folders(spec, "trim", corner):
            values = figures(os.path.join(folder, "run.log"), ["offset_mv", "untrimmed_mv"])
            rows.append((number, values["untrimmed_mv"], values["offset_mv"]))
        offsets[corner] = rows
    return offsets


def lsb_by_corner(spec):
    settings = corner_settings()
    rows = []
    for corner in CORNERS:
        value = figures(os.path.join(run_folder(spec, "dnl", corner), "post.log"), ["lsb_mv"])["lsb_mv"]
        rows.append((corner, settings[corner]["temp"], value))
    return rows


def power_by_mode(spec):
    power = figures(os.path.join(run_folder(spec, "power", "tt"), "run.log"), ["normal_uw", "lp_uw"])
    duty = figures(os.path.join(run_folder(spec, "duty", "tt"), "run.log"), ["normal_uw", "lp_uw"])
    return [("normal", power["normal_uw"]), ("lp", power["lp_uw"]),
            ("normal duty", duty["normal_uw"]), ("lp duty", duty["lp_uw"])]


def tracking_record(path):
    try:
        rows = measure.read_table(path, 5)
    except measure.MeasureError as error:
        raise PlotError(f"{error} (make model-record writes it)") from None
    return rows


# DRAWING
def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed for this python3, so no plot was drawn") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path}: {size // 1024} kB")


def draw_response(plt, data, path):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    for mode, colour in (("normal", "tab:blue"), ("lp", "tab:red")):
        steps, params = data[mode]
        for rising, marker in ((True, "^"), (False, "v")):
            chosen = [(overdrive * 1e3, delay * 1e9) for side, _, overdrive, delay in steps if side == rising]
            axes.scatter([x for x, _ in chosen], [y for _, y in chosen], marker=marker, color=colour,
                         label=f"{mode}, {'rising' if rising else 'falling'}, extracted core")
        overdrives = [0.001 * 10 ** (index / 40) for index in range(0, 53)]
        model = [fit.comparator_delay(True, 1.0, value, params["delay_rise"] * 1e-9, params["delay_fall"] * 1e-9,
                                      params["tau"] * 1e-9, params["clamp"]) * 1e9 for value in overdrives]
        axes.plot([value * 1e3 for value in overdrives], model, color=colour, linewidth=1,
                  label=f"{mode}, model, rising from the clamp")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("overdrive (mV)")
    axes.set_ylabel("input step to bit (ns)")
    axes.legend(fontsize=6)
    axes.grid(True, which="both", linewidth=0.3)
    save(plt, figure, path)


def draw_dnl(plt, samples, path):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    for _, codes, hi, lo in samples:
        axes.plot(codes, hi, color="tab:blue", linewidth=0.4, alpha=0.5)
        axes.plot(codes, lo, color="tab:red", linewidth=0.4, alpha=0.5)
    axes.plot([], [], color="tab:blue", label="hi")
    axes.plot([], [], color="tab:red", label="lo")
    for limit in (-0.9, 0.9):
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("threshold code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_title(f"{len(samples)} mismatch samples at tt", fontsize=9)
    axes.legend(fontsize=7)
    save(plt, figure, path)


def draw_offset(plt, offsets, path):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    tt = offsets["tt"]
    axes.scatter([n for n, _, _ in tt], [u for _, u, _ in tt], color="gray", marker="o", label="untrimmed, tt")
    for corner, marker in zip(CORNERS, ("s", "v", "^")):
        rows = offsets[corner]
        axes.scatter([n for n, _, _ in rows], [t for _, _, t in rows], marker=marker, s=14,
                     label=f"trimmed, held at {corner}")
    axes.axhline(2.0, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("worst |offset| of hi and lo (mV)")
    axes.legend(fontsize=7)
    save(plt, figure, path)


def draw_record(plt, rows, path):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    times = [row[0] for row in rows]
    axes.plot(times, [row[1] for row in rows], color="tab:blue", linewidth=0.6, label="e / LSB")
    axes.step(times, [row[2] + 0.5 for row in rows], where="post", color="tab:red", linewidth=0.8,
              label="code + 1/2")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("LSB")
    axes.legend(fontsize=7)
    save(plt, figure, path)


def draw_lsb(plt, rows, path):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    axes.plot([temp for _, temp, _ in rows], [lsb for _, _, lsb in rows], marker="o")
    for corner, temp, lsb in rows:
        axes.annotate(f"{corner} {lsb:.3f} mV", (temp, lsb), textcoords="offset points", xytext=(5, 5), fontsize=7)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("LSB (mV)")
    save(plt, figure, path)


def draw_power(plt, rows, path):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    axes.bar([name for name, _ in rows], [value for _, value in rows], color="tab:blue")
    for index, (_, value) in enumerate(rows):
        axes.annotate(f"{value:.1f}", (index, value), ha="center", textcoords="offset points", xytext=(0, 3), fontsize=8)
    axes.set_ylabel("vdda power at tt (uW)")
    save(plt, figure, path)


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet plots from the tables of a finished signoff run")
    parser.add_argument("build", help="build folder of the signoff run, for example build/signoff")
    parser.add_argument("--record", default=os.path.join(ROOT, "build", "model_record", "record.txt"),
                        help="tracking record of make model-record")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv[1:])
    try:
        spec = spec_folder(args.build)
        data = {
            "response": response_points(spec, "tt"),
            "dnl": dnl_samples(spec),
            "offset": trim_offsets(spec),
            "record": tracking_record(args.record),
            "lsb_temp": lsb_by_corner(spec),
            "power": power_by_mode(spec),
        }
        plt = pyplot()
        draw_response(plt, data["response"], os.path.join(args.out, "response.png"))
        draw_dnl(plt, data["dnl"], os.path.join(args.out, "dnl.png"))
        draw_offset(plt, data["offset"], os.path.join(args.out, "offset.png"))
        draw_record(plt, data["record"], os.path.join(args.out, "record.png"))
        draw_lsb(plt, data["lsb_temp"], os.path.join(args.out, "lsb_temp.png"))
        draw_power(plt, data["power"], os.path.join(args.out, "power.png"))
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
