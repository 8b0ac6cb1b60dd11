import pytest

from benches import trim


def test_nominal_corner_needs_no_confirming_session():
    assert trim.conditions(1.2, 27, sample=False) == []


@pytest.mark.parametrize("vdd, temp", [(1.08, -40), (1.32, 105), (1.32, 27)])
def test_corner_confirmed_at_its_own_supply_and_temperature(vdd, temp):
    assert trim.conditions(vdd, temp, sample=False) == [(vdd, temp)]


def test_sample_confirmed_at_both_ends():
    assert trim.conditions(1.2, 27, sample=True) == [(1.08, -40), (1.32, 105)]
    assert trim.conditions(1.08, -40, sample=True) == [(1.08, -40), (1.32, 105)]

