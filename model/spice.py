"""Block decks for the model: composed from the sign-off header and netlist, run in ngspice, figures read back."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_INIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"no such command|unable to open input file|undefined parameter|too (few|many) parameters",
                     re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class SimulationError(RuntimeError):
    """A block simulation that failed or printed less than it should."""


def expand(path, seen=()):
    """A deck file with its .include lines inlined, $ROOT replaced and relative paths taken from the file's folder."""
    path = Path(path)
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line.strip())
        if not match:
            lines.append(line)
            continue
        target = match.group(1).strip('"').replace("$ROOT", str(ROOT))
        target = Path(target) if Path(target).is_absolute() else path.parent / target
        if not target.is_file():
            raise SimulationError(f"{path}: included file {target} is missing")
        lines += expand(target, seen + (path,)).splitlines()
    return "\n".join(lines) + "\n"


class Corner:
    """The sign-off corner that the command runs at, from its environment."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
                   if not environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        self.name = environ.get("SIGNOFF_CORNER", "")
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"]).read_text()
        self.netlist = Path(environ["SIGNOFF_NETLIST"]).read_text()
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.pdk_root = environ.get("PDK_ROOT", "/opt/pdk")

    def mismatch_header(self):
        """The header with every model section swapped for its mismatch twin, for the model's own Monte Carlo."""
        header = re.sub(r"^(\.lib\s+\S+\s+(?:mos|res|cap)_\w+?)(_mismatch)?\s*$", r"\1_mismatch", self.header,
                        flags=re.MULTILINE)
        if "_mismatch" not in header:
            raise SimulationError("the header names no model section that has a mismatch twin")
        return header

    def run(self, name, body, control, header=None, seed=None, cells=()):
        """Run one deck in its own folder under the corner's, with the schematics of the named cells beside the
        netlist's; returns its printed figures."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        init = Path(self.pdk_root) / KIT_INIT
        if not init.is_file():
            raise SimulationError(f"{init} is missing")
        shutil.copy(init, folder / ".spiceinit")
        head = header or self.header
        if seed is not None:
            head = re.sub(r"^\.option seed=\d+", f".option seed={seed}", head, flags=re.MULTILINE)
        schematics = "".join(expand(ROOT / f"cells/{cell}.sp") for cell in cells)
        body = "\n".join(line for line in body.splitlines() if line.strip().lower() != ".end")
        deck = f"* model block {name} at corner {self.name}\n{head}\n{self.netlist}\n{schematics}\n{body}\n{control}\n.end\n"
        (folder / "run.sp").write_text(deck)
        environ = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=self.pdk_root)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environ, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
        if done.returncode != 0 or failures:
            raise SimulationError(f"{folder}/run.sp: exit {done.returncode}; " + "; ".join(failures[:3]))
        return figures(log)


def figures(log):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def need(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{where} printed no " + ", ".join(missing))
    return [values[name] for name in names]


def pwl(node, points, ohms=1000):
    """A PWL source on node_src behind a resistor to node, or on node itself without one; points as (time in
    ns, value expression)."""
    text = " ".join(f"{t:g}n {v}" for t, v in points)
    if ohms is None:
        return f"V{node} {node} 0 pwl({text})\n"
    return f"V{node} {node}_src 0 pwl({text})\nR{node} {node}_src {node} {ohms}\n"
