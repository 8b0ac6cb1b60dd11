"""Output words of the converter, read from the logic outputs written by wrdata."""

import numpy as np

WORD_PERIOD = 50e-9
BITS = 10


class WordError(ValueError):
    """The simulation output can't be read as words."""


def read_table(path, columns):
    """Time and the named columns of a wrdata file written as 'wrdata FILE v1 v2 ...'."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WordError(f"{path}: {error}") from None
    if raw.shape[1] != 2 * len(columns) or raw.shape[0] < 2:
        raise WordError(f"{path}: expected {2 * len(columns)} columns of time and value, found {raw.shape[1]} in {raw.shape[0]} rows")
    if not np.all(np.diff(raw[:, 0]) >= 0):
        raise WordError(f"{path}: time does not increase")
    return raw[:, 0], {name: raw[:, 2 * index + 1] for index, name in enumerate(columns)}


def columns():
    """The vectors that a deck writes, in order."""
    return ["qvalid", "qchannel"] + [f"q{bit}" for bit in range(BITS - 1, -1, -1)]


def decode(time, values, vdd):
    """Words as (time of the valid pulse, channel, word), read in the middle of each valid pulse."""
    threshold = vdd / 2
    high = values["qvalid"] > threshold
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    if high[0]:
        raise WordError("valid is high at the start of the record")
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    words = []
    for start in rises:
        after = falls[falls > start]
        if not len(after):
            break
        middle = 0.5 * (time[start] + time[after[0]])
        bits = [np.interp(middle, time, values[f"q{bit}"]) > threshold for bit in range(BITS - 1, -1, -1)]
        word = int("".join("1" if bit else "0" for bit in bits), 2)
        channel = int(np.interp(middle, time, values["qchannel"]) > threshold)
        edge = np.interp(threshold, values["qvalid"][start - 1:start + 1], time[start - 1:start + 1])
        words.append((float(edge), channel, word))
    return words


def stream_errors(words, first_time, end_time, tolerance=1e-9):
    """Words missing, repeated, out of channel order or off the 20 MS/s grid.

    The first word must be channel A's at first_time; every later word follows on the
    50 ns grid, alternating channels, up to end_time.
    """
    errors = 0
    expected = int(np.floor((end_time - first_time) / WORD_PERIOD + 1e-6)) + 1
    grid = first_time + WORD_PERIOD * np.arange(expected)
    matched = set()
    for when, channel, _ in words:
        slot = int(round((when - first_time) / WORD_PERIOD))
        if slot < 0 or slot >= expected or abs(when - grid[slot]) > tolerance:
            errors += 1
            continue
        if slot in matched:
            errors += 1
            continue
        matched.add(slot)
        if channel != slot % 2:
            errors += 1
    return errors + expected - len(matched)


def first_of_each(words):
    """The first word of channel A and of channel B."""
    found = {}
    for _, channel, word in words:
        found.setdefault(channel, word)
    if set(found) != {0, 1}:
        raise WordError(f"words of channels {sorted(found)} only")
    return found[0], found[1]
