"""Input-referred noise of the readout, an estimate from .noise and the sampled kT/C terms.

The bench writes two per-device spectra as ASCII raw files. The noise across the reset-side coupling capacitor
is weighted by the CDS difference of two samples 300 ns apart and split into the clamped inverters' share and
the rest of the column (follower, sink, bias and switches). The core's differential output current is
integrated over the window. Its thermal part counts whole. Its flicker part, and the shot noise of gate and
junction currents that reaches the output through the floating gates, are weighted by the auto-zero's double
sampling too, because the gates were clamped to their trip points just before the window opened.
"""

import os

import numpy as np

from measure.logread import MeasureError, read_text, run_dir, run_post, to_float
from scripts.row_timing import PHASES

BOLTZMANN = 1.380649e-23
CDS_INTERVAL_S = 300e-9
GAIN = 4.0
MIN_POINTS = 50
TOTAL = "onoise_spectrum"
SLOW_PARTS = ("_flicker", "_ibd", "_ibs", "_igd", "_igs", "_igig")

# auto-zero release and window opening, from the row timing
AZ_RELEASE_S = PHASES["AZ"][1][0][1] * 1e-9
WINDOW_OPEN_S = PHASES["WIN"][1][0][0] * 1e-9


def read_raw(path):
    """Frequency and the named noise densities of an ngspice ASCII raw file, as power spectral densities."""
    lines = read_text(path).splitlines()
    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: not an ASCII raw file ({error})") from None
    if "noise" not in header.get("Plotname", "").lower():
        raise MeasureError(f"{path}: holds '{header.get('Plotname')}', not noise spectra")

    names = []
    for line in lines[first:first + count]:
        fields = line.split("\t")
        if len(fields) < 3:
            raise MeasureError(f"{path}: cannot read variable line '{line.strip()}'")
        names.append(fields[2])
    if names[0] != "frequency" or TOTAL not in names:
        raise MeasureError(f"{path}: needs frequency and {TOTAL}")

    tokens = " ".join(lines[values_at:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    table = np.array([to_float(token, str(path)) for token in tokens]).reshape(points, count + 1)
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: point indices out of order")
    data = table[:, 1:]

    frequency = data[:, 0]
    if points < MIN_POINTS:
        raise MeasureError(f"{path}: {points} points, at least {MIN_POINTS} expected")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies must rise from above zero")
    if np.any(data[:, 1:] < 0):
        raise MeasureError(f"{path}: negative noise density")
    return frequency, list(zip(names[1:], (data[:, 1:] ** 2).T))


def device_spectra(entries):
    """Each device's total PSD, keyed by device name, checked against the total."""
    names = {name for name, _ in entries if name.startswith("onoise_") and name != TOTAL}
    devices = {}
    for name, psd in entries:
        if name not in names:
            continue
        cuts = [index for index, char in enumerate(name) if char == "_" and index > len("onoise_")]
        if any(name[:index] in names for index in cuts):
            continue
        devices[name[len("onoise_"):]] = devices.get(name[len("onoise_"):], 0) + psd
    total = dict(entries)[TOTAL]
    summed = sum(devices.values())
    if not np.allclose(summed, total, rtol=0.01, atol=0):
        raise MeasureError("the devices' spectra do not add up to the total")
    return devices


def slow_spectrum(entries):
    """Flicker noise and the shot noise of gate and junction currents, summed over every device.

    In the bench these reach the output mostly at low frequency, through gates and rails that noiseless
    inductors hold, where the circuit has them floating since the auto-zero released them.
    """
    parts = [psd for name, psd in entries if name.endswith(SLOW_PARTS) or "1/f" in name or "shot" in name]
    if not any(name.endswith("_flicker") for name, _ in entries):
        raise MeasureError("no flicker parts in the spectra")
    return sum(parts)


def integrate(frequency, psd):
    return float(np.trapezoid(psd, frequency))


def cds_variance(frequency, psd, interval=CDS_INTERVAL_S):
    """Variance of the difference of two samples taken 'interval' apart."""
    return integrate(frequency, psd * 4 * np.sin(np.pi * frequency * interval) ** 2)


def window_weight(frequency, t_open, t_close):
    length = t_close - t_open
    if length <= 0:
        raise MeasureError(f"window closes at {t_close:g} s, not after it opens at {t_open:g} s")
    return (np.sin(np.pi * frequency * length) / (np.pi * frequency)) ** 2


def window_variance(frequency, psd, t_open, t_close):
    """Variance of the charge that a current noise delivers between the window's two edges."""
    return integrate(frequency, psd * window_weight(frequency, t_open, t_close))


def double_sampled_window_variance(frequency, psd, t_release, t_open, t_close):
    """As window_variance, less what the gates held at their release, which removes the slow part."""
    if t_open < t_release:
        raise MeasureError(f"window opens at {t_open:g} s, before the gates are released at {t_release:g} s")
    delay = (t_open + t_close) / 2 - t_release
    weight = window_weight(frequency, t_open, t_close) * 4 * np.sin(np.pi * frequency * delay) ** 2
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


def check_capacitances(cl_f, cnode_f, ctot_f, alpha, alpha_gm_s):
    for name, value in (("C_L", cl_f), ("C_node", cnode_f), ("C_tot", ctot_f), ("alpha", alpha), ("alpha gm", alpha_gm_s)):
        if value <= 0:
            raise MeasureError(f"{name} must be positive, got {value:g}")
    if ctot_f <= cnode_f:
        raise MeasureError(f"C_tot {ctot_f:g} F is not above C_node {cnode_f:g} F, so the plate was never held")
    if alpha >= 1:
        raise MeasureError(f"alpha {alpha:g} is not below 1")


def noise_terms(kelvin, column, core, cl_f, cnode_f, ctot_f, alpha, alpha_gm_s):
    """Each term as an input-referred differential variance in V^2.

    column is (frequency, inverter PSD, rest PSD) across the coupling capacitor, core is (frequency, thermal PSD,
    slow PSD) of the differential output current.
    """
    check_capacitances(cl_f, cnode_f, ctot_f, alpha, alpha_gm_s)
    kt = BOLTZMANN * kelvin
    window = GAIN * cl_f / alpha_gm_s
    frequency, thermal, slow = core
    t_close = WINDOW_OPEN_S + window
    thermal_charge = window_variance(frequency, thermal, WINDOW_OPEN_S, t_close)
    slow_charge = double_sampled_window_variance(frequency, slow, AZ_RELEASE_S, WINDOW_OPEN_S, t_close)
    terms = {
        "inverters": cds_variance(column[0], column[1]),
        "column": cds_variance(column[0], column[2]),
        "window": (thermal_charge + slow_charge) / cl_f ** 2 / GAIN ** 2,
        "ktc": 2 * kt * cnode_f / ctot_f ** 2 / alpha ** 2 + 2 * kt / cl_f / GAIN ** 2,
    }
    parts = {"window_thermal": thermal_charge / cl_f ** 2 / GAIN ** 2, "window_slow": slow_charge / cl_f ** 2 / GAIN ** 2}
    return terms, parts, window


def split_column(entries, owner):
    devices = device_spectra(entries)
    mine = [psd for name, psd in devices.items() if owner in name]
    if not mine:
        raise MeasureError(f"no device of {owner} in the column spectra")
    inverters = sum(mine)
    return inverters, dict(entries)[TOTAL] - inverters


def main():
    folder = run_dir()
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    kelvin = to_float(temperature, "SIGNOFF_TEMP") + 273.15

    figures = read_figures(read_text(folder / "run.log"), ["cl_f", "cnode_f", "ctot_f", "alpha", "alpha_gm_s"])
    frequency, entries = read_raw(folder / "noise_column.raw")
    inverters, rest = split_column(entries, ".xfia1.")
    core_frequency, core_entries = read_raw(folder / "noise_core.raw")
    device_spectra(core_entries)
    slow = slow_spectrum(core_entries)
    thermal = dict(core_entries)[TOTAL] - slow
    terms, parts, window = noise_terms(kelvin, (frequency, inverters, rest), (core_frequency, thermal, slow), **figures)

    print("note: an estimate from .noise and the sampled kT/C terms; ngspice has no periodic noise analysis")
    for name, variance in list(terms.items()) + list(parts.items()):
        print(f"vn_{name}_uv = {np.sqrt(variance) * 1e6:.4g}")
    print(f"ts_for_gain_ns = {window * 1e9:.4g}")
    print(f"vn_in_uv = {np.sqrt(sum(terms.values())) * 1e6:.4g}")


if __name__ == "__main__":
    run_post("noise", main)
