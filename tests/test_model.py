import numpy as np
import pytest

from benches import model
from measure import ramp

LEVELS = {"hi": 0.68, "-hi": -0.68, "mid": 0.34, "-mid": -0.34, "lo": 0.02, "-lo": -0.02}
LINEAR, CUBIC = 1.45e-3, 7e-11        # V per unit and per unit cubed


class Channel:
    gain = 0.98
    charge = -1e-3
    conversion_gain = 1.0
    delays = {level: 1e-12 * index for index, level in enumerate(sorted(LEVELS.values()))}


class Heavier(Channel):
    conversion_gain = 1.002


def plates(charge):
    return LINEAR * charge + CUBIC * charge ** 3


def dac_figures(name="a"):
    full = plates(511.0)
    figures = {f"fullscale_{name}_v": full}
    figures |= {f"weight_{name}_{bit}": plates(2.0 ** bit) / (full / 511) for bit in range(9)}
    return figures


def settled(shape, share=0.0):
    """The ramp bench's settled reads of channel a for a held charge shape (units against volts)."""
    values = {}
    for index, (level, direction) in enumerate(ramp.SAMPLES):
        moved = LEVELS[level] + 0.3 * direction
        values[f"late_a{index}"] = plates(np.polyval(shape[::-1], LEVELS[level])) + share * (moved - LEVELS[level])
        values[f"in_late_a{index}"] = moved
    return values


def test_plate_map_and_its_inverse():
    linear, cubic = model.plate_map(dac_figures(), "a")
    assert linear == pytest.approx(LINEAR, rel=1e-6) and cubic == pytest.approx(CUBIC, rel=1e-4)
    assert model.charge_of(plates(300.0), linear, cubic) == pytest.approx(300.0, rel=1e-9)
    assert model.charge_of(-plates(17.0), linear, cubic) == pytest.approx(-17.0, rel=1e-9)
    with pytest.raises(model.ModelError, match="does not rise"):
        model.plate_map({key: -value for key, value in dac_figures().items()}, "a")


def test_held_shape_is_the_charge_not_the_voltage():
    shape = np.array([0.5, 667.0, 0.0, -30.0])          # units: offset, gain and a compressive cubic
    means = ramp.settled_means(settled(shape, share=1.4e-3), LEVELS, "a", 1.4e-3)
    held = model.held_polynomial(means, LINEAR, CUBIC)
    assert held == pytest.approx(shape * LINEAR, rel=1e-6)
    # read as volts, the plate map's own expansion would hide the compression
    volts = np.polyfit(sorted(means), [means[level] for level in sorted(means)], 3)[0]
    assert volts > held[3]
    with pytest.raises(ValueError, match="late_b0"):
        ramp.settled_means(settled(shape), LEVELS, "b", 0.0)


def test_held_shape_sets_the_charge_step_and_even_part_aside():
    shape = np.array([0.5, 667.0, 0.0, -30.0])
    values = settled(shape + np.array([0.0, 0.0, 4.0, 0.0]))
    for index, (level, _) in enumerate(ramp.SAMPLES):
        charge = model.charge_of(values[f"late_a{index}"], LINEAR, CUBIC) - 0.6 * np.sign(LEVELS[level])
        values[f"late_a{index}"] = plates(charge)
    held = model.held_polynomial(ramp.settled_means(values, LEVELS, "a", 0.0), LINEAR, CUBIC)
    assert held[2] == 0.0
    assert held[3] == pytest.approx(-30.0 * LINEAR, rel=1e-3)
    assert held[1] == pytest.approx(667.0 * LINEAR, rel=1e-4)


def test_parameters_name_every_term(tmp_path):
    means = ramp.settled_means(settled(np.array([0.0, 667.0, 0.0, 0.0])), LEVELS, "a", 0.0)
    dac = dac_figures("a") | dac_figures("b")
    comparators = {"offset_a_mv": 1.0, "offset_b_mv": -2.0, "noise_a_uv": 200.0, "noise_b_uv": 210.0, "ktc_uv": 85.0}
    figures = {"bandwidth_a_mhz": 1800.0, "bandwidth_b_mhz": 1700.0}
    path = tmp_path / "corner.params"
    run = ({"a": Channel, "b": Heavier}, 1.4e-3, figures, {"a": means, "b": means})
    terms = model.parameters(path, run, dac, comparators)
    assert terms["a_weight_v_8"] == pytest.approx(256 * LINEAR, rel=1e-6)
    # equal held charge, but the ramp bench says B converts 0.2% more: A below the mean, B above
    assert terms["a_held_1_v"] == pytest.approx(667.0 * LINEAR / 1.001, rel=1e-6)
    assert terms["b_held_1_v"] / terms["a_held_1_v"] == pytest.approx(1.002, rel=1e-9)
    assert terms["b_threshold_v"] == pytest.approx(-2e-3 * 667.0 * LINEAR * 1.002 / 1.001, rel=1e-6)
    assert terms["b_bandwidth_hz"] == 1.7e9
    assert len(path.read_text().splitlines()) == len(terms)
    del comparators["ktc_uv"]
    with pytest.raises(KeyError):
        model.parameters(path, run, dac, comparators)
