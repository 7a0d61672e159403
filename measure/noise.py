"""Input-referred noise of the readout, an estimate from .noise and the sampled kT/C terms.

The column term weights the noise across the coupling capacitor by the CDS difference of two samples 300 ns
apart. The core term integrates the differential output current over the window, whose length follows from
the calibrated gain of 4. It keeps the core's flicker noise whole, although the auto-zero 45 ns before the
window takes most of it off, so it reads high. The auto-zero and output-reset terms are the kT/C charges
sampled when those switches open.
"""

import os

import numpy as np

from measure.logread import MeasureError, read_text, run_dir, run_post, to_float

BOLTZMANN = 1.380649e-23
CDS_INTERVAL_S = 300e-9
GAIN = 4.0
MIN_POINTS = 50


def read_spectrum(path):
    """Frequency and density columns that ngspice's wrdata wrote."""
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}, line {number}: expected frequency and density")
        rows.append([to_float(field, f"{path}, line {number}") for field in fields])
    data = np.array(rows)
    if len(data) < MIN_POINTS:
        raise MeasureError(f"{path}: {len(data)} points, at least {MIN_POINTS} expected")
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequencies must rise from above zero")
    if np.any(density < 0):
        raise MeasureError(f"{path}: negative noise density")
    return frequency, density ** 2


def integrate(frequency, psd):
    return float(np.trapezoid(psd, frequency))


def cds_variance(frequency, psd, interval=CDS_INTERVAL_S):
    """Variance of the difference of two samples taken 'interval' apart."""
    return integrate(frequency, psd * 4 * np.sin(np.pi * frequency * interval) ** 2)


def window_variance(frequency, psd, t_open, t_close):
    """Variance of the charge that a current noise delivers between the window's two edges."""
    length = t_close - t_open
    if length <= 0:
        raise MeasureError(f"window closes at {t_close:g} s, not after it opens at {t_open:g} s")
    weight = (np.sin(np.pi * frequency * length) / (np.pi * frequency)) ** 2
    return integrate(frequency, psd * weight)


def read_figures(text, names):
    figures = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        name, _, value = line.partition(" = ")
        name = name.strip()
        if name in names:
            figures[name] = to_float(value.strip(), name)
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError("run log lacks " + ", ".join(missing))
    return figures


def noise_terms(kelvin, column, core, cl_f, cnode_f, ctot_f, alpha, alpha_gm_s):
    """Each term as an input-referred differential variance in V^2."""
    for name, value in (("C_L", cl_f), ("C_node", cnode_f), ("C_tot", ctot_f), ("alpha", alpha), ("alpha gm", alpha_gm_s)):
        if value <= 0:
            raise MeasureError(f"{name} must be positive, got {value:g}")
    if ctot_f <= cnode_f:
        raise MeasureError(f"C_tot {ctot_f:g} F is not above C_node {cnode_f:g} F, so the plate was never held")
    if alpha >= 1:
        raise MeasureError(f"alpha {alpha:g} is not below 1")
    kt = BOLTZMANN * kelvin
    window = GAIN * cl_f / alpha_gm_s
    core_out = window_variance(core[0], core[1], 0.0, window) / cl_f ** 2
    return {
        "column": cds_variance(*column),
        "core": core_out / GAIN ** 2,
        "autozero": 2 * kt * cnode_f / ctot_f ** 2 / alpha ** 2,
        "output_reset": 2 * kt / cl_f / GAIN ** 2,
    }, window


def main():
    folder = run_dir()
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    kelvin = to_float(temperature, "SIGNOFF_TEMP") + 273.15

    figures = read_figures(read_text(folder / "run.log"), ["cl_f", "cnode_f", "ctot_f", "alpha", "alpha_gm_s"])
    column = read_spectrum(folder / "noise_column.txt")
    core = read_spectrum(folder / "noise_core.txt")
    terms, window = noise_terms(kelvin, column, core, **figures)

    print("note: an estimate from .noise and the sampled kT/C terms; ngspice has no periodic noise analysis")
    for name, variance in terms.items():
        print(f"vn_{name}_uv = {np.sqrt(variance) * 1e6:.4g}")
    print(f"ts_for_gain_ns = {window * 1e9:.4g}")
    print(f"vn_in_uv = {np.sqrt(sum(terms.values())) * 1e6:.4g}")


if __name__ == "__main__":
    run_post("noise", main)
