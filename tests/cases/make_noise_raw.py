#!/usr/bin/env python3
"""Writes the noise_*.raw test inputs, ngspice ASCII raw files of per-device noise with known densities, into a folder.

The tests call write_cases() into a temporary folder, so the raw files are never committed."""

import sys
from pathlib import Path

import numpy as np

FREQUENCY = np.logspace(3, 10, 71)

# column: an inverter device at 3 nV/rtHz and a follower plus a resistor at 4 nV/rtHz together, all flat
INVERTER = 3e-9
FOLLOWER_THERMAL = 2.4e-9
FOLLOWER_FLICKER = 3.2e-9
RESISTOR = 0.0

# core: a flat thermal current of 2 pA/rtHz, a 1/f current of 1 pA/rtHz at 1 MHz and a flat junction part
THERMAL = 2e-12
FLICKER_1MHZ = 1e-12
JUNCTION = 0.5e-12


def raw_text(title, plotname, columns, points=None):
    names = ["frequency"] + [name for name, _ in columns]
    data = np.column_stack([FREQUENCY] + [values for _, values in columns])
    if points is not None:
        data = data[:points]
    lines = [
        f"Title: {title}",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(data)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else 'voltage-density'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(data):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def flat(value):
    return np.full_like(FREQUENCY, value)


def column_columns():
    inverter = "onoise_n.xfia1.xmp1.nsg13_lv_pmos"
    follower = "onoise_n.xpix.xmsf.nsg13_hv_nmos"
    resistor = "onoise_n.xbias.xrf.nr1"
    follower_total = np.hypot(FOLLOWER_THERMAL, FOLLOWER_FLICKER)
    total = np.sqrt(INVERTER ** 2 + follower_total ** 2 + RESISTOR ** 2)
    return [
        (inverter, flat(INVERTER)),
        (inverter + "_flicker", flat(0.0)),
        (inverter + "_flicker", flat(INVERTER)),
        (follower, flat(follower_total)),
        (follower + "_flicker", flat(FOLLOWER_FLICKER)),
        (follower + "_idid", flat(FOLLOWER_THERMAL)),
        (resistor, flat(RESISTOR)),
        (resistor + "_body thermal noise", flat(RESISTOR)),
        ("onoise_spectrum", flat(total)),
    ]


def core_columns():
    device = "onoise_n.xfia2.xmp1.nsg13_lv_pmos"
    flicker = FLICKER_1MHZ * np.sqrt(1e6 / FREQUENCY)
    total = np.sqrt(THERMAL ** 2 + flicker ** 2 + JUNCTION ** 2)
    return [
        (device, total),
        (device + "_flicker", flicker),
        (device + "_idid", flat(THERMAL)),
        (device + "_ibd", flat(JUNCTION)),
        ("onoise_spectrum", total),
    ]


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title = "* written by tests/cases/make_noise_raw.py"
    noise = "Noise Spectral Density Curves"
    (folder / "noise_column.raw").write_text(raw_text(title, noise, column_columns()))
    (folder / "noise_core.raw").write_text(raw_text(title, noise, core_columns()))
    (folder / "noise_short.raw").write_text(raw_text(title, noise, core_columns(), points=20))
    (folder / "noise_operating_point.raw").write_text(raw_text(title, "Operating Point", core_columns()))

    # the total exceeds the devices' sum by a tenth
    unbalanced = core_columns()
    unbalanced[-1] = ("onoise_spectrum", unbalanced[-1][1] * 1.1)
    (folder / "noise_unbalanced.raw").write_text(raw_text(title, noise, unbalanced))

    garbled = raw_text(title, noise, core_columns()).splitlines()
    garbled[40] = "\t2.0e-12x"
    (folder / "noise_garbled.raw").write_text("\n".join(garbled) + "\n")


if __name__ == "__main__":
    write_cases(sys.argv[1])
