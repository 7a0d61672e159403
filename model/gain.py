"""Gain against the delay code: the delay line's window through the core's gain against window length.

    G(code, RND) = G_core(T_S(code, RND))
"""

import numpy as np

from model.search import TARGET, search


class Gain:
    def __init__(self, window, transfer):
        self.window = window
        self.transfer = transfer

    def __call__(self, code, rnd=0):
        return self.transfer.gain(self.window(code, rnd))

    def table(self):
        codes = np.arange(64)
        return codes, self(codes, 0), self(codes, 1)

    def calibrate(self):
        """The code the search finds with an ideal comparator, and the calibrated gain with RND."""
        code = int(search(lambda trial: self(trial, 0), output_offset_v=self.transfer.offset_v))
        return code, float(self(code, 1))

    def best_code(self):
        """The code whose gain with RND is nearest the target."""
        _, _, with_rnd = self.table()
        return int(np.argmin(np.abs(with_rnd - TARGET)))

    def step_pct(self, code):
        """Gain change of one code step at the given code, in % of the gain there."""
        code = min(code, 62)
        return float(100 * (self(code + 1) - self(code)) / self(code))
