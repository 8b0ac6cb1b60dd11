"""flow bench: the sequencer through the stock OpenROAD flow, read back from its own reports."""

import json
import os
import re
import resource
import signal
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGE = Path("ihp-sg13g2") / "sequencer" / "base"
CORNERS = ("slow", "fast")
TIME_OUT = 30 * 60

# The platform deck's global density rules and its rules over 800 um windows hold for a whole
# chip, whose fill is drawn at the top. No block this small can meet them, so they are counted
# apart and printed, and are not summed into the violations.
DENSITY_RULES = {
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
}


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def last_number(pattern, text, name):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {name} found")
    return int(found[-1])


def routing_violations(work):
    log = read(work / "logs" / STAGE / "5_2_route.log")
    count = last_number(r"Number of violations = (\d+)\.", log, "routing violation count")
    listed = read(work / "reports" / STAGE / "5_route_drc.rpt").count("violation type:")
    if listed != count:
        raise FlowError(f"route log says {count} violations, 5_route_drc.rpt lists {listed}")
    return count


def antenna_violations(work, metrics):
    # the last check in the log is the one run on the finished design
    log = read(work / "logs" / STAGE / "6_report.log")
    nets = last_number(r"Found (\d+) net violations", log, "final antenna check")
    if metrics.get("finish__antenna__violating__nets") != nets:
        raise FlowError("antenna count differs between 6_report.log and 6_report.json")
    return nets


def klayout_violations(work):
    database = read(work / "reports" / STAGE / "6_drc.lyrdb")
    total = int(read(work / "reports" / STAGE / "6_drc_count.rpt").split()[0])
    rules = Counter(re.findall(r"<item>.*?<category>'?([^<']+)'?</category>", database, re.DOTALL))
    if sum(rules.values()) != total:
        raise FlowError(f"6_drc.lyrdb holds {sum(rules.values())} items, 6_drc_count.rpt says {total}")
    density = {rule: count for rule, count in rules.items() if rule in DENSITY_RULES}
    others = {rule: count for rule, count in rules.items() if rule not in DENSITY_RULES}
    for rule, count in sorted(others.items()):
        print(f"KLayout DRC {rule}: {count}")
    print(f"chip density rules, left to the chip fill: {sum(density.values())} ({', '.join(sorted(density)) or 'none'})")
    return sum(others.values())


def corner_slacks(work, metrics):
    slacks = {}
    for line in read(work / "reports" / STAGE / "6_corner_slack.rpt").splitlines():
        match = re.fullmatch(r"(\w+) (setup|hold) (-?[\d.]+(?:e[-+]?\d+)?)", line.strip())
        if not match:
            raise FlowError(f"unparsed line in 6_corner_slack.rpt: {line!r}")
        slacks[match[1], match[2]] = float(match[3])
    for check in ("setup", "hold"):
        missing = [corner for corner in CORNERS if (corner, check) not in slacks]
        if missing:
            raise FlowError(f"no {check} slack at {', '.join(missing)}")
        # the flow's own figure is the worst over both corners
        overall = metrics.get(f"finish__timing__{check}__ws")
        worst = min(slacks[corner, check] for corner in CORNERS)
        if overall is None or abs(overall - worst) > 1e-3:
            raise FlowError(f"{check} slack {overall} in 6_report.json, {worst} by corner")
    return slacks


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    start = time.monotonic()
    # The flow runs in its own process group, so that a time-out stops make and every tool under it.
    with open(Path(os.environ["SIGNOFF_DIR"]) / "flow.log", "w") as log:
        flow = subprocess.Popen([str(ROOT / "flow" / "run.sh"), str(work)], stdout=log,
                                stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = flow.wait(timeout=TIME_OUT)
        except subprocess.TimeoutExpired:
            os.killpg(flow.pid, signal.SIGTERM)
            flow.wait()
            raise FlowError(f"flow still running after {TIME_OUT} s")
    wall = time.monotonic() - start
    if status != 0:
        raise FlowError(f"flow/run.sh exited with {status}, see flow.log")

    metrics = json.loads(read(work / "logs" / STAGE / "6_report.json"))
    routing = routing_violations(work)
    antennas = antenna_violations(work, metrics)
    klayout = klayout_violations(work)
    slacks = corner_slacks(work, metrics)

    print(f"routing DRC {routing}, antennas {antennas}, KLayout DRC {klayout}")
    for corner in CORNERS:
        print(f"{corner}: setup {slacks[corner, 'setup']:.4f} ns, hold {slacks[corner, 'hold']:.4f} ns")
    print(f"violations = {routing + antennas + klayout}")
    print(f"setup_slack_ns = {min(slacks[corner, 'setup'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slacks[corner, 'hold'] for corner in CORNERS):.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow wall seconds: {wall:.0f}, cpu seconds: {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError, KeyError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
