import numpy as np
import pytest

from measure import convert, words


def test_sampling_instant_of_each_word():
    clock = 1 / 240e6
    # A's first word is marked valid on edge 24, half a nanosecond late; it was sampled on edge 3
    when = convert.sampling_instants([24 * clock + 0.55e-9, 36 * clock + 0.52e-9])
    assert when == pytest.approx([3 * clock, 15 * clock], abs=1e-15)


def test_power_from_the_logged_currents(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ianalog             =  -2.000000e-04 from=  2.0e-07 to=  4.0e-07\n"
                   "ireference          =  -1.000000e-05 from=  2.0e-07 to=  4.0e-07\n")
    assert convert.power_mw(log, 1.2, 0.8) == pytest.approx(0.248, rel=1e-9)
    log.write_text("ianalog             =  -2.000000e-04\n")
    with pytest.raises(words.WordError, match="ireference"):
        convert.power_mw(log, 1.2, 0.8)


def test_figures_of_a_written_run(tmp_path):
    clock, vdd = 1 / 240e6, 1.2
    time = np.arange(0, 480e-9, 0.25e-9)
    inputs = np.interp(time, [0, 12.5e-9, 362.5e-9, 480e-9], [-0.7, -0.7, 0.7, 0.7])
    valid, channel = np.zeros_like(time), np.zeros_like(time)
    bits = np.zeros((10, len(time)))
    for slot in range(8):
        start = 24 * clock + 0.5e-9 + 50e-9 * slot
        sampled = np.interp(3 * clock + 50e-9 * slot, time, inputs)
        code = int(np.floor(sampled / 1.5e-3 + 512)) + (6 if slot == 6 else 0)
        held = (time >= start) & (time < start + 50e-9)
        valid[(time >= start) & (time < start + clock)] = vdd
        channel[held] = vdd * (slot % 2)
        for bit in range(10):
            bits[bit, held] = vdd * ((code >> (9 - bit)) & 1)
    columns = [valid, channel, *bits]
    np.savetxt(tmp_path / "words.txt", np.column_stack([part for column in columns for part in (time, column)]))
    np.savetxt(tmp_path / "input.txt", np.column_stack([time, 0.65 + inputs / 2, time, 0.65 - inputs / 2]))
    found, _, differential, error, errors = convert.figures(tmp_path, vdd)
    assert len(found) == 8 and errors == 0
    assert differential[0] == pytest.approx(-0.7) and differential[-1] == pytest.approx(0.7)
    assert 5 < error < 8          # the planted 6 LSB error on channel A's fourth word, read nearly in full
