import numpy as np
import pytest

from measure import fit


def test_line_error_of_a_known_bent_line():
    inputs = np.linspace(-0.7, 0.7, 16)
    codes = 511.5 + inputs / 1.49e-3
    assert fit.line_error(inputs, codes) == pytest.approx(0, abs=1e-9)
    bent = codes.copy()
    bent[5] += 4.0
    # a lone error e among 16 points leaves e * (1 - leverage) at that point
    leverage = 1 / 16 + (inputs[5] - inputs.mean()) ** 2 / np.sum((inputs - inputs.mean()) ** 2)
    assert fit.line_error(inputs, bent) == pytest.approx(4.0 * (1 - leverage), rel=1e-6)


def test_line_error_sign_does_not_matter():
    inputs = np.linspace(-0.7, 0.7, 16)
    codes = 511.5 + inputs / 1.49e-3
    up, down = codes.copy(), codes.copy()
    up[3] += 3
    down[3] -= 3
    assert fit.line_error(inputs, up) == pytest.approx(fit.line_error(inputs, down))


def test_shared_gain_sees_what_a_free_line_hides():
    inputs = np.array([-0.5, -0.45, 0.0, 0.05, 0.5, 0.55])
    channels = np.array([0, 1, 0, 1, 0, 1])
    codes = 512 + inputs / 1.49e-3 + np.where(channels, 3.0, -2.0)
    assert fit.shared_gain_error(inputs, codes, channels) == pytest.approx(0, abs=1e-9)
    wrong = codes.copy()
    wrong[4] += 6.0                      # channel A's last word
    free = fit.line_error(inputs[channels == 0], wrong[channels == 0])
    shared = fit.shared_gain_error(inputs, wrong, channels)
    assert free == pytest.approx(2.0, rel=1e-6)   # e / 3 for the last of three equally spaced points
    assert shared == pytest.approx(6.0, rel=1e-6)


def test_fit_rejects_bad_input():
    with pytest.raises(ValueError):
        fit.line_error([0, 1], [0, 1])
    with pytest.raises(ValueError):
        fit.line_error([1, 1, 1], [0, 1, 2])
    with pytest.raises(ValueError):
        fit.shared_gain_error([0, 1, 2], [0, 1, 2], [0, 1])


def test_two_wrong_words_in_a_row_are_seen():
    inputs = np.array([-0.5, -0.45, 0.0, 0.05, 0.5, 0.55])
    channels = np.array([0, 1, 0, 1, 0, 1])
    codes = 512 + inputs / 1.49e-3
    codes[[2, 4]] += 6.0
    assert fit.shared_gain_error(inputs, codes, channels) > 3.0
