#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow, with its slack, power and area."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "seqflow"
PLATFORM = "ihp-sg13g2"
DESIGN = "kempas_seq"
TIMEOUT = 1800


def fail(message):
    print(f"seqflow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env, folder=None):
    with open(log, "w") as file:
        result = subprocess.run(command, stdout=file, stderr=subprocess.STDOUT, env=env, cwd=folder,
                                timeout=TIMEOUT)
    if result.returncode:
        tail = Path(log).read_text().splitlines()[-40:]
        fail("{} failed, end of {}:\n{}".format(command[0], log, "\n".join(tail)))


def simulation_cells(netlist, library, target):
    """The kit's models of the cells in the netlist, flops and latches given 100 ps to Q."""
    used = set(re.findall(r"^\s*(sg13g2_\w+)\s", netlist.read_text(), re.M))
    kept = []
    for block in re.split(r"(?=`celldefine)", library.read_text()):
        found = re.search(r"module (\w+)", block)
        if found and found.group(1) not in used:
            continue
        # Without a delay a gated flop, behind more buffers than the flop that
        # feeds it, takes the new value in a zero-delay simulation.
        if found and re.match(r"sg13g2_d[fl]", found.group(1)):
            block = re.sub(r"(=> [^;]*\)) = 0;", r"\1 = 0.1;", block)
        kept.append(block)
    target.write_text("".join(kept))


def figure(pattern, text, name):
    found = re.findall(pattern, text, re.M)
    if not found:
        fail(f"no {name} in the report")
    return float(found[-1])


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not point at the OpenROAD flow")
    for tool in ("make", "yosys", "openroad", "iverilog", "vvp"):
        if not shutil.which(tool):
            fail(f"{tool} is not on PATH")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    env = dict(os.environ, KEMPAS_ROOT=str(ROOT), NUM_CORES="1", OMP_NUM_THREADS="1")
    start = time.time()

    # Synthesis to detailed routing
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}", "route"],
        WORK / "flow.log", env)

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    routed = results / "5_route.odb"
    if not routed.is_file():
        fail(f"the flow wrote no {routed}")
    route_log = (logs / "5_2_route.log").read_text()
    violations = figure(r"Number of violations = (\d+)", route_log, "violation count")

    # Activity of the routed netlist in steady conversion
    platform = Path(flow_home) / "platforms" / PLATFORM
    lib = platform / "lib"
    netlist = WORK / "kempas_seq_routed.v"
    cells = WORK / "cells.v"
    env.update(ODB=str(routed), NETLIST=str(netlist), TYP_LIB_FILES=str(lib / "sg13g2_stdcell_typ_1p20V_25C.lib"))
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "netlist.tcl")],
        WORK / "netlist.log", env)
    simulation_cells(netlist, platform / "verilog" / "sg13g2_stdcell.v", cells)
    run(["iverilog", "-g2012", "-gspecify", "-o", str(WORK / "activity.vvp"),
         str(FLOW / "activity.sv"), str(netlist), str(cells)], WORK / "iverilog.log", env)
    activity_log = WORK / "activity.log"
    run(["vvp", "-n", str(WORK / "activity.vvp")], activity_log, env, WORK)
    activity = activity_log.read_text()
    codes = figure(r"^codes = (\d+)", activity, "code count")
    words = figure(r"^words = (\d+)", activity, "word count")
    if "activity done" not in activity or codes < 250 or words < 60:
        fail(f"the activity simulation kept too few codes or words, see {activity_log}")

    # Sign-off timing, power and area on the routed design
    env.update(
        VCD=str(WORK / "activity.vcd"),
        SPEF=str(WORK / "kempas_seq.spef"),
        KEMPAS_SDC=str(FLOW / "kempas_seq.sdc"),
        RCX_RULES=str(platform / "rcx_patterns.rules"),
        SLOW_LIB_FILES=str(lib / "sg13g2_stdcell_slow_1p08V_125C.lib"),
        FAST_LIB_FILES=str(lib / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
        TYP_LIB_FILES=str(lib / "sg13g2_stdcell_typ_1p20V_25C.lib"),
    )
    report_log = WORK / "report.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "report.tcl")],
        report_log, env)
    report = report_log.read_text()

    setup = min(figure(rf"^setup_slack_{corner} = (\S+)", report, f"{corner} setup slack")
                for corner in ("slow", "fast"))
    hold = min(figure(rf"^hold_slack_{corner} = (\S+)", report, f"{corner} hold slack")
               for corner in ("slow", "fast"))
    power = figure(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", report, "total power")
    area = figure(r"^Design area (\S+) um\^2", report, "design area")
    die = figure(r"^die_area_um2 = (\S+)", report, "die area")
    flops = len(re.findall(r"^\s*sg13g2_(?:df|sdf)\w*\s", netlist.read_text(), re.M))
    latches = len(re.findall(r"^\s*sg13g2_dl[hl]\w*\s", netlist.read_text(), re.M))
    unconstrained = re.search(r"unconstrained endpoints", report, re.I)
    if unconstrained:
        fail("the routed design has unconstrained endpoints, see " + str(report_log))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {violations:.0f}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"power_uw = {power * 1e6:.2f}")
    print(f"cell_area_um2 = {area:.0f}")
    print(f"die_area_um2 = {die:.0f}")
    print(f"flops = {flops}")
    print(f"latches = {latches}")
    print(f"wall_s = {time.time() - start:.0f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")


if __name__ == "__main__":
    main()
