#!/usr/bin/env python3
"""Runs the gain bench over fixed-seed mismatch samples at the slow and fast corners and writes doc/mismatch.md."""

import argparse
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/readout.toml"
GAIN_LIMITS = (3.88, 4.12)
CODE_BUDGET = (8, 55)
FIGURE = re.compile(r"^(code|gain_vv|ts_ns)\s*=\s*(\S+)\s*$")


def run_corner(corner, samples, out):
    command = ["signoff", "sim", CONFIG, "gain", "--corner", corner, "--samples", str(samples), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "sim.log").write_text(result.stdout + result.stderr)
    return result.returncode


def read_run(folder):
    log = folder / "run.log"
    if not log.is_file():
        return None, "no run log"
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                return None, f"unreadable {match.group(1)}"
    missing = [name for name in ("code", "gain_vv", "ts_ns") if name not in figures]
    if missing:
        return None, "missing " + ", ".join(missing)
    return figures, ""


def sample_folders(out, corner):
    runs = out / "spec" / "gain"
    found = sorted(runs.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    return [runs / corner] + found


def table(corner, folders):
    lines = [f"### {corner}", "", "| Run | Code | T_S, ns | Gain, V/V | Result |", "|---|---|---|---|---|"]
    gains, codes = [], []
    for folder in folders:
        name = "nominal" if folder.name == corner else "sample " + folder.name.rsplit("_", 1)[1]
        figures, problem = read_run(folder)
        if figures is None:
            lines.append(f"| {name} | | | | failed: {problem} |")
            continue
        gain, code = figures["gain_vv"], int(round(figures["code"]))
        checks = []
        if not GAIN_LIMITS[0] <= gain <= GAIN_LIMITS[1]:
            checks.append("gain outside 3.88 to 4.12")
        if not CODE_BUDGET[0] <= code <= CODE_BUDGET[1]:
            checks.append("code outside 8 to 55")
        lines.append(f"| {name} | {code} | {figures['ts_ns']:.1f} | {gain:.4f} | {'; '.join(checks) or 'met'} |")
        if name != "nominal":
            gains.append(gain)
            codes.append(code)
    lines.append("")
    if len(gains) > 1:
        spread = statistics.stdev(gains) / statistics.mean(gains) * 100
        lines.append(f"Over {len(gains)} samples the gain's sigma/mean is {spread:.2f}% and the codes span {min(codes)} "
                     f"to {max(codes)}.")
    else:
        lines.append("Fewer than two samples ran, so no spread is given.")
    lines.append("")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--output", default="doc/mismatch.md")
    args = parser.parse_args()

    text = [
        "# Mismatch at the slow and fast corners",
        "",
        f"Written by scripts/mismatch_record.py (`make mismatch`): the gain bench on the extracted core with "
        f"{args.samples} fixed-seed mismatch samples at each corner, run by `signoff sim`. Every run is listed, "
        "failures too. The locked gain_sigma row is judged at typical by the sign-off run, not here.",
        "",
    ]
    status = 0
    for corner in ("slow", "fast"):
        out = ROOT / "build" / "mismatch" / corner
        out.mkdir(parents=True, exist_ok=True)
        code = run_corner(corner, args.samples, out)
        if code != 0:
            text.append(f"`signoff sim` exited with {code} at {corner}; its log is build/mismatch/{corner}/sim.log.")
            text.append("")
            status = 1
        text += table(corner, sample_folders(out, corner))
    (ROOT / args.output).write_text("\n".join(text))
    return status


if __name__ == "__main__":
    sys.exit(main())
