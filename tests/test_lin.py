import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from measure.lin import inl_pct, parse_points
from measure.logread import MeasureError


def inl_of(case):
    return inl_pct(*parse_points((CASES / case).read_text()))


def test_known_ramp_is_linear():
    inputs, outputs = parse_points((CASES / "lin_ramp.log").read_text())
    assert inputs[-1] == 50.0
    assert inl_of("lin_ramp.log") < 1e-9


def test_middle_point_off_by_1_mv():
    # The middle input is the mean, so the slope stays 4 mV/mV and the point keeps (1 - 1/9) of its 1 mV:
    # 0.889 mV of a 200 mV full output.
    assert inl_of("lin_mid_point_1mv.log") == pytest.approx(100 * 1e-3 * 8 / 9 / 0.2, rel=1e-6)


def test_worst_point_in_both_orders():
    # +1 mV at 12.5 mV and -2 mV at 37.5 mV: the second keeps 2 - 0.356 + 0.044 = 1.689 mV against a slope of
    # 3.984 mV/mV; swapped, the worst sits at 12.5 mV and the slope is 4.016 mV/mV.
    assert inl_of("lin_two_points.log") == pytest.approx(100 * 1.688889e-3 / (0.003984 * 50), rel=1e-5)
    assert inl_of("lin_two_points_swapped.log") == pytest.approx(100 * 1.688889e-3 / (0.004016 * 50), rel=1e-5)


def test_order_of_lines_does_not_matter():
    assert inl_of("lin_shuffled.log") == pytest.approx(inl_of("lin_mid_point_1mv.log"), rel=1e-12)


@pytest.mark.parametrize("case", ["lin_eight_points.log", "lin_garbled.log", "lin_repeated.log"])
def test_bad_logs_fail(case):
    with pytest.raises(MeasureError):
        parse_points((CASES / case).read_text())


def test_flat_output_fails():
    with pytest.raises(MeasureError):
        inl_pct([0, 25, 50], [0.1, 0.1, 0.1])


def test_post_script_fails_without_a_run(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.lin"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "run.log is missing" in result.stderr


def test_post_script_prints_the_figure(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "lin_mid_point_1mv.log").read_text())
    result = subprocess.run([sys.executable, "-m", "measure.lin"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert "inl_pct = 0.44444" in result.stdout
