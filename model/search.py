"""The start-up search as the model sees it: six successive-approximation decisions from code 100000, each
against the comparator's threshold, then RND's half step."""

import numpy as np

CALIBRATION_STEP_V = 0.05
THRESHOLD_V = 0.2
TARGET = THRESHOLD_V / CALIBRATION_STEP_V
BITS = 6


def search(gain, offset_v=0.0, noise_v=0.0, output_offset_v=0.0, rng=None, columns=None):
    """Final code of each column. gain(code) gives the columns' gains at their codes (RND low); the comparator
    answers 1, clearing the trial bit, when the output exceeds the threshold plus its offset and noise."""
    offset_v = np.asarray(offset_v, dtype=float)
    shape = np.broadcast_shapes(offset_v.shape, () if columns is None else (columns,))
    code = np.zeros(shape, dtype=int)
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        noise = rng.normal(0.0, noise_v, shape) if (rng is not None and noise_v > 0) else 0.0
        output = gain(trial) * CALIBRATION_STEP_V + output_offset_v + noise
        code = np.where(output > THRESHOLD_V + offset_v, code, trial)
    return code
