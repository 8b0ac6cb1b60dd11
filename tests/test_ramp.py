import numpy as np
import pytest

from measure import ramp

SLOPE = 0.1e9          # V/s, differential
LEVEL = 0.7


def held(gain, delay, offset, charge=0.0):
    """Four samples as the bench takes them: +level rising, -level falling, +level falling,
    and a smaller negative level rising."""
    levels = np.array([LEVEL, -LEVEL, LEVEL, -0.3])
    slopes = np.array([SLOPE, -SLOPE, -SLOPE, SLOPE])
    return levels, slopes, gain * (levels + slopes * delay) + offset + charge * np.sign(levels)


def test_recovers_gain_delay_and_offset():
    levels, slopes, values = held(0.985, 12e-12, 3e-3)
    channel = ramp.solve(levels, slopes, values, [0.39, 0.39])
    assert channel.gain == pytest.approx(0.985, rel=1e-9)
    assert channel.delay == pytest.approx(12e-12, rel=1e-6)
    assert channel.offset == pytest.approx(3e-3, rel=1e-6)


def test_skew_sign_and_size():
    early = ramp.solve(*held(1.0, 5e-12, 0), [0.39])
    late = ramp.solve(*held(1.0, 15e-12, 0), [0.39])
    assert ramp.skew(early, late) == pytest.approx(10e-12, rel=1e-6)
    assert ramp.skew(late, early) == pytest.approx(-10e-12, rel=1e-6)


def test_input_charge_does_not_leak_into_gain_or_skew():
    plain = ramp.solve(*held(1.0, 5e-12, 0), [0.39])
    charged = ramp.solve(*held(1.0, 5e-12, 0, charge=-12e-3), [0.39])
    assert charged.gain == pytest.approx(1.0, rel=1e-9)
    assert ramp.skew(plain, charged) == pytest.approx(0, abs=1e-16)
    # with four samples at only two levels the charge would pass for gain
    levels, slopes, values = held(1.0, 5e-12, 0, charge=-12e-3)
    levels[3] = -LEVEL
    values = 1.0 * (levels + slopes * 5e-12) - 12e-3 * np.sign(levels)
    with pytest.raises(ValueError):
        ramp.solve(levels, slopes, values, [0.39])


def test_offset_does_not_leak_into_skew():
    plain = ramp.solve(*held(1.0, 5e-12, 0), [0.39])
    shifted = ramp.solve(*held(1.0, 5e-12, 8e-3), [0.39])
    assert ramp.skew(plain, shifted) == pytest.approx(0, abs=1e-16)


def test_gain_mismatch_covers_sampling_and_dac():
    first = ramp.solve(*held(1.000, 0, 0), [0.3900])
    second = ramp.solve(*held(0.998, 0, 0), [0.3900])
    assert ramp.gain_mismatch(first, second) * 100 == pytest.approx(0.2004, rel=1e-3)
    # a DAC step that is 0.2% larger lowers the conversion gain by the same share
    third = ramp.solve(*held(1.000, 0, 0), [0.3900 * 1.002])
    assert ramp.gain_mismatch(first, third) * 100 == pytest.approx(0.2, rel=1e-3)


def test_full_scale_and_parasitic_share():
    vref = 0.8
    cp = 0.045
    step = vref / 2 / (1 + cp)
    channel = ramp.solve(*held(0.98, 0, 0), [step])   # the sampling gain does not enter
    span, share = ramp.full_scale(channel, vref)
    assert span == pytest.approx(vref * 511 / 512 / (1 + cp), rel=1e-9)
    assert share == pytest.approx(cp, rel=1e-9)


def test_bad_samples_fail():
    levels, slopes, values = held(1, 0, 0)
    with pytest.raises(ValueError):
        ramp.solve(levels[:2], slopes[:2], values[:2], [0.39])
    with pytest.raises(ValueError):
        ramp.solve(levels, np.abs(slopes), values, [0.39])   # no falling slope: delay and offset mix
    with pytest.raises(ValueError):
        ramp.solve(levels, slopes, values, [])


def test_bench_figures_from_logged_measures(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param v0 = 0.68                    ; level\n.param v1 = 0.30\n.param slope = 0.05e9\n")
    levels, slope = ramp.deck_parameters(deck)
    assert (levels, slope) == ({"v0": 0.68, "-v0": -0.68, "-v1": -0.30}, 0.05e9)
    values = {"stress_x": 1.25, "stress_y": 1.31, "junction_x": -0.2, "junction_y": 0.05}
    for name, delay in (("a", 0.0), ("b", 10e-12)):
        for _, edge, level, direction in [row for row in ramp.SAMPLES if row[0] == name]:
            values[f"held_{name}{edge}"] = levels[level] + direction * slope * delay
            values[f"step_{name}{edge}"] = values[f"held_{name}{edge}"] - 0.38
    figures = ramp.bench_figures(values, 0.8, levels, slope)
    assert figures["skew_ps"] == pytest.approx(10, rel=1e-6)
    assert figures["gain_mismatch_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["stress_v"] == 1.31 and figures["forward_v"] == 0.05
    del values["held_b13"]
    with pytest.raises(ValueError, match="held_b13"):
        ramp.bench_figures(values, 0.8, levels, slope)
    deck.write_text("* no parameters\n")
    with pytest.raises(ValueError):
        ramp.deck_parameters(deck)
