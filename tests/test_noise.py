import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from measure.logread import MeasureError
from measure.noise import cds_variance, noise_terms, read_figures, read_spectrum, window_variance

WHITE = 2e-12 ** 2


def test_white_current_over_a_window():
    # A white current of density S delivers a charge of variance S*T/2 in a window of T.
    frequency, psd = read_spectrum(CASES / "noise_white.txt")
    assert psd[0] == pytest.approx(WHITE)
    window = 40e-9
    assert window_variance(frequency, psd, 0.0, window) == pytest.approx(WHITE * window / 2, rel=0.02)


def test_swapped_window_edges_fail():
    frequency, psd = read_spectrum(CASES / "noise_white.txt")
    with pytest.raises(MeasureError):
        window_variance(frequency, psd, 40e-9, 0.0)


def test_cds_of_white_noise_doubles_it():
    # Two samples of band-limited white noise, far apart against the band's inverse, are independent.
    frequency = np.logspace(3, 8, 4001)
    psd = np.full_like(frequency, 1e-16)
    assert cds_variance(frequency, psd, 300e-9) == pytest.approx(2 * 1e-16 * (1e8 - 1e3), rel=0.02)


def test_cds_removes_slow_noise():
    # Below 10 kHz, 4 sin^2(pi f T) is (2 pi f T)^2, so white noise up to F leaves S (2 pi T)^2 F^3 / 3.
    frequency = np.logspace(0, 4, 4001)
    psd = np.full_like(frequency, 1e-12)
    expected = 1e-12 * (2 * np.pi * 300e-9) ** 2 * (1e4 ** 3 - 1) / 3
    assert cds_variance(frequency, psd, 300e-9) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("case", ["noise_garbled.txt", "noise_short.txt", "no_such_file.txt"])
def test_bad_spectra_fail(case):
    with pytest.raises(MeasureError):
        read_spectrum(CASES / case)


def test_missing_figure_fails():
    with pytest.raises(MeasureError):
        read_figures((CASES / "noise_run_no_alpha.log").read_text(), ["cl_f", "alpha"])


def test_kt_over_c_terms():
    # 27 C: the output reset term is sqrt(2kT/C_L)/4, 16.8 uV for exactly 1 pF.
    frequency, psd = read_spectrum(CASES / "noise_white.txt")
    terms, window = noise_terms(300.15, (frequency, psd * 0), (frequency, psd * 0), 1e-12, 1e-13, 1.6e-12, 0.9, 1e-4)
    assert np.sqrt(terms["output_reset"]) == pytest.approx(np.sqrt(2 * 1.380649e-23 * 300.15 / 1e-12) / 4, rel=1e-9)
    assert np.sqrt(terms["autozero"]) == pytest.approx(np.sqrt(2 * 1.380649e-23 * 300.15 * 1e-13) / 1.6e-12 / 0.9, rel=1e-9)
    assert window == pytest.approx(40e-9)
    assert terms["column"] == 0 and terms["core"] == 0


def test_post_script(tmp_path):
    shutil.copy(CASES / "noise_run.log", tmp_path / "run.log")
    shutil.copy(CASES / "noise_white.txt", tmp_path / "noise_column.txt")
    shutil.copy(CASES / "noise_white.txt", tmp_path / "noise_core.txt")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27", "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "measure.noise"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert result.returncode == 0, result.stderr
    assert "an estimate from .noise" in result.stdout
    assert "vn_in_uv = " in result.stdout

    del env["SIGNOFF_TEMP"]
    result = subprocess.run([sys.executable, "-m", "measure.noise"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert result.returncode != 0 and "SIGNOFF_TEMP" in result.stderr


@pytest.mark.parametrize("cnode_f, alpha", [(1.6e-12, 0.9), (1e-13, 1.2)])
def test_impossible_capacitances_fail(cnode_f, alpha):
    # The gate node with its plate held must see more capacitance than with it floating, and alpha is below 1.
    frequency, psd = read_spectrum(CASES / "noise_white.txt")
    with pytest.raises(MeasureError):
        noise_terms(300.15, (frequency, psd), (frequency, psd), 1e-12, cnode_f, 1.6e-12, alpha, 1e-4)
