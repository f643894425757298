# ----------------------------------------------------------------------------
# test_flow.py : known answers for the controller flow reports
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure.flow import (corner_slacks, drc_entries, path_slacks, route_figure, route_violations,
                          unannotated_drivers, worst_slack)

CASES = Path(__file__).parent / "cases"
BENCH = Path(__file__).parent.parent / "benches/flow.py"


def case(name):
    return (CASES / name).read_text()


# detailed route

def test_converged_route_reads_zero():
    assert route_violations(case("flow_route_clean.txt")) == 0


def test_stopped_route_reads_its_last_count():
    assert route_violations(case("flow_route_violations.txt")) == 11


def test_second_route_pass_counts_not_the_first():
    # passes end at 0 and then 11, so neither the least nor the first will do
    assert route_violations(case("flow_route_twice.txt")) == 11


def test_drc_report_lists_each_violation():
    assert drc_entries(case("flow_drc_violations.txt")) == 11
    assert drc_entries("") == 0


def test_route_figure_needs_log_and_report_to_agree():
    assert route_figure(case("flow_route_violations.txt"), case("flow_drc_violations.txt")) == 11
    assert route_figure(case("flow_route_clean.txt"), "") == 0
    with pytest.raises(ValueError):
        route_figure(case("flow_route_violations.txt"), "")
    with pytest.raises(ValueError):
        route_figure(case("flow_route_clean.txt"), case("flow_drc_violations.txt"))


def test_unfinished_route_fails():
    with pytest.raises(ValueError):
        route_violations(case("flow_route_unfinished.txt"))


def test_garbled_route_count_fails():
    with pytest.raises(ValueError):
        route_violations(case("flow_route_garbled.txt"))


def test_garbled_drc_report_fails():
    with pytest.raises(ValueError):
        drc_entries(case("flow_drc_garbled.txt"))
    with pytest.raises(ValueError):
        drc_entries("routing report\n")


def test_missing_route_log_fails():
    with pytest.raises(ValueError):
        route_violations("")


# slack

def test_each_path_slack_is_read():
    assert path_slacks(case("flow_setup.txt")) == pytest.approx([9.3478, 1.4276], abs=1e-9)
    assert path_slacks(case("flow_hold.txt")) == pytest.approx([0.2924], abs=1e-9)


def test_violated_slack_reads_negative():
    assert worst_slack(case("flow_setup_violated.txt")) == pytest.approx(-1.6974, abs=1e-9)


def test_worst_is_picked_in_either_order():
    assert path_slacks(case("flow_setup_swapped.txt")) == pytest.approx([-1.6974, 9.3478], abs=1e-9)
    assert worst_slack(case("flow_setup_swapped.txt")) == pytest.approx(-1.6974, abs=1e-9)


def test_garbled_slack_fails():
    with pytest.raises(ValueError):
        path_slacks(case("flow_slack_garbled.txt"))


def test_slack_marked_against_its_sign_fails():
    with pytest.raises(ValueError):
        path_slacks(case("flow_setup.txt").replace("1.4276   slack (MET)", "1.4276   slack (VIOLATED)"))


def test_report_without_paths_fails():
    with pytest.raises(ValueError):
        path_slacks(case("flow_slack_none.txt"))
    with pytest.raises(ValueError):
        path_slacks("")


# one corner

def test_corner_reads_setup_and_hold():
    setup, hold = corner_slacks(case("flow_timing_log.txt"), case("flow_setup.txt"), case("flow_hold.txt"))
    assert setup == pytest.approx(1.4276, abs=1e-9)
    assert hold == pytest.approx(0.2924, abs=1e-9)


def test_setup_and_hold_reports_are_not_swapped():
    with pytest.raises(ValueError):
        corner_slacks(case("flow_timing_log.txt"), case("flow_hold.txt"), case("flow_setup.txt"))


def test_report_that_disagrees_with_the_timer_fails():
    with pytest.raises(ValueError):
        corner_slacks(case("flow_timing_log.txt"), case("flow_setup_violated.txt"), case("flow_hold.txt"))


def test_unannotated_loaded_driver_fails():
    assert unannotated_drivers(case("flow_timing_unannotated.txt")) == ["clkload0/X", "input14/X"]
    with pytest.raises(ValueError):
        corner_slacks(case("flow_timing_unannotated.txt"), case("flow_setup.txt"), case("flow_hold.txt"))


def test_missing_timing_log_fails():
    with pytest.raises(ValueError):
        corner_slacks("", case("flow_setup.txt"), case("flow_hold.txt"))


# bench

def test_bench_without_the_flow_fails_and_prints_no_figure(tmp_path):
    env = os.environ | {"SIGNOFF_DIR": str(tmp_path), "FLOW_HOME": str(tmp_path / "absent"), "PDK_ROOT": str(tmp_path)}
    done = subprocess.run([sys.executable, str(BENCH)], env=env, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert " = " not in done.stdout
