"""The core's transfer, from its block run with windows from a source: gain against window length and the
output against input at one window.

With the reservoir and the outputs ideal, the core integrates alpha * gm * v_in onto C_L for the whole window.
The precharge overlap delays the start by t_ov, and the reservoir's droop, with the cascodes' output resistance,
lowers the current as the window goes on, so

    G(T) = k * (T - t_ov) * (1 - (T - t_ov) / (2 * tau)),   k = alpha * gm / C_L

where k comes from the small-signal run and t_ov and tau are fitted to the window sweep.
"""

import numpy as np
from scipy.optimize import least_squares

from model.spice import ROOT, expand, need, pwl

ROW_NS = 800.0
TRANSFER_NS = 295.0
BACK_NS = 795.0
WINDOW_OPEN_NS = 612.0
READ_NS = 720.0
COLUMN_RESET_V = 1.6
LOW_MV, HIGH_MV = 10.0, 40.0
RECORD_MV = (0.0, 12.5, 25.0, 37.5, 50.0)
SWEEP = (0.7, 1.0, 1.3)
LONGEST_NS = 100.0


def sweep(window_ns):
    """A dark row to settle, then pairs of rows for the slope at a shorter, the middle and a longer window."""
    rows = [(0.0, window_ns)]
    for scale in SWEEP:
        length = min(scale * window_ns, LONGEST_NS)
        rows += [(LOW_MV, length), (HIGH_MV, length)]
    return rows


def record(window_ns):
    """A dark row to settle, then the record's inputs in rising order at one window."""
    return [(0.0, window_ns)] + [(step, window_ns) for step in RECORD_MV]


def sources(rows):
    column, window = [(0, COLUMN_RESET_V)], [(0, 0)]
    for row, (step_mv, length_ns) in enumerate(rows):
        start = row * ROW_NS
        level = COLUMN_RESET_V - step_mv / 1000
        column += [(start + TRANSFER_NS, COLUMN_RESET_V), (start + TRANSFER_NS + 1, f"{level:.6f}"),
                   (start + BACK_NS, f"{level:.6f}"), (start + BACK_NS + 1, COLUMN_RESET_V)]
        opens = start + WINDOW_OPEN_NS
        window += [(opens, 0), (opens + 1, "{vdd}"), (opens + length_ns, "{vdd}"), (opens + length_ns + 1, 0)]
    return pwl("col_src", column, None) + pwl("s", window)


def control(rows):
    lines = [".control", "set num_threads=1", f"tran 1n {len(rows) * ROW_NS:g}n uic", "let vod = v(outp) - v(outn)", "let vsum = v(outp) + v(outn)"]
    for row in range(1, len(rows)):
        lines += [f"meas tran vod_{row} find vod at={row * ROW_NS + READ_NS:g}n",
                  f"meas tran vocm_{row} find vsum at={row * ROW_NS + READ_NS:g}n"]
    return "\n".join(lines + [".endc"])


def simulate(corner, name, rows):
    body = expand(ROOT / "benches/model/transfer.sp")
    values = corner.run(name, body + sources(rows), control(rows))
    outputs = need(values, [f"vod_{row}" for row in range(1, len(rows))], name)
    return list(zip(rows[1:], outputs))


class Transfer:
    """The core's gain against window length, from the sweep's pairs of rows."""

    def __init__(self, points, k_per_s):
        self.k = k_per_s * 1e-9
        by_window = {}
        for (step_mv, length_ns), vod in points:
            by_window.setdefault(round(length_ns, 6), {})[step_mv] = vod
        pairs = [(length, record) for length, record in sorted(by_window.items()) if {LOW_MV, HIGH_MV} <= set(record)]
        if len(pairs) < 3:
            raise ValueError(f"the gain needs three windows with both steps, the run gave {sorted(by_window)}")
        self.windows = np.array([length for length, _ in pairs])
        self.gains = np.array([(record[HIGH_MV] - record[LOW_MV]) / ((HIGH_MV - LOW_MV) / 1000) for _, record in pairs])
        fit = least_squares(lambda p: self.gain(self.windows, *p) - self.gains, x0=(0.0, 500.0),
                            bounds=([-50.0, 20.0], [50.0, 1e6]))
        if not fit.success:
            raise ValueError(f"the window sweep does not fit: {fit.message}")
        self.t_ov, self.tau = (float(value) for value in fit.x)
        self.fit_error_pct = float(100 * np.max(np.abs(fit.fun / self.gains)))
        self.offset_v = 0.0

    def gain(self, length_ns, t_ov=None, tau=None):
        t_ov = self.t_ov if t_ov is None else t_ov
        tau = self.tau if tau is None else tau
        effective = np.asarray(length_ns) - t_ov
        return self.k * effective * (1 - effective / (2 * tau))
