"""Distance of codes from a fitted straight line."""

import numpy as np


def line_error(inputs, codes):
    """Largest distance in LSB of a code from the least-squares line through all codes."""
    inputs, codes = np.asarray(inputs, float), np.asarray(codes, float)
    if inputs.shape != codes.shape or len(inputs) < 3:
        raise ValueError("a line fit needs at least three inputs and as many codes")
    if np.ptp(inputs) == 0:
        raise ValueError("the inputs are all equal")
    slope, intercept = np.polyfit(inputs, codes, 1)
    return float(np.max(np.abs(codes - (slope * inputs + intercept))))


def shared_gain_error(inputs, codes, channels):
    """Largest distance in LSB of a word from lines fitted to all the other words.

    The lines share one slope, because both channels have the same DAC design, and each
    channel has its own intercept. Each word is judged against the fit made without it
    (the deleted residual), so a lone wrong word shows its whole error instead of the
    third of it that a free line through three points would leave.
    """
    inputs, codes, channels = (np.asarray(value, float) for value in (inputs, codes, channels))
    if not inputs.shape == codes.shape == channels.shape:
        raise ValueError("inputs, codes and channels differ in length")
    names = sorted(set(channels))
    if len(inputs) < len(names) + 3:
        raise ValueError("too few words for a slope and an intercept per channel")
    columns = [inputs] + [(channels == name).astype(float) for name in names]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the inputs don't determine a slope for each channel")
    solution, *_ = np.linalg.lstsq(matrix, codes, rcond=None)
    leverage = np.einsum("ij,ji->i", matrix, np.linalg.pinv(matrix))
    if np.any(leverage > 1 - 1e-9):
        raise ValueError("a word has no other words to judge it by")
    return float(np.max(np.abs(codes - matrix @ solution) / (1 - leverage)))
