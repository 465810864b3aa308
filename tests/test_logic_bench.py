import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FILES = ["rtl/rovtrack_ctrl.sv", "model/rovtrack_afe.sv", "benches/logic/logic_reference.sv",
         "benches/logic/logic_tb.sv", "benches/logic.sh", "benches/lib/control_pins.svh",
         "benches/lib/control_checks.svh", "benches/lib/mode_timing.svh", "benches/lib/tracking_loop.svh"]


def copy_bench(tmp_path):
    for name in FILES:
        os.makedirs(tmp_path / os.path.dirname(name), exist_ok=True)
        shutil.copy(os.path.join(ROOT, name), tmp_path / name)
    return tmp_path


def run_bench(project):
    env = dict(os.environ, SIGNOFF_DIR=str(project / "work"))
    return subprocess.run(["sh", str(project / "benches" / "logic.sh")], capture_output=True, text=True,
                          env=env, timeout=300)


def test_copied_bench_runs_clean(tmp_path):
    # the failure cases below only mean something if the copy itself is complete
    result = run_bench(copy_bench(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "failures = 0" in result.stdout


def test_compile_error_fails(tmp_path):
    project = copy_bench(tmp_path)
    with open(project / "model" / "rovtrack_afe.sv", "a") as handle:
        handle.write("\nmodule broken (;\n")
    result = run_bench(project)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_missing_model_fails(tmp_path):
    project = copy_bench(tmp_path)
    os.remove(project / "model" / "rovtrack_afe.sv")
    result = run_bench(project)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_run_time_error_fails(tmp_path):
    project = copy_bench(tmp_path)
    bench = project / "benches" / "logic" / "logic_tb.sv"
    text = bench.read_text()
    bench.write_text(text.replace("endmodule", "  initial $display(\"VVP ERROR: planted\");\nendmodule", 1))
    result = run_bench(project)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
