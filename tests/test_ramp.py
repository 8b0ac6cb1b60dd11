import re
from pathlib import Path

import numpy as np
import pytest

from measure import ramp

SLOPE = 0.05e9          # V/s, differential
VREF = 0.8
LEVELS = {"hi": 0.68, "-hi": -0.68, "mid": 0.34, "-mid": -0.34, "lo": 0.02, "-lo": -0.02}


def samples(gain=1.0, delay=0.0, offset=0.0, charge=0.0):
    """The bench's twelve samples of one channel; delay is a number or a function of the level."""
    levels = np.array([LEVELS[name] for name, _ in ramp.SAMPLES])
    slopes = np.array([SLOPE * direction for _, direction in ramp.SAMPLES])
    delays = np.array([delay(level) if callable(delay) else delay for level in levels])
    held = gain * (levels + slopes * delays) + offset + charge * np.sign(levels)
    return levels, slopes, held


def array_steps(weights=None, attenuation=1 / 1.06):
    """Top-plate steps of every split half, from the halves' weights in units (C8 first)."""
    weights = [128, 64, 32, 16, 8, 4, 2, 1] if weights is None else weights
    step = 2 * VREF * sum(weights) / ramp.UNITS * attenuation
    return [step] * len(ramp.SAMPLES)


def test_recovers_gain_offset_charge_and_delays():
    def delay(level):
        return 12e-12 + 30e-12 * (level < 0.1)
    channel = ramp.solve(*samples(0.985, delay, 3e-3, -4e-3), array_steps())
    assert channel.gain == pytest.approx(0.985, rel=1e-9)
    assert channel.offset == pytest.approx(3e-3, rel=1e-6)
    assert channel.charge == pytest.approx(-4e-3, rel=1e-6)
    assert channel.delays[0.68] == pytest.approx(12e-12, rel=1e-6)
    assert channel.delays[-0.34] == pytest.approx(42e-12, rel=1e-6)
    assert channel.spread == pytest.approx(30e-12, rel=1e-6)


def test_skew_sign_size_and_worst_level():
    early = ramp.solve(*samples(delay=5e-12), array_steps())
    late = ramp.solve(*samples(delay=15e-12), array_steps())
    assert ramp.skew(early, late) == pytest.approx(10e-12, rel=1e-6)
    assert ramp.skew(late, early) == pytest.approx(-10e-12, rel=1e-6)
    # one level 25 ps late in the second channel: the worst level counts, in either order
    bent = ramp.solve(*samples(delay=lambda level: 5e-12 + 25e-12 * (level == 0.02)), array_steps())
    assert ramp.skew(early, bent) == pytest.approx(25e-12, rel=1e-6)
    assert ramp.skew(bent, early) == pytest.approx(-25e-12, rel=1e-6)


def test_charge_and_offset_stay_out_of_gain_and_delay():
    plain = ramp.solve(*samples(delay=5e-12), array_steps())
    charged = ramp.solve(*samples(delay=5e-12, offset=8e-3, charge=-12e-3), array_steps())
    assert charged.gain == pytest.approx(1.0, rel=1e-9)
    assert ramp.skew(plain, charged) == pytest.approx(0, abs=1e-16)


def test_gain_mismatch_covers_sampling_and_dac():
    first = ramp.solve(*samples(1.000), array_steps())
    second = ramp.solve(*samples(0.998), array_steps())
    assert ramp.gain_mismatch(first, second) * 100 == pytest.approx(0.2004, rel=1e-3)
    # an array that reaches 0.2% further lowers the conversion gain by the same share
    third = ramp.solve(*samples(1.000), [step * 1.002 for step in array_steps()])
    assert ramp.gain_mismatch(first, third) * 100 == pytest.approx(0.2, rel=1e-3)


def test_one_bit_off_reads_as_the_arrays_share():
    """C8's halves 1% heavy move the whole array's reach by 128/255 of 1%, not by 1%."""
    nominal = ramp.solve(*samples(), array_steps())
    heavy = ramp.solve(*samples(), array_steps([128 * 1.01, 64, 32, 16, 8, 4, 2, 1]))
    assert ramp.gain_mismatch(heavy, nominal) * 100 == pytest.approx(-100 * 1.28 / 256.28, rel=1e-6)
    light = ramp.solve(*samples(), array_steps([128, 64, 32, 16, 8, 4, 2, 1 * 0.99]))
    assert abs(ramp.gain_mismatch(light, nominal)) * 100 < 0.005


def test_full_scale_and_parasitic_share():
    cp = 0.045
    channel = ramp.solve(*samples(0.98), array_steps(attenuation=1 / (1 + cp)))   # the sampling gain does not enter
    span, share = ramp.full_scale(channel, VREF)
    assert span == pytest.approx(VREF * 511 / 512 / (1 + cp), rel=1e-9)
    assert share == pytest.approx(cp, rel=1e-9)


def test_bad_samples_fail():
    levels, slopes, held = samples()
    with pytest.raises(ValueError):
        ramp.solve(levels[:11], slopes[:11], held[:11], array_steps())     # a level without its falling sample
    with pytest.raises(ValueError):
        ramp.solve(levels, np.abs(slopes), held, array_steps())            # no falling slope at all
    with pytest.raises(ValueError):
        ramp.solve(np.abs(levels)[:6], slopes[:6], held[:6], array_steps())  # one sign only
    with pytest.raises(ValueError):
        ramp.solve(levels, slopes, held, [])
    with pytest.raises(ValueError):
        ramp.solve(levels, slopes, held, [0.0] * 12)


TRACK = {"a": 100e-12, "b": 150e-12}     # s, the track's time constant


def logged(delays, coupling=0.0, reach=0.75):
    """The bench's measures of both channels. After each sample the input waits at the far
    end (held read), moves on (late read) and reaches the next level (step read); the held
    plates see coupling times each move, and channel B's moves differ from A's. Between the
    two reads each held value also settles as the preamplifier's pair draws its charge."""
    values = {"stress_x": 1.25, "stress_y": 1.31, "junction_x": -0.2, "junction_y": 0.05}
    for name, delay, sign in (("a", delays[0], 1), ("b", delays[1], -1)):
        levels, _, held = samples(delay=delay)
        for index, (level, value) in enumerate(zip(levels, held)):
            far = np.sign(level) * 0.76 * sign
            late, following = 0.5 * far + 0.2 * level * abs(level), -level * sign
            first = value + coupling * (far - level)
            settling = -0.02 * first + 1e-3 * np.sign(first) + 0.01 * first ** 3
            values[f"in_held_{name}{index}"], values[f"in_late_{name}{index}"] = far, late
            values[f"in_step_{name}{index}"] = following
            slope = SLOPE * ramp.SAMPLES[index][1]
            values[f"in_track_{name}{index}"] = level - 0.5e-9 * slope
            values[f"track_{name}{index}"] = level - 0.5e-9 * slope - slope * TRACK[name] + 2e-4
            values[f"held_{name}{index}"] = first
            values[f"late_{name}{index}"] = value + settling + coupling * (late - level)
            values[f"step_{name}{index}"] = value + settling - np.sign(value) * reach + coupling * (following - level)
            values[f"input_p{name}{index}"], values[f"input_n{name}{index}"] = 0.65 + level / 2, 0.65 - level / 2
            values[f"bottom_p{name}{index}"] = values[f"input_p{name}{index}"] - 0.01
            values[f"bottom_n{name}{index}"] = values[f"input_n{name}{index}"] - 0.02 * sign
    return values


def test_bench_figures_from_logged_measures(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param hi = 0.68                    ; level\n.param mid = 0.34\n.param lo = 0.02\n"
                    ".param slope = 0.05e9\n")
    levels, slope = ramp.deck_parameters(deck)
    assert levels == LEVELS and slope == 0.05e9
    values = logged((0.0, 10e-12))
    figures = ramp.bench_figures(values, VREF, levels, slope)
    assert figures["skew_ps"] == pytest.approx(10, rel=1e-6)
    assert figures["delay_spread_ps"] == pytest.approx(0, abs=1e-6)
    assert figures["gain_mismatch_pct"] == pytest.approx(0, abs=1e-5)
    assert figures["delay_b_m340_ps"] == pytest.approx(10, rel=1e-6)
    assert figures["stress_v"] == 1.31 and figures["forward_v"] == 0.05
    assert figures["bandwidth_a_mhz"] == pytest.approx(1 / (2 * np.pi * 100e-12) / 1e6, rel=1e-6)
    assert figures["bandwidth_b_mhz"] == pytest.approx(1 / (2 * np.pi * 150e-12) / 1e6, rel=1e-6)
    del values["held_b3"]
    with pytest.raises(ValueError, match="held_b3"):
        ramp.bench_figures(values, VREF, levels, slope)
    deck.write_text("* no parameters\n")
    with pytest.raises(ValueError):
        ramp.deck_parameters(deck)


def test_track_constant_from_both_slopes():
    slopes = np.array([1, -1, 1, -1]) * SLOPE
    inputs = np.array([0.3, 0.3, -0.5, -0.5])
    assert ramp.track_constant(inputs - slopes * 80e-12 - 1e-3, inputs, slopes) == pytest.approx(80e-12, rel=1e-6)
    # plates ahead of the input, one slope only, and a short list fail
    with pytest.raises(ValueError, match="lead"):
        ramp.track_constant(inputs + slopes * 80e-12, inputs, slopes)
    with pytest.raises(ValueError, match="both slopes"):
        ramp.track_constant(inputs, inputs, np.abs(slopes))
    with pytest.raises(ValueError):
        ramp.track_constant(inputs[:3], inputs, slopes)


def test_feedthrough_stays_out_of_gain_and_skew():
    """1.2e-3 of the input through the off switches, with the input moving differently after
    each channel's samples: uncorrected it reads 0.35% of gain mismatch."""
    figures = ramp.bench_figures(logged((5e-12, 5e-12), coupling=1.2e-3), VREF, LEVELS, SLOPE)
    assert figures["feedthrough_ppm"] == pytest.approx(1200, rel=1e-6)
    assert figures["gain_mismatch_pct"] < 0.01
    assert figures["skew_ps"] == pytest.approx(0, abs=1e-6)
    values = logged((5e-12, 5e-12), coupling=1.2e-3)
    for name in "ab":
        for index in range(len(ramp.SAMPLES)):
            values[f"in_late_{name}{index}"] = values[f"in_held_{name}{index}"]
    with pytest.raises(ValueError, match="did not move"):
        ramp.bench_figures(values, VREF, LEVELS, SLOPE)


def test_front_end_figures_need_no_dac_step():
    levels = {"hi": 0.68, "-hi": -0.68, "lo": 0.02, "-lo": -0.02}
    values = {}
    for name, delay in (("a", 20e-12), ("b", 7e-12)):
        for index, (level, direction) in enumerate(ramp.FRONT_SAMPLES):
            values[f"held_{name}{index}"] = 0.99 * (levels[level] + direction * SLOPE * delay) + 1e-3
    figures = ramp.front_figures(values, levels, SLOPE)
    assert figures["skew_ps"] == pytest.approx(13, rel=1e-6)
    assert figures["gain_a"] == pytest.approx(0.99, rel=1e-9)
    assert "gain_mismatch_pct" not in figures
    del values["held_a7"]
    with pytest.raises(ValueError, match="held_a7"):
        ramp.front_figures(values, levels, SLOPE)


def test_ramp_deck_saves_every_node_it_reads():
    deck = (Path(__file__).resolve().parent.parent / "benches/ramp.sp").read_text()
    control = deck.split(".control", 1)[1]
    saved = {name for line in control.splitlines() if line.startswith("save ")
             for name in re.findall(r"v\(([^()]+)\)", line)}
    read = [line for line in deck.splitlines() if line.startswith((".meas", "let "))]
    needed = set(re.findall(r"v\(([^()]+)\)", "\n".join(read)))
    assert needed and needed <= saved


def test_bottom_lag_keeps_the_larger_side_and_its_sign():
    values = logged((0.0, 10e-12))
    values["bottom_pa4"] = values["input_pa4"] - 0.097
    values["bottom_nb7"] = values["input_nb7"] + 0.031
    figures = ramp.bench_figures(values, VREF, LEVELS, SLOPE)
    assert figures["bottom_lag_a_mv"] == pytest.approx(97, rel=1e-9)
    assert figures["bottom_lag_a4_mv"] == pytest.approx(97, rel=1e-9)
    assert figures["bottom_lag_a0_mv"] == pytest.approx(20, rel=1e-9)
    assert figures["bottom_lag_b_mv"] == pytest.approx(-31, rel=1e-9)
    del values["bottom_nb7"]
    with pytest.raises(ValueError, match="bottom_nb7"):
        ramp.bench_figures(values, VREF, LEVELS, SLOPE)


def deck_timing():
    """Sampling edges, windows and DAC moves of the ramp bench, in seconds."""
    deck = (Path(__file__).resolve().parent.parent / "benches/ramp.sp").read_text()
    names = {"tclk": 1 / 240e6, "tctl": 0.5e-9, "edge": 25e-12, "vdd": 1.2}

    def value(token):
        text = re.sub(r"(\d)([pn])\b", lambda found: f"{found[1]}e{'-12' if found[2] == 'p' else '-9'}", token.strip("{}"))
        return eval(text, {}, names)

    edges = [value(expression) for expression in re.findall(r"(?m)^\.param e\d+ = (\{[^}]*\})", deck)]
    pulses = {}
    for name, body in re.findall(r"(?m)^v(\w+) \S+ 0 pulse\((.*)\)$", deck):
        _, _, delay, rise, _, width, period = (value(token) for token in re.findall(r"\{[^}]*\}|\S+", body))
        starts = np.arange(delay, edges[-1] + 4 / 240e6, period)
        pulses[name] = [(start, start + rise + width) for start in starts]
    return edges, pulses


def test_ramp_deck_tracks_and_steps_as_the_converter():
    tclk, tctl = 1 / 240e6, 0.5e-9
    edges, pulses = deck_timing()
    assert len(edges) == 2 * len(ramp.SAMPLES)
    own = {"a": edges[0::2], "b": edges[1::2]}
    for name, other in (("a", "b"), ("b", "a")):
        windows = pulses[f"win_{name}"][:len(own[name])]
        for edge, (opening, closing) in zip(own[name], windows):
            # three cycles of track, closing a control delay after the sampling edge
            assert closing - opening == pytest.approx(3 * tclk, abs=60e-12)
            assert closing == pytest.approx(edge + tctl, abs=60e-12)
        for edge in own[other]:
            assert not any(opening < edge < closing for opening, closing in pulses[f"win_{name}"])
            # no DAC line of this channel moves in the cycle before the other channel's edge,
            # but for the converter's own move at its start
            moves = [time for line in ("dn", "up") for pulse in pulses[f"{line}_{name}"] for time in pulse]
            assert not any(edge - tclk + tctl + 0.1e-9 < time < edge for time in moves)


def test_held_reads_take_the_feedthrough_off_and_the_delay_into_the_input():
    levels = {"hi": 0.68, "-hi": -0.68, "mid": 0.34, "-mid": -0.34, "lo": 0.02, "-lo": -0.02}
    channel = ramp.Channel(1.0, 0.0, 0.0, {level: 2e-12 for level in levels.values()}, 0.75)
    values = {}
    for index, (level, _) in enumerate(ramp.SAMPLES):
        values |= {f"late_a{index}": 0.5, f"in_late_a{index}": levels[level] + 0.1,
                   f"step_a{index}": -0.2, f"in_step_a{index}": levels[level] - 0.1}
    inputs, late, step = ramp.held_reads(values, levels, 0.05e9, channel, "a", 1e-3)
    assert inputs[0] == pytest.approx(0.68 + 0.05e9 * 2e-12) and inputs[1] == pytest.approx(-0.68 - 0.05e9 * 2e-12)
    assert late == pytest.approx(np.full(12, 0.5 - 1e-4)) and step == pytest.approx(np.full(12, -0.2 + 1e-4))
    del values["step_a3"]
    with pytest.raises(ValueError, match="step_a3"):
        ramp.held_reads(values, levels, 0.05e9, channel, "a", 1e-3)
