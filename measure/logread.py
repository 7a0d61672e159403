"""Reading figures that a bench printed into its run log."""

import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(RuntimeError):
    """A bench output that cannot be measured."""


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run to read")
    return Path(folder)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path} is empty")
    return text


def to_float(token, where):
    if not re.fullmatch(NUMBER, token):
        raise MeasureError(f"{where}: '{token}' is not a number")
    value = float(token)
    if value != value or value in (float("inf"), float("-inf")):
        raise MeasureError(f"{where}: '{token}' is not finite")
    return value


def run_post(name, main):
    """Run a post script's main, turning a measurement error into a message and a failing exit."""
    try:
        main()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
