import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import sndr

LENGTH, CYCLES = 4096, 1213
WORDS = np.arange(LENGTH)
MINUS_ONE_DBFS = 512 * 10 ** (-1 / 20)
ROOT = Path(__file__).resolve().parent.parent


def tone(amplitude, cycles=CYCLES, phase=0.3, time=WORDS):
    return amplitude * np.sin(2 * np.pi * cycles * time / LENGTH + phase)


def quantise(values):
    """Ideal 10-bit converter: round to nearest about a midpoint of 511.5, clipped to the codes."""
    return np.clip(np.floor(511.5 + values + 0.5), 0, 1023)


def alternating(size):
    """+size on channel A's words (even), -size on channel B's."""
    return size * (-1.0) ** WORDS


@pytest.mark.parametrize("phase", [0.0, 0.3, 1.1])
def test_ideal_quantiser_at_full_scale(phase):
    # 511.5 LSB about 511.5 reaches codes 0 and 1023 exactly without clipping
    result = sndr.analyse(quantise(tone(511.5, phase=phase)), CYCLES)
    assert result.sndr_db == pytest.approx(6.02 * 10 + 1.76, abs=0.1)
    assert result.enob == pytest.approx(10, abs=0.02)
    assert result.signal_dbfs == pytest.approx(20 * math.log10(511.5 / 512), abs=1e-3)


def test_minus_one_dbfs_loses_one_db():
    result = sndr.analyse(quantise(tone(MINUS_ONE_DBFS)), CYCLES)
    assert result.signal_dbfs == pytest.approx(-1, abs=1e-3)
    assert result.sndr_db == pytest.approx(60.96, abs=0.1)
    assert result.spur_nyquist_dbc < -80
    assert result.spur_image_dbc < -80


def test_offset_spur_at_nyquist():
    # channel offsets of +-2 LSB put 2 LSB rms at fs/2 against the tone's A / sqrt(2)
    result = sndr.analyse(quantise(tone(MINUS_ONE_DBFS) + alternating(2)), CYCLES)
    expected = 20 * math.log10(2 / (MINUS_ONE_DBFS / math.sqrt(2)))
    assert expected == pytest.approx(-44.15, abs=0.01)
    assert result.spur_nyquist_dbc == pytest.approx(expected, abs=0.2)
    assert result.spur_image_dbc < -80
    # the spur counts in the SNDR beside the quantisation noise
    assert result.sndr_db == pytest.approx(10 * math.log10(MINUS_ONE_DBFS**2 / 2 / (1 / 12 + 4)), abs=0.1)
    assert result.sfdr_db == pytest.approx(-expected, abs=0.2)


def test_offset_spur_does_not_depend_on_which_channel_is_high():
    high_a = sndr.analyse(quantise(tone(MINUS_ONE_DBFS) + alternating(3)), CYCLES)
    high_b = sndr.analyse(quantise(tone(MINUS_ONE_DBFS) - alternating(3)), CYCLES)
    assert high_a.spur_nyquist_dbc == pytest.approx(high_b.spur_nyquist_dbc, abs=0.05)


def test_gain_spur_at_nyquist_less_tone():
    # Gains 1 + d/2 and 1 - d/2 give A sin(wn) + (d/2) A sin(wn) cos(pi n). The second term
    # is (d/4) A [sin((w + pi) n) + sin((w - pi) n)], and both alias to pi - w, so the image is
    # (d/2) A against the tone's A, or 20 log10(d/2) dBc.
    mismatch = 0.01
    result = sndr.analyse(quantise(tone(MINUS_ONE_DBFS) * (1 + alternating(mismatch / 2))), CYCLES)
    assert result.spur_image_dbc == pytest.approx(20 * math.log10(mismatch / 2), abs=0.2)
    assert result.spur_nyquist_dbc < -80
    assert result.signal_dbfs == pytest.approx(-1, abs=0.01)


def test_skew_spur_at_nyquist_less_tone():
    # Channels sampling skew/2 early and late: sin(wn + p(-1)^n) = cos p sin(wn) + sin p (-1)^n cos(wn)
    # with p = w skew / 2, so the image reads tan(p) against the tone. A skew of 0.5% of the
    # word period is 250 ps at 20 MS/s.
    skew = 0.005
    result = sndr.analyse(quantise(tone(MINUS_ONE_DBFS, time=WORDS + alternating(skew / 2))), CYCLES)
    expected = 20 * math.log10(math.tan(math.pi * CYCLES / LENGTH * skew))
    assert result.spur_image_dbc == pytest.approx(expected, abs=0.2)
    assert result.spur_nyquist_dbc < -80


def test_harmonic_sets_sfdr():
    third = tone(MINUS_ONE_DBFS * 10 ** (-50 / 20), cycles=3 * CYCLES)
    result = sndr.analyse(quantise(tone(MINUS_ONE_DBFS) + third), CYCLES)
    assert result.sfdr_db == pytest.approx(50, abs=0.2)
    expected = -10 * math.log10(1e-5 + (1 / 12) / (MINUS_ONE_DBFS**2 / 2))
    assert result.sndr_db == pytest.approx(expected, abs=0.1)


def test_noisy_record_with_spurs_passes():
    noise = np.random.default_rng(7).normal(0, 2, LENGTH)
    record = quantise(tone(MINUS_ONE_DBFS) * (1 + alternating(0.001)) + alternating(1) + noise)
    result = sndr.analyse(record, CYCLES)
    expected = 10 * math.log10(MINUS_ONE_DBFS**2 / 2 / (1 / 12 + 4 + 1 + (0.0005 * MINUS_ONE_DBFS) ** 2 / 2))
    assert result.sndr_db == pytest.approx(expected, abs=0.3)


def test_low_tone_in_noise_is_still_coherent():
    noise = np.random.default_rng(3).normal(0, 0.5, LENGTH)
    result = sndr.analyse(quantise(tone(0.6) + noise), CYCLES)
    assert result.signal_dbfs == pytest.approx(20 * math.log10(0.6 / 512), abs=1.5)


def test_tone_off_its_bin_fails():
    with pytest.raises(ValueError, match="not coherent"):
        sndr.analyse(quantise(tone(MINUS_ONE_DBFS, cycles=CYCLES + 0.3)), CYCLES)
    with pytest.raises(ValueError, match="not coherent"):
        sndr.analyse(quantise(tone(MINUS_ONE_DBFS, cycles=CYCLES - 0.01)), CYCLES)
    with pytest.raises(ValueError, match="largest bin"):
        sndr.analyse(quantise(tone(MINUS_ONE_DBFS, cycles=CYCLES + 0.7)), CYCLES)
    with pytest.raises(ValueError, match="largest bin"):
        sndr.analyse(quantise(tone(MINUS_ONE_DBFS)), 1215)


def test_bad_lengths_and_cycles_fail():
    record = quantise(tone(MINUS_ONE_DBFS))
    with pytest.raises(ValueError, match="power of two"):
        sndr.analyse(record[:4000], CYCLES)
    with pytest.raises(ValueError, match="power of two"):
        sndr.analyse(record[:8], 3)
    with pytest.raises(ValueError, match="share a factor"):
        sndr.analyse(quantise(tone(MINUS_ONE_DBFS, cycles=1214)), 1214)
    for cycles in (0, -5, 2049, 4097):
        with pytest.raises(ValueError, match="not inside"):
            sndr.analyse(record, cycles)
    with pytest.raises(ValueError, match="whole number"):
        sndr.analyse(record, 1213.0)


def test_garbled_records_fail():
    record = quantise(tone(MINUS_ONE_DBFS))
    with_nan = record.copy()
    with_nan[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        sndr.analyse(with_nan, CYCLES)
    with pytest.raises(ValueError, match="not numbers"):
        sndr.analyse(["512"] * (LENGTH - 1) + ["word"], CYCLES)
    with pytest.raises(ValueError, match="whole number"):
        sndr.analyse(record + 0.25, CYCLES)
    for wrong in (1024, -1):
        outside = record.copy()
        outside[7] = wrong
        with pytest.raises(ValueError, match="outside 0 to 1023"):
            sndr.analyse(outside, CYCLES)
    with pytest.raises(ValueError, match="constant"):
        sndr.analyse(np.full(LENGTH, 512), CYCLES)
    with pytest.raises(ValueError, match="one row"):
        sndr.analyse(record.reshape(2, -1), CYCLES)
    with pytest.raises(ValueError, match="power of two"):
        sndr.analyse(record[:-1], CYCLES)


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.sndr", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line(tmp_path):
    record = quantise(tone(MINUS_ONE_DBFS) + alternating(2))
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{code:.0f}\n" for code in record))
    done = run_command(path, CYCLES)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    expected = sndr.analyse(record, CYCLES)
    assert float(printed["sndr_db"]) == pytest.approx(expected.sndr_db, abs=1e-3)
    assert float(printed["spur_nyquist_dbc"]) == pytest.approx(expected.spur_nyquist_dbc, abs=1e-3)
    assert float(printed["spur_image_dbc"]) == pytest.approx(expected.spur_image_dbc, abs=1e-3)


def test_command_line_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("512\n" * 100 + "x\n")
    done = run_command(path, CYCLES)
    assert done.returncode != 0 and "sndr failed" in done.stderr
    assert run_command(tmp_path / "absent.txt", CYCLES).returncode != 0
