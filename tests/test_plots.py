import json

import numpy as np
import pytest

from scripts import datasheet_plots as plots

READOUT = """row,where,value,unit,netlist
gain,typ,4.00292,V/V,schematic
gain,slow,3.99316,V/V,schematic
gain,fast,3.9717,V/V,schematic
gain_sigma,"typ, sigma/mean of 20 samples",0.0086,,schematic
linearity,typ,0.027354,% of full output,schematic
linearity,fast,0.045285,% of full output,schematic
noise,typ temp=27,113.3,uVrms,schematic
noise,typ temp=125,131.4,uVrms,schematic
noise,fast temp=125,141.1,uVrms,schematic
"""


def params_record(corner):
    codes = np.arange(plots.CODES)
    inputs = np.array([0.0, 12.5, 25.0, 37.5, 50.0])
    figures = {"gain_vv": 4.01, "code": 41, "transistor_gain_vv": 4.0, "transistor_code": 41, "inl_pct": 0.02,
               "noise_uv": 113.0, "noise_inverters_uv": 60.0, "noise_column_uv": 40.0, "noise_window_uv": 70.0,
               "noise_ktc_uv": 50.0}
    return {"corner": corner, "best_code": 41, "gain_rnd0": (0.1 * codes).tolist(),
            "gain_rnd1": (0.1 * codes + 0.05).tolist(), "window_ns": (20 + codes).tolist(),
            "record": {"inputs_mv": inputs.tolist(), "outputs_v": (0.004 * inputs).tolist()},
            "sweep": {}, "figures": figures}


@pytest.fixture
def inputs(tmp_path):
    folder = tmp_path / "params"
    folder.mkdir()
    for corner in plots.LOCKED:
        (folder / f"{corner}.json").write_text(json.dumps(params_record(corner)))
    readout = tmp_path / "values.csv"
    readout.write_text(READOUT)
    return folder, readout


def run(tmp_path, folder, readout, *extra):
    return plots.main(["--params", str(folder), "--readout", str(readout), "--out", str(tmp_path / "plots"),
                       "--crossings", str(tmp_path / "absent.csv"), *extra])


def test_where_forms():
    assert plots.parse_where("typ") == ("typ", {})
    assert plots.parse_where("fast temp=125") == ("fast", {"temp": 125.0})
    assert plots.parse_where("typ, sigma/mean of 20 samples") is None


def test_find_matches_corner_and_temperature(tmp_path, inputs):
    rows = plots.read_values(inputs[1])
    assert plots.find(rows, "gain", "slow")["value"] == pytest.approx(3.99316)
    assert plots.find(rows, "noise", "typ", temp=125)["value"] == pytest.approx(131.4)
    assert plots.find(rows, "noise", "typ") is None
    assert plots.find(rows, "linearity", "slow") is None


def test_straight_record_has_no_deviation():
    inputs = np.array([0.0, 12.5, 25.0, 37.5, 50.0])
    points, _, curve = plots.deviation(inputs, 0.004 * inputs + 0.01)
    assert np.max(np.abs(points)) < 1e-9
    assert np.max(np.abs(curve)) < 1e-9


def test_bowed_record():
    # x^2 over 0 to L sits L^2/6 above its best-fit line at both ends and L^2/12 below it in the middle, and the
    # line's slope is that of the chord, 4 + 0.01 L mV/mV; the 501 points of the curve stand for the continuous
    # fit to within 0.5%
    inputs = np.array([0.0, 12.5, 25.0, 37.5, 50.0])
    points, span, curve = plots.deviation(inputs, 1e-3 * (4 * inputs + 0.01 * inputs ** 2))
    full_output = (4 + 0.01 * 50) * 50
    assert curve[0] == pytest.approx(100 * 0.01 * 50 ** 2 / 6 / full_output, rel=5e-3)
    assert curve[len(span) // 2] == pytest.approx(-100 * 0.01 * 50 ** 2 / 12 / full_output, rel=5e-3)
    assert points[2] == pytest.approx(curve[len(span) // 2], rel=1e-6)


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\ngain,typ,4.0,V/V\n", "no column netlist"),
    (READOUT + "gain,tt_bcs,four,V/V,schematic\n", "is not a number"),
    (READOUT + "gain,tt_bcs,4.0,V/V\n", "fewer fields"),
    (READOUT + "gain,tt_bcs,nan,V/V,schematic\n", "not finite"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(plots.InputError, match=message):
        plots.read_values(path)


@pytest.mark.parametrize("change, message", [
    (lambda record: record["gain_rnd0"].pop(), "holds 63 values"),
    (lambda record: record["figures"].pop("noise_ktc_uv"), "noise_ktc_uv"),
    (lambda record: record["figures"].update(gain_vv="4.0"), "not a finite number"),
    (lambda record: record.update(corner="fast"), "not 'slow'"),
    (lambda record: record["record"]["outputs_v"].pop(), "holds 4 values, not 5"),
    (lambda record: record["record"]["inputs_mv"].__setitem__(1, 0.0), "5 or more distinct inputs"),
])
def test_garbled_params_fail(inputs, change, message):
    record = params_record("slow")
    change(record)
    (inputs[0] / "slow.json").write_text(json.dumps(record))
    with pytest.raises(plots.InputError, match=message):
        plots.load_params(inputs[0])


def test_unreadable_json_fails(inputs):
    (inputs[0] / "fast.json").write_text('{"corner": "fast",')
    with pytest.raises(plots.InputError, match="unreadable"):
        plots.load_params(inputs[0])


def test_writes_every_plot(tmp_path, inputs, capsys):
    assert run(tmp_path, *inputs) == 0
    out = capsys.readouterr().out
    assert "crossings are left out" in out
    assert "no lin bench INL at slow" in out
    for name in ("gain_vs_code.png", "calibrated_gain.png", "inl.png", "noise_terms.png"):
        path = tmp_path / "plots" / name
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 80_000


@pytest.mark.parametrize("missing", ["params", "readout"])
def test_missing_input_fails(tmp_path, inputs, capsys, missing):
    folder, readout = inputs
    if missing == "params":
        (folder / "typ.json").unlink()
    else:
        readout.unlink()
    assert run(tmp_path, folder, readout) == 1
    assert "is missing" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()
