"""Column fixed-pattern gain before and after the trim, over a few thousand simulated columns.

Each column draws both sides' alpha, gm and C_L, its replica's current and the weight of each bit of its delay
line (2^i units, so the unit's spread over sqrt(2^i)) from the measured spreads. Before the trim every column sits at the nominal column's code; after it, each
runs its own search against a comparator with its own offset and with the readout's noise on every decision.

    G_j(code) = k_j / k * G_core(r_j * T_S,j(code)),   k_j = (k_p,j + k_n,j) / 2
"""

import numpy as np

from model.search import search

COLUMNS = 4000
SEED = 2026


def draw_columns(gain, spread, rng, columns=COLUMNS):
    window = gain.window
    normal = lambda sigma, *shape: 1 + sigma * rng.standard_normal(shape)
    sides = normal(spread.alpha, 2, columns) * normal(spread.gm, 2, columns) / normal(spread.cl, 2, columns)
    k_ratio = sides.mean(axis=0)
    replica = normal(spread.replica, columns)
    # bit i holds 2^i units, so its weight spreads by sigma / sqrt(2^i); RND's half unit by sigma * sqrt(2)
    bit_scale = np.stack([normal(spread.unit / np.sqrt(1 << bit), columns) for bit in range(len(window.weights))])
    rnd_scale = normal(spread.unit * np.sqrt(2), columns)

    def column_gain(code, rnd=0):
        code = np.broadcast_to(np.asarray(code), (columns,))
        bits = (code[None, :] >> np.arange(len(window.weights))[:, None]) & 1
        length = window.t0 + np.sum(bits * window.weights[:, None] * bit_scale, axis=0) + rnd * window.rnd * rnd_scale
        length = np.minimum(replica * length, window.cut)
        return k_ratio * gain.transfer.gain(length)

    return column_gain


def fixed_pattern(gain, spread, noise_v, rng=None, columns=COLUMNS):
    """Sigma/mean of the columns' gains in %, before and after the trim, and the codes found."""
    rng = rng or np.random.default_rng(SEED)
    column_gain = draw_columns(gain, spread, rng, columns)
    nominal, _ = gain.calibrate()
    before = column_gain(nominal, 1)
    offsets = spread.offset_v * rng.standard_normal(columns)
    codes = search(lambda trial: column_gain(trial, 0), offset_v=offsets, noise_v=noise_v,
                   output_offset_v=gain.transfer.offset_v, rng=rng)
    after = column_gain(codes, 1)
    spread_pct = lambda values: float(100 * np.std(values) / np.mean(values))
    return spread_pct(before), spread_pct(after), codes
