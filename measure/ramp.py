"""Sampling delay and gain of each channel from held samples of a piecewise ramp.

Each sample is taken where the input passes a known level with a known slope. A held
value is h = g * (level + slope * delay) + offset + charge * sign(level): while the
comparator's preamplifier is on and driven hard one way, its input pair holds a charge
that depends only on the sign of the residue. Samples on rising and falling slopes at
two levels of one sign and one of the other give the gain g, the delay, the offset and
that charge term apart.
"""

import dataclasses

import numpy as np


@dataclasses.dataclass
class Channel:
    gain: float      # held differential over input differential
    delay: float     # s, sampling instant after the nominal clock edge
    offset: float    # V
    dac_step: float  # V, magnitude of the top-plate step of the C8 move


def solve(levels, slopes, held, dac_steps):
    """One channel from its samples: nominal input levels (V), slopes (V/s), held values (V)."""
    levels, slopes, held = (np.asarray(value, float) for value in (levels, slopes, held))
    if not levels.shape == slopes.shape == held.shape:
        raise ValueError("levels, slopes and held values differ in length")
    if len(levels) < 3:
        raise ValueError("three samples at least are needed for gain, delay and offset")
    columns = [levels, slopes, np.ones_like(levels)]
    if len(levels) >= 4:
        columns.append(np.sign(levels))
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the samples need both slope directions and enough levels of each sign")
    (gain, gain_delay, offset, *_), *_ = np.linalg.lstsq(matrix, held, rcond=None)
    steps = np.abs(np.asarray(dac_steps, float))
    if not len(steps) or np.any(steps == 0):
        raise ValueError("a DAC step is missing or zero")
    return Channel(gain, gain_delay / gain, offset, float(np.mean(steps)))


def skew(first, second):
    """Sampling instant of the second channel after the first's, s."""
    return second.delay - first.delay


def gain_mismatch(first, second):
    """Relative difference of the channels' conversion gains, sampling and DAC together."""
    return (first.gain / first.dac_step) / (second.gain / second.dac_step) - 1


def full_scale(channel, vref):
    """The DAC's differential reach and the top-plate parasitic as a share of C_total.

    The C8 halves move vref * 256/512 * C_total / (C_total + Cp) differentially, and the
    whole array reaches vref * 511/512 * C_total / (C_total + Cp).
    """
    attenuation = 2 * channel.dac_step / vref
    return vref * 511 / 512 * attenuation, 1 / attenuation - 1


# the ramp bench's samples: channel, sampling edge, level (+-v0 or -v1), slope sign
SAMPLES = [("a", 4, "v0", 1), ("a", 10, "-v0", -1), ("a", 16, "v0", -1), ("a", 22, "-v1", 1),
           ("b", 7, "v0", 1), ("b", 13, "-v0", -1), ("b", 19, "v0", -1), ("b", 25, "-v1", 1)]


def read_log(path):
    """{name: value} of the 'name = number' lines that ngspice's measures print."""
    import re
    found = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:e[-+]?\d+)?)", path.read_text(), re.I):
        found[match[1].lower()] = float(match[2])
    return found


def deck_parameters(deck):
    """The levels and the slope that the deck's input passes at the sampling edges."""
    import re
    found = dict(re.findall(r"(?m)^\.param (v0|v1|slope) = ([-+\d.e]+)", deck.read_text()))
    if set(found) != {"v0", "v1", "slope"}:
        raise ValueError(f"{deck} does not set v0, v1 and slope")
    return {"v0": float(found["v0"]), "-v0": -float(found["v0"]), "-v1": -float(found["v1"])}, float(found["slope"])


def bench_figures(values, vref, levels, slope):
    """Skew, gain mismatch, stress and full scale from the ramp bench's measures."""
    channels = {}
    for name in ("a", "b"):
        rows = [row for row in SAMPLES if row[0] == name]
        try:
            held = [values[f"held_{name}{edge}"] for _, edge, _, _ in rows]
            steps = [values[f"step_{name}{edge}"] - values[f"held_{name}{edge}"] for _, edge, _, _ in rows]
        except KeyError as missing:
            raise ValueError(f"the log has no measure {missing}") from None
        channels[name] = solve([levels[level] for _, _, level, _ in rows],
                               [slope * direction for _, _, _, direction in rows], held, steps)
    stress = [value for name, value in values.items() if name.startswith("stress_")]
    junction = [value for name, value in values.items() if name.startswith("junction_")]
    if not stress or not junction:
        raise ValueError("the log has no stress or junction measures")
    span = [full_scale(channel, vref) for channel in channels.values()]
    return {
        "skew_ps": abs(skew(channels["a"], channels["b"])) * 1e12,
        "gain_mismatch_pct": abs(gain_mismatch(channels["a"], channels["b"])) * 100,
        "stress_v": max(stress),
        "forward_v": max(junction),
        "fullscale_v": min(volts for volts, _ in span),
        "cp_share": max(share for _, share in span),
        "delay_a_ps": channels["a"].delay * 1e12,
        "delay_b_ps": channels["b"].delay * 1e12,
        "offset_a_mv": channels["a"].offset * 1e3,
        "offset_b_mv": channels["b"].offset * 1e3,
    }


def main(argv):
    from pathlib import Path
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m measure.ramp FOLDER VREF")
    folder = Path(argv[1])
    levels, slope = deck_parameters(folder / "run.sp")
    for name, value in bench_figures(read_log(folder / "run.log"), float(argv[2]), levels, slope).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    import sys
    main(sys.argv)
