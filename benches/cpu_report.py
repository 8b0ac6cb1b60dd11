"""Core-minutes of each bench in a sign-off run, from the ngspice logs it left.

python3 benches/cpu_report.py [build/signoff/yucta]
A deck's log ends with ngspice's 'Total elapsed time'; the command benches print the CPU
time of all their ngspice runs in their command log.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path


def main(argv):
    top = Path(argv[1] if len(argv) > 1 else "build/signoff/yucta") / "spec"
    if not top.is_dir():
        raise SystemExit(f"{top} is not there: run signoff first")
    seconds, runs = defaultdict(float), defaultdict(int)
    for log in top.rglob("*.log"):
        bench = log.relative_to(top).parts[0]
        text = log.read_text(errors="replace")
        for found in re.findall(r"Total elapsed time \(seconds\) = ([\d.]+)", text):
            seconds[bench] += float(found)
            runs[bench] += 1
        for found in re.findall(r"ngspice cpu seconds: ([\d.]+)", text):
            seconds[bench] += float(found)
            runs[bench] += 1
    print("| bench | ngspice runs | core-minutes |")
    print("|---|---|---|")
    for bench in sorted(seconds):
        print(f"| {bench} | {runs[bench]} | {seconds[bench] / 60:.1f} |")
    print(f"| total | {sum(runs.values())} | {sum(seconds.values()) / 60:.1f} |")


if __name__ == "__main__":
    main(sys.argv)
