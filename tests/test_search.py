import math

import numpy as np
import pytest

from measure import search

LSB = 1.49e-3


def converter(step_at, noise=0.0, seed=1):
    """A channel whose word steps from 511 to 512 at step_at volts, with Gaussian noise."""
    generator = np.random.default_rng(seed)

    def convert(volts):
        return math.floor((volts - step_at) / LSB + noise * generator.standard_normal() + 512)
    return convert


def run(convert, average=1):
    finder = search.StepSearch(LSB)
    while not finder.done:
        volts = finder.next_input()
        finder.record(np.mean([convert(volts) for _ in range(average)]))
    return finder


@pytest.mark.parametrize("step_at", [0.37e-3, -12.3e-3, 5.0e-3, 0.1e-3, -0.74e-3])
def test_finds_the_step_to_an_eighth(step_at):
    finder = run(converter(step_at))
    assert abs(finder.step_volts - step_at) <= LSB / 8
    assert finder.offset_lsb == pytest.approx(-step_at / LSB, abs=1 / 8)
    assert finder.conversions == 5


def test_offset_sign():
    high = run(converter(-3 * LSB))        # codes read 3 LSB high
    assert high.offset_lsb == pytest.approx(3, abs=1 / 8)


def test_noisy_channel_with_averaging():
    """64 conversions a point, as the model's search averages them."""
    steps = np.append(2.3e-3, np.random.default_rng(7).uniform(-6 * LSB, 6 * LSB, 39))
    misses, points = [], []
    for seed, step_at in enumerate(steps):
        finder = run(converter(step_at, noise=0.26, seed=seed), average=64)
        misses.append(abs(finder.step_volts - step_at) / LSB)
        points.append(finder.conversions)
    assert np.mean(np.array(misses) <= 1 / 8) >= 0.9
    assert np.median(points) == 5
    single = [abs(run(converter(step_at, noise=0.26, seed=seed)).step_volts - step_at) / LSB
              for seed, step_at in enumerate(steps)]
    assert np.median(single) > np.median(misses)


def test_trim_codes_round_the_difference():
    assert search.trim_codes(3.4, 1.2) == (3, 1)
    assert search.trim_codes(1.2, 3.4) == (1, 3)
    code_a, code_b = search.trim_codes(-7.6, 2.45)
    assert (code_a, code_b) == (-8, 2)
    assert abs((-7.6 - code_a) - (2.45 - code_b)) <= 0.5


def test_trim_out_of_range_fails():
    with pytest.raises(search.SearchError):
        search.trim_codes(40.0, 0.0)


def test_garbled_word_fails():
    finder = search.StepSearch(LSB)
    with pytest.raises(search.SearchError):
        finder.record(float("nan"))
    with pytest.raises(ValueError):
        search.StepSearch(0)


def test_unfinished_search_has_no_answer():
    finder = search.StepSearch(LSB)
    finder.record(512)
    with pytest.raises(search.SearchError):
        finder.step_volts


def test_step_at_a_bracket_edge_with_history():
    """At the step itself the word depends on the previous conversion, as on transistors."""
    last = [512]

    def convert(volts):
        if abs(volts) < 1e-9:
            last[0] = 1023 - last[0]          # 512 after 511, and 511 after 512
            return last[0] if last[0] in (511, 512) else 511
        return math.floor(volts / LSB + 512)
    finder = run(convert)
    assert abs(finder.step_volts) <= LSB / 8
    assert finder.conversions == 5


def history_converter(step_at, first):
    """Exactly at the step the word alternates, starting from first."""
    last = [1023 - first]

    def convert(volts):
        if abs(volts - step_at) < 1e-12:
            last[0] = 1023 - last[0]
            return last[0]
        return math.floor((volts - step_at) / LSB + 512)
    return convert


# the coarse point, window edges and bisection points of the searches these steps start
@pytest.mark.parametrize("step_at", [0.0, -LSB, LSB, 0.5 * LSB, -1.5 * LSB, 1.5 * LSB, 0.75 * LSB, -0.25 * LSB])
@pytest.mark.parametrize("first", [511, 512])
def test_step_exactly_at_a_bracket_edge(step_at, first):
    finder = run(history_converter(step_at, first))
    assert abs(finder.step_volts - step_at) <= LSB / 8
    assert finder.conversions <= 6


@pytest.mark.parametrize("step_at", [10 * LSB, -10.3 * LSB, 20.6 * LSB])
@pytest.mark.parametrize("bend", [1.5, -1.2, 3.0])
def test_step_outside_the_coarse_bracket(step_at, bend):
    """A smooth bow shifts the codes far from the step, so the coarse word misplaces it."""
    def convert(volts):
        distance = (volts - step_at) / LSB
        return math.floor(distance + 512 + bend * (1 - math.exp(-(distance / 4) ** 2)))
    coarse = convert(0.0)
    assert not (511 - coarse) * LSB < step_at <= (512 - coarse) * LSB
    finder = run(convert)
    assert abs(finder.step_volts - step_at) <= LSB / 8
    assert finder.conversions <= 9


def test_gain_error_costs_few_conversions():
    generator = np.random.default_rng(3)
    counts = []
    for step_at in generator.uniform(-25 * LSB, 25 * LSB, 200):
        finder = run(lambda volts: math.floor((volts - step_at) / (1.03 * LSB) + 512))
        counts.append(finder.conversions)
    assert np.mean(counts) < 5.5
    assert max(counts) <= finder.max_conversions


def test_no_step_fails_in_bounded_conversions():
    finder = search.StepSearch(LSB, max_conversions=12)
    with pytest.raises(search.SearchError):
        while True:
            finder.next_input()
            finder.record(0)
    assert finder.conversions == 12


def test_finished_search_takes_no_more_words():
    finder = run(converter(0.2e-3))
    with pytest.raises(search.SearchError):
        finder.next_input()
    with pytest.raises(search.SearchError):
        finder.record(512)


def run_from(convert, expected):
    finder = search.StepSearch(LSB, expected=expected)
    while not finder.done:
        volts = finder.next_input()
        finder.record(convert(volts))
    return finder


@pytest.mark.parametrize("moved", [0.0, 0.1, -0.23, 0.37, -0.46, 0.44, 0.49, -0.3])
def test_confirming_search_near_its_expected_step(moved):
    """A trimmed channel at another supply: the step has moved by less than half an LSB."""
    expected = 3.7 * LSB
    finder = run_from(converter(expected + moved * LSB), expected)
    assert abs(finder.step_volts - expected - moved * LSB) <= LSB / 8
    assert finder.conversions <= 4


@pytest.mark.parametrize("moved", [1.3, -2.6, 6.0])
def test_confirming_search_when_the_step_moved_far(moved):
    expected = -1.2 * LSB
    finder = run_from(converter(expected + moved * LSB), expected)
    assert abs(finder.step_volts - expected - moved * LSB) <= LSB / 8
    assert finder.conversions <= 9


def test_expected_step_must_be_a_number():
    with pytest.raises(ValueError):
        search.StepSearch(LSB, expected=float("nan"))
