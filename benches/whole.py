"""Decks of the whole converter for the command benches (levels, trim).

Each deck reads the models and parameters of signoff's header, the leaf cells of its
netlist, the blocks above them and the converter's surroundings from converter.inc.
"""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Largest transient step. Without it ngspice takes the 20 ps print step as its largest
# step, which costs half as many time points again for the same codes.
MAX_STEP = "1n"

# lines of an ngspice log that void its run. 'Too many iterations without convergence'
# is not one of them: in pipe mode ngspice prints it when the first 'stop when' halts
# the tran command (trim logs), and each later stop is printed without it.
FAILED = re.compile(r"(?m)^\s*(error|fatal)\b|^Error|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"could not find|unknown subckt|Unable to open", re.I)


class SimulationError(RuntimeError):
    """An ngspice run failed, so its figures are not this circuit's."""


def environment():
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run this through signoff")
    return Path(header), Path(netlist)


def surroundings():
    """converter.inc with its relative includes and $ROOT made absolute."""
    text = (ROOT / "benches/converter.inc").read_text()
    text = text.replace("$ROOT", str(ROOT))
    return re.sub(r"(?m)^\.include \.\./", f".include {ROOT}/", text)


def deck(title, body):
    header, netlist = environment()
    return "\n".join([title, f".include {header}", f".include {netlist}", surroundings(), body, ".end", ""])


def check(log_text, what):
    found = FAILED.search(log_text)
    if found:
        raise SimulationError(f"{what}: ngspice says '{found[0].strip()}'")


def run_batch(folder, title, body, minutes):
    """Run one deck in batch mode in its own folder; returns the log's text."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text(deck(title, body))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice did not finish in {minutes} minutes") from None
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    if done.returncode:
        raise SimulationError(f"{folder}: ngspice exited with {done.returncode}")
    check(text, str(folder))
    return text


def offset_sources(off_a, off_b):
    """The static offset pins as parameters of converter.inc."""
    return f".param off_a = {int(off_a)}\n.param off_b = {int(off_b)}"


def cpu_line():
    """CPU time of every ngspice run this bench started, for the README's budget."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return f"ngspice cpu seconds: {usage.ru_utime + usage.ru_stime:.1f}"
