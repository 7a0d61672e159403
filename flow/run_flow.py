#!/usr/bin/env python3
"""Start-up search through the kit's ORFS flow, with route violations and slack at the slow and fast corners."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.logread import MeasureError, read_text, run_dir, run_post, to_float  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "ihp-sg13g2/cal_search/base"

# Liberty alone and the capacitance scale of the extraction, as sign-off takes them
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}

# The port budgets count from the registers' mean clock arrival, so the SDC is read again once the tree
# exists, and timing is repaired only then.
POST_CTS = """\
set ::clock_tree_built 1
source $::env(SEARCH_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
"""

# Fill goes in ahead of the router, so its DRC count covers the final layout.
PRE_DETAIL_ROUTE = """\
filler_placement $::env(FILL_CELLS)
check_placement
"""

ANTENNAS = """\
read_db {odb}
check_antennas
"""

# one corner a session, as sign-off times it
TIMING = """\
read_db {odb}
read_liberty {lib}
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}
if {{![check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks]}} {{
    error "some endpoint or register is not timed"
}}
report_checks -path_delay min_max -digits 4 > {report}
"""


# report parsing

def worst_slacks(text):
    """Worst setup (max) and hold (min) slack in a report_checks -path_delay min_max report."""
    worst = {}
    for path in re.split(r"^Startpoint:", text, flags=re.M)[1:]:
        kind = re.search(r"^Path Type: (max|min)\s*$", path, re.M)
        slack = re.search(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)", path, re.M)
        if not kind or not slack:
            raise MeasureError("a path in the timing report has no type or no slack")
        value = to_float(slack[1], "timing report")
        worst[kind[1]] = min(value, worst.get(kind[1], value))
    for kind in ("max", "min"):
        if kind not in worst:
            raise MeasureError(f"the timing report has no {kind} path")
    return worst["max"], worst["min"]


def count(token, where):
    if not re.fullmatch(r"\d+", token):
        raise MeasureError(f"{where}: '{token}' is not a count")
    return int(token)


def route_drc(text):
    """Violations left by the detailed router's last pass."""
    counts = re.findall(r"Number of violations = (.*?)\.?\s*$", text, re.M)
    if not counts:
        raise MeasureError("the route log gives no violation count")
    return count(counts[-1], "route log")


def antenna_nets(text):
    found = re.findall(r"Found (\S+) net violations", text)
    if len(found) != 1:
        raise MeasureError("the antenna log gives no single count of net violations")
    return count(found[0], "antenna log")


def scaled_spef(text, scale):
    if "*C_UNIT 1 PF" not in text:
        raise MeasureError("the SPEF has no capacitance unit of 1 PF to scale")
    return text.replace("*C_UNIT 1 PF", f"*C_UNIT {scale} PF", 1)


# run-time copies of the platform's hooks

def tracks(text):
    """Metal1 to Metal5 on the cells' grid: the 0.48 um site across and 0.42 um up."""
    text, count = re.subn(r"^make_tracks (Metal[1-5]) .*$",
                          r"make_tracks \1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42", text, flags=re.M)
    if count != 5:
        raise MeasureError(f"the platform's make_tracks.tcl has {count} of the five lower metals")
    return text


def layer_adjustment(text):
    text, count = re.subn(r"^(set_global_routing_layer_adjustment \S+) \S+$", r"\1 0.3", text, flags=re.M)
    if count != 1:
        raise MeasureError("the platform's fastroute.tcl has no single layer adjustment")
    return text


# flow

def openroad(script, log, folder):
    script_path = folder / f"{log}.tcl"
    script_path.write_text(script)
    with open(folder / f"{log}.log", "w") as out:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", script_path.name],
                              cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode:
        raise MeasureError(f"openroad stopped in {log}; see {folder / log}.log")


def run_flow(folder):
    if "FLOW_HOME" not in os.environ:
        raise MeasureError("FLOW_HOME is not set, so the flow cannot be found")
    flow_home = Path(os.environ["FLOW_HOME"])
    platform = flow_home / "platforms" / "ihp-sg13g2"

    # A stale run would let make skip steps.
    for stale in ("results", "logs", "reports", "objects", "hooks"):
        shutil.rmtree(folder / stale, ignore_errors=True)

    hooks = folder / "hooks"
    hooks.mkdir()
    (hooks / "make_tracks.tcl").write_text(tracks(read_text(platform / "make_tracks.tcl")))
    (hooks / "fastroute.tcl").write_text(layer_adjustment(read_text(platform / "fastroute.tcl")))
    (hooks / "post_cts.tcl").write_text(POST_CTS)
    (hooks / "pre_detail_route.tcl").write_text(PRE_DETAIL_ROUTE)

    with open(folder / "flow.log", "w") as out:
        done = subprocess.run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}"],
                              cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode:
        raise MeasureError(f"the flow failed; see {folder / 'flow.log'} and {folder / 'logs' / DESIGN}")

    results = folder / "results" / DESIGN
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise MeasureError(f"{odb} is missing")
    openroad(ANTENNAS.format(odb=odb), "antennas", folder)

    spef = read_text(results / "6_final.spef")
    for corner, (lib, scale) in CORNERS.items():
        (folder / f"{corner}.spef").write_text(scaled_spef(spef, scale))
        report = folder / f"timing_{corner}.rpt"
        report.unlink(missing_ok=True)
        openroad(TIMING.format(odb=odb, lib=platform / "lib" / lib, spef=f"{corner}.spef", sdc=SDC, report=report.name),
                 f"timing_{corner}", folder)


def read_figures(folder):
    figures = {"route_violations": route_drc(read_text(folder / "logs" / DESIGN / "5_2_route.log"))
               + antenna_nets(read_text(folder / "antennas.log"))}
    for corner in CORNERS:
        setup, hold = worst_slacks(read_text(folder / f"timing_{corner}.rpt"))
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    return figures


def main():
    folder = run_dir().resolve()
    run_flow(folder)
    for name, value in read_figures(folder).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    run_post("run_flow", main)
