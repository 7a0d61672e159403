import shutil
import subprocess
import sys

import numpy as np
import pytest

import tempfile
from pathlib import Path

from conftest import CASES, ROOT
from measure.logread import MeasureError
from measure.noise import (
    AZ_RELEASE_S, WINDOW_OPEN_S, cds_variance, device_spectra, double_sampled_window_variance, noise_terms,
    read_figures, read_raw, slow_spectrum, split_column, window_variance)

BOLTZMANN = 1.380649e-23

# the raw spectra are written by their generator for each test session, not kept in the repository
sys.path.insert(0, str(CASES))
from make_noise_raw import write_cases  # noqa: E402

RAW = Path(tempfile.mkdtemp(prefix="noise_cases_"))
write_cases(RAW)


def test_raw_file_gives_power_densities():
    frequency, entries = read_raw(RAW / "noise_core.raw")
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e10)
    spectra = dict(entries)
    assert spectra["onoise_n.xfia2.xmp1.nsg13_lv_pmos_idid"][0] == pytest.approx(4e-24)
    assert spectra["onoise_n.xfia2.xmp1.nsg13_lv_pmos_flicker"][0] == pytest.approx(1e-24 * 1e3)


def test_column_splits_by_device():
    # The inverter's total is 9e-18 V^2/Hz; the follower's parts and the silent resistor make up the rest.
    frequency, entries = read_raw(RAW / "noise_column.raw")
    inverters, rest = split_column(entries, ".xfia1.")
    assert inverters == pytest.approx(np.full_like(frequency, 9e-18))
    assert rest == pytest.approx(np.full_like(frequency, 2.4e-9 ** 2 + 3.2e-9 ** 2))
    assert set(device_spectra(entries)) == {
        "n.xfia1.xmp1.nsg13_lv_pmos", "n.xpix.xmsf.nsg13_hv_nmos", "n.xbias.xrf.nr1"}


def test_slow_parts_are_flicker_and_junction():
    frequency, entries = read_raw(RAW / "noise_core.raw")
    expected = 1e-24 * 1e6 / frequency + 0.25e-24
    assert slow_spectrum(entries) == pytest.approx(expected)


@pytest.mark.parametrize("case", [
    "noise_garbled.raw", "noise_short.raw", "noise_operating_point.raw", "no_such_file.raw"])
def test_bad_raw_files_fail(case):
    with pytest.raises(MeasureError):
        read_raw(RAW / case)


def test_devices_must_add_up():
    _, entries = read_raw(RAW / "noise_unbalanced.raw")
    with pytest.raises(MeasureError):
        device_spectra(entries)


def test_white_current_over_a_window():
    # A white current of density S delivers a charge of variance S*T/2 in a window of T.
    frequency = np.logspace(3, 11, 8001)
    psd = np.full_like(frequency, 4e-24)
    assert window_variance(frequency, psd, 10e-9, 50e-9) == pytest.approx(4e-24 * 40e-9 / 2, rel=0.02)


def test_swapped_window_edges_fail():
    frequency = np.logspace(3, 11, 801)
    psd = np.full_like(frequency, 4e-24)
    with pytest.raises(MeasureError):
        window_variance(frequency, psd, 50e-9, 10e-9)
    with pytest.raises(MeasureError):
        double_sampled_window_variance(frequency, psd, 0.0, 50e-9, 10e-9)


def test_window_before_release_fails():
    frequency = np.logspace(3, 11, 801)
    psd = np.full_like(frequency, 4e-24)
    with pytest.raises(MeasureError):
        double_sampled_window_variance(frequency, psd, 20e-9, 10e-9, 50e-9)


def test_double_sampling_of_slow_noise():
    # Far below 1/T, the window weighs T^2 and the release 4 sin^2(pi f D) = (2 pi f D)^2, with D from the
    # release to the window's centre (45 ns here, not the 15 ns to its opening), so a flat PSD up to F leaves
    # S T^2 (2 pi D)^2 F^3 / 3.
    frequency = np.linspace(1.0, 1e5, 20001)
    psd = np.full_like(frequency, 1e-22)
    expected = 1e-22 * (60e-9) ** 2 * (2 * np.pi * 45e-9) ** 2 * 1e15 / 3
    got = double_sampled_window_variance(frequency, psd, 0.0, 15e-9, 75e-9)
    assert got == pytest.approx(expected, rel=1e-3)


def test_double_sampling_removes_most_flicker():
    # A 1/f current integrated over a 60 ns window 15 ns after the release keeps a small part of its charge.
    frequency = np.logspace(3, 11, 8001)
    psd = 1e-24 * 1e6 / frequency
    whole = window_variance(frequency, psd, 15e-9, 75e-9)
    sampled = double_sampled_window_variance(frequency, psd, 0.0, 15e-9, 75e-9)
    assert 0.05 * whole < sampled < 0.5 * whole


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


def test_missing_figure_fails():
    with pytest.raises(MeasureError):
        read_figures((CASES / "noise_run_no_alpha.log").read_text(), ["cl_f", "alpha"])


def test_kt_over_c_terms():
    # 27 C with no device noise: sqrt(2kT/C_L)/4 for the output reset, 16.8 uV for exactly 1 pF, and
    # sqrt(2kT C_node)/C_tot/alpha for the auto-zero release.
    frequency = np.logspace(3, 10, 71)
    silent = np.zeros_like(frequency)
    terms, parts, window = noise_terms(300.15, (frequency, silent, silent), (frequency, silent, silent),
                                       1e-12, 1e-13, 1.6e-12, 0.9, 1e-4)
    kt = BOLTZMANN * 300.15
    assert terms["ktc"] == pytest.approx(2 * kt / 1e-12 / 16 + 2 * kt * 1e-13 / 1.6e-12 ** 2 / 0.81, rel=1e-9)
    assert window == pytest.approx(40e-9)
    assert terms["inverters"] == 0 and terms["column"] == 0 and terms["window"] == 0
    assert parts["window_thermal"] == 0 and parts["window_slow"] == 0


def test_window_term_of_a_white_core():
    # 4e-24 A^2/Hz over 40 ns is a charge of sqrt(S T / 2) = 0.283 fC, 283 uV on 1 pF and 70.7 uV at the
    # input with a gain of 4.
    frequency = np.logspace(3, 11, 8001)
    white = np.full_like(frequency, 4e-24)
    silent = np.zeros_like(frequency)
    terms, parts, _ = noise_terms(300.15, (frequency, silent, silent), (frequency, white, silent),
                                  1e-12, 1e-13, 1.6e-12, 0.9, 1e-4)
    assert np.sqrt(terms["window"]) == pytest.approx(70.71e-6, rel=0.02)
    assert parts["window_slow"] == 0


def test_release_comes_before_the_window():
    assert 0 < WINDOW_OPEN_S - AZ_RELEASE_S < 50e-9


@pytest.mark.parametrize("cnode_f, alpha", [(1.6e-12, 0.9), (1e-13, 1.2)])
def test_impossible_capacitances_fail(cnode_f, alpha):
    # The gate node with its plate held must see more capacitance than with it floating, and alpha is below 1.
    frequency = np.logspace(3, 10, 71)
    psd = np.full_like(frequency, 1e-24)
    with pytest.raises(MeasureError):
        noise_terms(300.15, (frequency, psd, psd), (frequency, psd, psd), 1e-12, cnode_f, 1.6e-12, alpha, 1e-4)


def test_post_script(tmp_path):
    shutil.copy(CASES / "noise_run.log", tmp_path / "run.log")
    shutil.copy(RAW / "noise_column.raw", tmp_path / "noise_column.raw")
    shutil.copy(RAW / "noise_core.raw", tmp_path / "noise_core.raw")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27", "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "measure.noise"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert result.returncode == 0, result.stderr
    assert "an estimate from .noise" in result.stdout
    assert "vn_in_uv = " in result.stdout and "vn_window_slow_uv = " in result.stdout

    shutil.copy(RAW / "noise_garbled.raw", tmp_path / "noise_core.raw")
    result = subprocess.run([sys.executable, "-m", "measure.noise"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert result.returncode != 0 and "noise_core.raw" in result.stderr

    shutil.copy(RAW / "noise_core.raw", tmp_path / "noise_core.raw")
    del env["SIGNOFF_TEMP"]
    result = subprocess.run([sys.executable, "-m", "measure.noise"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert result.returncode != 0 and "SIGNOFF_TEMP" in result.stderr
