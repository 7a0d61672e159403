"""Mismatch of the blocks that set a column's gain, from the model's own Monte Carlo of small block runs.

Each sample is one run with the kit's mismatch sections and its own seed. It gives each side's alpha and
alpha*gm, each side's load C_L, one unit of the delay line's capacitors, and the threshold differences of the
comparator's two input pairs at their drawn size.
"""

import re

import numpy as np

from model.spice import ROOT, expand, need

SAMPLES = 16
FIRST_SEED = 101
# about the tail current that each input device carries as the StrongARM starts to integrate (an estimate)
PAIR_CURRENT = "10u"
FIGURES = ("alpha_p", "alpha_n", "agm_p", "agm_n", "cl_p", "cl_n", "cu", "dvgs_a", "dvgs_b")
CORE_UNITS = 4


def comparator_pairs():
    """The comparator's four input devices, each as a diode on a current source, at the cell's own size."""
    cell = (ROOT / "cells/comparator.sp").read_text()
    match = re.search(r"^XMA1 \S+ \S+ \S+ \S+ (sg13_lv_nmos .*?)(?:\$.*)?$", cell, flags=re.MULTILINE)
    if not match:
        raise ValueError("cells/comparator.sp has no input device XMA1")
    device = match.group(1).strip()
    lines = []
    for name in ("a1", "a2", "b1", "b2"):
        lines += [f"XP{name} g{name} g{name} 0 0 {device}", f"IP{name} vdd g{name} {PAIR_CURRENT}"]
    return "\n".join(lines) + "\n"


CONTROL = """.control
set num_threads=1
op
let trip_p = v(xfia1.gp)
let trip_n = v(xfia1.gn)
let dvgs_a = v(ga1) - v(ga2)
let dvgs_b = v(gb1) - v(gb2)
echo "dvgs_a = $&dvgs_a"
echo "dvgs_b = $&dvgs_b"
alter VGATEP dc = $&trip_p
alter VGATEN dc = $&trip_n
alter VDRVP ac = 1
ac lin 1 1meg 1meg
let agm = abs(i(VOUTP))
let alpha = abs(v(xfia2.gp))
echo "agm_p = $&agm"
echo "alpha_p = $&alpha"
alter VDRVP ac = 0
alter VDRVN ac = 1
ac lin 1 1meg 1meg
let agm = abs(i(VOUTN))
let alpha = abs(v(xfia2.gn))
echo "agm_n = $&agm"
echo "alpha_n = $&alpha"
alter VDRVN ac = 0
alter ICLP ac = 1
ac lin 1 1meg 1meg
let c = 1 / (2 * pi * 1e6 * abs(v(out3p)))
echo "cl_p = $&c"
alter ICLP ac = 0
alter ICLN ac = 1
ac lin 1 1meg 1meg
let c = 1 / (2 * pi * 1e6 * abs(v(out3n)))
echo "cl_n = $&c"
alter ICLN ac = 0
alter ICU ac = 1
ac lin 1 1meg 1meg
let c = 1 / (2 * pi * 1e6 * abs(v(cu)))
echo "cu = $&c"
.endc"""


def simulate(corner, samples=SAMPLES):
    body = expand(ROOT / "benches/model/spread.sp") + comparator_pairs()
    header = corner.mismatch_header()
    rows = []
    for index in range(samples):
        seed = FIRST_SEED + index
        values = corner.run(f"spread/{seed}", body, CONTROL, header=header, seed=seed)
        rows.append(need(values, FIGURES, f"spread sample {seed}"))
    return Spread(np.array(rows))


class Spread:
    """Relative sigmas of the column's gain parameters, over the samples."""

    def __init__(self, table):
        table = np.asarray(table, dtype=float)
        if table.ndim != 2 or table.shape[1] != len(FIGURES) or table.shape[0] < 3:
            raise ValueError(f"need at least three samples of {len(FIGURES)} figures, got {table.shape}")
        column = dict(zip(FIGURES, table.T))
        # a sample whose operating point went wrong shows as a core far from the others, not as mismatch
        for name in ("agm_p", "agm_n", "cl_p", "cl_n", "cu"):
            ratio = column[name] / np.median(column[name])
            if np.any((ratio < 0.5) | (ratio > 2)):
                raise ValueError(f"{name} of sample {int(np.argmax(np.abs(np.log(np.abs(ratio)))))} is "
                                 "more than a factor of 2 from the median, so its operating point failed")
        relative = lambda values: float(np.std(values, ddof=1) / abs(np.mean(values)))
        self.samples = table.shape[0]
        self.alpha = relative(np.concatenate([column["alpha_p"], column["alpha_n"]]))
        self.gm = relative(np.concatenate([column["agm_p"] / column["alpha_p"], column["agm_n"] / column["alpha_n"]]))
        self.cl = relative(np.concatenate([column["cl_p"], column["cl_n"]]))
        self.unit = relative(column["cu"])
        # the replica is one unit of a core inverter, a quarter of its area on each device
        self.replica = self.gm * np.sqrt(CORE_UNITS)
        self.offset_v = float(np.std(column["dvgs_a"] - column["dvgs_b"], ddof=1))
