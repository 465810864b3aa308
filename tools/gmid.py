#!/usr/bin/env python3

import argparse
import concurrent.futures
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

# SWEEP
DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
CORNERS = {"tt": ("mos_tt", 27.0), "ss": ("mos_ss", -40.0), "ff": ("mos_ff", 105.0)}
CORNER_ALIASES = {"ss_cold": "ss", "ff_hot": "ff"}
LENGTHS_UM = (0.45, 1.0, 2.0, 5.0, 10.0)
VDS_VALUES = (0.5, 1.5)
VGS_STOP = 2.0
VGS_STEP = 0.01
WIDTH_UM = 10.0
FINGERS = 2  # 5 um a finger, inside the 0.3 to 10 um range of the cards

COLUMNS = ("l_um", "vgs", "vds", "id_per_w", "gm_id", "gds_id", "vt", "cgg_per_w", "ft")
OPVARS = ("ids", "gm", "gds", "cgg", "vth")
NGSPICE_TIMEOUT_S = 600
REPO = Path(__file__).resolve().parent.parent


class TableError(Exception):
    pass


def vgs_points():
    count = int(round(VGS_STOP / VGS_STEP)) + 1
    return [round(index * VGS_STEP, 6) for index in range(count)]


def expected_rows():
    return len(LENGTHS_UM) * len(VDS_VALUES) * len(vgs_points())


def pdk_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    tech = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    library = tech / "models" / "cornerMOShv.lib"
    spiceinit = tech / ".spiceinit"
    for path in (library, spiceinit):
        if not path.is_file():
            raise TableError(f"kit file missing: {path}")
    return library, spiceinit


def instance(device, index):
    prefix = "n" if device == "nmos" else "p"
    return f"n.x{prefix}{index}.n{DEVICES[device]}"


# DECK
def sweep_deck(corner, library):
    section, temperature = CORNERS[corner]
    lines = [
        f"gm/ID sweep of the HV devices at {corner}",
        f".lib {library} {section}",
        f".temp {temperature}",
        "vg g 0 0",
        "vd d 0 0",
    ]
    # The PMOS sees the mirrored gate and drain, so one sweep serves both types.
    lines += ["egp gp 0 g 0 -1", "edp dp 0 d 0 -1"]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xn{index} d g 0 0 {DEVICES['nmos']} w={WIDTH_UM}u l={length}u ng={FINGERS}")
        lines.append(f"xp{index} dp gp 0 0 {DEVICES['pmos']} w={WIDTH_UM}u l={length}u ng={FINGERS}")
    vectors = [
        f"@{instance(device, index)}[{name}]"
        for device in DEVICES
        for index in range(len(LENGTHS_UM))
        for name in OPVARS
    ]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=9", "save " + " ".join(vectors)]
    for vds_index, vds in enumerate(VDS_VALUES):
        lines += [f"alter vd dc={vds}",
                  f"dc vg 0 {VGS_STOP} {VGS_STEP}",
                  f"wrdata sweep_vds{vds_index}.txt " + " ".join(vectors)]
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def read_wrdata(path):
    if not path.is_file():
        raise TableError(f"ngspice wrote no {path.name}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header:
        raise TableError(f"{path.name} is empty")
    data = {name: [] for name in header}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise TableError(f"{path.name} line {number}: {len(row)} cells, expected {len(header)}")
        for name, cell in zip(header, row):
            value = float(cell)
            if not math.isfinite(value):
                raise TableError(f"{path.name} line {number}: {name} is {cell}")
            data[name].append(value)
    return data


def curve_rows(data, device, index, vds):
    sweep = data.get("v-sweep")
    points = vgs_points()
    if sweep is None or len(sweep) != len(points):
        raise TableError(f"sweep has {0 if sweep is None else len(sweep)} points, expected {len(points)}")
    name = instance(device, index)
    values = {}
    for opvar in OPVARS:
        key = f"@{name}[{opvar}]"
        if key not in data:
            raise TableError(f"ngspice output lacks {key}")
        values[opvar] = data[key]
    width_um = WIDTH_UM
    rows = []
    for point, vgs in enumerate(points):
        if abs(sweep[point] - vgs) > 1e-6:
            raise TableError(f"sweep point {point} is {sweep[point]} V, expected {vgs} V")
        current = abs(values["ids"][point])
        gm = abs(values["gm"][point])
        gds = abs(values["gds"][point])
        cgg = abs(values["cgg"][point])
        if current <= 0 or cgg <= 0:
            raise TableError(f"{device} l={LENGTHS_UM[index]} vgs={vgs}: zero current or capacitance")
        rows.append({
            "l_um": LENGTHS_UM[index],
            "vgs": vgs,
            "vds": vds,
            "id_per_w": current / width_um,
            "gm_id": gm / current,
            "gds_id": gds / current,
            "vt": abs(values["vth"][point]),
            "cgg_per_w": cgg / width_um,
            "ft": gm / (2 * math.pi * cgg),
        })
    return rows


# BUILD
def run_corner(corner, library, spiceinit):
    work = Path(tempfile.mkdtemp(prefix=f"gmid_{corner}_"))
    try:
        shutil.copy(spiceinit, work / ".spiceinit")
        (work / "sweep.sp").write_text(sweep_deck(corner, library))
        environment = dict(os.environ, PDK="ihp-sg13g2")
        try:
            result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, env=environment,
                                    capture_output=True, text=True, timeout=NGSPICE_TIMEOUT_S)
        except FileNotFoundError as error:
            raise TableError("ngspice is not installed") from error
        except subprocess.TimeoutExpired as error:
            raise TableError(f"ngspice timed out at {corner}") from error
        log = result.stdout + result.stderr
        if result.returncode != 0:
            raise TableError(f"ngspice failed at {corner} (exit {result.returncode}):\n{log[-2000:]}")
        for marker in ("Error", "error:", "not found", "couldn't be loaded"):
            if marker in log:
                raise TableError(f"ngspice reported '{marker}' at {corner}:\n{log[-2000:]}")
        tables = {device: [] for device in DEVICES}
        for vds_index, vds in enumerate(VDS_VALUES):
            data = read_wrdata(work / f"sweep_vds{vds_index}.txt")
            for device in DEVICES:
                for index in range(len(LENGTHS_UM)):
                    tables[device] += curve_rows(data, device, index, vds)
        return tables
    finally:
        shutil.rmtree(work, ignore_errors=True)


def write_table(path, device, corner, rows):
    section, temperature = CORNERS[corner]
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by tools/gmid.py: {DEVICES[device]} {section} {temperature:g} C "
                     f"w={WIDTH_UM:g}um ng={FINGERS} rows={len(rows)}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{row[name]:.6g}" for name in COLUMNS})


def build(out_dir, corners, jobs):
    library, spiceinit = pdk_models()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner: pool.submit(run_corner, corner, library, spiceinit) for corner in corners}
        results = {corner: future.result() for corner, future in futures.items()}
    written = []
    for corner in corners:
        for device, rows in results[corner].items():
            if len(rows) != expected_rows():
                raise TableError(f"{device} {corner}: {len(rows)} rows, expected {expected_rows()}")
            path = Path(out_dir) / f"{device}_{corner}.csv"
            write_table(path, device, corner, rows)
            read_table(path)
            written.append(path)
    return written


# READ
def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}")
    with open(path, newline="") as handle:
        lines = handle.read().splitlines()
    declared = None
    if lines and lines[0].startswith("#"):
        for word in lines[0].split():
            if word.startswith("rows="):
                declared = int(word[5:])
        lines = lines[1:]
    if declared is None:
        raise TableError(f"{path}: first line does not declare rows=")
    if not lines:
        raise TableError(f"{path}: no header")
    header = next(csv.reader([lines[0]]))
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise TableError(f"{path}: missing columns {', '.join(missing)}")
    rows = []
    for number, cells in enumerate(csv.reader(lines[1:]), start=3):
        if len(cells) != len(header):
            raise TableError(f"{path} line {number}: {len(cells)} cells, expected {len(header)}")
        row = {}
        for name, cell in zip(header, cells):
            try:
                value = float(cell)
            except ValueError as error:
                raise TableError(f"{path} line {number}: {name} is '{cell}'") from error
            if not math.isfinite(value):
                raise TableError(f"{path} line {number}: {name} is '{cell}'")
            row[name] = value
        rows.append(row)
    if len(rows) != declared:
        raise TableError(f"{path}: {len(rows)} rows, the file declares {declared}")
    return rows


# LOOKUP
def curve(rows, length_um, vds):
    points = sorted((row["vgs"], row) for row in rows
                    if abs(row["l_um"] - length_um) < 1e-9 and abs(row["vds"] - vds) < 1e-9)
    return [row for _, row in points]


def interpolate_on_curve(points, gm_id):
    """Solve on the branch from the gm/ID peak upward in vgs, where gm/ID falls monotonically."""
    if len(points) < 2:
        raise TableError("curve has fewer than two points")
    peak = max(range(len(points)), key=lambda index: points[index]["gm_id"])
    branch = [points[peak]]
    for row in points[peak + 1:]:
        if row["gm_id"] >= branch[-1]["gm_id"]:
            break
        branch.append(row)
    high, low = branch[0]["gm_id"], branch[-1]["gm_id"]
    if not low <= gm_id <= high:
        raise TableError(f"gm/ID {gm_id} is outside {low:.3g} to {high:.3g} for this curve")
    for upper, lower in zip(branch, branch[1:]):
        if lower["gm_id"] <= gm_id <= upper["gm_id"]:
            span = upper["gm_id"] - lower["gm_id"]
            fraction = 0.0 if span == 0 else (upper["gm_id"] - gm_id) / span
            vgs = upper["vgs"] + fraction * (lower["vgs"] - upper["vgs"])
            log_current = (math.log(upper["id_per_w"])
                           + fraction * (math.log(lower["id_per_w"]) - math.log(upper["id_per_w"])))
            return vgs, math.exp(log_current)
    return branch[0]["vgs"], branch[0]["id_per_w"]


def lookup_rows(rows, length_um, gm_id, vds):
    lengths = sorted({row["l_um"] for row in rows})
    if not lengths:
        raise TableError("empty table")
    if not any(abs(row["vds"] - vds) < 1e-9 for row in rows):
        raise TableError(f"no curve at vds={vds}")
    if not lengths[0] - 1e-9 <= length_um <= lengths[-1] + 1e-9:
        raise TableError(f"L {length_um} um is outside {lengths[0]} to {lengths[-1]} um")
    exact = [length for length in lengths if abs(length - length_um) < 1e-9]
    if exact:
        return interpolate_on_curve(curve(rows, exact[0], vds), gm_id)
    # Between two tabulated lengths, interpolate linearly in L (log of the current).
    shorter = max(length for length in lengths if length < length_um)
    longer = min(length for length in lengths if length > length_um)
    vgs_short, current_short = interpolate_on_curve(curve(rows, shorter, vds), gm_id)
    vgs_long, current_long = interpolate_on_curve(curve(rows, longer, vds), gm_id)
    fraction = (length_um - shorter) / (longer - shorter)
    vgs = vgs_short + fraction * (vgs_long - vgs_short)
    current = math.exp(math.log(current_short) + fraction * (math.log(current_long) - math.log(current_short)))
    return vgs, current


def table_path(table_dir, device, corner):
    corner = CORNER_ALIASES.get(corner, corner)
    if device not in DEVICES:
        raise TableError(f"unknown device {device}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner}")
    return Path(table_dir) / f"{device}_{corner}.csv"


def lookup(device, corner, length_um, gm_id, vds=1.5, table_dir=REPO / "build" / "gmid"):
    """Return (vgs, id_per_w in A/um) for the device at this corner, L and gm/ID."""
    rows = read_table(table_path(table_dir, device, corner))
    return lookup_rows(rows, length_um, gm_id, vds)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the SG13G2 HV devices")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="simulate and write the tables")
    build_command.add_argument("--out", default=str(REPO / "build" / "gmid"))
    build_command.add_argument("--corner", action="append", choices=sorted(CORNERS))
    build_command.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    lookup_command = commands.add_parser("lookup", help="vgs and id_per_w for a gm/ID")
    lookup_command.add_argument("--device", required=True, choices=sorted(DEVICES))
    lookup_command.add_argument("--corner", required=True,
                                choices=sorted(CORNERS) + sorted(CORNER_ALIASES))
    lookup_command.add_argument("--l", type=float, required=True, help="length in um")
    lookup_command.add_argument("--gmid", type=float, required=True, help="gm/ID in 1/V")
    lookup_command.add_argument("--vds", type=float, default=1.5, choices=VDS_VALUES)
    lookup_command.add_argument("--tables", default=str(REPO / "build" / "gmid"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            for path in build(arguments.out, arguments.corner or list(CORNERS), arguments.jobs):
                print(path)
        else:
            vgs, current = lookup(arguments.device, arguments.corner, arguments.l, arguments.gmid,
                                  arguments.vds, arguments.tables)
            print(f"vgs = {vgs:.4f}")
            print(f"id_per_w = {current:.4e}")
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
