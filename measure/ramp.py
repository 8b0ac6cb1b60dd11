"""Sampling delay, gain and full scale of each channel from held samples of a piecewise ramp.

Each channel samples the input where it passes a known level with a known slope, once on a
rising and once on a falling slope. A held value is

    h = g * (level + slope * delay(level)) + offset + charge * sign(level) + ...

where the charge term is what the comparator's preamplifier pair, driven hard one way by the
held residue, puts on the top plates. The two samples of one level differ only by the slope,
so their difference gives the delay at that level, and their mean gives the gain, offset and
charge term from a fit over the levels. The array's step after each hold, every split half
moved, gives the DAC's reach; the conversion gain is the sampling gain over that reach.
"""

import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

HALVES = 255          # units of one side that move when every split half C8 to C1 moves
UNITS = 512           # C_total of one side, in units


@dataclasses.dataclass
class Channel:
    gain: float       # held differential over input differential
    offset: float     # V
    charge: float     # V, the preamplifier's input-charge term, signed with the level
    delays: dict      # level (V): sampling delay (s) after the nominal clock edge
    reach: float      # V, mean magnitude of the differential step of every split half

    @property
    def delay(self):
        return float(np.mean(list(self.delays.values())))

    @property
    def spread(self):
        return max(self.delays.values()) - min(self.delays.values())

    @property
    def conversion_gain(self):
        """Sampling gain over the DAC's reach in volts; times the ideal reach (2 vref 255/512) it is
        1 for a channel with no top-plate parasitic."""
        return self.gain / self.reach


def solve(levels, slopes, held, steps, settled=None):
    """One channel from its samples: input levels (V), slopes (V/s), held values (V) and the
    top-plate steps (V) of the whole array after each hold (None where the bench has no DAC
    step). The delays come from the held values; gain, offset and charge from the settled
    values where they are given, else from the held ones."""
    levels, slopes, held = (np.asarray(value, float) for value in (levels, slopes, held))
    settled = held if settled is None else np.asarray(settled, float)
    if settled.shape != held.shape:
        raise ValueError("held and settled values differ in length")
    if not levels.shape == slopes.shape == held.shape:
        raise ValueError("levels, slopes and held values differ in length")
    pairs, means = {}, {}
    for level, slope, value, final in zip(levels, slopes, held, settled):
        if slope == 0 or level == 0:
            raise ValueError("every sample needs a non-zero level and slope")
        pairs.setdefault(float(level), {})[np.sign(slope)] = (slope, value)
        means[float(level)] = means.get(float(level), 0.0) + 0.5 * final
    if any(len(pair) != 2 for pair in pairs.values()):
        raise ValueError("every level needs one rising and one falling sample")
    if len(pairs) < 4 or len({np.sign(level) for level in pairs}) < 2:
        raise ValueError("at least four levels of both signs are needed for gain, offset and charge")
    order = sorted(means)
    matrix = np.column_stack([order, np.ones(len(order)), np.sign(order)])
    (gain, offset, charge), *_ = np.linalg.lstsq(matrix, [means[level] for level in order], rcond=None)
    # the delays take the gain of the values whose differences they read
    firsts = [0.5 * (pairs[level][1][1] + pairs[level][-1][1]) for level in order]
    (first_gain, *_), *_ = np.linalg.lstsq(matrix, firsts, rcond=None)
    delays = {}
    for level, pair in pairs.items():
        (rising, high), (falling, low) = pair[1], pair[-1]
        delays[level] = (high - low) / (first_gain * (rising - falling))
    if steps is None:
        return Channel(float(gain), float(offset), float(charge), delays, float("nan"))
    steps = np.abs(np.asarray(steps, float))
    if not len(steps) or np.any(steps == 0):
        raise ValueError("a DAC step is missing or zero")
    return Channel(float(gain), float(offset), float(charge), delays, float(np.mean(steps)))


def track_constant(tracks, inputs, slopes):
    """Time constant of a channel's track (s) from its plates trailing a ramp of either slope:
    input - plate = slope * tau + a constant error."""
    tracks, inputs, slopes = (np.asarray(value, float) for value in (tracks, inputs, slopes))
    if not tracks.shape == inputs.shape == slopes.shape or not len(tracks):
        raise ValueError("track reads, inputs and slopes differ in length")
    if not (np.any(slopes > 0) and np.any(slopes < 0)):
        raise ValueError("the track reads need both slopes")
    matrix = np.column_stack([slopes, np.ones(len(slopes))])
    (tau, _), *_ = np.linalg.lstsq(matrix, inputs - tracks, rcond=None)
    if not tau > 0:
        raise ValueError(f"the plates lead the input (time constant {tau:.3g} s)")
    return float(tau)


def held_reads(values, levels, slope, channel, name, share):
    """(input, late, step) of each of a channel's samples: the input at its sampling instant,
    and the plates before and after the whole array's step, less the input that reached them
    through the off switches since the instant (share, as channels_of finds it)."""
    reads = []
    for index, (level, direction) in enumerate(SAMPLES):
        nominal = levels[level]
        try:
            late = values[f"late_{name}{index}"] - share * (values[f"in_late_{name}{index}"] - nominal)
            step = values[f"step_{name}{index}"] - share * (values[f"in_step_{name}{index}"] - nominal)
        except KeyError as missing:
            raise ValueError(f"the log has no {missing}") from None
        reads.append((nominal + direction * slope * channel.delays[nominal], late, step))
    return tuple(np.array(column) for column in zip(*reads))


def skew(first, second):
    """Largest difference of the channels' sampling instants over the levels both sampled, s.
    Positive where the second channel samples later."""
    common = sorted(set(first.delays) & set(second.delays))
    if not common:
        raise ValueError("the channels sampled no level in common")
    differences = [second.delays[level] - first.delays[level] for level in common]
    return max(differences, key=abs)


def gain_mismatch(first, second):
    """Relative difference of the channels' conversion gains, sampling and DAC together."""
    return first.conversion_gain / second.conversion_gain - 1


def full_scale(channel, vref):
    """The DAC's differential reach and the top-plate parasitic as a share of C_total.

    Every split half moves vref * 255/512 * C_total / (C_total + Cp) on each side, and the
    whole array reaches vref * 511/512 * C_total / (C_total + Cp) differentially.
    """
    attenuation = channel.reach / (2 * vref * HALVES / UNITS)
    return vref * (UNITS - 1) / UNITS * attenuation, 1 / attenuation - 1


# each channel's samples in order, level name and slope sign: the ramp bench's, and the front end's
SAMPLES = [("hi", 1), ("-hi", -1), ("mid", 1), ("-mid", -1), ("lo", 1), ("-lo", -1),
           ("hi", -1), ("-hi", 1), ("mid", -1), ("-mid", 1), ("lo", -1), ("-lo", 1)]
FRONT_SAMPLES = [("hi", 1), ("-hi", -1), ("lo", 1), ("-lo", -1), ("hi", -1), ("-hi", 1), ("lo", -1), ("-lo", 1)]


def read_log(path):
    """{name: value} of the 'name = number' lines that ngspice's measures print."""
    found = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)", path.read_text(), re.I):
        found[match[1].lower()] = float(match[2])
    return found


def deck_parameters(deck):
    """The levels and the slope that the deck's input passes at the sampling edges."""
    found = dict(re.findall(r"(?m)^\.param (hi|mid|lo|slope) = ([-+\d.e]+)", deck.read_text()))
    if not {"hi", "lo", "slope"} <= set(found):
        raise ValueError(f"{deck} does not set hi, lo and slope")
    levels = {name: float(found[name]) for name in ("hi", "mid", "lo") if name in found}
    levels |= {f"-{name}": -value for name, value in levels.items()}
    return levels, float(found["slope"])


def feedthrough(reads):
    """Share of the differential input that reaches the held top plates through the off
    switches, fitted over both channels' samples from two reads while the arrays stand still.
    The two channels are one mirrored layout, so they share it. Between the reads each held
    value also settles as the preamplifier's pair takes its charge, which grows with the
    held value, bends as the pair saturates and carries the residue's sign; those terms are
    fitted for each channel beside it.

    reads: for each channel (held, late, input at the held read, input at the late read)."""
    rows, moves = [], []
    for index, (held, late, input_held, input_late) in enumerate(reads):
        held = np.asarray(held, float)
        block = np.zeros((len(held), 1 + 3 * len(reads)))
        block[:, 0] = np.asarray(input_late, float) - np.asarray(input_held, float)
        block[:, 1 + 3 * index:4 + 3 * index] = np.column_stack([held, np.sign(held), held ** 3])
        rows.append(block)
        moves.append(np.asarray(late, float) - held)
    matrix = np.vstack(rows)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the input did not move between the two reads of the held value in a way that sets the feedthrough apart")
    (share, *_), *_ = np.linalg.lstsq(matrix, np.concatenate(moves), rcond=None)
    return float(share)


def channels_of(values, levels, slope, samples, stepped):
    """Each channel from the bench's measures. With stepped, the settled values and the
    array's steps are corrected for the input that moved through the off switches after
    sampling; the delays come from the first read, where the two samples of a level saw
    the same input."""
    read = {}
    for name in ("a", "b"):
        try:
            wanted = ("held", "late", "step", "in_held", "in_late", "in_step") if stepped else ("held",)
            read[name] = {what: np.array([values[f"{what}_{name}{index}"] for index in range(len(samples))])
                          for what in wanted}
            inputs = np.array([levels[level] for level, _ in samples])
        except KeyError as missing:
            raise ValueError(f"the log or the deck has no {missing}") from None
    slopes = [slope * direction for _, direction in samples]
    if not stepped:
        return {name: solve(inputs, slopes, got["held"], None) for name, got in read.items()}, None
    share = feedthrough([(got["held"], got["late"], got["in_held"], got["in_late"]) for got in read.values()])
    channels = {}
    for name, got in read.items():
        settled = got["late"] - share * (got["in_late"] - inputs)
        steps = got["step"] - got["late"] - share * (got["in_step"] - got["in_late"])
        channels[name] = solve(inputs, slopes, got["held"], steps, settled)
    return channels, share


def bottom_lags(values, name):
    """Input less the boot capacitor's bottom plate at each of a channel's sampling edges, V:
    of its two switches the one further from its input, with its sign."""
    lags = []
    for index in range(len(SAMPLES)):
        try:
            sides = [values[f"input_{side}{name}{index}"] - values[f"bottom_{side}{name}{index}"] for side in "pn"]
        except KeyError as missing:
            raise ValueError(f"the log has no {missing}") from None
        lags.append(max(sides, key=abs))
    return lags


def timing_figures(channels):
    """Skew and delays, printed by the ramp bench and the front end's own bench."""
    first, second = channels["a"], channels["b"]
    figures = {
        "skew_ps": abs(skew(first, second)) * 1e12,
        "skew_mean_ps": abs(second.delay - first.delay) * 1e12,
        "delay_spread_ps": max(first.spread, second.spread) * 1e12,
    }
    for name, channel in channels.items():
        figures[f"gain_{name}"] = channel.gain
        figures[f"offset_{name}_mv"] = channel.offset * 1e3
        figures[f"charge_{name}_mv"] = channel.charge * 1e3
        for level, delay in sorted(channel.delays.items()):
            figures[f"delay_{name}_{'m' if level < 0 else 'p'}{abs(level) * 1000:03.0f}_ps"] = delay * 1e12
    return figures


def front_figures(values, levels, slope):
    """The front end's bench: skew and delays from held samples alone."""
    return timing_figures(channels_of(values, levels, slope, FRONT_SAMPLES, stepped=False)[0])


def bench_figures(values, vref, levels, slope):
    """Skew, delay spread, gain mismatch, stress, full scale and the bottom plates' lag from the
    ramp bench's measures."""
    channels, coupling = channels_of(values, levels, slope, SAMPLES, stepped=True)
    stress = [value for name, value in values.items() if name.startswith("stress_")]
    junction = [value for name, value in values.items() if name.startswith("junction_")]
    if not stress or not junction:
        raise ValueError("the log has no stress or junction measures")
    span = [full_scale(channel, vref) for channel in channels.values()]
    figures = timing_figures(channels) | {
        "gain_mismatch_pct": abs(gain_mismatch(channels["a"], channels["b"])) * 100,
        "stress_v": max(stress),
        "forward_v": max(junction),
        "fullscale_v": min(volts for volts, _ in span),
        "cp_share": max(share for _, share in span),
    }
    for name, channel in channels.items():
        figures[f"conversion_gain_{name}"] = channel.conversion_gain * 2 * vref * HALVES / UNITS
    for name in channels:
        try:
            tracks = [values[f"track_{name}{index}"] for index in range(len(SAMPLES))]
            inputs = [values[f"in_track_{name}{index}"] for index in range(len(SAMPLES))]
        except KeyError as missing:
            raise ValueError(f"the log has no {missing}") from None
        tau = track_constant(tracks, inputs, [slope * direction for _, direction in SAMPLES])
        figures[f"bandwidth_{name}_mhz"] = 1 / (2 * np.pi * tau) / 1e6
    figures["feedthrough_ppm"] = coupling * 1e6
    for name in channels:
        lags = bottom_lags(values, name)
        for index, lag in enumerate(lags):
            figures[f"bottom_lag_{name}{index}_mv"] = lag * 1e3
        figures[f"bottom_lag_{name}_mv"] = max(lags, key=abs) * 1e3
    # full scale at the input: the DAC's reach over the sampling gain
    figures["input_fullscale_v"] = min(full_scale(channel, vref)[0] / channel.gain for channel in channels.values())
    return figures


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit("usage: python3 -m measure.ramp FOLDER [VREF]  (no VREF: the front end's bench)")
    folder = Path(argv[1])
    levels, slope = deck_parameters(folder / "run.sp")
    values = read_log(folder / "run.log")
    figures = bench_figures(values, float(argv[2]), levels, slope) if len(argv) == 3 else front_figures(values, levels, slope)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
