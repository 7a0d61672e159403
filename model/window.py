"""Window length against the delay code, from the delay line's block run.

The timing node charges the fixed capacitor, the code's binary capacitors and half a unit with RND, so the
window is an offset plus one weight for each bit, cut at WIN's fall:

    T_S(code) = min(T_0 + sum_i b_i * w_i + RND * w_rnd, T_cut)
"""

import numpy as np

from model.spice import need, pwl

ROW_NS = 800.0
BITS = 6
# (code, rnd) read in rows 1 on; row 0 only settles the replica and the detector
ROWS = [(0, 0), (1, 0), (2, 0), (4, 0), (8, 0), (16, 0), (32, 0), (63, 0), (32, 1)]
WARM_UP = (32, 0)
# WIN falls at 715 ns; a window that closes within a nanosecond of it was cut by it
WIN_FALL_NS = 715.0
CUT_MARGIN_NS = 1.0


def sources(rows):
    """CODE0..CODE5 and RND as sources, each row's levels set from its start."""
    text = ""
    names = [f"code{bit}" for bit in range(BITS)] + ["rnd"]
    for index, name in enumerate(names):
        points = []
        for row, (code, rnd) in enumerate(rows):
            level = rnd if name == "rnd" else (code >> index) & 1
            value = "{vdd}" if level else "0"
            start = row * ROW_NS
            points += [(start + 1, value), (start + ROW_NS, value)]
        text += pwl(name, [(0, points[0][1])] + points)
    return text


def control(rows, vdd):
    lines = [".control", "set num_threads=1", f"tran 0.5n {len(rows) * ROW_NS:g}n"]
    for row in range(1, len(rows)):
        start = row * ROW_NS + 600
        lines += [f"meas tran rise_{row} when v(s)={vdd / 2:g} rise=1 from={start:g}n",
                  f"meas tran fall_{row} when v(s)={vdd / 2:g} fall=1 from={start:g}n",
                  f"let ts_{row} = (fall_{row} - rise_{row}) * 1e9",
                  f"let close_{row} = fall_{row} * 1e9 - {row * ROW_NS:g}",
                  f'echo "ts_{row} = $&ts_{row}"', f'echo "close_{row} = $&close_{row}"']
    return "\n".join(lines + [".endc"])


def simulate(corner):
    from model.spice import ROOT, expand
    rows = [WARM_UP] + ROWS
    body = expand(ROOT / "benches/model/window.sp") + sources(rows)
    values = corner.run("window", body, control(rows, corner.vdd))
    lengths = need(values, [f"ts_{row}" for row in range(1, len(rows))], "window")
    closes = need(values, [f"close_{row}" for row in range(1, len(rows))], "window")
    return dict(zip(ROWS, zip(lengths, closes)))


class Window:
    """T_S against code, from the measured windows of code 0, each single bit, code 63 and RND, each given as
    (length, closing time in its row), both in ns."""

    def __init__(self, measured):
        missing = [row for row in ROWS if row not in measured]
        if missing:
            raise ValueError(f"window runs missing for {missing}")
        closes = {row: close for row, (_, close) in measured.items()}
        measured = {row: length for row, (length, _) in measured.items()}
        self.t0 = measured[(0, 0)]
        self.weights = np.array([measured[(1 << bit, 0)] - self.t0 for bit in range(BITS)])
        self.rnd = measured[(32, 1)] - measured[(32, 0)]
        if np.any(self.weights <= 0) or self.rnd <= 0:
            raise ValueError(f"window weights must be positive: {self.weights}, rnd {self.rnd}")
        linear = self.t0 + self.weights.sum()
        self.cut = measured[(63, 0)] if closes[(63, 0)] > WIN_FALL_NS - CUT_MARGIN_NS else np.inf
        self.full_scale_error_ns = measured[(63, 0)] - min(linear, self.cut)

    def __call__(self, code, rnd=0):
        code = np.asarray(code)
        bits = (code[..., None] >> np.arange(BITS)) & 1
        return np.minimum(self.t0 + bits @ self.weights + rnd * self.rnd, self.cut)

    def unit_ns(self):
        """Mean window per code step, from the three largest bits."""
        return float(np.mean(self.weights[3:] / (1 << np.arange(3, BITS))))
