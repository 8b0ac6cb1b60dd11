"""SNDR and interleaving spurs of a coherent tone in the interleaved output words.

Run on a file of one code per line: python3 -m measure.sndr FILE CYCLES
"""

import math
import operator
import sys
from dataclasses import dataclass

import numpy as np

CODES = 1024
SHORTEST = 16

# A coherent tone leaves its neighbouring bins at the noise floor. One that is 0.3 bin off
# puts -7 dBc next to the fundamental, and one that is 0.01 bin off puts -40 dBc there.
LEAKAGE_DBC = -40.0
# A noise bin is exponentially distributed, so it passes 30 times the median bin with a
# chance of about 1e-9. This keeps a low tone in white noise from reading as leakage.
FLOOR_FACTOR = 30.0


@dataclass(frozen=True)
class ToneFigures:
    sndr_db: float
    sfdr_db: float
    enob: float
    signal_dbfs: float
    spur_nyquist_dbc: float
    spur_image_dbc: float


def decibels(ratio):
    return 10 * math.log10(ratio) if ratio > 0 else -math.inf


def check_codes(codes):
    """The record as floats, or ValueError when it can't be a record of output codes."""
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the record holds entries that are not numbers") from None
    if values.ndim != 1:
        raise ValueError(f"the record must be one row of codes, not an array of shape {values.shape}")
    length = len(values)
    if length < SHORTEST or length & (length - 1):
        raise ValueError(f"record length {length} is not a power of two of at least {SHORTEST}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"the record holds {np.count_nonzero(~np.isfinite(values))} entries that are NaN or infinite")
    fractional = np.flatnonzero(np.abs(values - np.round(values)) > 1e-9)
    if len(fractional):
        raise ValueError(f"code {values[fractional[0]]} at word {fractional[0]} is not a whole number")
    outside = np.flatnonzero((values < 0) | (values > CODES - 1))
    if len(outside):
        raise ValueError(f"code {values[outside[0]]:.0f} at word {outside[0]} is outside 0 to {CODES - 1}")
    if np.ptp(values) == 0:
        raise ValueError(f"the record is constant at code {values[0]:.0f}")
    return values


def check_cycles(cycles, length):
    try:
        cycles = operator.index(cycles)
    except TypeError:
        raise ValueError(f"cycles {cycles!r} is not a whole number") from None
    if not 0 < cycles < length // 2:
        raise ValueError(f"{cycles} cycles is not inside 0 to {length // 2} for {length} words")
    if math.gcd(cycles, length) != 1:
        raise ValueError(f"{cycles} cycles and {length} words share a factor, so the tone repeats within the record")
    return cycles


def power_spectrum(values):
    """Mean-square power of each bin from DC to fs/2, which sum to the record's mean square."""
    length = len(values)
    power = np.abs(np.fft.rfft(values)) ** 2 / length**2
    power[1:-1] *= 2
    return power


def check_coherent(power, cycles):
    peak = 1 + int(np.argmax(power[1:]))
    if peak != cycles:
        raise ValueError(f"the largest bin is {peak}, not the tone's {cycles} cycles, so the record is not a coherent tone at those cycles")
    half = len(power) - 1
    neighbours = [index for index in (cycles - 1, cycles + 1) if 0 < index < half]
    leak = max(power[neighbours])
    floor = np.median(power[1:])
    if leak > power[cycles] * 10 ** (LEAKAGE_DBC / 10) and leak > FLOOR_FACTOR * floor:
        raise ValueError(f"the tone leaks {decibels(leak / power[cycles]):.1f} dBc into the next bin, so the record is not coherent")


def analyse(codes, cycles, full_scale=CODES):
    """Figures of a coherent tone of cycles periods in a record of interleaved codes.

    full_scale is the code span of a full-scale sine, peak to peak.
    """
    values = check_codes(codes)
    length = len(values)
    cycles = check_cycles(cycles, length)
    if not full_scale > 0:
        raise ValueError(f"full scale {full_scale} is not a positive span of codes")
    power = power_spectrum(values)
    check_coherent(power, cycles)

    half = length // 2
    signal = power[cycles]
    others = np.delete(power, [0, cycles])
    sndr_db = decibels(signal / others.sum())
    return ToneFigures(
        sndr_db=sndr_db,
        sfdr_db=decibels(signal / others.max()),
        enob=(sndr_db - 1.76) / 6.02,
        signal_dbfs=decibels(signal / (full_scale**2 / 8)),
        spur_nyquist_dbc=decibels(power[half] / signal),
        spur_image_dbc=decibels(power[half - cycles] / signal),
    )


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m measure.sndr FILE CYCLES")
    try:
        codes = np.loadtxt(argv[1], ndmin=1)
    except (OSError, ValueError) as error:
        raise ValueError(f"{argv[1]}: {error}") from None
    try:
        cycles = int(argv[2])
    except ValueError:
        raise ValueError(f"cycles {argv[2]!r} is not a whole number") from None
    result = analyse(codes, cycles)
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"spur_nyquist_dbc = {result.spur_nyquist_dbc:.3f}")
    print(f"spur_image_dbc = {result.spur_image_dbc:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    print(f"enob = {result.enob:.3f}")
    print(f"signal_dbfs = {result.signal_dbfs:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ValueError as error:
        print(f"sndr failed: {error}", file=sys.stderr)
        sys.exit(1)
