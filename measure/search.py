"""The tester's offset search: find where a channel's word steps from 511 to 512.

A first conversion at zero input gives a coarse code c, which places the step within
one LSB of (511.5 - c) LSB. Bisection then halves that bracket per conversion. With
averaged words (a noisy channel), the step is where the mean word passes 511.5.
"""

import math

TARGET = 511.5
CODE_MIN, CODE_MAX = -32, 31


class SearchError(RuntimeError):
    """The search could not place the step."""


class StepSearch:
    """Search of one channel. Ask next_input(), convert there, give the word to record()."""

    def __init__(self, lsb, steps=3, max_shifts=3):
        if not lsb > 0 or steps < 1:
            raise ValueError("the search needs a positive LSB and one step at least")
        self.lsb, self.steps, self.shifts_left = lsb, steps, max_shifts
        self.phase, self.pending = "coarse", 0.0
        self.low = self.high = None
        self.shifted = 0
        self.conversions = 0

    @property
    def done(self):
        return self.phase == "done"

    def next_input(self):
        if self.done:
            raise SearchError("the search has finished")
        return self.pending

    def record(self, word):
        if not math.isfinite(word):
            raise SearchError(f"word {word} is no number")
        self.conversions += 1
        above = word >= TARGET
        if self.phase == "coarse":
            self._bracket((TARGET - 0.5 - word) * self.lsb)
        elif self.phase == "bisect":
            if above:
                self.high, self.moved_high = self.pending, True
            else:
                self.low, self.moved_low = self.pending, True
            self.taken += 1
            if self.taken < self.steps:
                self.pending = 0.5 * (self.low + self.high)
            elif self.moved_low and self.moved_high:
                self.phase = "done"
            else:
                # Every answer pointed one way: test the edge that never moved.
                self.phase = "edge"
                self.pending = self.start_high if self.moved_low else self.start_low
        elif self.phase == "edge":
            at_high = self.pending == self.start_high
            direction = 1 if at_high else -1
            if at_high == above:
                self.phase = "done"
            elif self.shifted == -direction:
                # The edge answered both ways from the two brackets that share it, so the
                # step lies at the edge, within what the channel's history moves it.
                self.low = self.high = self.pending
                self.phase = "done"
            elif not self.shifts_left:
                raise SearchError("the step is not within the searched range")
            else:
                self.shifts_left -= 1
                self.shifted = direction
                self._bracket(self.start_high if at_high else self.start_low - self.lsb)
        else:
            raise SearchError("the search has finished")

    def _bracket(self, low):
        self.phase, self.taken = "bisect", 0
        self.low, self.high = self.start_low, self.start_high = low, low + self.lsb
        self.moved_low = self.moved_high = False
        self.pending = 0.5 * (self.low + self.high)

    @property
    def step_volts(self):
        if not self.done:
            raise SearchError("the search has not finished")
        return 0.5 * (self.low + self.high)

    @property
    def offset_lsb(self):
        """Offset of the channel's codes in LSB: positive where codes read high."""
        return -self.step_volts / self.lsb


def trim_codes(offset_a, offset_b):
    """Static codes for both channels: B's own offset rounded, and A's by the rounded difference."""
    code_b = math.floor(offset_b + 0.5)
    code_a = code_b + math.floor(offset_a - offset_b + 0.5)
    for code in (code_a, code_b):
        if not CODE_MIN <= code <= CODE_MAX:
            raise SearchError(f"trim code {code} is outside {CODE_MIN} to {CODE_MAX}")
    return code_a, code_b
