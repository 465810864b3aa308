import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
sys.path.insert(0, str(REPO / "tools"))

import gmid  # noqa: E402


def direct_current(work, device, length_um, vgs, vds):
    """Drain current magnitude of one device from a plain ngspice op, without opvars."""
    library, spiceinit = gmid.pdk_models()
    shutil.copy(spiceinit, work / ".spiceinit")
    sign = 1 if device == "nmos" else -1
    deck = "\n".join([
        "direct op",
        f".lib {library} mos_tt",
        ".temp 27",
        f"vg g 0 {sign * vgs}",
        f"vd d 0 {sign * vds}",
        f"x1 d g 0 0 {gmid.DEVICES[device]} w=10u l={length_um}u ng=2",
        ".control",
        "set num_threads=1",
        "op",
        'echo "idrain = $&i(vd)"',
        "quit 0",
        ".endc",
        ".end",
        "",
    ])
    (work / "op.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=work, capture_output=True, text=True,
                            timeout=60, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout + result.stderr
    for line in result.stdout.splitlines():
        if line.startswith("idrain = "):
            return abs(float(line.split("=")[1]))
    raise AssertionError("no idrain line:\n" + result.stdout + result.stderr)


@pytest.fixture(scope="module")
def tt_tables(tmp_path_factory):
    out = tmp_path_factory.mktemp("gmid")
    gmid.build(out, ["tt"], 1)
    return {device: gmid.read_table(out / f"{device}_tt.csv") for device in gmid.DEVICES}


def table_row(rows, length_um, vgs, vds):
    found = [row for row in rows if row["l_um"] == length_um and abs(row["vgs"] - vgs) < 1e-9
             and row["vds"] == vds]
    assert len(found) == 1
    return found[0]


# KNOWN OPERATING POINTS
@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("vds", [0.5, 1.5])
def test_strong_inversion_against_direct_op(tt_tables, tmp_path, device, vds):
    vgs, step = 1.2, 0.005
    row = table_row(tt_tables[device], 1.0, vgs, vds)
    current = direct_current(tmp_path, device, 1.0, vgs, vds)
    gm = (direct_current(tmp_path, device, 1.0, vgs + step, vds)
          - direct_current(tmp_path, device, 1.0, vgs - step, vds)) / (2 * step)
    assert row["id_per_w"] == pytest.approx(current / 10.0, rel=0.01)
    assert row["gm_id"] == pytest.approx(gm / current, rel=0.02)


def test_gm_id_falls_in_strong_inversion(tt_tables):
    for device, rows in tt_tables.items():
        values = [table_row(rows, 1.0, vgs, 1.5)["gm_id"] for vgs in (0.9, 1.2, 1.5, 2.0)]
        assert values == sorted(values, reverse=True), device
        assert values[0] > 1.5 * values[-1], device


def test_table_grid_and_physics(tt_tables):
    for device, rows in tt_tables.items():
        assert len(rows) == gmid.expected_rows()
        near_off = table_row(rows, 1.0, 0.3, 1.5)
        assert 15 < near_off["gm_id"] < 40, device
        assert near_off["gm_id"] > 10 * near_off["gds_id"], device
        short = table_row(rows, 0.45, 1.2, 1.5)
        long = table_row(rows, 10.0, 1.2, 1.5)
        assert short["id_per_w"] > 5 * long["id_per_w"], device
        assert short["ft"] > 10 * long["ft"], device


def test_ngspice_failure_raises(monkeypatch):
    monkeypatch.setitem(gmid.DEVICES, "nmos", "nokit_hv_nmos")
    with pytest.raises(gmid.TableError):
        gmid.run_corner("tt", *gmid.pdk_models())


def test_missing_kit_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(gmid.TableError):
        gmid.build(tmp_path, ["tt"], 1)


def test_missing_sweep_point_raises():
    points = gmid.vgs_points()
    data = {"v-sweep": points[:-1]}
    for device in gmid.DEVICES:
        for index in range(len(gmid.LENGTHS_UM)):
            for name in gmid.OPVARS:
                data[f"@{gmid.instance(device, index)}[{name}]"] = [1e-6] * (len(points) - 1)
    with pytest.raises(gmid.TableError):
        gmid.curve_rows(data, "nmos", 0, 1.5)


def test_missing_vector_raises():
    points = gmid.vgs_points()
    data = {"v-sweep": points}
    for name in gmid.OPVARS[:-1]:
        data[f"@{gmid.instance('pmos', 2)}[{name}]"] = [1e-6] * len(points)
    with pytest.raises(gmid.TableError):
        gmid.curve_rows(data, "pmos", 2, 0.5)


# LOOKUP
def small_rows():
    return gmid.read_table(CASES / "gmid_small.csv")


def test_lookup_between_points():
    vgs, current = gmid.lookup_rows(small_rows(), 1.0, 17.5, 1.5)
    assert vgs == pytest.approx(0.55, abs=1e-9)
    assert current == pytest.approx(math.sqrt(1e-8 * 1e-7), rel=1e-6)


def test_lookup_uses_branch_above_peak():
    vgs, current = gmid.lookup_rows(small_rows(), 1.0, 23.0, 1.5)
    assert vgs == pytest.approx(0.425, abs=1e-9)
    assert current == pytest.approx(1e-9 * 10 ** 0.25, rel=1e-6)


def test_lookup_between_lengths():
    vgs, current = gmid.lookup_rows(small_rows(), 1.5, 17.5, 1.5)
    assert vgs == pytest.approx(0.60, abs=1e-9)
    assert current == pytest.approx(math.sqrt(math.sqrt(1e-15) * math.sqrt(2.5e-16)), rel=1e-6)


def test_lookup_picks_the_drain_voltage():
    vgs, current = gmid.lookup_rows(small_rows(), 1.0, 16.0, 0.5)
    assert vgs == pytest.approx(0.55, abs=1e-9)
    assert current == pytest.approx(math.sqrt(2e-8 * 1e-7), rel=1e-6)
    assert gmid.lookup_rows(small_rows(), 1.0, 16.0, 1.5)[0] == pytest.approx(0.58, abs=1e-9)


@pytest.mark.parametrize("length_um, gm_id, vds", [
    (1.0, 25.0, 1.5),
    (1.0, 5.0, 1.5),
    (3.0, 17.5, 1.5),
    (0.5, 17.5, 1.5),
    (1.0, 17.5, 1.0),
])
def test_lookup_outside_table_raises(length_um, gm_id, vds):
    with pytest.raises(gmid.TableError):
        gmid.lookup_rows(small_rows(), length_um, gm_id, vds)


def test_lookup_command_line(tmp_path):
    shutil.copy(CASES / "gmid_small.csv", tmp_path / "nmos_ss.csv")
    command = [sys.executable, str(REPO / "tools" / "gmid.py"), "lookup", "--device", "nmos",
               "--corner", "ss_cold", "--l", "2", "--gmid", "17.5", "--tables", str(tmp_path)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stderr
    assert "vgs = 0.6500" in result.stdout
    assert "id_per_w = 1.5811e-08" in result.stdout
    missing = subprocess.run(command[:4] + ["pmos"] + command[5:], capture_output=True, text=True,
                             timeout=30)
    assert missing.returncode != 0


# GARBLED TABLES
@pytest.mark.parametrize("name", [
    "gmid_missing_column.csv",
    "gmid_bad_cell.csv",
    "gmid_truncated.csv",
    "gmid_short.csv",
    "gmid_absent.csv",
])
def test_garbled_table_raises(name):
    with pytest.raises(gmid.TableError):
        gmid.read_table(CASES / name)


def test_table_without_row_count_raises(tmp_path):
    text = (CASES / "gmid_small.csv").read_text().splitlines()
    (tmp_path / "table.csv").write_text("\n".join(text[1:]) + "\n")
    with pytest.raises(gmid.TableError):
        gmid.read_table(tmp_path / "table.csv")
