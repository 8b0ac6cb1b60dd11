"""Core-minutes of each bench in a sign-off run, from the ngspice logs it left.

python3 benches/cpu_report.py [build/signoff/yucta]
A deck's log ends with ngspice's 'Total elapsed time', which is wall time; the command
benches print the CPU time of all their ngspice runs in their command log. Each row
says which of the two it holds, and a bench with neither is an error.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path


def main(argv):
    top = Path(argv[1] if len(argv) > 1 else "build/signoff/yucta") / "spec"
    if not top.is_dir():
        raise SystemExit(f"{top} is not there: run signoff first")
    # ngspice's batch log gives wall time only ('Total analysis time' is wall time too),
    # so a deck bench reads its elapsed time; the command benches give CPU time
    seconds, runs, kinds = defaultdict(float), defaultdict(int), defaultdict(set)
    benches = sorted(folder.name for folder in top.iterdir() if folder.is_dir())
    for log in top.rglob("*.log"):
        bench = log.relative_to(top).parts[0]
        text = log.read_text(errors="replace")
        for kind, pattern in (("elapsed", r"Total elapsed time \(seconds\) = ([\d.]+)"),
                              ("cpu", r"ngspice cpu seconds: ([\d.]+)")):
            for found in re.findall(pattern, text):
                seconds[bench, kind] += float(found)
                runs[bench] += 1
                kinds[bench].add(kind)
    silent = [bench for bench in benches if not runs[bench]]
    if silent:
        raise SystemExit(f"no ngspice time found in the logs of: {', '.join(silent)}")
    print("| bench | timed lines | minutes | measure |")
    print("|---|---|---|---|")
    for bench in benches:
        for kind in sorted(kinds[bench]):
            print(f"| {bench} | {runs[bench]} | {seconds[bench, kind] / 60:.1f} | {kind} |")
    for kind in ("cpu", "elapsed"):
        total = sum(value for (bench, which), value in seconds.items() if which == kind)
        print(f"| total | | {total / 60:.1f} | {kind} |")


if __name__ == "__main__":
    main(sys.argv)
