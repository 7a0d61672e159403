"""Integrator nonlinearity over the 0 to 50 mV record, from the core's output at a handful of inputs.

A cubic through the transfer points stands for the integrator's curve, which bends with the cascodes'
output resistance and the reservoir's droop as the output swings. The INL is its largest deviation from its
own least-squares line over the record, in % of the line's full output.
"""

import numpy as np

SPAN_MV = (0.0, 50.0)
DEGREE = 3


def curve(inputs_mv, outputs_v):
    inputs_mv = np.asarray(inputs_mv, dtype=float)
    outputs_v = np.asarray(outputs_v, dtype=float)
    if inputs_mv.shape != outputs_v.shape or inputs_mv.size < DEGREE + 2:
        raise ValueError(f"need at least {DEGREE + 2} points with one output each")
    if np.unique(inputs_mv).size != inputs_mv.size:
        raise ValueError("two points share an input")
    return np.polynomial.Polynomial.fit(inputs_mv, outputs_v, DEGREE)


def inl_pct(inputs_mv, outputs_v, points=501):
    record = np.linspace(*SPAN_MV, points)
    output = curve(inputs_mv, outputs_v)(record)
    slope, offset = np.polyfit(record, output, 1)
    full_output = abs(slope) * (SPAN_MV[1] - SPAN_MV[0])
    if full_output < 1e-6:
        raise ValueError(f"the output moves only {full_output:g} V over the record")
    return float(100 * np.max(np.abs(output - (slope * record + offset))) / full_output)
