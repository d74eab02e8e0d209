#!/usr/bin/env python3
# SAR controller through the stock OpenROAD flow

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "sar_controller"
LIBERTY = {
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def parse_worst_slack(text, check):
    """Worst slack in ns from OpenSTA's report_worst_slack -max or -min."""
    found = re.findall(rf"^worst slack {check} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {check}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"unreadable worst slack {found[0]!r}") from None
    if value != value or abs(value) > 1e6:
        raise FlowError(f"worst slack {found[0]!r} is not a timed path")
    units = re.search(r"^\s*time\s+1(\S*)s\s*$", text, re.M)
    if not units or units.group(1) != "n":
        raise FlowError("the report does not state a time unit of 1 ns")
    return value


def parse_route_violations(text):
    """Violations left by the last iteration of detailed routing."""
    if "Complete detail routing" not in text:
        raise FlowError("detailed routing did not complete")
    found = re.findall(r"Number of violations = (\d+)", text)
    if not found:
        raise FlowError("no violation count in the detailed-route log")
    return int(found[-1])


def parse_cell_count(text):
    """Cell count from Yosys's stat report of the synthesised netlist."""
    found = re.findall(r"^\s*(\d+)(?:\s+[-+.\dEe]+)?\s+cells\s*$", text, re.M)
    if not found:
        found = re.findall(r"Number of cells:\s+(\d+)", text)
    if not found:
        raise FlowError("no cell count in the synthesis report")
    return int(found[-1])


def parse_delays(text):
    """Clock-to-pin delay ahead of each output port's driving cell.

    Reads OpenSTA's report_checks -format json and returns
    {port: (instance, cell, pin, ns)}. The delay runs from the launching edge at
    the clock port to the input pin of the cell that drives the port. A port
    gated from the clock (STROBE) moves only with the clock, because its enables
    settle while the gate is closed, so its paths from the clock source are
    kept and the enables' paths dropped. Otherwise the latest path is kept.
    """
    try:
        checks = json.loads(text)["checks"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("unreadable path report") from None
    from_register, from_clock = {}, {}
    for check in checks:
        try:
            port = check["endpoint"]
            gated = check["startpoint"] == check["source_clock_path"][0]["pin"]
            edge = check["source_clock_path"][0]["arrival"]
            *_, driver_in, driver_out, end = check["source_path"]
            if end["pin"] != port or driver_in["instance"] != driver_out["instance"]:
                raise FlowError(f"the path to {port} does not end in one driving cell")
            delay = (driver_in["arrival"] - edge) * 1e9
            entry = (driver_in["instance"], driver_in["cell"], driver_in["pin"], delay)
        except (KeyError, TypeError, ValueError, IndexError):
            raise FlowError("garbled path in the report") from None
        (from_clock if gated else from_register).setdefault(port, []).append(entry)

    # the latest path to each port, from the clock source where the port is gated
    delays = {port: max(entries, key=lambda entry: entry[3])
              for port, entries in {**from_register, **from_clock}.items()}
    if not delays:
        raise FlowError("no output paths in the report")
    return delays


def run(command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def paths(root):
    work = root / "build" / "flow"
    tail = Path(PLATFORM) / DESIGN / "base"
    return {
        "work": work,
        "results": work / "results" / tail,
        "logs": work / "logs" / tail,
        "reports": work / "reports" / tail,
    }


def sta(root, corner, script, log, check=None, extra=None):
    """Run OpenSTA on the routed netlist with one Liberty corner loaded."""
    flow_home = Path(os.environ["FLOW_HOME"])
    where = paths(root)
    env = dict(os.environ)
    env.update({
        "SAR_LIBERTY": str(flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]),
        "SAR_NETLIST": str(where["results"] / "6_final.v"),
        "SAR_SPEF": str(where["results"] / "6_final.spef"),
        "SAR_SDC": str(root / "flow" / "sar_controller.sdc"),
    })
    if check:
        env["SAR_CHECK"] = check
    env.update(extra or {})
    for key in ("SAR_LIBERTY", "SAR_NETLIST", "SAR_SPEF", "SAR_SDC"):
        if not Path(env[key]).is_file():
            raise FlowError(f"missing {env[key]}")
    return run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit",
                str(root / "flow" / script)], log, env)


def main():
    root = Path.cwd()
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    if not (root / "rtl" / f"{DESIGN}.sv").is_file():
        raise FlowError("start from the project's root")
    where = paths(root)
    work = where["work"]
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # run the flow from synthesis to the final report
    print("sar_flow: ORFS from synthesis to the routed design, about 3 CPU minutes", flush=True)
    start = time.process_time()
    started = time.time()
    command = ["make", "-C", os.environ["FLOW_HOME"],
               f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
               f"PROJECT_ROOT={root}", "NUM_CORES=1", "finish"]
    run(command, work / "flow.log")
    print(f"sar_flow: flow done in {time.time() - started:.0f} s", flush=True)

    # count the cells early
    cells = parse_cell_count((where["reports"] / "synth_stat.txt").read_text())
    print(f"sar_flow: {cells} cells after synthesis", flush=True)

    # time each corner on its own
    slow = sta(root, "slow", "sta_slack.tcl", work / "sta_setup_slow.log", "max")
    setup = parse_worst_slack(slow, "max")
    fast = sta(root, "fast", "sta_slack.tcl", work / "sta_hold_fast.log", "min")
    hold = parse_worst_slack(fast, "min")

    # count what detailed routing left
    violations = parse_route_violations((where["logs"] / "5_2_route.log").read_text())

    children = os.times()
    cpu = children.children_user + children.children_system + time.process_time() - start
    print(f"sar_flow: {cpu / 60:.1f} CPU minutes", flush=True)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        sys.exit(1)
