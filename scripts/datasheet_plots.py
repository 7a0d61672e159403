#!/usr/bin/env python3
"""Draws the datasheet's plots into doc/plots/ from the model's parameter files and the sign-off runs' values."""

import argparse
import csv
import itertools
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.lines import Line2D
from matplotlib.transforms import offset_copy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "scripts/datasheet_plots.py"
LOCKED = ("typ", "slow", "fast")
CODES = 64
SPAN_MV = 50.0
CURVE_DEGREE = 3
CURVE_POINTS = 501
NOISE_TERMS = ("inverters", "column", "window", "ktc")
PARAM_FIGURES = ("gain_vv", "code", "transistor_gain_vv", "transistor_code") + tuple(
    f"noise_{term}_uv" for term in NOISE_TERMS)
COLUMNS = ("row", "where", "value", "unit", "netlist")
WHERE = re.compile(r"^(\w+)((?:\s+\w+=\S+)*)$")

SIZE_IN = (6.4, 4.0)
DPI = 100
CORNER_COLOURS = {"typ": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
TERM_COLOURS = {"inverters": "tab:blue", "column": "tab:orange", "window": "tab:green", "ktc": "tab:purple",
                "total": "dimgray"}
SPARE_COLOURS = ("tab:purple", "tab:brown", "tab:olive", "tab:cyan")


class InputError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# inputs

def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{what} is not a finite number: {value!r}")
    return float(value)


def numbers(values, what, length=None):
    if not isinstance(values, list) or not values:
        raise InputError(f"{what} is not a list of numbers")
    if length is not None and len(values) != length:
        raise InputError(f"{what} holds {len(values)} values, not {length}")
    return np.array([number(value, f"{what}[{index}]") for index, value in enumerate(values)])


def entry(data, key, what):
    if not isinstance(data, dict) or key not in data:
        raise InputError(f"{what} has no \"{key}\"")
    return data[key]


def load_corner(path, corner):
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(f"{shown(path)} is missing (the model bench writes it)") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"{shown(path)} is unreadable: {error}") from None
    what = shown(path)
    if entry(data, "corner", what) != corner:
        raise InputError(f"{what} is for corner {data['corner']!r}, not {corner!r}")

    figures_in = entry(data, "figures", what)
    figures = {name: number(entry(figures_in, name, f"{what} figures"), f"{what} figures.{name}")
               for name in PARAM_FIGURES}
    record = entry(data, "record", what)
    inputs = numbers(entry(record, "inputs_mv", f"{what} record"), f"{what} record.inputs_mv")
    outputs = numbers(entry(record, "outputs_v", f"{what} record"), f"{what} record.outputs_v", len(inputs))
    if np.unique(inputs).size != inputs.size or inputs.size < CURVE_DEGREE + 2:
        raise InputError(f"{what} record needs {CURVE_DEGREE + 2} or more distinct inputs")

    return {
        "figures": figures,
        "gain_rnd0": numbers(entry(data, "gain_rnd0", what), f"{what} gain_rnd0", CODES),
        "gain_rnd1": numbers(entry(data, "gain_rnd1", what), f"{what} gain_rnd1", CODES),
        "inputs_mv": inputs,
        "outputs_v": outputs,
    }


def load_params(folder):
    return {corner: load_corner(Path(folder) / f"{corner}.json", corner) for corner in LOCKED}


def read_values(path):
    """The rows of a sign-off values.csv, each value a float."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise InputError(f"{shown(path)} has no column {', '.join(missing)}")
            rows = []
            for line, fields in enumerate(reader, start=2):
                if None in fields or None in fields.values():
                    raise InputError(f"{shown(path)} line {line} has {'more' if None in fields else 'fewer'} "
                                     f"fields than its header")
                try:
                    value = float(fields["value"])
                except ValueError:
                    raise InputError(f"{shown(path)} line {line}: value {fields['value']!r} is not a number") from None
                if not math.isfinite(value):
                    raise InputError(f"{shown(path)} line {line}: value {fields['value']!r} is not finite")
                rows.append({**fields, "value": value})
    except FileNotFoundError:
        raise InputError(f"{shown(path)} is missing") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise InputError(f"{shown(path)} is unreadable: {error}") from None
    return rows


def parse_where(text):
    """'typ' or 'typ temp=27' as ('typ', {'temp': 27.0}); statistics and other forms give None."""
    match = WHERE.match(text.strip())
    if not match:
        return None
    conditions = {}
    for pair in match.group(2).split():
        key, value = pair.split("=", 1)
        try:
            conditions[key] = float(value)
        except ValueError:
            return None
    return match.group(1), conditions


def find(rows, row, place, **conditions):
    """The row's entry at one corner and exactly these conditions, or None."""
    found = []
    for fields in rows:
        where = parse_where(fields["where"])
        if fields["row"] == row and where and where[0] == place and where[1].keys() == conditions.keys() and all(
                math.isclose(where[1][key], value) for key, value in conditions.items()):
            found.append(fields)
    if len(found) > 1:
        raise InputError(f"row {row} appears {len(found)} times at {place} {conditions or ''}".rstrip())
    return found[0] if found else None


def read_toml(path):
    try:
        with Path(path).open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise InputError(f"{shown(path)} is missing") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{shown(path)} is unreadable: {error}") from None


def read_corners(path):
    """Each corner's (temperature, VDD) from a configuration's [[corner]] tables."""
    corners = {}
    for table in read_toml(path).get("corner", []):
        name = entry(table, "name", f"{shown(path)} corner")
        corners[name] = (number(entry(table, "temp", f"{shown(path)} corner {name}"), f"{name} temp"),
                         number(entry(table, "vdd", f"{shown(path)} corner {name}"), f"{name} vdd"))
    if not corners:
        raise InputError(f"{shown(path)} has no [[corner]]")
    return corners


def read_limits(path):
    specs = {table.get("name"): table for table in read_toml(path).get("spec", [])}
    try:
        gain = (number(specs["gain"]["min"], "gain min"), number(specs["gain"]["max"], "gain max"))
        noise = number(specs["noise"]["max"], "noise max")
    except KeyError as error:
        raise InputError(f"{shown(path)} gives no {error} for the gain or noise row") from None
    return gain, noise


def netlist_of(values_path, bench, rows):
    """Which core a bench simulated. Signoff's netlist column reads "schematic" for runs whose fia_core was
    extracted, so the run's own cells file is read first when it lies beside the values."""
    for cells in sorted((Path(values_path).parent / bench).glob("*/cells.spice")):
        head = cells.read_text(errors="replace")[:4000]
        if re.search(r"^\* fia_core, extracted", head, re.MULTILINE):
            return "extracted core"
        if re.search(r"^\.subckt fia_core\b", head, re.MULTILINE | re.IGNORECASE):
            return "schematic core"
    names = sorted({fields["netlist"] for fields in rows})
    return ", ".join(names) if names else "netlist not given"


# drawing

def figure():
    fig, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    fig.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.2)
    return fig, axes


def save(fig, out, name, footer):
    fig.text(0.01, 0.01, textwrap.fill(f"{GENERATOR} from {footer}", 125), fontsize=6.5, color="dimgray",
             va="bottom")
    path = out / name
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    print(f"wrote {shown(path)} ({path.stat().st_size // 1024} kB)")


def gain_band(axes, gain_limits):
    low, high = gain_limits
    axes.axhspan(low, high, color="tab:gray", alpha=0.15, lw=0, label=f"gain limits {low:g} to {high:g} V/V")
    axes.axhline((low + high) / 2, color="black", lw=0.8, ls="--", label=f"target {(low + high) / 2:g} V/V")


def plot_gain_vs_code(params, gain_limits, out, source):
    fig, axes = figure()
    codes = np.arange(CODES)
    low, high = gain_limits
    zoom = axes.inset_axes([0.6, 0.07, 0.38, 0.42])
    for panel in (axes, zoom):
        gain_band(panel, gain_limits)
        for corner in LOCKED:
            colour = CORNER_COLOURS[corner]
            figures = params[corner]["figures"]
            panel.plot(codes, params[corner]["gain_rnd0"], color=colour, lw=1.2, label=f"{corner}, RND low")
            panel.plot(figures["code"], figures["gain_vv"], "o", color=colour, ms=6)
            panel.plot(figures["transistor_code"], figures["transistor_gain_vv"], "D", mfc="none", mec=colour,
                       mew=1.4, ms=7)

    # the calibrated points all sit inside the thin gain band, so a zoomed panel shows them apart
    found = [params[c]["figures"][name] for c in LOCKED for name in ("code", "transistor_code")]
    gains = [params[c]["figures"][name] for c in LOCKED for name in ("gain_vv", "transistor_gain_vv")]
    margin = 0.25 * (high - low)
    zoom.set_xlim(min(found) - 3, max(found) + 3)
    zoom.set_ylim(min(low, *gains) - margin, max(high, *gains) + margin)
    zoom.tick_params(labelsize=7)
    zoom.grid(alpha=0.3)
    axes.indicate_inset_zoom(zoom, edgecolor="dimgray")
    handles, labels = axes.get_legend_handles_labels()
    handles += [Line2D([], [], ls="none", marker="o", color="dimgray"),
                Line2D([], [], ls="none", marker="D", mfc="none", mec="dimgray", mew=1.4)]
    labels += ["model, calibrated (with RND)", "transistors, calibrated"]
    axes.legend(handles, labels, fontsize=7.5, loc="upper left")
    axes.set_xlim(0, CODES - 1)
    axes.set_xlabel("window code T_S[5:0]")
    axes.set_ylabel("gain, V/V")
    axes.set_title("Model gain against the window code", fontsize=10)
    axes.grid(alpha=0.3)
    save(fig, out, "gain_vs_code.png", source)


def label_points(axes, fig, points, gap):
    """Names beside points, spread apart where points share a temperature."""
    beside = offset_copy(axes.transData, fig=fig, x=7, units="points")
    by_temp = {}
    for point in points:
        by_temp.setdefault(point[0], []).append(point)
    for group in by_temp.values():
        group.sort(key=lambda point: point[1])
        spots = [point[1] for point in group]
        for index in range(1, len(spots)):
            spots[index] = max(spots[index], spots[index - 1] + gap)
        shift = (spots[-1] - group[-1][1] + spots[0] - group[0][1]) / 2
        for (temp, gain, name), spot in zip(group, spots):
            axes.text(temp, spot - shift, name, transform=beside, fontsize=7.5, va="center")


def plot_calibrated_gain(points, gain_limits, out, source):
    fig, axes = figure()
    gain_band(axes, gain_limits)
    # each supply takes the colour of the locked corner at that supply, as in the other plots
    supplies = sorted({vdd for _, _, vdd, _, _ in points})
    colours = {vdd: CORNER_COLOURS[name] for name, _, vdd, _, crossing in points if not crossing}
    spare = itertools.cycle(colour for colour in SPARE_COLOURS if colour not in colours.values())
    colours.update({vdd: next(spare) for vdd in supplies if vdd not in colours})
    for _, temp, vdd, gain, crossing in points:
        axes.plot(temp, gain, "s" if crossing else "o", color=colours[vdd], ms=7, mfc="white" if crossing else None,
                  mew=1.5)

    low, high = gain_limits
    gains = [point[3] for point in points]
    span = max(high, *gains) - min(low, *gains)
    axes.set_ylim(min(low, *gains) - 0.12 * span, max(high, *gains) + 0.12 * span)
    label_points(axes, fig, [(temp, gain, name) for name, temp, _, gain, _ in points], gap=0.065 * span)

    handles, labels = axes.get_legend_handles_labels()
    handles += [Line2D([], [], ls="none", marker="o", color=colours[vdd], ms=7) for vdd in supplies]
    labels += [f"VDD {vdd:g} V" for vdd in supplies]
    if any(point[4] for point in points):
        handles += [Line2D([], [], ls="none", marker="o", color="dimgray"),
                    Line2D([], [], ls="none", marker="s", mfc="white", mec="dimgray", mew=1.5)]
        labels += ["locked corner", "crossing"]
    axes.legend(handles, labels, fontsize=7.5, loc="lower left", ncol=2)
    temps = [point[1] for point in points]
    axes.set_xlim(min(temps) - 20, max(temps) + 40)
    axes.set_xlabel("temperature, °C")
    axes.set_ylabel("calibrated gain, V/V")
    axes.set_title("Gain after the start-up search, on transistors", fontsize=10)
    axes.grid(alpha=0.3)
    save(fig, out, "calibrated_gain.png", source)


def deviation(inputs_mv, outputs_v):
    """The record's points and its cubic against the cubic's least-squares line over 0 to 50 mV, in % of full
    output. The cubic is the one the model's INL figure is taken from, so the curve's peak is that figure."""
    cubic = np.polynomial.Polynomial.fit(inputs_mv, outputs_v, CURVE_DEGREE)
    span = np.linspace(0, SPAN_MV, CURVE_POINTS)
    slope, offset = np.polyfit(span, cubic(span), 1)
    full_output = abs(slope) * SPAN_MV
    if full_output == 0:
        raise InputError("a transfer record has no slope")
    to_pct = 100 / full_output
    return (to_pct * (outputs_v - (slope * inputs_mv + offset)),
            span, to_pct * (cubic(span) - (slope * span + offset)))


def plot_inl(params, inl, out, source):
    fig, axes = figure()
    axes.axhline(0, color="black", lw=0.8)
    for corner in LOCKED:
        colour = CORNER_COLOURS[corner]
        inputs = params[corner]["inputs_mv"]
        points, span, curve = deviation(inputs, params[corner]["outputs_v"])
        label = f"{corner}, model INL {np.max(np.abs(curve)):.3f} %"
        if inl.get(corner) is not None:
            label += f" (lin bench {inl[corner]:.3f} %)"
        axes.plot(span, curve, color=colour, lw=1.2, label=label)
        axes.plot(inputs, points, "o", color=colour, ms=4)
    axes.set_xlim(0, SPAN_MV)
    axes.set_xlabel("input (pixel swing), mV")
    axes.set_ylabel("deviation, % of full output")
    axes.set_title("Model transfer, deviation from its own least-squares line", fontsize=10)
    handles, labels = axes.get_legend_handles_labels()
    handles.append(Line2D([], [], ls="none", marker="o", color="dimgray", ms=4))
    labels.append("simulated points of the record")
    axes.legend(handles, labels, fontsize=7.5)
    axes.grid(alpha=0.3)
    save(fig, out, "inl.png", source)


def plot_noise(params, bench, temps, limit, out, source):
    fig, axes = figure()
    names = NOISE_TERMS + ("total",)
    width = 0.8 / len(names)
    places = np.arange(len(LOCKED))
    for index, name in enumerate(names):
        if name == "total":
            values = [math.sqrt(sum(params[c]["figures"][f"noise_{t}_uv"] ** 2 for t in NOISE_TERMS)) for c in LOCKED]
            label = "total (root sum of squares)"
        else:
            values = [params[corner]["figures"][f"noise_{name}_uv"] for corner in LOCKED]
            label = "kT/C" if name == "ktc" else name
        offset = (index - (len(names) - 1) / 2) * width
        bars = axes.bar(places + offset, values, width, color=TERM_COLOURS[name], label=label)
        if name == "total":
            axes.bar_label(bars, fmt="%.0f", fontsize=7, padding=-10, color="white")
            total_place = places + offset
    axes.axhline(limit, color="tab:red", lw=1.2, ls="--", label=f"limit {limit:g} uVrms")
    # the bench's figure points at the total from the gap beside it, to keep clear of the bar's label
    measured = [(total_place[index] + 0.8 * width, bench[corner]) for index, corner in enumerate(LOCKED)
                if bench.get(corner) is not None]
    if measured:
        axes.plot(*zip(*measured), "<", color="black", ms=6, label="noise bench on transistors")
    axes.set_xticks(places, [f"{corner}\n{temps[corner]:g} °C" for corner in LOCKED])
    axes.set_ylim(0, 1.3 * limit)
    axes.set_ylabel("input-referred noise, uVrms")
    axes.set_title("Model noise terms at each corner", fontsize=10)
    handles, labels = axes.get_legend_handles_labels()
    bars = [index for index, handle in enumerate(handles) if not isinstance(handle, Line2D)]
    lines = [index for index, handle in enumerate(handles) if isinstance(handle, Line2D)]
    axes.legend([handles[i] for i in bars + lines], [labels[i] for i in bars + lines], fontsize=7, ncol=3,
                loc="upper left")
    axes.grid(axis="y", alpha=0.3)
    save(fig, out, "noise_terms.png", source)


# main

def arguments(argv):
    parser = argparse.ArgumentParser(description="Draws the datasheet's plots into doc/plots/.")
    parser.add_argument("--params", type=Path, default=ROOT / "model/params",
                        help="folder of the model's typ.json, slow.json and fast.json")
    parser.add_argument("--readout", type=Path, default=ROOT / "build/signoff/readout/spec/values.csv",
                        help="values.csv of the readout sign-off run")
    parser.add_argument("--run", default=None,
                        help="name of the sign-off run that left the readout values, for the footers")
    parser.add_argument("--crossings", type=Path, default=ROOT / "build/signoff/crossings/spec/values.csv",
                        help="values.csv of `make crossings` (optional)")
    parser.add_argument("--limits", type=Path, default=ROOT / "signoff/readout.limits.toml")
    parser.add_argument("--crossing-corners", type=Path, default=ROOT / "crossings/crossings.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    try:
        params = load_params(args.params)
        readout = read_values(args.readout)
        corners = read_corners(args.limits)
        gain_limits, noise_limit = read_limits(args.limits)
        if args.crossings.is_file():
            crossings = read_values(args.crossings)
            crossing_corners = read_corners(args.crossing_corners)
        else:
            print(f"note: {shown(args.crossings)} not found, the crossings are left out")
            crossings, crossing_corners = [], {}

        missing = [corner for corner in LOCKED if corner not in corners]
        if missing:
            raise InputError(f"{shown(args.limits)} has no corner {', '.join(missing)}")

        points = []
        for corner in LOCKED:
            found = find(readout, "gain", corner)
            if found:
                points.append((corner, *corners[corner], found["value"], False))
            else:
                print(f"note: no gain at {corner} in {shown(args.readout)}")
        if not points:
            raise InputError(f"{shown(args.readout)} has no gain row at a locked corner")
        crossed = []
        for name, (temp, vdd) in crossing_corners.items():
            found = find(crossings, "gain", name)
            if found:
                points.append((name, temp, vdd, found["value"], True))
                crossed.append(name)
        if crossings:
            print(f"note: crossings with a gain: {', '.join(crossed) or 'none'}")

        inl = {}
        noise_bench = {}
        for corner in LOCKED:
            found = find(readout, "linearity", corner)
            inl[corner] = found["value"] if found else None
            temp = corners[corner][0]
            found = find(readout, "noise", corner, temp=temp)
            noise_bench[corner] = found["value"] if found else None
        absent = [corner for corner in LOCKED if inl[corner] is None]
        if absent:
            print(f"note: no lin bench INL at {', '.join(absent)}")
        absent = [corner for corner in LOCKED if noise_bench[corner] is None]
        if absent:
            print(f"note: no noise bench figure at the corner's own temperature for {', '.join(absent)}")
    except InputError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    model = f"{shown(args.params)}/*.json (model)"
    readout_source = f"{shown(args.readout)}" + (f" of {args.run}" if args.run else "")
    gain_rows = [fields for fields in readout if fields["row"] == "gain"]
    gain_source = f"{readout_source} (gain bench, {netlist_of(args.readout, 'gain', gain_rows)})"
    if crossed:
        crossing_rows = [fields for fields in crossings if fields["row"] == "gain"]
        gain_source += (f" and {shown(args.crossings)} (gain bench, "
                        f"{netlist_of(args.crossings, 'gain', crossing_rows)})")
    lin_rows = [fields for fields in readout if fields["row"] == "linearity"]
    noise_rows = [fields for fields in readout if fields["row"] == "noise"]

    args.out.mkdir(parents=True, exist_ok=True)
    plot_gain_vs_code(params, gain_limits, args.out, f"{model} and the model bench's calibration on transistors")
    plot_calibrated_gain(points, gain_limits, args.out, gain_source)
    plot_inl(params, inl, args.out,
             f"{model} and {readout_source} (lin bench INL, {netlist_of(args.readout, 'lin', lin_rows)})")
    plot_noise(params, noise_bench, {corner: corners[corner][0] for corner in LOCKED}, noise_limit, args.out,
               f"{model} and {readout_source} (noise bench, {netlist_of(args.readout, 'noise', noise_rows)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
