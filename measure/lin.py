"""Integral nonlinearity of the lin bench: the largest deviation from a best-fit line, in % of full output."""

import re

import numpy as np

from measure.logread import MeasureError, read_text, run_dir, run_post, to_float

POINT = re.compile(r"^lin point (\S+): in_mv (\S+) vod_v (\S+)\s*$")
POINTS_EXPECTED = 9
SPAN_MV = (0.0, 50.0)


def parse_points(text):
    points = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("lin point"):
            continue
        match = POINT.match(line)
        if not match:
            raise MeasureError(f"line {number}: cannot read '{line.strip()}'")
        index = int(to_float(match.group(1), f"line {number}"))
        if index in points:
            raise MeasureError(f"line {number}: point {index} given twice")
        points[index] = (to_float(match.group(2), f"line {number}"), to_float(match.group(3), f"line {number}"))
    if len(points) != POINTS_EXPECTED or sorted(points) != list(range(POINTS_EXPECTED)):
        raise MeasureError(f"expected points 0 to {POINTS_EXPECTED - 1}, found {sorted(points)}")
    inputs = np.array([points[i][0] for i in range(POINTS_EXPECTED)])
    outputs = np.array([points[i][1] for i in range(POINTS_EXPECTED)])
    return inputs, outputs


def inl_pct(inputs_mv, outputs_v):
    """Largest deviation from the least-squares line, as % of the line's output over 0 to 50 mV."""
    inputs_mv = np.asarray(inputs_mv, dtype=float)
    outputs_v = np.asarray(outputs_v, dtype=float)
    if inputs_mv.shape != outputs_v.shape or inputs_mv.size < 3:
        raise MeasureError("need at least three points with one output each")
    if np.unique(inputs_mv).size != inputs_mv.size:
        raise MeasureError("two points share an input")

    slope, offset = np.polyfit(inputs_mv, outputs_v, 1)
    full_output = abs(slope) * (SPAN_MV[1] - SPAN_MV[0])
    if full_output < 1e-6:
        raise MeasureError(f"the output moves only {full_output:g} V over the swing")
    deviation = outputs_v - (slope * inputs_mv + offset)
    return 100.0 * np.max(np.abs(deviation)) / full_output


def main():
    text = read_text(run_dir() / "run.log")
    inputs, outputs = parse_points(text)
    print(f"inl_pct = {inl_pct(inputs, outputs):.5g}")
    print(f"lin_gain_vv = {np.polyfit(inputs, outputs, 1)[0] * 1000:.5g}")


if __name__ == "__main__":
    run_post("lin", main)
