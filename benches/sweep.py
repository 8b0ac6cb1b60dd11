"""Figures of a bench over the mismatch samples of a signoff sim run, as a summary page.

python3 benches/sweep.py comparator [--samples 30] [--runs build/sweep/comparator] [--page doc/sweeps/comparator_offset.md]
python3 benches/sweep.py ramp [--samples 30] [--runs build/sweep/ramp] [--page doc/sweeps/ramp_matching.md]
python3 benches/sweep.py model --corner ss_1v08_m40c [--samples 30]
"""

import argparse
import re
import statistics
import sys
from pathlib import Path

CONFIG = "signoff/yucta.toml"
CORNER = "tt_1v20_27c"
LSB_MV = 1.49

# per bench: title, what the runs measure, and the figures summarised with their units
BENCHES = {
    "comparator": (
        "Comparator offset over mismatch",
        ["The comparator bench (`benches/comparator_tb.sp`) runs channel A's comparator on its own",
         "top plates, behind the bootstrapped switches and with its enable from the phase generator.",
         "It finds the threshold with a bisection of nine conversions on the input and refers it to",
         "the top plates, so the offset below holds the mismatch of the preamplifier, both latches,",
         "the switches and the array. It is the top-plate difference (p minus n) at which the",
         "decision changes, resolved to about 0.03 mV."],
        [("offset_mv", "mV")],
    ),
    "ramp": (
        "Skew, gain and sampling delay over mismatch",
        ["The ramp bench (`benches/ramp.sp`) runs both channels' front ends, arrays, drivers and",
         "comparators on a piecewise ramp, six levels on both slopes per channel, and steps every",
         "split half after each hold. Skew is the largest difference of the two channels' sampling",
         "delays over the levels, gain mismatch compares the channels' sampling gains over their",
         "arrays' reach, and the delay spread is the largest minus the smallest delay of a channel."],
        [("skew_ps", "ps"), ("gain_mismatch_pct", "%"), ("delay_spread_ps", "ps")],
    ),
    "model": (
        "Model SNDR over mismatch",
        ["The model bench (`benches/model.py`) runs the ramp and comparators benches on each draw,",
         "searches and trims the offset on the real-number model at 1.2 V and 27 C, and converts",
         "a coherent -1 dBFS tone of 1213 cycles in 4096 words (5.92 MHz) with gain untrimmed. Its",
         "comparator and kT/C noise are estimates from .noise."],
        [("sndr_db", "dB"), ("spur_nyquist_dbc", "dBc"), ("spur_image_dbc", "dBc"), ("offset_residual_lsb", "LSB")],
    ),
}


def command(args):
    return f"signoff sim {CONFIG} {args.bench} --corner {args.corner} --samples {args.samples} --out {args.runs} -j {args.cores}"


def read_figures(folder, names):
    """{name: value} from a run's logs, or None where the run did not finish cleanly."""
    if (folder / "command.log").is_file():
        # a command bench prints its CPU line last, after its figures
        text = (folder / "command.log").read_text(errors="replace")
        if "ngspice cpu seconds" not in text:
            return None
    else:
        logs = [folder / "run.log", folder / "post.log"]
        text = "\n".join(log.read_text(errors="replace") for log in logs if log.is_file())
        # ngspice errors void a run, and a run cut short never reaches its elapsed-time line
        if not text or re.search(r"(?m)^\s*Error\b", text) or "Total elapsed time" not in text:
            return None
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$", text, re.I)
        if not values:
            return None
        found[name] = float(values[-1])
    return found


def collect(args, names):
    """{sample: {name: value} or None} for samples 1 to N; a missing run or figure is None."""
    top = Path(args.runs) / "spec" / args.bench
    return {sample: read_figures(top / f"{args.corner}_sample_{sample}", names) for sample in range(1, args.samples + 1)}


def page(args, values):
    title, about, figures = BENCHES[args.bench]
    ran = [found for found in values.values() if found is not None]
    failed = [sample for sample, found in values.items() if found is None]
    lines = [f"# {title}", "", *about,
             f"Each sample is its own fixed-seed mismatch draw at {args.corner}, simulated on the schematic of {args.design}.",
             "", "The page was made by", "", "```", command(args),
             f"python3 benches/sweep.py {args.bench} --corner {args.corner} --samples {args.samples} --runs {args.runs} --page {args.page} --design '{args.design}'",
             "```", "", "## Summary", "",
             f"{len(values)} samples, {len(ran)} ran, {len(failed)} failed. Sigma is the sample standard deviation,"
             " and worst is the value furthest from zero.", "",
             "| figure | mean | sigma | worst |", "|---|---|---|---|"]
    for name, unit in figures:
        numbers = [found[name] for found in ran]
        if len(numbers) >= 2:
            worst = max(numbers, key=abs)
            lines.append(f"| {name} ({unit}) | {statistics.fmean(numbers):+.4g} | {statistics.stdev(numbers):.4g} | {worst:+.4g} |")
        else:
            lines.append(f"| {name} ({unit}) | | | |")
    if args.bench == "comparator" and len(ran) >= 2:
        numbers = [found["offset_mv"] for found in ran]
        lines += ["", f"In LSB of {LSB_MV:.2f} mV at the input, sigma is {statistics.stdev(numbers) / LSB_MV:.2f} LSB"
                      f" and the worst sample {max(numbers, key=abs) / LSB_MV:+.2f} LSB."]
    if args.bench == "model" and ran:
        lowest = min((found["sndr_db"], sample) for sample, found in values.items() if found is not None)
        lines += ["", f"The worst column reads furthest from zero. For SNDR the worst is the lowest, {lowest[0]:.2f} dB in"
                      f" sample {lowest[1]}, and {sum(found['sndr_db'] < 53 for found in ran)} of {len(ran)} samples"
                      " that ran are below 53 dB. The highest spurs are"
                      f" {max(found['spur_nyquist_dbc'] for found in ran):.1f} dBc at fs/2 and"
                      f" {max(found['spur_image_dbc'] for found in ran):.1f} dBc at fs/2 - fin."]
    if failed:
        lines += ["", "A failed sample did not run or printed no figure, and is left out of the summary."]
    names = [name for name, _ in figures]
    lines += ["", "## Samples", "", "| sample | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for sample, found in values.items():
        cells = ["failed"] * len(names) if found is None else [f"{found[name]:+.4f}" for name in names]
        lines.append(f"| {sample} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--runs")
    parser.add_argument("--page")
    parser.add_argument("--cores", type=int, default=2, help="the -j of the signoff sim run, for the page")
    parser.add_argument("--design", default="the circuits as committed", help="which circuits the runs simulated")
    args = parser.parse_args(argv)
    args.runs = args.runs or f"build/sweep/{args.bench}"
    args.page = args.page or f"doc/sweeps/{args.bench}.md"
    if not (Path(args.runs) / "spec" / args.bench).is_dir():
        raise SystemExit(f"{args.runs} holds no {args.bench} runs: run '{command(args)}' first")
    values = collect(args, [name for name, _ in BENCHES[args.bench][2]])
    Path(args.page).parent.mkdir(parents=True, exist_ok=True)
    Path(args.page).write_text(page(args, values))
    failed = sum(found is None for found in values.values())
    print(f"{args.page}: {len(values) - failed} samples, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
