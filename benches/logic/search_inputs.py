#!/usr/bin/env python3
"""Writes the search bench's includes: the model's gain table and the row table's strobe timing."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import row_timing  # noqa: E402

CORNERS = ("typ", "slow", "fast")
CODES = 64
TARGET_GAIN = 4.0


class TableError(ValueError):
    pass


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {text!r} is not finite")
    return value


def parse_code(text, where):
    if not text.isdigit() or int(text) >= CODES:
        raise TableError(f"{where}: {text!r} is not a code from 0 to {CODES - 1}")
    return int(text)


def nearest_code(gains, target=TARGET_GAIN):
    return min(range(CODES), key=lambda code: abs(gains[code][1] - target))


def parse_table(text):
    corners = {}
    current_name = None
    for line_number, line in enumerate(text.splitlines(), 1):
        where = f"line {line_number}"
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue

        if fields[0] == "corner":
            if len(fields) != 8 or fields[2::2] != ["best_code", "offset_sigma_mv", "noise_sigma_mv"]:
                raise TableError(f"{where}: expected 'corner NAME best_code N offset_sigma_mv X noise_sigma_mv Y'")
            current_name = fields[1]
            if current_name in corners:
                raise TableError(f"{where}: corner {current_name} given twice")
            offset_sigma, noise_sigma = parse_number(fields[5], where), parse_number(fields[7], where)
            if offset_sigma < 0 or noise_sigma < 0:
                raise TableError(f"{where}: negative sigma")
            corners[current_name] = {
                "best_code": parse_code(fields[3], where),
                "offset_sigma_mv": offset_sigma,
                "noise_sigma_mv": noise_sigma,
                "gains": [],
            }

        elif fields[0] == "gain":
            if len(fields) != 5:
                raise TableError(f"{where}: expected 'gain CORNER CODE GAIN GAIN_RND'")
            if fields[1] != current_name:
                raise TableError(f"{where}: gain line outside its corner's block")
            gains = corners[current_name]["gains"]
            if parse_code(fields[2], where) != len(gains):
                raise TableError(f"{where}: code {fields[2]} out of order, expected {len(gains)}")
            pair = (parse_number(fields[3], where), parse_number(fields[4], where))
            if min(pair) <= 0:
                raise TableError(f"{where}: gain must be positive")
            gains.append(pair)

        else:
            raise TableError(f"{where}: unknown record {fields[0]!r}")

    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise TableError("no corner " + ", ".join(missing))
    for name, corner in corners.items():
        if len(corner["gains"]) != CODES:
            raise TableError(f"corner {name} has {len(corner['gains'])} gain lines, not {CODES}")
        found = nearest_code(corner["gains"])
        if abs(found - corner["best_code"]) > 1:
            raise TableError(f"corner {name}: best code {corner['best_code']} but the gains put {TARGET_GAIN} "
                             f"at code {found}")
    return corners


def read_table(path):
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    return parse_table(text)


def sv_include(corners):
    lines = []
    for index, name in enumerate(CORNERS):
        corner = corners[name]
        lines.append(f'corner_name[{index}] = "{name}";')
        lines.append(f"best_code[{index}] = {corner['best_code']};")
        lines.append(f"offset_sigma_mv[{index}] = {corner['offset_sigma_mv']!r};")
        lines.append(f"noise_sigma_mv[{index}] = {corner['noise_sigma_mv']!r};")
        for code, (plain, rounded) in enumerate(corner["gains"]):
            lines.append(f"gain[{index}][{code}][0] = {plain!r}; gain[{index}][{code}][1] = {rounded!r};")
    return "\n".join(lines) + "\n"


def sv_row_phases():
    (window_open, window_close), = row_timing.PHASES["WIN"][1]
    (strobe_rise, strobe_fall), = row_timing.PHASES["CMPCLK"][1]
    values = {"RowNs": row_timing.ROW_NS, "WindowOpenNs": window_open, "WindowCloseNs": window_close,
              "StrobeRiseNs": strobe_rise, "StrobeFallNs": strobe_fall}
    return "".join(f"localparam int {name} = {int(value)};\n" for name, value in values.items())


def main(argv):
    if len(argv) != 3:
        print("usage: search_inputs.py TABLE FOLDER", file=sys.stderr)
        return 2
    try:
        corners = read_table(argv[1])
    except TableError as error:
        print(f"search table {argv[1]}: {error}", file=sys.stderr)
        return 1
    folder = Path(argv[2])
    (folder / "search_table.svh").write_text(sv_include(corners))
    (folder / "row_phases.svh").write_text(sv_row_phases())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
