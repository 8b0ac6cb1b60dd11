import math
from types import SimpleNamespace

import numpy as np
import pytest

from benches import model, tone, whole
from measure import words

PERIOD = words.WORD_PERIOD
LSB = 1.52 / 1024


def record_phase(sample):
    return tone.RECORD_PHASE + 2 * math.pi * tone.FREQUENCY * sample * PERIOD


def same_angle(first, second):
    return abs(math.remainder(first - second, 2 * math.pi)) < 1e-9


def test_runs_tile_the_record():
    for run in range(tone.RUNS):
        for kept in range(tone.KEPT):
            edge = tone.FIRST_SAMPLE + (tone.DROPPED + kept) * PERIOD
            assert same_angle(2 * math.pi * tone.FREQUENCY * edge + tone.run_phase(run),
                              record_phase(tone.KEPT * run + kept))


def test_run_deck_sets_the_phase_in_degrees():
    text = tone.body(3, 1.4, "folder")
    degrees = math.degrees(tone.run_phase(3)) % 360
    assert f"0 0 {degrees:.9f})" in text and "sin({vcm} 0.700000000" in text and "sin({vcm} -0.700000000" in text


def ideal_parameters(path):
    terms = {"charge_range_v": 0.1, "feedthrough": 0.0}
    for name in ("a", "b"):
        terms |= {f"{name}_held_{power}_v": value for power, value in enumerate([0.0, 1.0, 0.0, 0.0])}
        terms |= {f"{name}_threshold_v": 0.0, f"{name}_charge_v": 0.0, f"{name}_comparator_noise_v": 0.0,
                  f"{name}_ktc_noise_v": 0.0, f"{name}_bandwidth_hz": 1e12}
        for index, level in enumerate(np.linspace(-0.7, 0.7, 6)):
            terms |= {f"{name}_delay_level_v_{index}": level, f"{name}_delay_s_{index}": 0.0}
        terms |= {f"{name}_weight_v_{bit}": 2.0 ** bit * LSB for bit in range(9)}
    path.write_text("".join(f"{key} {value:.9e}\n" for key, value in terms.items()))


def test_model_samples_at_the_record_instants(tmp_path):
    """An ideal model's words after the dropped ones are the record's tone at its instants; one
    clock period off would move them by up to 70 codes."""
    params = tmp_path / "ideal.params"
    ideal_parameters(params)
    total = tone.LENGTH + tone.DROPPED
    codes_a, codes_b = model.run_model(params, tmp_path / "words.txt", total, amplitude=0.7, frequency=tone.FREQUENCY)
    record = np.empty(total)
    record[0::2], record[1::2] = codes_a, codes_b
    expected = [512 + 0.7 * math.sin(record_phase(sample)) / LSB for sample in range(tone.LENGTH)]
    assert np.max(np.abs(record[tone.DROPPED:] - expected)) <= 1.0


def stream(count=tone.RUN_WORDS, first_channel=0):
    start = tone.FIRST_WORD + tone.OUTPUT_DELAY
    return [(start + index * PERIOD, (first_channel + index) % 2, 100 + index) for index in range(count)]


def test_kept_words_drop_the_first_two():
    assert tone.kept_words(stream(), 0) == list(range(102, 110))


def test_a_missing_or_misplaced_word_fails():
    with pytest.raises(words.WordError, match="9 words"):
        tone.kept_words(stream(9), 1)
    gapped = stream()
    del gapped[4]
    with pytest.raises(words.WordError):
        tone.kept_words(gapped, 2)
    with pytest.raises(words.WordError):
        tone.kept_words(stream(first_channel=1), 3)


def test_spur_bins_of_19_cycles_in_64():
    assert tone.spur_bins() == {7: "harmonic 3", 12: "harmonic 4", 13: "image fs/2 - fin", 26: "harmonic 2",
                                31: "harmonic 5", 32: "offset fs/2"}
    assert tone.spur_bins(5, 16) == {3: "image fs/2 - fin", 6: "harmonic 2", 1: "harmonic 3",
                                     4: "harmonic 4", 7: "harmonic 5", 8: "offset fs/2"}


def synthetic(third_dbc, image_dbc=-200.0):
    sample = np.arange(tone.LENGTH)
    angle = 2 * math.pi * tone.CYCLES * sample / tone.LENGTH
    image = 2 * math.pi * (tone.LENGTH // 2 - tone.CYCLES) * sample / tone.LENGTH
    values = 511.5 + 450 * (np.sin(angle) + 10 ** (third_dbc / 20) * np.sin(3 * angle + 0.3)
                            + 10 ** (image_dbc / 20) * np.sin(image))
    return np.round(values)


def test_figures_read_the_third_harmonic_and_the_image():
    # rounding to codes puts quantization error into the same bins, so the spurs stand well above it
    figures = tone.tone_figures(synthetic(-45.0, -50.0))
    assert figures["spurs_dbc"][7] == pytest.approx(-45.0, abs=0.5)
    assert figures["spurs_dbc"][13] == pytest.approx(-50.0, abs=0.5)
    assert figures["sfdr_bin"] == 7 and figures["sfdr_db"] == pytest.approx(45.0, abs=0.5)
    quiet = tone.tone_figures(synthetic(-90.0))
    shown = tone.listed(figures, quiet)
    assert {7, 13} <= set(shown)
    assert all(max(figures["spurs_dbc"][place], quiet["spurs_dbc"][place]) > -75 for place in shown)


def test_cost_needs_every_rusage_line():
    log = "Transient iterations = 2014\nTransient timepoints = 1008\nTransient analysis time = 1.5E+02\n"
    assert tone.cost(log, "run0") == {"points": 1008, "iterations": 2014, "seconds": 150.0}
    with pytest.raises(whole.SimulationError, match="for points"):
        tone.cost(log.replace("timepoints", "points"), "run0")


def test_page_holds_both_sides_and_the_commands():
    transistors, modelled = synthetic(-70.0), synthetic(-55.0, -72.0)
    result = {"fullscale_v": 0.76, "amplitude_v": 0.6774, "transistors": [int(code) for code in transistors],
              "model": [int(code) for code in modelled], "transistors_figures": tone.tone_figures(transistors),
              "model_figures": tone.tone_figures(modelled)}
    signoff = "signoff sim signoff/yucta.toml tone --corner ss_1v08_m40c --out build/tone/ss_1v08_m40c -j 1"
    args = SimpleNamespace(corner="ss_1v08_m40c", sample=0, jobs=8, runs="build/tone/ss_1v08_m40c",
                           design="commit abc1234, front end extracted", signoff=signoff)
    text = tone.page_text(result, args)
    assert "make tone CORNER=ss_1v08_m40c SAMPLE=0 JOBS=8" in text and args.signoff in text
    assert "| harmonic 3 (bin 7) |" in text and "| image fs/2 - fin (bin 13) |" in text
    assert "harmonic 2 (bin 26)" in text.split("Below -75 dBc on both sides:")[1]
    assert text.count("\n| ") >= tone.LENGTH + 2
