"""Input-referred noise of the calibrated channel, from the noise bench's spectra and capacitances.

Four terms add as variances, each referred to the column input:
    inverters and column:  the clamped inverters' and the column's noise across the reset-side coupling
                           capacitor, seen through the CDS difference of two samples 300 ns apart
    window:                the core's output current noise integrated over the calibrated window onto C_L,
                           its slow part double-sampled by the auto-zero, divided by the gain
    kT/C:                  the auto-zero's release on both gate nodes, 2 kT C_node / (C_tot alpha)^2, and
                           the output reset on both C_L, 2 kT / C_L / G^2
"""

import numpy as np

from measure.noise import (AZ_RELEASE_S, BOLTZMANN, WINDOW_OPEN_S, cds_variance, device_spectra,
                           double_sampled_window_variance, read_raw, slow_spectrum, split_column,
                           window_variance)
from model.spice import ROOT, SimulationError, expand, need

CELLS = ("pixel_4t", "col_load", "bias", "cds_input", "comparator")
CAPACITANCES = ("cl_f", "cnode_f", "ctot_f", "alpha", "alpha_gm_s")


class Spectra:
    """What the noise bench's deck leaves: the small-signal figures and the two noise spectra."""

    def __init__(self, values, folder):
        self.cl_f, self.cnode_f, self.ctot_f, self.alpha, self.alpha_gm_s = need(values, CAPACITANCES, "noise")
        self.column_frequency, entries = read_raw(folder / "noise_column.raw")
        self.inverters, self.rest = split_column(entries, ".xfia1.")
        self.core_frequency, core_entries = read_raw(folder / "noise_core.raw")
        device_spectra(core_entries)
        self.slow = slow_spectrum(core_entries)
        self.thermal = dict(core_entries)["onoise_spectrum"] - self.slow

    @property
    def k_per_s(self):
        """Small-signal gain per second of window, alpha gm / C_L."""
        return self.alpha_gm_s / self.cl_f


def simulate(corner):
    # The noise bench runs at 27 and 125 C only. At ss and -40 C its operating point fails with the 10 TOhm
    # shunt and ngspice falls back to a transient operating point that had not ended after ten minutes; 1 TOhm
    # converges. At typical it moved the capacitances and alpha gm by under 1e-4 and the total noise by 0.02%
    # against 10 TOhm (scratch runs).
    deck = expand(ROOT / "benches/noise.sp")
    if ".option rshunt=1e13" not in deck:
        raise SimulationError("benches/noise.sp no longer sets rshunt=1e13, which the model replaces")
    deck = deck.replace(".option rshunt=1e13", ".option rshunt=1e12")
    values = corner.run("noise", deck, "", cells=CELLS)
    return Spectra(values, corner.folder / "noise")


def terms(spectra, kelvin, window_s, gain):
    """Each term's input-referred variance in V^2, for an integration of window_s at the given gain."""
    kt = BOLTZMANN * kelvin
    close = WINDOW_OPEN_S + window_s
    thermal = window_variance(spectra.core_frequency, spectra.thermal, WINDOW_OPEN_S, close)
    slow = double_sampled_window_variance(spectra.core_frequency, spectra.slow, AZ_RELEASE_S, WINDOW_OPEN_S, close)
    to_input = 1 / (spectra.cl_f * gain) ** 2
    return {
        "inverters": cds_variance(spectra.column_frequency, spectra.inverters),
        "column": cds_variance(spectra.column_frequency, spectra.rest),
        "window": (thermal + slow) * to_input,
        "ktc": 2 * kt * spectra.cnode_f / (spectra.ctot_f * spectra.alpha) ** 2 + 2 * kt / spectra.cl_f / gain ** 2,
    }


def total_uv(variances):
    return 1e6 * np.sqrt(sum(variances.values()))
