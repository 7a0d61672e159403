"""One calibration on transistors at the same corner: the gain bench's deck, run inside the model's bench."""

from model.spice import ROOT, expand, need


def simulate(corner):
    values = corner.run("calibration", expand(ROOT / "benches/gain.sp"), "")
    gain_vv, code, ts_ns = need(values, ("gain_vv", "code", "ts_ns"), "calibration")
    return gain_vv, int(round(code)), ts_ns
