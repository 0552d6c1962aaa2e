"""Running ngspice for the command benches and reading what it prints."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not run by signoff: %s unset" % ", ".join(missing))
    return {name: os.environ[name] for name in names}


def write_deck(folder, name, title, body):
    env = environment()
    text = "%s\n.include %s\n.include %s\n%s\n.end\n" % (
        title, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], body)
    path = Path(folder) / name
    path.write_text(text)
    return path


def run_ngspice(deck, log_name, timeout=3600):
    folder = deck.parent
    log = folder / log_name
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text()
    if result.returncode != 0:
        raise MeasureError("ngspice exited %d on %s" % (result.returncode, deck.name))
    for line in text.splitlines():
        lowered = line.lower()
        # d_cosim only warns when it cannot load the sequencer, and the run goes
        # on with every sequencer output held low
        if lowered.startswith("error") or "simulation interrupted" in lowered \
                or "timestep too small" in lowered or "doanalyses: " in lowered \
                or "cannot open shared library" in lowered or "failed to load" in lowered:
            raise MeasureError("ngspice failed on %s: %s" % (deck.name, line.strip()))
    return text


def echoed(text, prefix):
    """Values that the deck echoed as 'prefix_name = number'."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).startswith(prefix):
            try:
                values[match.group(1)[len(prefix):]] = float(match.group(2))
            except ValueError:
                raise MeasureError("unreadable value in line %r" % line)
    return values


def bisected(trip, bracket, steps):
    """A bisection over [-bracket, bracket] that ends within two final steps of
    either end never turned, so its trip point is not a measurement."""
    if trip is None:
        raise MeasureError("no trip point was echoed")
    if abs(trip) >= bracket - 2 * (2 * bracket / 2 ** steps):
        raise MeasureError("trip point %.6g V at the end of the +-%g V bracket" % (trip, bracket))
    return trip


def command(name, main):
    """Runs a command bench; any failure ends it non-zero, so signoff counts no figure."""
    try:
        main()
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print("%s: %s" % (name, error), file=sys.stderr)
        sys.exit(1)
