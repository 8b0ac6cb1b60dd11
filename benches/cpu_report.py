"""CPU time of each bench in sign-off runs, from the logs that its runs left.

python3 benches/cpu_report.py build/signoff/frontend build/signoff/yucta
Every deck ends its control block with benches/cpu_seconds.awk, and the command benches
print the CPU time of all their ngspice runs, both as 'ngspice cpu seconds: N'; the
sequencer and flow benches, which run no ngspice, print their tools' time as 'cpu seconds:
N'. A command's own log counts alone, because the decks it ran lie in its folder too. A
bench whose logs hold no such line is an error.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

CPU = re.compile(r"cpu seconds: ([\d.]+)")
ELAPSED = re.compile(r"Total elapsed time \(seconds\) = ([\d.]+)")


def bench_times(top):
    """{bench: [cpu seconds, elapsed seconds, timed runs]} of one configuration's run folder."""
    spec = top / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec} is not there: run signoff first")
    times = {folder.name: [0.0, 0.0, 0] for folder in spec.iterdir() if folder.is_dir()}
    commands = {log.parent for log in spec.rglob("command.log")}
    for log in spec.rglob("*.log"):
        if log.name != "command.log" and any(folder in log.parents for folder in commands):
            continue
        text = log.read_text(errors="replace")
        record = times[log.relative_to(spec).parts[0]]
        found = [float(value) for value in CPU.findall(text)]
        record[0] += sum(found)
        record[2] += len(found)
        # a deck's log says its elapsed time twice, once for the analysis and once at the end
        record[1] += max([float(value) for value in ELAPSED.findall(text)], default=0.0)
    return times


def main(argv):
    folders = [Path(name) for name in argv[1:]] or [Path("build/signoff/yucta")]
    rows, silent = [], []
    for top in folders:
        for bench, (cpu, elapsed, runs) in sorted(bench_times(top).items()):
            if not runs:
                silent.append(f"{top.name}/{bench}")
            rows.append((top.name, bench, runs, cpu, elapsed))
    if silent:
        raise SystemExit(f"no ngspice CPU time in the logs of: {', '.join(silent)}")
    print("| configuration | bench | timed runs | CPU minutes | ngspice elapsed minutes (decks) |")
    print("|---|---|---|---|---|")
    for name, bench, runs, cpu, elapsed in rows:
        print(f"| {name} | {bench} | {runs} | {cpu / 60:.1f} | {elapsed / 60:.1f} |")
    print(f"| total | | {sum(row[2] for row in rows)} | {sum(row[3] for row in rows) / 60:.1f} | |")


if __name__ == "__main__":
    main(sys.argv)
