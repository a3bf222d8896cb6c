#!/usr/bin/env python3
"""Kedrin decoder through the stock flow"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "kd_decoder.sdc"
RESULT_PATH = Path("ihp-sg13g2") / "kd_decoder" / "base"

LIB_DIR = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

EARLY_DERATE = 0.95
LATE_DERATE = 1.05
ROUTE_KEY = "detailedroute__route__drc_errors"
CELL_KEYS = ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell")

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_parasitic_annotation -report_unannotated
set_timing_derate -early -cell_delay {early}
set_timing_derate -early -net_delay {early}
set_timing_derate -late -cell_delay {late}
set_timing_derate -late -net_delay {late}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
puts "kd_setup_slack [worst_slack -max]"
puts "kd_hold_slack [worst_slack -min]"
"""


class ReportError(Exception):
    pass


def fail(message):
    print(f"flow: FAILED: {message}", flush=True)
    sys.exit(1)


def parse_number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{name}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{name}: '{text}' is not a finite slack, so some paths are unconstrained")
    return value


def parse_sta(text):
    """Return the setup and hold slacks (ns) that one corner's session printed."""
    slacks = {}
    for key in ("setup", "hold"):
        found = re.findall(rf"^kd_{key}_slack[ \t]+(\S+)[ \t]*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"the {key} slack line appears {len(found)} times in the timing log")
        slacks[key] = parse_number(found[0], f"{key} slack")

    # Allow only the tree's dummy loads, whose outputs are left open, to lack parasitics
    match = re.search(r"^Found (\d+) unannotated drivers\.$", text, re.MULTILINE)
    if not match:
        raise ReportError("the timing log has no parasitic annotation report")
    listed = re.findall(r"^ (\S+)$", text[match.end():].split("Found", 1)[0], re.MULTILINE)
    if len(listed) != int(match.group(1)):
        raise ReportError("the unannotated drivers listed do not match their count")
    stray = [pin for pin in listed if not re.fullmatch(r"clkload\d+/\w+", pin)]
    if stray:
        raise ReportError(f"drivers without parasitics: {' '.join(stray)}")
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.$", text, re.MULTILINE)
    if not partial or int(partial.group(1)) != 0:
        raise ReportError("some drivers are only partially annotated, or the count is missing")
    return slacks


def parse_route(text):
    """Return the detailed router's final violation count from its metrics JSON."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"the route metrics are not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise ReportError(f"the route metrics have no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{ROUTE_KEY} is '{count}', not a count")
    return count


def parse_cells(text):
    try:
        metrics = json.loads(text)
        count, area = (metrics[key] for key in CELL_KEYS)
    except (json.JSONDecodeError, KeyError, TypeError):
        raise ReportError("the final metrics have no cell count or area") from None
    if not isinstance(count, int) or not isinstance(area, (int, float)):
        raise ReportError(f"the cell count '{count}' or area '{area}' is not a number")
    return count, area


def read_file(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def run_flow(run_dir):
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"
    flow_home = env.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not name the flow's folder")

    # Start from an empty work area so that make redoes every step
    for name in ("results", "logs", "reports", "objects"):
        shutil.rmtree(run_dir / name, ignore_errors=True)

    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"FLOW_HOME={flow_home}", f"WORK_HOME={run_dir}", "NUM_CORES=2"]
    log_path = run_dir / "flow.log"
    print(f"flow: running the stock flow, log in {log_path}", flush=True)
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=run_dir, env=env, stdout=log,
                                stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    if result.returncode != 0:
        tail = log_path.read_text().splitlines()[-20:]
        print("\n".join(tail))
        fail(f"the flow stopped with exit code {result.returncode} after {minutes:.1f} min")
    print(f"flow: the flow finished in {minutes:.1f} min", flush=True)


def time_corner(run_dir, results, corner):
    liberty = Path(os.environ.get("PDK_ROOT", ""), LIB_DIR, CORNER_LIBS[corner])
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (liberty, odb, spef):
        if not path.is_file():
            raise ReportError(f"{path} is missing")

    script = run_dir / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, odb=odb, sdc=SDC, spef=spef,
                                        early=EARLY_DERATE, late=LATE_DERATE))
    log_path = run_dir / f"sta_{corner}.log"
    print(f"flow: timing the routed design at the {corner} corner, log in {log_path}",
          flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)],
                                cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text()
    if result.returncode != 0:
        print("\n".join(text.splitlines()[-20:]))
        raise ReportError(f"openroad stopped with exit code {result.returncode} "
                          f"at the {corner} corner")
    return parse_sta(text)


def main():
    if len(sys.argv) > 2:
        fail("usage: kd_decoder.py [RUN_DIR]")
    folder = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("no run folder: give one, or run under signoff")
    run_dir = Path(folder).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    run_flow(run_dir)
    results = run_dir / "results" / RESULT_PATH
    try:
        violations = parse_route(read_file(run_dir / "logs" / RESULT_PATH / "5_2_route.json"))
        cells, area = parse_cells(read_file(run_dir / "logs" / RESULT_PATH / "6_report.json"))
        slacks = {corner: time_corner(run_dir, results, corner) for corner in CORNER_LIBS}
    except ReportError as error:
        fail(str(error))

    # Report the cells and each corner, then the worst of both
    print(f"flow: {cells} cells (fill excluded), {area:.1f} um2 of cells")
    for corner, slack in slacks.items():
        print(f"flow: {corner} corner: setup slack {slack['setup']:.4f} ns, "
              f"hold slack {slack['hold']:.4f} ns")
    print(f"setup_slack_ns = {min(s['setup'] for s in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(s['hold'] for s in slacks.values()):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
