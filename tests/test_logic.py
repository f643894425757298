# ----------------------------------------------------------------------------
# test_logic.py : controller bench counts and planted controller faults
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.logic import failures, final_count, unknown_outputs

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# count lines

def test_clean_log_reads_zero():
    assert failures(case("logic_bench_clean.txt")) == 0


def test_failures_are_counted():
    assert failures(case("logic_bench_two.txt")) == 2


def test_unknown_outputs_are_read():
    assert unknown_outputs(case("logic_reset_twelve.txt")) == 12


def test_each_count_is_read_by_its_own_name():
    with pytest.raises(ValueError, match="0 lines of failures"):
        failures(case("logic_reset_twelve.txt"))
    with pytest.raises(ValueError, match="0 lines of unknown_outputs"):
        unknown_outputs(case("logic_bench_two.txt"))


# bad logs

def test_missing_count_fails():
    with pytest.raises(ValueError, match="0 lines"):
        failures(case("logic_missing.txt"))


def test_empty_log_fails():
    with pytest.raises(ValueError):
        unknown_outputs("")


@pytest.mark.parametrize("text", ["failures = 1.5", "failures = -1", "failures = ", "failures = 2 3",
                                  "failures=x"])
def test_garbled_count_fails(text):
    with pytest.raises(ValueError, match="garbled"):
        final_count(text + "\n", "failures")


def test_garbled_case_fails():
    with pytest.raises(ValueError, match="garbled"):
        failures(case("logic_garbled.txt"))


@pytest.mark.parametrize("name", ["logic_duplicated_low_high.txt", "logic_duplicated_high_low.txt"])
def test_duplicated_count_fails_in_either_order(name):
    with pytest.raises(ValueError, match="2 lines of failures"):
        failures(case(name))


def test_count_before_the_end_fails():
    with pytest.raises(ValueError, match="not the last line"):
        failures(case("logic_not_last.txt"))


def test_count_that_disagrees_with_its_fail_lines_fails():
    with pytest.raises(ValueError, match="3 FAIL lines"):
        failures(case("logic_fail_uncounted.txt"))


# planted faults on a copy of the controller

def run_copy(folder, patch=None, damage=None):
    project = folder / "project"
    for name in ("rtl", "model", "measure"):
        shutil.copytree(ROOT / name, project / name, ignore=shutil.ignore_patterns("__pycache__"))
    (project / "benches").mkdir()
    for name in ("logic.py", "logic_bench.sv", "logic_reset.sv"):
        shutil.copy(ROOT / "benches" / name, project / "benches")
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)],
                       cwd=project, check=True, capture_output=True)
    if damage:
        control = project / "rtl" / "control.sv"
        control.write_text(control.read_text().replace(*damage))
    env = dict(os.environ, SIGNOFF_DIR=str(folder / "run"), SIGNOFF_VREFP="0.85",
               SIGNOFF_VREFN="0.35", SIGNOFF_VCM="0.6", SIGNOFF_SEED="1")
    return subprocess.run([sys.executable, "benches/logic.py"], cwd=project, env=env,
                          capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: int(value) for name, value in
            (line.split(" = ") for line in done.stdout.splitlines())}


def test_clean_controller_passes(tmp_path):
    assert figures(run_copy(tmp_path)) == {"failures": 0, "unknown_outputs": 0}


def test_early_int_reset_fails_the_bench(tmp_path):
    result = figures(run_copy(tmp_path, patch="int_reset_early.patch"))
    assert result["failures"] > 0
    log = (tmp_path / "run" / "logic_bench.log").read_text()
    assert "seen high for 7 clocks" in log


def test_dout_without_reset_fails_the_reset_test(tmp_path):
    assert figures(run_copy(tmp_path, patch="dout_no_reset.patch"))["unknown_outputs"] > 0


def test_controller_that_does_not_compile_gives_no_figure(tmp_path):
    done = run_copy(tmp_path, damage=("endmodule", ""))
    assert done.returncode != 0
    assert "failures" not in done.stdout
