import json

import numpy as np
import pytest

from conftest import CASES, ROOT
from model import fpn, linearity, noise, search_table, spread, transfer, window
from model.gain import Gain
from model.search import search
from model.spice import FAILURE, Corner, SimulationError, expand, figures, need

MODEL_CASES = CASES / "model"


def typical_windows():
    data = json.loads((MODEL_CASES / "window_typ.json").read_text())
    return {tuple(int(part) for part in key.split()): tuple(value) for key, value in data.items() if key != "note"}


def test_window_weights_and_code_41():
    windows = window.Window(typical_windows())
    assert windows.weights[0] == pytest.approx(0.626, abs=1e-9)
    assert windows.weights[5] == pytest.approx(46.322 - 26.629, abs=1e-9)
    # 41 = 32 + 8 + 1, RND adds the half step
    expected = 26.629 + (46.322 - 26.629) + (31.595 - 26.629) + (27.255 - 26.629) + (46.639 - 46.322)
    assert windows(41, 1) == pytest.approx(expected, abs=1e-9)
    assert windows.cut == np.inf


def test_window_cut_by_win_fall():
    measured = typical_windows()
    measured[(63, 0)] = (60.0, 715.6)
    windows = window.Window(measured)
    assert windows.cut == 60.0
    assert windows(63) == 60.0 and windows(1) < 60.0


def test_window_missing_or_inverted_bit_fails():
    measured = typical_windows()
    del measured[(4, 0)]
    with pytest.raises(ValueError):
        window.Window(measured)
    measured = typical_windows()
    measured[(8, 0)] = (26.0, 637.0)
    with pytest.raises(ValueError):
        window.Window(measured)


def sweep_points(k_per_ns, t_ov, tau, windows=(40.0, 55.0, 70.0)):
    points = []
    for length in windows:
        effective = length - t_ov
        gain = k_per_ns * effective * (1 - effective / (2 * tau))
        points += [((10.0, length), 0.01 * gain), ((40.0, length), 0.04 * gain)]
    return points


def test_transfer_fit_recovers_overlap_and_droop():
    core = transfer.Transfer(sweep_points(0.09, 3.0, 400.0), 0.09e9)
    assert core.t_ov == pytest.approx(3.0, abs=1e-3)
    assert core.tau == pytest.approx(400.0, rel=1e-3)
    assert core.gain(55.0) == pytest.approx(0.09 * 52 * (1 - 52 / 800), rel=1e-6)


def test_transfer_needs_three_windows():
    with pytest.raises(ValueError):
        transfer.Transfer(sweep_points(0.09, 3.0, 400.0, windows=(40.0, 55.0)), 0.09e9)


def test_transfer_sources_step_the_column_down():
    text = transfer.sources([(0.0, 50.0), (40.0, 50.0)])
    assert "1096n 1.560000" in text
    assert "1413n {vdd} 1462n {vdd}" in text


def linear_gain(k=0.05, base=2.0):
    """Gain tables with a known crossing: G(code) = base + k * code, RND adds half a step."""

    class Line:
        def __call__(self, code, rnd=0):
            return base + k * (np.asarray(code) + 0.5 * rnd)

    return Line()


def test_search_finds_the_last_code_below_target():
    line = linear_gain()
    # 2 + 0.05 * code crosses 4.0 at code 40, which is not above the threshold, so 40 stays
    assert search(lambda code: line(code)) == 40
    # +3 mV on the threshold asks for 4.06 V/V, which 41 does not reach; -1.1 mV asks for 3.978, which 40 passes
    assert search(lambda code: line(code), offset_v=0.003) == 41
    assert search(lambda code: line(code), offset_v=-0.0011) == 39


def test_search_on_columns_with_both_signs_of_offset():
    line = linear_gain()
    codes = search(lambda code: line(code), offset_v=np.array([-0.0011, 0.003, 0.0]))
    assert codes.tolist() == [39, 41, 40]


def test_gain_calibrates_and_steps():
    windows = window.Window(typical_windows())
    core = transfer.Transfer(sweep_points(0.0787, 0.0, 1e6), 0.0787e9)
    gain = Gain(windows, core)
    code, calibrated = gain.calibrate()
    assert gain(code, 0) <= 4.0 < gain(code + 1, 0)
    assert abs(calibrated - 4.0) < gain(code + 1) - gain(code)
    assert gain.step_pct(code) == pytest.approx(100 * (gain(code + 1) - gain(code)) / gain(code))
    assert gain.best_code() in (code, code + 1)


def test_inl_of_a_line_is_zero_and_of_a_cubic_is_known():
    inputs = np.array([0.0, 12.5, 25.0, 37.5, 50.0])
    assert linearity.inl_pct(inputs, 0.004 * inputs) < 1e-9
    # 0.004 x + c (x - 25)^3 is odd about the middle: its best line has slope 0.004 + c * 375, and the
    # largest deviation sits at x - 25 = 25 / sqrt(3)... checked on a dense record instead
    c = 1e-7
    outputs = 0.004 * inputs + c * (inputs - 25) ** 3
    record = np.linspace(0, 50, 501)
    curve = 0.004 * record + c * (record - 25) ** 3
    slope, offset = np.polyfit(record, curve, 1)
    expected = 100 * np.max(np.abs(curve - slope * record - offset)) / (slope * 50)
    assert linearity.inl_pct(inputs, outputs) == pytest.approx(expected, rel=1e-6)
    assert linearity.inl_pct(inputs, 0.004 * inputs - c * (inputs - 25) ** 3) == pytest.approx(
        100 * np.max(np.abs(curve - slope * record - offset)) / ((0.008 - slope) * 50), rel=1e-6)


def test_inl_rejects_short_or_repeated_records():
    with pytest.raises(ValueError):
        linearity.inl_pct([0.0, 25.0, 50.0], [0.0, 0.1, 0.2])
    with pytest.raises(ValueError):
        linearity.inl_pct([0.0, 12.5, 12.5, 37.5, 50.0], [0.0, 0.05, 0.05, 0.15, 0.2])


class WhiteCore:
    """Spectra with only a white output current noise, for a known window term."""

    def __init__(self, density):
        self.core_frequency = np.logspace(3, 11, 4001)
        self.thermal = np.full_like(self.core_frequency, density)
        self.slow = np.zeros_like(self.core_frequency)
        self.column_frequency = self.core_frequency
        self.inverters = np.zeros_like(self.core_frequency)
        self.rest = np.zeros_like(self.core_frequency)
        self.cl_f, self.cnode_f, self.ctot_f, self.alpha = 1e-12, 0.3e-12, 1.9e-12, 0.85


def test_window_noise_of_a_white_current():
    # a white current of S A^2/Hz integrated for T gives a charge variance S T / 2
    core = WhiteCore(1e-25)
    terms = noise.terms(core, 300.0, 50e-9, 4.0)
    assert terms["window"] == pytest.approx(1e-25 * 50e-9 / 2 / (1e-12 * 4.0) ** 2, rel=0.01)
    assert terms["inverters"] == 0 and terms["column"] == 0
    kt = 1.380649e-23 * 300
    assert terms["ktc"] == pytest.approx(2 * kt * 0.3e-12 / (1.9e-12 * 0.85) ** 2 + 2 * kt / 1e-12 / 16)
    assert noise.total_uv(terms) == pytest.approx(1e6 * np.sqrt(sum(terms.values())))


def test_spread_sigmas_of_a_known_table():
    # alpha 0.85 both sides, gm 1e-4 on one side and 1.02e-4 on the other in turn, loads equal
    rows = []
    for gm_p, gm_n in ((1.00e-4, 1.02e-4), (1.02e-4, 1.00e-4), (1.01e-4, 1.01e-4)):
        rows.append([0.85, 0.85, 0.85 * gm_p, 0.85 * gm_n, 1.2e-12, 1.2e-12, 4.7e-15, 1e-3, -1e-3])
    spreads = spread.Spread(rows)
    gm = np.array([1.00, 1.02, 1.01, 1.02, 1.00, 1.01])
    assert spreads.gm == pytest.approx(np.std(gm, ddof=1) / gm.mean(), rel=1e-9)
    assert spreads.alpha == 0 and spreads.cl == 0 and spreads.unit == 0
    assert spreads.replica == pytest.approx(2 * spreads.gm)
    assert spreads.offset_v == 0


def test_spread_needs_three_samples():
    with pytest.raises(ValueError):
        spread.Spread([[1.0] * len(spread.FIGURES)] * 2)


def test_fixed_pattern_of_identical_columns_is_zero():
    windows = window.Window(typical_windows())
    core = transfer.Transfer(sweep_points(0.0787, 0.0, 1e6), 0.0787e9)
    flat = spread.Spread([[0.85, 0.85, 8.5e-5, 8.5e-5, 1.2e-12, 1.2e-12, 4.7e-15, 0.0, 0.0]] * 3)
    before, after, codes = fpn.fixed_pattern(Gain(windows, core), flat, noise_v=0.0, columns=50)
    assert before == pytest.approx(0, abs=1e-9) and after == pytest.approx(0, abs=1e-9)
    assert len(set(codes.tolist())) == 1


def test_fixed_pattern_grows_with_gm_spread():
    windows = window.Window(typical_windows())
    core = transfer.Transfer(sweep_points(0.0787, 0.0, 1e6), 0.0787e9)
    rows = [[0.85, 0.85, 0.85 * gm, 0.85 * gm, 1.2e-12, 1.2e-12, 4.7e-15, 0.0, 0.0] for gm in (0.98e-4, 1.0e-4, 1.02e-4)]
    before, after, _ = fpn.fixed_pattern(Gain(windows, core), spread.Spread(rows), noise_v=0.0, columns=4000)

    # the sides average two draws, the replica has a quarter of a side's area: sigma^2 / 2 + (2 sigma)^2
    spreads = spread.Spread(rows)
    assert before == pytest.approx(100 * np.sqrt(spreads.gm ** 2 / 2 + spreads.replica ** 2), rel=0.05)
    assert after < before


def test_search_table_from_records():
    text = search_table.table(MODEL_CASES / "params")
    lines = text.splitlines()
    assert lines[1] == "corner typ best_code 40 offset_sigma_mv 0.6000 noise_sigma_mv 0.4700"
    assert lines[2] == "gain typ 0 2.00000 2.02500"
    assert sum(line.startswith("gain ") for line in lines) == 3 * 64


def test_search_table_missing_or_short_record_fails(tmp_path):
    with pytest.raises(ValueError):
        search_table.table(tmp_path)
    with pytest.raises(ValueError):
        search_table.table(MODEL_CASES / "params_short")


def test_figures_and_failures_of_a_log():
    values = figures((MODEL_CASES / "ngspice_ok.log").read_text())
    assert values == {"vod_1": 4.007218e-02, "gain_vv": 4.00292, "code": 41.0}
    with pytest.raises(SimulationError):
        need(values, ["gain_vv", "ts_ns"], "gain")
    failed = (MODEL_CASES / "ngspice_failed.log").read_text()
    assert sum(bool(FAILURE.search(line)) for line in failed.splitlines()) == 2


def test_expand_inlines_and_fails_on_a_missing_include(tmp_path):
    text = expand(ROOT / "benches/model/window.sp")
    assert ".subckt delay_line" in text and ".subckt row_phases" in text
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include missing.inc\n")
    with pytest.raises(SimulationError):
        expand(deck)


def test_corner_needs_signoff_environment(tmp_path):
    with pytest.raises(SimulationError):
        Corner({})
    header = tmp_path / "header.spice"
    header.write_text(".lib /k/cornerMOSlv.lib mos_ss\n.lib /k/cornerCAP.lib cap_wcs\n.lib /k/cornerDIO.lib dio_ss\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    corner = Corner({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                     "SIGNOFF_TEMP": "-40", "SIGNOFF_VDD": "1.08"})
    assert corner.mismatch_header().splitlines() == [
        ".lib /k/cornerMOSlv.lib mos_ss_mismatch", ".lib /k/cornerCAP.lib cap_wcs_mismatch", ".lib /k/cornerDIO.lib dio_ss"]


def test_spread_rejects_a_sample_whose_core_is_off():
    rows = [[0.85, 0.85, 8.5e-5, 8.5e-5, 1.2e-12, 1.2e-12, 4.7e-15, 1e-3, -1e-3] for _ in range(4)]
    rows[2][3] = 1e-7
    with pytest.raises(ValueError):
        spread.Spread(rows)
