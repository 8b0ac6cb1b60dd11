"""The tester's offset search: find where a channel's word steps from 511 to 512.

A first conversion at zero input gives a coarse code c, which puts the step near
(511.5 - c) LSB. Bisection then works in a window of two LSB around that estimate,
so four more conversions reach 1/8 LSB. Each input converted bounds the step on one
side, and a word that puts the step outside the window moves it. With averaged words
(a noisy channel), the step is where the mean word passes 511.5.

A search that already knows where the step should be (a trimmed channel confirmed at
another supply and temperature) starts there instead: its first conversion is the middle
of a one-LSB window around the expected step, so three or four conversions reach 1/8 LSB
while the step has moved less than half an LSB, and a word that shows it farther away
moves the window as before.
"""

import math

TARGET = 511.5
CODE_MIN, CODE_MAX = -32, 31

# the tester searches once, at these conditions
SEARCH_VDD, SEARCH_TEMP = 1.2, 27


def nominal_lsb(vref):
    """The search's LSB at the input, V: full scale with Cp at 4.5% of C_total."""
    return 2 * vref * 511 / 512 / 1024 / 1.045


class SearchError(RuntimeError):
    """The search could not place the step."""


class StepSearch:
    """Search of one channel. Ask next_input(), convert there, give the word to record().

    below and above are inputs that were converted and read below and above the step.
    The window is where the words put the step. The search ends once below and above
    lie within resolution LSB of each other, and fails after max_conversions.
    """

    def __init__(self, lsb, resolution=1 / 8, window=2, max_conversions=12, expected=None):
        if not lsb > 0 or not 0 < resolution < 1 <= window or max_conversions < 2:
            raise ValueError("the search needs a positive LSB, a resolution finer than one LSB and a window of one LSB at least")
        if expected is not None and not math.isfinite(expected):
            raise ValueError(f"expected step {expected} is no number")
        self.lsb, self.resolution, self.window = lsb, resolution, window
        self.max_conversions = max_conversions
        self.below = self.above = None
        # without an expected step, the first word places the window
        self.guess = None if expected is None else (expected - 0.5 * lsb, expected + 0.5 * lsb)
        self.pending = 0.0 if expected is None else expected
        self.conversions = 0
        self.done = False

    def next_input(self):
        if self.done:
            raise SearchError("the search has finished")
        return self.pending

    def record(self, word):
        if self.done:
            raise SearchError("the search has finished")
        if not math.isfinite(word):
            raise SearchError(f"word {word} is no number")
        self.conversions += 1
        volts = self.pending
        if word >= TARGET:
            self.above = volts
        else:
            self.below = volts

        # where this word puts the step
        estimate = volts + (TARGET - word) * self.lsb
        if self.guess is None:
            self._center(estimate, self.window)
        elif self._contradicts(estimate):
            # A word next to the step places it within one LSB, a farther one less well.
            self._center(estimate, 1 if abs(word - TARGET) <= 1 else self.window)

        # next input
        low, high, low_seen, high_seen = self._bracket()
        narrow = high - low <= self.resolution * self.lsb * (1 + 1e-9)
        if narrow and low_seen and high_seen:
            self.done = True
            return
        if self.conversions >= self.max_conversions:
            raise SearchError(f"the step was not found in {self.conversions} conversions")
        if narrow:
            # one side rests on the estimate alone, so convert on that edge
            self.pending = high if low_seen else low
        else:
            self.pending = 0.5 * (low + high)

    def _contradicts(self, estimate):
        low, high = self.guess
        half = 0.5 * self.lsb
        if estimate + half < low or estimate - half >= high:
            return True
        return (self.below is not None and self.below >= high) or (self.above is not None and self.above <= low)

    def _center(self, estimate, window):
        span = window * self.lsb
        low, high = estimate - 0.5 * span, estimate + 0.5 * span
        # keep the window on the side of the step that the conversions have shown
        if self.below is not None and high <= self.below:
            low, high = self.below, self.below + span
        if self.above is not None and low >= self.above:
            low, high = self.above - span, self.above
        self.guess = (low, high)

    def _bracket(self):
        """The window cut by the conversions: low, high, and whether each was converted."""
        low, high = self.guess
        low_seen = high_seen = False
        # rounding may leave a converted input a hair outside a window built on it
        slack = 1e-6 * self.lsb
        if self.below is not None and self.below >= low - slack:
            low, low_seen = self.below, True
        if self.above is not None and self.above <= high + slack:
            high, high_seen = self.above, True
        return low, high, low_seen, high_seen

    @property
    def step_volts(self):
        if not self.done:
            raise SearchError("the search has not finished")
        return 0.5 * (self.below + self.above)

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
