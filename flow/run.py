#!/usr/bin/env python3
#----------------------------------------------------------------------
# run.py  sequencer through the stock flow, then routed timing
#----------------------------------------------------------------------
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
THREADS = "2"


def fail(message, log=None):
    print(f"flow: {message}", file=sys.stderr)
    if log is not None and log.exists():
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
    sys.exit(1)


def number(text, name, source):
    match = re.search(rf"^figure {name} = (\S+)$", text, re.M)
    if match is None:
        fail(f"no {name} in {source}")
    try:
        value = float(match.group(1))
    except ValueError:
        fail(f"{name} in {source} is not a number: {match.group(1)}")
    # OpenSTA gives 1e30 for a check that has no path.
    if not math.isfinite(value) or abs(value) > 1e6:
        fail(f"{name} in {source} is out of range: {match.group(1)}")
    return value


def main():
    start = time.monotonic()
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").exists():
        fail("FLOW_HOME does not hold the ORFS flow")
    for tool in ["make", "yosys", "openroad", "klayout"]:
        if shutil.which(tool) is None:
            fail(f"{tool} not found")

    # fresh work area
    run.mkdir(parents=True, exist_ok=True)
    for folder in ["logs", "objects", "reports", "results"]:
        shutil.rmtree(run / folder, ignore_errors=True)

    env = dict(os.environ, NUM_CORES=THREADS)
    make = [
        "make", "-f", str(Path(flow_home, "Makefile")),
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={run}",
        f"FLOW_HOME={flow_home}",
    ]

    # stock flow
    for step in STEPS:
        log = run / f"make_{step}.log"
        with log.open("w") as out:
            status = subprocess.run(make + [step], cwd=run, env=env,
                                    stdout=out, stderr=subprocess.STDOUT).returncode
        if status != 0:
            fail(f"step {step} failed (exit {status})", log)

    work = Path("ihp-sg13g2", "mvx_seq", "base")
    results = run / "results" / work
    reports = run / "reports" / work
    metrics = run / "logs" / work / "5_2_route.json"
    needed = [results / "1_2_yosys.v", results / "6_final.odb", results / "6_final.spef",
              results / "6_final.v", results / "6_final.gds", reports / "5_route_drc.rpt",
              metrics]
    for path in needed:
        if not path.is_file():
            fail(f"{path} is missing")

    # routing DRC
    # The router leaves its report empty when clean, so its own count
    # must agree with the report.
    try:
        drc = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError) as error:
        fail(f"no DRC count in {metrics.name}: {error}")
    if not isinstance(drc, int) or drc < 0:
        fail(f"DRC count in {metrics.name} is not a count: {drc}")
    drc_text = (reports / "5_route_drc.rpt").read_text(errors="replace")
    if len(re.findall(r"^\s*violation type:", drc_text, re.M)) != drc:
        fail(f"5_route_drc.rpt disagrees with the count of {drc} in {metrics.name}")

    # routed timing, one corner a session
    lib_dir = Path(flow_home, "platforms", "ihp-sg13g2", "lib")
    setup = {}
    hold = {}
    routes = {}
    for corner, liberty in CORNERS.items():
        log = run / f"timing_{corner}.log"
        env_sta = dict(env,
                       TIMING_LIBERTY=str(lib_dir / liberty),
                       TIMING_ODB=str(results / "6_final.odb"),
                       TIMING_SPEF=str(results / "6_final.spef"),
                       TIMING_SDC=str(FLOW / "constraint.sdc"))
        with log.open("w") as out:
            status = subprocess.run(
                ["openroad", "-no_init", "-no_splash", "-threads", THREADS,
                 "-exit", str(FLOW / "timing.tcl")],
                cwd=run, env=env_sta, stdout=out, stderr=subprocess.STDOUT).returncode
        if status != 0:
            fail(f"timing at {corner} failed (exit {status})", log)
        text = log.read_text(errors="replace")
        if re.search(r"^(\[ERROR|Error:)", text, re.M):
            fail(f"timing at {corner} reported an error", log)
        # check_setup names every port without a delay, unconstrained
        # endpoint, unclocked flop and loop in lines of this form
        unchecked = re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.M)
        if unchecked:
            fail(f"timing at {corner} left paths unchecked: {'; '.join(unchecked)}", log)
        if number(text, "endpoints", log.name) < 1:
            fail(f"no timing endpoints at {corner}", log)
        antenna_check = re.search(r"ANT-0002\] Found (\d+) net violations", text)
        if antenna_check is None:
            fail(f"no antenna check at {corner}", log)
        setup[corner] = number(text, "setup_slack", log.name)
        hold[corner] = number(text, "hold_slack", log.name)
        routes[corner] = (int(number(text, "unrouted", log.name)),
                          int(number(text, "antenna", log.name)))
        if routes[corner][1] != int(antenna_check.group(1)):
            fail(f"antenna counts disagree at {corner}", log)

    if routes["slow"] != routes["fast"]:
        fail(f"route counts differ between sessions: {routes}")
    unrouted, antenna = routes["slow"]

    # figures
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"unrouted_nets = {unrouted}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"violations = {drc + antenna + unrouted}")
    print(f"flow: {time.monotonic() - start:.0f} s in {run}", file=sys.stderr)


if __name__ == "__main__":
    main()
