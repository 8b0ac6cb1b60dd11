"""tone bench: the whole converter on transistors and the real-number model on one coherent tone,
at the same 64 sampling instants, on this corner's block runs and mismatch draw.

A record is 19 cycles in 64 words at -1 dBFS of the full scale that the ramp bench measures
here. The transistors convert it in eight runs of ten words, each from reset: a run's first two
words are dropped, and its tone is shifted so that the other eight are record samples 8r to
8r + 7. The model converts the same record in one run, with its noise terms at zero as no
transient carries noise, and both leave the offset pins at 0.

python3 benches/tone.py                 the bench, run by signoff
python3 benches/tone.py page ...        its page under doc/tone, from a finished run
"""

import argparse
import json
import math
import os
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model, whole  # noqa: E402
from measure import sndr, words  # noqa: E402
from measure.convert import CLOCK, FIRST_WORD, LATENCY, OUTPUT_DELAY  # noqa: E402

CYCLES, LENGTH = 19, 64
RUNS, RUN_WORDS, DROPPED = 8, 10, 2
KEPT = RUN_WORDS - DROPPED
FREQUENCY = CYCLES / LENGTH / words.WORD_PERIOD
LISTED_DBC = -75.0

# Sampling edges at their clock's 50% point, where the ramp bench takes the delays that the model
# adds. The deck's clock source starts its first rise at one period and reaches 50% 25 ps later,
# and channel A samples on its third rising edge. The model's time starts at its first rising
# edge and it releases reset on the third, so A first samples four periods later.
SOURCE_EDGE = 25e-12
FIRST_SAMPLE = FIRST_WORD - LATENCY + SOURCE_EDGE
MODEL_FIRST_SAMPLE = 4 * CLOCK

STOP = FIRST_WORD + OUTPUT_DELAY + (RUN_WORDS - 1) * words.WORD_PERIOD + 2 * CLOCK
RUN_MINUTES = 60

# The model runs at the model bench's fixed phase. The record's phase at its first sample
# follows, and each transistor run takes it shifted by its place in the record.
RECORD_PHASE = model.TONE_PHASE + 2 * math.pi * FREQUENCY * (MODEL_FIRST_SAMPLE + DROPPED * words.WORD_PERIOD)


def run_phase(run):
    """Phase at t = 0 of run r's tone, in radians."""
    start = FIRST_SAMPLE + DROPPED * words.WORD_PERIOD - run * KEPT * words.WORD_PERIOD
    return RECORD_PHASE - 2 * math.pi * FREQUENCY * start


def body(run, amplitude, folder):
    degrees = math.degrees(run_phase(run)) % 360
    vectors = " ".join(f"v({name})" for name in words.columns())
    return f"""{whole.offset_sources(0, 0)}
vinp_src inp_src 0 sin({{vcm}} {amplitude / 2:.9f} {FREQUENCY:.9e} 0 0 {degrees:.9f})
vinn_src inn_src 0 sin({{vcm}} {-amplitude / 2:.9f} {FREQUENCY:.9e} 0 0 {degrees:.9f})
.save {vectors}
.control
set num_threads=1
tran 20p {STOP:.6e} 0 {whole.MAX_STEP}
wrdata {folder}/words.txt {vectors}
rusage all
.endc"""


def kept_words(found, run):
    """A run's words after the dropped ones, or WordError if any is missing, late or out of turn."""
    last = FIRST_WORD + OUTPUT_DELAY + (RUN_WORDS - 1) * words.WORD_PERIOD
    errors = words.stream_errors(found, FIRST_WORD + OUTPUT_DELAY, last)
    if errors or len(found) != RUN_WORDS:
        raise words.WordError(f"run {run}: {len(found)} words of {RUN_WORDS} with {errors} off the stream")
    kept = found[DROPPED:]
    if kept[0][1] != 0:
        raise words.WordError(f"run {run}: the first kept word is channel B's")
    return [word for _, _, word in kept]


COST = {"points": r"Transient timepoints\s*=\s*(\d+)", "iterations": r"Transient iterations\s*=\s*(\d+)",
        "seconds": r"Transient analysis time\s*=\s*([\d.eE+-]+)"}


def cost(log, what):
    found = {name: re.search(pattern, log) for name, pattern in COST.items()}
    missing = [name for name, match in found.items() if not match]
    if missing:
        raise whole.SimulationError(f"{what}: the log holds no rusage line for {', '.join(missing)}")
    return {name: float(match[1]) for name, match in found.items()}


def convert(run, amplitude, top, vdd, started=None):
    folder = top / f"run{run}"
    log = whole.run_batch(folder, f"* tone: run {run}", body(run, amplitude, folder), RUN_MINUTES, started)
    time, values = words.read_table(folder / "words.txt", words.columns())
    return kept_words(words.decode(time, values, vdd), run), cost(log, str(folder))


def model_record(top, blocks_run, amplitude):
    """The model's codes at the record's instants, noiseless and untrimmed."""
    params = top / "model.params"
    terms = model.parameters(params, *blocks_run)
    for name in ("a", "b"):
        terms[f"{name}_comparator_noise_v"] = 0.0
        terms[f"{name}_ktc_noise_v"] = 0.0
    params.write_text("".join(f"{key} {value:.9e}\n" for key, value in terms.items()))
    total = LENGTH + DROPPED
    codes_a, codes_b = model.run_model(params, top / "model.txt", total, amplitude=amplitude, frequency=FREQUENCY)
    record = np.empty(total)
    record[0::2], record[1::2] = codes_a, codes_b
    return record[DROPPED:]


def spur_bins(cycles=CYCLES, length=LENGTH):
    """{bin: name} of harmonics 2 to 5 folded, the interleaving image and the offset spur at fs/2."""
    half = length // 2
    named = {}
    for order in range(2, 6):
        place = order * cycles % length
        named.setdefault(min(place, length - place), []).append(f"harmonic {order}")
    named.setdefault(half - cycles, []).append("image fs/2 - fin")
    named.setdefault(half, []).append("offset fs/2")
    return {place: ", ".join(names) for place, names in sorted(named.items())}


def tone_figures(record):
    """SNDR, SFDR with its bin, and the level of every named spur, in dB and dBc."""
    result = sndr.analyse(record, CYCLES)
    power = sndr.power_spectrum(sndr.check_codes(record))
    others = np.delete(np.arange(len(power)), [0, CYCLES])
    largest = int(others[np.argmax(power[others])])
    spurs = {place: sndr.decibels(power[place] / power[CYCLES]) for place in spur_bins()}
    # the channels' offset difference, which the tester's trim takes out, lands at fs/2 alone
    untrimmed = np.delete(power, [0, CYCLES, LENGTH // 2])
    return {"sndr_db": result.sndr_db, "sfdr_db": result.sfdr_db, "sfdr_bin": largest,
            "sndr_trimmed_db": sndr.decibels(power[CYCLES] / untrimmed.sum()),
            "signal_dbfs": result.signal_dbfs, "spurs_dbc": spurs}


def listed(transistors, modelled):
    """Named spur bins above LISTED_DBC on either side."""
    return [place for place in spur_bins()
            if max(transistors["spurs_dbc"][place], modelled["spurs_dbc"][place]) > LISTED_DBC]


def level(value, digits=2):
    return f"{value:.{digits}f}" if math.isfinite(value) else "no power"


def difference(model_value, transistor_value):
    if math.isfinite(model_value) and math.isfinite(transistor_value):
        return f"{model_value - transistor_value:+.2f}"
    return "-"


def report_lines(result):
    """The bench's printed figures, model figures prefixed model_."""
    lines = [f"tone: {FREQUENCY / 1e6:.4f} MHz, {result['amplitude_v']:.4f} V peak, "
             f"full scale +-{result['fullscale_v']:.4f} V"]
    for sample, (ours, theirs) in enumerate(zip(result["transistors"], result["model"])):
        lines.append(f"sample {sample:2d} {'AB'[sample % 2]}: transistors {ours:4d} model {theirs:4d} ({theirs - ours:+d})")
    spurs = spur_bins()
    for side, prefix in (("transistors", ""), ("model", "model_")):
        figures = result[f"{side}_figures"]
        lines.append(f"{prefix}sndr_db = {figures['sndr_db']:.3f}")
        lines.append(f"{prefix}sfdr_db = {figures['sfdr_db']:.3f}")
        lines.append(f"{prefix}sndr_trimmed_db = {figures['sndr_trimmed_db']:.3f}")
        for place, value in figures["spurs_dbc"].items():
            name = f"{prefix}spur_bin{place}_dbc"
            # a bin can be exactly empty in a record of whole codes
            empty = f"{name}: the bin holds no power ({spurs[place]})"
            lines.append(f"{name} = {value:.2f}" if math.isfinite(value) else empty)
    codes = np.array(result["model"]) - np.array(result["transistors"])
    lines.append(f"code_difference_max_lsb = {np.max(np.abs(codes)):.0f}")
    lines.append(f"code_difference_rms_lsb = {np.sqrt(np.mean(codes ** 2)):.3f}")
    return lines


def main():
    top, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    jobs = int(os.environ.get("TONE_JOBS", "1"))
    if jobs < 1:
        raise ValueError(f"TONE_JOBS={jobs}: at least one run at a time")

    def block(job, started):
        return model.run_block(job, top / "blocks", vref, started)

    # the ramp run first, for the full scale
    first = model.block_jobs(search_too=False)[0]
    (ramp_run,) = whole.run_all([first], block, extra=0)
    fullscale = ramp_run[2]["input_fullscale_v"]
    amplitude = fullscale * 10 ** (model.BACKOFF_DB / 20)

    # transistor runs, then the model's other block runs beside them
    others = model.block_jobs(search_too=False)[1:]
    queue = [("tone", run) for run in range(RUNS)] + [("block", job) for job in others]

    def work(job, started):
        kind, what = job
        if kind == "block":
            return block(what, started)
        return convert(what, amplitude, top, vdd, started)

    results = whole.run_all(queue, work, first_done=True, extra=jobs - 1)
    runs, blocks_run = results[:RUNS], [ramp_run, *results[RUNS:]]
    transistors = [code for codes, _ in runs for code in codes]
    for run, (_, spent) in enumerate(runs):
        print(f"run {run}: {spent['points']:.0f} time points, {spent['iterations']:.0f} iterations, "
              f"{spent['seconds']:.1f} s of transient")

    modelled = model_record(top, blocks_run, amplitude)
    result = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "seed": os.environ.get("SIGNOFF_SEED", ""),
              "fullscale_v": fullscale, "amplitude_v": amplitude, "frequency_hz": FREQUENCY,
              "transistors": transistors, "model": [int(code) for code in modelled],
              "transistors_figures": tone_figures(transistors), "model_figures": tone_figures(modelled),
              "run_cost": [spent for _, spent in runs]}
    (top / "tone.json").write_text(json.dumps(result, indent=1))
    (top / "record.txt").write_text("".join(f"{sample} {'AB'[sample % 2]} {ours} {theirs}\n"
                                            for sample, (ours, theirs) in enumerate(zip(transistors, result["model"]))))
    print("\n".join(report_lines(result)))
    print(whole.cpu_line())


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=100)


def page_text(result, args):
    transistors, modelled = result["transistors_figures"], result["model_figures"]
    spurs = spur_bins()
    which = f"{args.corner}" + (f", mismatch sample {args.sample}" if args.sample else " without mismatch")
    codes = np.array(result["model"]) - np.array(result["transistors"])
    target = f"make tone CORNER={args.corner} SAMPLE={args.sample} JOBS={args.jobs}"
    page = (f"python3 benches/tone.py page --corner {args.corner} --sample {args.sample} --jobs {args.jobs} "
            f"--runs {args.runs} --signoff '{args.signoff}' --design '{args.design}'")
    peak = result["amplitude_v"] / result["fullscale_v"] * sndr.CODES / 2
    lines = [
        f"# Tone on transistors and on the model, {which}",
        "",
        paragraph(f"""The tone bench (`benches/tone.py`) converts one coherent tone of {CYCLES} cycles in
            {LENGTH} words ({FREQUENCY / 1e6:.4f} MHz at 20 MS/s, {result['amplitude_v']:.4f} V peak, -1 dBFS
            of the ramp bench's full scale of +-{result['fullscale_v']:.4f} V) on the whole converter on
            transistors and on the real-number model, at the same sampling instants. The transistor record
            is eight runs of ten words, each from reset with its first two words dropped and its tone
            shifted so that the rest are eight consecutive samples of the record. The model converts the
            same record from this corner's block runs, as the model bench takes them, with its noise terms
            at zero, since the transient has no noise. Both leave the offset pins at 0, so in a mismatch
            sample the channels' offset difference stands at fs/2, which the tester's trim would take
            out; the SNDR without that bin stands beside the whole one. The simulations ran
            on the schematic of {args.design}."""),
        "",
        f"The page was made by `{target}`, which runs",
        "",
        "```",
        args.signoff,
        page,
        "```",
        "",
        "## Figures",
        "",
        paragraph("""Spurs are in dBc, harmonics folded into the first Nyquist zone. The difference is the
            model's figure less the transistors'."""),
        "",
        "| figure | transistors | model | difference |",
        "|---|---|---|---|",
        f"| SNDR (dB) | {transistors['sndr_db']:.2f} | {modelled['sndr_db']:.2f} | "
        f"{modelled['sndr_db'] - transistors['sndr_db']:+.2f} |",
        f"| SNDR without fs/2, the offset that the trim takes out (dB) | {transistors['sndr_trimmed_db']:.2f} | "
        f"{modelled['sndr_trimmed_db']:.2f} | {modelled['sndr_trimmed_db'] - transistors['sndr_trimmed_db']:+.2f} |",
        f"| SFDR (dB) | {transistors['sfdr_db']:.2f} (bin {transistors['sfdr_bin']}) | "
        f"{modelled['sfdr_db']:.2f} (bin {modelled['sfdr_bin']}) | {modelled['sfdr_db'] - transistors['sfdr_db']:+.2f} |",
    ]
    shown = listed(transistors, modelled)
    for place in shown:
        ours, theirs = transistors["spurs_dbc"][place], modelled["spurs_dbc"][place]
        lines.append(f"| {spurs[place]} (bin {place}) | {level(ours)} | {level(theirs)} | {difference(theirs, ours)} |")
    quiet = [f"{spurs[place]} (bin {place})" for place in spurs if place not in shown]
    notes = f"Below {LISTED_DBC:.0f} dBc on both sides: {', '.join(quiet)}. " if quiet else ""
    notes += f"""Word by word, the model's codes differ from the transistors' by {np.max(np.abs(codes)):.0f} LSB
        at most and {np.sqrt(np.mean(codes ** 2)):.2f} LSB rms. In a record this short a spur of
        {LISTED_DBC:.0f} dBc is {peak * 10 ** (LISTED_DBC / 20):.3f} LSB peak, and one word that differs by
        one code moves a bin by up to {2 / LENGTH:.3f} LSB, so a few such words move a spur by several dB."""
    lines += ["", paragraph(notes), "", "## Codes", "",
              "| sample | channel | transistors | model | difference |",
              "|---|---|---|---|---|"]
    for sample, (ours, theirs) in enumerate(zip(result["transistors"], result["model"])):
        lines.append(f"| {sample} | {'AB'[sample % 2]} | {ours} | {theirs} | {theirs - ours:+d} |")
    return "\n".join(lines) + "\n"


def run_folder(args):
    name = args.corner if not args.sample else f"{args.corner}_sample_{args.sample}"
    return Path(args.runs) / "spec" / "tone" / name


def write_page(args):
    folder = run_folder(args)
    source = folder / "tone.json"
    if not source.is_file():
        raise ValueError(f"{source} is missing: the tone run did not finish")
    result = json.loads(source.read_text())
    for side in ("transistors", "model"):
        result[f"{side}_figures"] = tone_figures(result[side])
    page = Path(args.page or f"doc/tone/{folder.name.replace('_sample_', '_sample')}.md")
    page.parent.mkdir(parents=True, exist_ok=True)
    page.write_text(page_text(result, args))
    print(f"{page}: SNDR {result['transistors_figures']['sndr_db']:.2f} dB on transistors, "
          f"{result['model_figures']['sndr_db']:.2f} dB on the model")


def page_arguments(argv):
    parser = argparse.ArgumentParser(prog="benches/tone.py page")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--sample", type=int, default=0)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--design", required=True)
    parser.add_argument("--signoff", required=True, help="the signoff command that made the runs")
    parser.add_argument("--page")
    return parser.parse_args(argv)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["page"]:
            write_page(page_arguments(sys.argv[2:]))
        else:
            main()
    except (whole.SimulationError, words.WordError, model.ModelError, ValueError, KeyError) as error:
        print(f"tone failed: {error!r}", file=sys.stderr)
        sys.exit(1)
