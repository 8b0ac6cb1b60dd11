from pathlib import Path

import pytest

from measure import words

CASES = Path(__file__).parent / "cases"


def read(name):
    time, values = words.read_table(CASES / name, words.columns())
    return words.decode(time, values, 1.2)


def test_decodes_both_channels_in_order():
    found = read("stream_good.txt")
    assert [(channel, word) for _, channel, word in found] == [(0, 100), (1, 101), (0, 612), (1, 613), (0, 1023), (1, 0)]
    assert found[0][0] == pytest.approx(100e-9, abs=1e-9)
    assert found[1][0] - found[0][0] == pytest.approx(50e-9, abs=1e-12)


def test_good_stream_has_no_errors():
    assert words.stream_errors(read("stream_good.txt"), 100e-9, 350e-9) == 0


def test_missing_word_is_counted():
    assert words.stream_errors(read("stream_missing.txt"), 100e-9, 350e-9) == 1


def test_swapped_channels_and_off_grid_words():
    good = [(100e-9 + 50e-9 * n, n % 2, 5) for n in range(4)]
    swapped = [(when, 1 - channel, word) for when, channel, word in good]
    assert words.stream_errors(swapped, 100e-9, 250e-9) == 4
    late = list(good)
    late[2] = (late[2][0] + 4e-9, 0, 5)
    assert words.stream_errors(late, 100e-9, 250e-9) == 2  # off the grid, and its slot is empty


def test_repeated_word_is_counted():
    good = [(100e-9 + 50e-9 * n, n % 2, 5) for n in range(4)]
    assert words.stream_errors(good + [good[1]], 100e-9, 250e-9) == 1


def test_first_of_each():
    assert words.first_of_each([(1, 0, 7), (2, 1, 9), (3, 0, 8)]) == (7, 9)
    with pytest.raises(words.WordError):
        words.first_of_each([(1, 0, 7)])


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 x\n")
    with pytest.raises(words.WordError):
        words.read_table(bad, words.columns())
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 0\n1 1 1 1\n")
    with pytest.raises(words.WordError, match="columns"):
        words.read_table(short, words.columns())
    with pytest.raises(words.WordError):
        words.read_table(tmp_path / "absent.txt", words.columns())
