"""Logic bench and reset test"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEVEL_START = ROOT / "tests" / "faults" / "logic_level_start.patch"


def make(project, target):
    return subprocess.run(["make", "-s", "-f", "mk/logic.mk", target], cwd=project,
                          capture_output=True, text=True, timeout=600)


def figures(output):
    return {name: int(value) for name, value in
            re.findall(r"^(\w+) = (-?\d+)$", output, flags=re.MULTILINE)}


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.fixture
def project(tmp_path):
    shutil.copytree(ROOT / "logic", tmp_path / "logic")
    shutil.copytree(ROOT / "mk", tmp_path / "mk")
    return tmp_path


def test_bench_passes_and_counts_cycles(project):
    run = make(project, "logic-bench")
    assert run.returncode == 0, run.stderr
    last = run.stdout.strip().splitlines()[-2:]
    assert last[0] == "errors = 0"
    assert last[1].startswith("checks = ")
    assert figures(run.stdout)["checks"] >= 2048


def test_bench_catches_level_start(project):
    subprocess.run(["patch", "-p1", "-i", str(LEVEL_START)], cwd=project, check=True,
                   capture_output=True)
    run = make(project, "logic-bench")
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["errors"] > 0


def test_bench_fails_without_netlist(project):
    assert make(project, "build/logic/idac_digital_syn.v").returncode == 0
    (project / "build" / "logic" / "idac_digital_syn.v").unlink()
    run = subprocess.run(["logic/run_icarus.sh", "bench"], cwd=project,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode != 0
    assert "errors" not in figures(run.stdout)


def test_bench_fails_without_result_line(project):
    edit(project / "logic" / "idac_digital_tb.sv", '$display("result: errors', '$display("done: errors')
    run = make(project, "logic-bench")
    assert run.returncode != 0
    assert "errors" not in figures(run.stdout)


def test_bench_fails_when_nothing_compared(project):
    edit(project / "logic" / "idac_digital_tb.sv", "checking = 1'b1;", "checking = 1'b0;")
    run = make(project, "logic-bench")
    assert run.returncode != 0
    assert "no cycle" in run.stderr


def test_reset_leaves_no_unknown_output(project):
    run = make(project, "logic-reset")
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip().splitlines()[-1] == "unknown_outputs = 0"


def test_reset_catches_register_without_reset(project):
    edit(project / "logic" / "idac_digital.sv",
         "            busy <= 1'b0;\n            step <= '0;",
         "            step <= '0;")
    run = make(project, "logic-reset")
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["unknown_outputs"] > 0


def test_reset_fails_without_netlist(project):
    (project / "build" / "logic").mkdir(parents=True)
    run = subprocess.run(["logic/run_icarus.sh", "reset"], cwd=project,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode != 0
    assert "unknown_outputs" not in figures(run.stdout)
