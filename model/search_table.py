"""Writes the search bench's gain table from the model's records at the locked corners (model/params/)."""

import json
import sys
from pathlib import Path

PARAMS = Path(__file__).resolve().parent / "params"
CORNERS = ("typ", "slow", "fast")
CODES = 64


def load(corner, folder=PARAMS):
    path = folder / f"{corner}.json"
    if not path.is_file():
        raise ValueError(f"{path} is missing; make model-params writes it")
    record = json.loads(path.read_text())
    for key in ("best_code", "gain_rnd0", "gain_rnd1", "comparator_offset_sigma_mv", "decision_noise_mv"):
        if key not in record:
            raise ValueError(f"{path} has no {key}")
    if len(record["gain_rnd0"]) != CODES or len(record["gain_rnd1"]) != CODES:
        raise ValueError(f"{path} does not hold {CODES} gains for each RND level")
    return record


def table(folder=PARAMS):
    lines = ["# gain against code from the model's records (model/params), written by model/search_table.py"]
    for corner in CORNERS:
        record = load(corner, folder)
        lines.append(f"corner {corner} best_code {record['best_code']} "
                     f"offset_sigma_mv {record['comparator_offset_sigma_mv']:.4f} "
                     f"noise_sigma_mv {record['decision_noise_mv']:.4f}")
        for code, (plain, rounded) in enumerate(zip(record["gain_rnd0"], record["gain_rnd1"])):
            lines.append(f"gain {corner} {code} {plain:.5f} {rounded:.5f}")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m model.search_table OUTPUT", file=sys.stderr)
        sys.exit(2)
    try:
        text = table()
    except (ValueError, OSError, json.JSONDecodeError) as error:
        print(f"search_table: {error}", file=sys.stderr)
        sys.exit(1)
    Path(sys.argv[1]).write_text(text)


if __name__ == "__main__":
    main()
