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


def plates(charge):
    return LINEAR * charge + CUBIC * charge ** 3


def dac_figures(name="a"):
    full = plates(511.0)
    figures = {f"fullscale_{name}_v": full}
    figures |= {f"weight_{name}_{bit}": plates(2.0 ** bit) / (full / 511) for bit in range(9)}
    return figures


def reads(shape, slope=0.05e9):
    """(input, late, step) of the ramp bench's samples for a held charge shape (units against
    volts): the plates before and after every split half moves towards zero."""
    inputs = np.array([LEVELS[level] + direction * slope * Channel.delays[LEVELS[level]] for level, direction in ramp.SAMPLES])
    charges = np.polyval(shape[::-1], inputs)
    return inputs, plates(charges), plates(charges - np.sign(inputs) * model.STEP_UNITS)


def test_plate_map_and_its_inverse():
    linear, cubic = model.plate_map(dac_figures(), "a")
    assert linear == pytest.approx(LINEAR, rel=1e-6) and cubic == pytest.approx(CUBIC, rel=1e-4)
    assert model.charge_of(plates(300.0), linear, cubic) == pytest.approx(300.0, rel=1e-9)
    assert model.charge_of(-plates(17.0), linear, cubic) == pytest.approx(-17.0, rel=1e-9)
    with pytest.raises(model.ModelError, match="does not rise"):
        model.plate_map({key: -value for key, value in dac_figures().items()}, "a")


def test_held_charge_takes_the_read_nearer_zero():
    shape = np.array([0.5, 667.0, 3.0, -30.0])         # units: offset, gain, even part, compressive cubic
    inputs, late, step = reads(shape)
    expected = np.polyval(shape[::-1], inputs)
    assert model.held_charge(inputs, late, step, LINEAR, CUBIC) == pytest.approx(expected, abs=1e-6)
    # a map with no cubic errs only where both reads lie far from zero, at half scale
    linear_only = model.held_charge(inputs, late, step, LINEAR, 0.0) - expected
    half = np.abs(np.abs(inputs) - 0.34) < 0.01
    assert np.all(np.abs(linear_only[~half]) < 0.1) and np.all(np.abs(linear_only[half]) > 0.5)
    # read as volts, the plate map's own expansion would hide the compression
    volts = np.polyfit(inputs, late, 3)[0]
    assert volts > shape[3] * LINEAR
    with pytest.raises(model.ModelError, match="both reads"):
        model.held_charge(inputs, late[:4], step, LINEAR, CUBIC)


def test_map_slope_from_the_arrays_own_step():
    shape = np.array([0.5, 667.0, 3.0, -30.0])
    inputs, late, step = reads(shape)
    assert model.step_scale(inputs, late, step, CUBIC / LINEAR) == pytest.approx(LINEAR, rel=1e-9)
    # plates that read 0.3% more volts a unit
    assert model.step_scale(inputs, late * 1.003, step * 1.003, CUBIC / LINEAR) == pytest.approx(LINEAR * 1.003, rel=1e-4)


def test_held_shape_sets_the_charge_step_aside():
    shape = np.array([0.5, 667.0, 3.0, -30.0])
    inputs, _, _ = reads(shape)
    charges = np.polyval(shape[::-1], inputs) + 0.6 * np.sign(inputs)
    held = model.held_polynomial(inputs, charges, LINEAR)
    assert held == pytest.approx(shape * LINEAR, rel=1e-6)
    with pytest.raises(model.ModelError, match="does not rise"):
        model.held_polynomial(inputs, -charges, LINEAR)


def test_parameters_name_every_term(tmp_path):
    shape = np.array([0.0, 667.0, 0.0, 0.0])
    dac = dac_figures("a") | dac_figures("b")
    comparators = {"offset_a_mv": 1.0, "offset_b_mv": -2.0, "noise_a_uv": 200.0, "noise_b_uv": 210.0, "ktc_uv": 85.0}
    figures = {"bandwidth_a_mhz": 1800.0, "bandwidth_b_mhz": 1700.0}
    path = tmp_path / "corner.params"
    run = ({"a": Channel, "b": Channel}, 1.4e-3, figures, {"a": reads(shape), "b": reads(shape * 1.002)})
    terms = model.parameters(path, run, dac, comparators)
    assert terms["a_weight_v_8"] == pytest.approx(256 * LINEAR, rel=1e-6)
    # B holds 0.2% more charge in its own array's units
    assert terms["a_held_1_v"] == pytest.approx(667.0 * LINEAR, rel=1e-6)
    assert terms["b_held_1_v"] / terms["a_held_1_v"] == pytest.approx(1.002, rel=1e-9)
    assert terms["b_threshold_v"] == pytest.approx(-2e-3 * 667.0 * LINEAR * 1.002, rel=1e-6)
    assert terms["b_bandwidth_hz"] == 1.7e9
    assert len(path.read_text().splitlines()) == len(terms)
    del comparators["ktc_uv"]
    with pytest.raises(KeyError):
        model.parameters(path, run, dac, comparators)
