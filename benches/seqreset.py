#!/usr/bin/env python3
"""Sequencer reset test in Icarus Verilog."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "kempas_seq.sv", ROOT / "benches" / "seqreset.sv"]
TIMEOUT = 300


def fail(message):
    print(f"seqreset: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, folder):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        fail(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        fail(f"{command[0]} took more than {TIMEOUT} s")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seqreset")
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()

    compiled = run(["iverilog", "-g2012", "-o", "seqreset.vvp", *map(str, SOURCES)], folder)
    if compiled.returncode:
        fail("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    simulated = run(["vvp", "-n", "seqreset.vvp"], folder)
    output = simulated.stdout
    found = re.search(r"^unknown_outputs = (\d+)$", output, re.M)
    if simulated.returncode or "seqreset done" not in output or not found:
        fail("the simulation did not finish:\n" + output + simulated.stderr)

    for line in output.splitlines():
        if line.startswith("unknown "):
            print(line)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_s = {time.time() - start:.1f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"unknown_outputs = {found.group(1)}")


if __name__ == "__main__":
    main()
