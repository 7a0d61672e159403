import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from flow.run_flow import (DESIGN, MeasureError, antenna_nets, layer_adjustment, read_figures, route_drc,
                           scaled_spef, tracks, worst_slacks)

FLOW_CASES = CASES / "flow"


def text(case):
    return (FLOW_CASES / case).read_text()


@pytest.mark.parametrize("case", ["timing_worst_first.rpt", "timing_worst_last.rpt"])
def test_worst_slacks_in_either_order(case):
    # setup: the reset bound (9.1637) against the strobe (18.8521); hold: code[5] (0.4345) against code[4] (0.4354)
    assert worst_slacks(text(case)) == (9.1637, 0.4345)


def test_violated_slack_is_negative():
    assert worst_slacks(text("timing_violated.rpt")) == (-0.1479, 0.4345)


@pytest.mark.parametrize("case", ["timing_garbled.rpt", "timing_no_hold.rpt", "timing_no_type.rpt",
                                  "timing_no_paths.rpt"])
def test_bad_timing_reports_fail(case):
    with pytest.raises(MeasureError):
        worst_slacks(text(case))


def test_route_count_is_the_last_pass():
    assert route_drc(text("route_passes.log")) == 0
    assert route_drc(text("route_left.log")) == 2


@pytest.mark.parametrize("case", ["route_unfinished.log", "route_garbled.log"])
def test_bad_route_logs_fail(case):
    with pytest.raises(MeasureError):
        route_drc(text(case))


def test_antenna_nets():
    assert antenna_nets(text("antennas_clean.log")) == 0
    assert antenna_nets(text("antennas_two_nets.log")) == 2
    with pytest.raises(MeasureError):
        antenna_nets(text("antennas_garbled.log"))


def test_spef_scale():
    assert "*C_UNIT 1.12 PF" in scaled_spef("*T_UNIT 1 NS\n*C_UNIT 1 PF\n", 1.12)
    with pytest.raises(MeasureError):
        scaled_spef("*C_UNIT 1 FF\n", 1.12)


def test_platform_hooks():
    lines = "".join(f"make_tracks Metal{n} -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48\n" for n in range(1, 6))
    moved = tracks(lines + "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n")
    assert moved.count("-y_pitch 0.42") == 5
    assert "TopMetal1 -x_offset 1.46" in moved
    with pytest.raises(MeasureError):
        tracks(lines.replace("Metal5", "TopMetal1"))
    assert layer_adjustment("set_global_routing_layer_adjustment M2-M5 0.05\n").endswith("M2-M5 0.3\n")


def finished_run(folder, slow="timing_worst_first.rpt", fast="timing_violated.rpt"):
    logs = folder / "logs" / DESIGN
    logs.mkdir(parents=True)
    shutil.copy(FLOW_CASES / "route_left.log", logs / "5_2_route.log")
    shutil.copy(FLOW_CASES / "antennas_two_nets.log", folder / "antennas.log")
    shutil.copy(FLOW_CASES / slow, folder / "timing_slow.rpt")
    shutil.copy(FLOW_CASES / fast, folder / "timing_fast.rpt")


def test_figures_of_a_finished_run(tmp_path):
    finished_run(tmp_path)
    assert read_figures(tmp_path) == {
        "route_violations": 4,
        "setup_slack_slow_ns": 9.1637, "hold_slack_slow_ns": 0.4345,
        "setup_slack_fast_ns": -0.1479, "hold_slack_fast_ns": 0.4345,
    }


@pytest.mark.parametrize("missing", ["timing_fast.rpt", "antennas.log", f"logs/{DESIGN}/5_2_route.log"])
def test_missing_report_fails(tmp_path, missing):
    finished_run(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError, match="missing"):
        read_figures(tmp_path)


def test_script_fails_plainly_without_a_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "flow/run_flow.py"], cwd=ROOT, capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr
