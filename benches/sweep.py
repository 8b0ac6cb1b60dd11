"""Comparator offset over the mismatch samples of a signoff sim run, as a summary page.

python3 benches/sweep.py [--samples 30] [--runs build/sweep/comparator] [--page doc/sweeps/comparator_offset.md]
"""

import argparse
import re
import statistics
import sys
from pathlib import Path

CONFIG = "signoff/yucta.toml"
BENCH = "comparator"
FIGURE = "offset_mv"
CORNER = "tt_1v20_27c"
LSB = 1.49e-3


def command(args):
    return f"signoff sim {CONFIG} {BENCH} --corner {CORNER} --samples {args.samples} --out {args.runs} -j 2"


def read_figure(log):
    """The offset printed in a run's log, or None where the run did not finish cleanly."""
    if not log.is_file():
        return None
    text = log.read_text(errors="replace")
    # ngspice errors void a run, and a run cut short never reaches its rusage line
    if re.search(r"(?m)^\s*Error\b", text) or "Total elapsed time" not in text:
        return None
    found = re.findall(rf"(?m)^\s*{FIGURE}\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$", text, re.I)
    return float(found[-1]) if found else None


def collect(args):
    """{sample: value or None} for samples 1 to N; a missing run or figure is None."""
    top = Path(args.runs) / "spec" / BENCH
    return {sample: read_figure(top / f"{CORNER}_sample_{sample}" / "run.log")
            for sample in range(1, args.samples + 1)}


def page(args, values):
    ran = [value for value in values.values() if value is not None]
    failed = [sample for sample, value in values.items() if value is None]
    lines = [
        "# Comparator offset over mismatch",
        "",
        "The comparator bench (`benches/comparator_tb.sp`) runs channel A's comparator on its own",
        "top plates, behind the bootstrapped switches and with its enable from the phase generator.",
        "It finds the threshold with a bisection of nine conversions on the input and refers it to",
        "the top plates, so the offset below holds the mismatch of the preamplifier, both latches,",
        "the switches and the array. It is the top-plate difference (p minus n) at which the",
        f"decision changes, resolved to about 0.03 mV. Each sample is its own fixed-seed mismatch draw at {CORNER},",
        f"simulated on the schematic of {args.design}.",
        "",
        "The page was made by",
        "",
        "```",
        command(args),
        f"python3 benches/sweep.py --samples {args.samples} --runs {args.runs} --page {args.page} --design '{args.design}'",
        "```",
        "",
        "## Summary",
        "",
        "| samples | ran | failed | mean (mV) | sigma (mV) | worst (mV) |",
        "|---|---|---|---|---|---|",
    ]
    if len(ran) >= 2:
        mean, sigma, worst = statistics.fmean(ran), statistics.stdev(ran), max(ran, key=abs)
        lines.append(f"| {len(values)} | {len(ran)} | {len(failed)} | {mean:+.3f} | {sigma:.3f} | {worst:+.3f} |")
        note = (f" In LSB of {LSB * 1e3:.2f} mV at the input, sigma is {sigma / (LSB * 1e3):.2f} LSB and the"
                f" worst sample {worst / (LSB * 1e3):+.2f} LSB.")
    else:
        lines.append(f"| {len(values)} | {len(ran)} | {len(failed)} | | | |")
        note = ""
    lines += ["", "Sigma is the sample standard deviation, and worst is the value furthest from zero." + note]
    if failed:
        lines += ["A failed sample did not run or printed no offset, and is left out of the summary."]
    lines += ["", "## Samples", "", "| sample | offset (mV) |", "|---|---|"]
    for sample, value in values.items():
        lines.append(f"| {sample} | {'failed' if value is None else f'{value:+.4f}'} |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--runs", default="build/sweep/comparator")
    parser.add_argument("--page", default="doc/sweeps/comparator_offset.md")
    parser.add_argument("--design", default="the circuits as committed", help="which circuits the runs simulated")
    args = parser.parse_args(argv)
    if not (Path(args.runs) / "spec" / BENCH).is_dir():
        raise SystemExit(f"{args.runs} holds no {BENCH} runs: run '{command(args)}' first")
    values = collect(args)
    Path(args.page).parent.mkdir(parents=True, exist_ok=True)
    Path(args.page).write_text(page(args, values))
    failed = sum(value is None for value in values.values())
    print(f"{args.page}: {len(values) - failed} samples, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
