"""Figures of the convert bench from the words and the input that its deck wrote.

Run after the deck: python3 -m measure.convert FOLDER VDD VREF
"""

import sys
from pathlib import Path

import numpy as np

from measure import fit, ramp, words

CLOCK = 1 / 240e6
FIRST_WORD = 24 * CLOCK          # channel A's first valid word leaves on the 24th rising edge
LATENCY = 21 * CLOCK             # from a sampling edge to the edge that marks its word valid
OUTPUT_DELAY = 0.5e-9


def sampling_instants(times):
    """The clock edge that sampled each word."""
    edges = np.round((np.asarray(times) - OUTPUT_DELAY) / CLOCK)
    return (edges - round(LATENCY / CLOCK)) * CLOCK


def figures(folder, vdd):
    time, values = words.read_table(folder / "words.txt", words.columns())
    found = words.decode(time, values, vdd)
    input_time, inputs = words.read_table(folder / "input.txt", ["inp", "inn"])
    first = FIRST_WORD + OUTPUT_DELAY
    errors = words.stream_errors(found, first, time[-1] - 5e-9)
    if len(found) < 5:
        raise words.WordError(f"only {len(found)} words, too few to fit")
    when = sampling_instants([word[0] for word in found])
    differential = np.interp(when, input_time, inputs["inp"] - inputs["inn"])
    error = fit.shared_gain_error(differential, [word[2] for word in found], [word[1] for word in found])
    return found, when, differential, error, errors


def power_mw(log, vdd, vref):
    """Analog supply and reference power from the deck's average currents, which flow out of their sources."""
    values = ramp.read_log(log)
    try:
        return -(values["ianalog"] * vdd + values["ireference"] * vref) * 1e3
    except KeyError as missing:
        raise words.WordError(f"{log} has no measure {missing}") from None


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: python3 -m measure.convert FOLDER VDD VREF")
    folder, vdd, vref = Path(argv[1]), float(argv[2]), float(argv[3])
    found, when, differential, error, errors = figures(folder, vdd)
    for (_, channel, word), instant, volts in zip(found, when, differential):
        print(f"word channel {'AB'[channel]} sampled {instant * 1e9:.2f} ns input {volts:+.5f} V code {word}")
    print(f"words = {len(found)}")
    print(f"fit_error_lsb = {error:.4f}")
    print(f"stream_errors = {errors}")
    print(f"power_mw = {power_mw(folder / 'run.log', vdd, vref):.4f}")


if __name__ == "__main__":
    main(sys.argv)
