import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RTL = os.path.join(ROOT, "rtl", "rovtrack_ctrl.sv")
RTL_TESTS = os.path.join(ROOT, "tests", "rtl")
BENCH_LIB = os.path.join(ROOT, "benches", "lib")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def run(command, cwd, timeout=300, env=None):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=env)


def copy_project(destination):
    for folder in ("rtl", "benches", os.path.join("tests", "cases")):
        shutil.copytree(os.path.join(ROOT, folder), os.path.join(destination, folder))
    return str(destination)


def edit(path, old, new):
    with open(path) as handle:
        text = handle.read()
    edited = text.replace(old, new)
    assert edited != text, f"{old!r} not found in {path}"
    with open(path, "w") as handle:
        handle.write(edited)


def figure(output, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", output, re.MULTILINE)
    assert len(found) == 1, f"expected one '{name} = ' line in:\n{output}"
    return float(found[0])


# STEP RULE


def ideal_bench(tmp_path, top, label):
    sources = [RTL, os.path.join(RTL_TESTS, "ideal_window.sv"), os.path.join(RTL_TESTS, f"{top}.sv")]
    image = str(tmp_path / f"{top}.vvp")
    build = run([tool("iverilog"), "-g2012", "-Wall", "-I", RTL_TESTS, "-I", BENCH_LIB, "-o", image] + sources, tmp_path)
    assert build.returncode == 0, build.stdout + build.stderr
    result = run([tool("vvp"), "-n", image], tmp_path)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"^FAIL ", output, re.MULTILINE), output
    summary = re.findall(rf"^{label}: (\d+) checks, (\d+) failures$", output, re.MULTILINE)
    assert len(summary) == 1, output
    checks, failures = map(int, summary[0])
    return output, checks, failures


def test_step_rule_in_icarus(tmp_path):
    output, checks, failures = ideal_bench(tmp_path, "tb_step_rule", "step rule")
    assert failures == 0 and checks > 500
    assert re.search(r"^full span worst = (1[0-3]|[1-9]) decisions$", output, re.MULTILINE), output


def test_duty_mode_in_icarus(tmp_path):
    output, checks, failures = ideal_bench(tmp_path, "tb_duty", "duty")
    assert failures == 0 and checks > 1000


def test_make_builds_the_cosimulation_image(tmp_path):
    project = copy_project(tmp_path)
    result = run(["make", "-f", "rtl/rtl.mk", "rtl"], project)
    assert result.returncode == 0, result.stdout + result.stderr
    image = os.path.join(project, "build", "rtl", "rovtrack_ctrl.vvp")
    with open(image) as handle:
        assert ':vpi_time_precision' in handle.read()


# RESET TEST


def run_reset(project, work):
    return run([os.path.join(project, "benches", "reset.sh")], project, env={**os.environ, "SIGNOFF_DIR": str(work)})


def test_reset_leaves_no_unknown_output(tmp_path):
    result = run_reset(ROOT, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == "x_outputs = 0"


def test_reset_counts_a_register_with_a_synchronous_reset_only(tmp_path):
    project = copy_project(tmp_path)
    edit(os.path.join(project, "rtl", "rovtrack_ctrl.sv"),
         "always_ff @(posedge clk or negedge reset_n)\n    if (!reset_n) code <= 7'd0;",
         "always_ff @(posedge clk)\n    if (!reset_n) code <= 7'd0;")
    result = run_reset(project, tmp_path / "run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "x_outputs") == 7


def test_reset_fails_on_rtl_that_does_not_compile(tmp_path):
    project = copy_project(tmp_path)
    edit(os.path.join(project, "rtl", "rovtrack_ctrl.sv"), "endmodule", "")
    result = run_reset(project, tmp_path / "run")
    assert result.returncode != 0
    assert "x_outputs" not in result.stdout


def test_reset_fails_without_a_result_line(tmp_path):
    project = copy_project(tmp_path)
    edit(os.path.join(project, "tests", "cases", "reset_tb.sv"), '$display("x_outputs = %0d", $countones(unknown));', "")
    result = run_reset(project, tmp_path / "run")
    assert result.returncode != 0
    assert "x_outputs" not in result.stdout


# CO-SIMULATION


def test_cosimulation_smoke_deck_tracks_a_ramp(tmp_path):
    tool("ngspice")
    image = os.path.join(ROOT, "build", "rtl", "rovtrack_ctrl.vvp")
    build = run(["make", "-f", "rtl/rtl.mk", "rtl"], ROOT)
    assert build.returncode == 0 and os.path.exists(image), build.stdout + build.stderr
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), tmp_path)
    with open(os.path.join(ROOT, "tests", "cases", "ctrl_smoke.sp")) as handle:
        deck = handle.read().replace("$ROOT", ROOT)
    (tmp_path / "ctrl_smoke.sp").write_text(deck)
    env = {**os.environ, "PDK_ROOT": pdk_root, "PDK": "ihp-sg13g2"}
    result = run([tool("ngspice"), "-b", "ctrl_smoke.sp"], tmp_path, timeout=900, env=env)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert figure(output, "code_start") == -20
    assert figure(output, "code_end") == 24
    assert figure(output, "threshold_end") == pytest.approx(24, abs=0.01)
    assert figure(output, "locked_end") > 0.6
    assert 8.99e-6 < figure(output, "valid_at") < 9.01e-6
    assert figure(output, "error_ramp") < 3.5
