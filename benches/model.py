"""model bench: the block benches at this corner and mismatch draw, then the real-number model.

The block runs give each channel's terms (ramp: the held charge against the input, counted in
the array's own units, delay against level, input-charge term, track bandwidth and
feedthrough; dac: the cube of the plates' voltage against charge; comparators: offset and the
.noise estimates). The offset search runs on the model once at 1.2 V and 27 C,
with that draw's comparators there, averaging 64 conversions a point, and its codes stay on the
pins for the corner's own supply and temperature. Gain is not trimmed. The tone is coherent at
-1 dBFS of the full scale that the ramp bench measures here.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blocks, whole  # noqa: E402
from measure import search, sndr  # noqa: E402

MODEL = whole.ROOT / "build" / "model" / "yucta_model"
SEARCH_VDD, SEARCH_TEMP = search.SEARCH_VDD, search.SEARCH_TEMP
AVERAGED = 64                 # conversions a search point
CYCLES, WORDS = 1213, 4096    # tone cycles in the record
WORD_RATE = 20e6
BACKOFF_DB = -1.0
TONE_PHASE = 0.4              # rad, any fixed value
SEED = 1

# The preamplifier's pair moves the plates by its input-charge term once the residue drives
# it hard. We take the residue at which that happens as the pair's linear input range, 0.1 V
# (an assumption, not a block run).
CHARGE_RANGE = 0.1

# the step of every split half C8 to C1 in units of the model's weights (bits 8 to 1)
STEP_UNITS = 510


class ModelError(RuntimeError):
    """The model could not run or gave no usable record."""


def plate_map(dac, name):
    """Coefficients (c1, c3) of V = c1 Q + c3 Q^3, the plates' differential voltage after a
    charge of Q unit capacitors moves onto them with the preamplifier's tail on.

    The pair's input capacitance falls as the residue drives it off balance, so a large step
    reads more volts per unit than a small one. The dac bench's steps from rest (one bit at a
    time, then every bit) give the map."""
    full = dac[f"fullscale_{name}_v"]
    units = np.array([2.0 ** bit for bit in range(9)] + [511.0])
    volts = np.array([dac[f"weight_{name}_{bit}"] * full / 511 for bit in range(9)] + [full])
    (linear, cubic), *_ = np.linalg.lstsq(np.column_stack([units, units ** 3]), volts, rcond=None)
    if not linear > 0 or not linear + 3 * cubic * 511 ** 2 > 0:
        raise ModelError(f"channel {name}: the plates' voltage does not rise with the charge")
    return float(linear), float(cubic)


def charge_of(volts, linear, cubic):
    """Q of the plate map's inverse, by Newton's method from the linear guess."""
    charge = volts / linear
    for _ in range(40):
        charge -= (linear * charge + cubic * charge ** 3 - volts) / (linear + 3 * cubic * charge ** 2)
    return charge


def step_scale(inputs, late, step, ratio):
    """The map's slope c1 at which V = c1 (Q + ratio Q^3) carries each sample's two reads 510
    units apart, so that the held charge is counted in the array's own units."""
    moved = np.sign(inputs) * STEP_UNITS
    linear = np.median(np.abs(late - step)) / STEP_UNITS
    for _ in range(50):
        shape = np.array([charge_of(volts, linear, ratio * linear) for volts in late]) - moved
        shape = shape + ratio * shape ** 3
        updated = float(shape @ step / (shape @ shape))
        if abs(updated - linear) < 1e-12 * linear:
            return updated
        linear = updated
    raise ModelError("the map's slope from the array's step did not converge")


def held_charge(inputs, late, step, linear, cubic):
    """Each sample's held charge in units of its own array.

    A decision compares the held charge with the array's where the plates cross zero, so each
    sample takes whichever of its two reads lies nearer zero: before the step (the low level)
    or after every split half has moved 510 units towards zero (the high level). The plate map
    then works only over a small residue, and the array's own step sets the scale. The map's
    cubic counts only at half scale, where both reads sit near 0.35 V."""
    inputs, late, step = (np.asarray(value, float) for value in (inputs, late, step))
    if not late.shape == step.shape == inputs.shape:
        raise ModelError("every sample needs both reads")
    nearer = np.where(np.abs(step) < np.abs(late), step, late)
    moved = np.where(np.abs(step) < np.abs(late), np.sign(inputs) * STEP_UNITS, 0.0)
    return np.array([charge_of(volts, linear, cubic) for volts in nearer]) + moved


def held_polynomial(inputs, charges, linear):
    """Coefficients h0 to h3 of the held charge against the input, in volts of the map's
    small-signal slope. The late reads carry the preamplifier's input-charge step with the
    residue's sign, which the model has as a term of its own, so the fit takes it apart."""
    inputs = np.asarray(inputs, float)
    basis = np.column_stack([inputs ** power for power in range(4)] + [np.sign(inputs)])
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(charges, float) * linear, rcond=None)
    if not coefficients[1] > 0:
        raise ModelError(f"the held charge does not rise with the input (slope {coefficients[1]:.3g})")
    return coefficients[:4]


def channel_terms(name, channel, shape, linear, comparators, bandwidth_mhz):
    """One channel's parameters from its block runs, named as in model/channel.sv."""
    # binary capacitance ratios: no run gave each bit's own mismatch (doc/failures.md)
    weights = [2.0 ** bit for bit in range(9)]
    offset = comparators[f"offset_{name}_mv"] * 1e-3
    terms = {f"held_{power}_v": value for power, value in enumerate(shape)}
    terms |= {
        # the plates' voltage at which D9 flips: the held value of the input at the offset
        "threshold_v": float(np.polyval(shape[::-1], offset)),
        "charge_v": channel.charge,
        "comparator_noise_v": comparators[f"noise_{name}_uv"] * 1e-6,
        "ktc_noise_v": comparators["ktc_uv"] * 1e-6,
        "bandwidth_hz": bandwidth_mhz * 1e6,
    }
    for index, level in enumerate(sorted(channel.delays)):
        terms[f"delay_level_v_{index}"] = level
        terms[f"delay_s_{index}"] = channel.delays[level]
    for bit, weight in enumerate(weights):
        terms[f"weight_v_{bit}"] = linear * weight
    return {f"{name}_{key}": value for key, value in terms.items()}


def parameters(path, ramp_run, dac, comparators):
    """Both channels' parameters, written to path. Each channel's held charge is counted in
    its own array's units, so the channels' gain mismatch, sampling and DAC together, is the
    ratio of their held charges' slopes. The dac bench gives only the map's cube against its
    slope."""
    channels, share, figures, reads = ramp_run
    terms = {"charge_range_v": CHARGE_RANGE, "feedthrough": share}
    for name in ("a", "b"):
        inputs, late, step = reads[name]
        linear, cubic = plate_map(dac, name)
        ratio = cubic / linear
        linear = step_scale(inputs, late, step, ratio)
        shape = held_polynomial(inputs, held_charge(inputs, late, step, linear, ratio * linear), linear)
        terms |= channel_terms(name, channels[name], shape, linear, comparators, figures[f"bandwidth_{name}_mhz"])
    path.write_text("".join(f"{key} {value:.9e}\n" for key, value in terms.items()))
    return terms


def run_model(params, out, words, codes=(0, 0), dc=(0.0, 0.0), amplitude=0.0, frequency=0.0, seed=SEED):
    if not MODEL.exists():
        raise ModelError(f"{MODEL} is missing: run make model")
    command = [str(MODEL), f"+params={params}", f"+out={out}", f"+words={words}", f"+seed={seed}",
               f"+offset_a={codes[0]}", f"+offset_b={codes[1]}", f"+dc_a={dc[0]:.9e}", f"+dc_b={dc[1]:.9e}",
               f"+amplitude={amplitude:.9e}", f"+frequency={frequency:.9e}", f"+phase={TONE_PHASE}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    if result.returncode:
        raise ModelError(f"the model stopped: {(result.stdout + result.stderr).strip()[-300:]}")
    table = np.loadtxt(out, ndmin=2)
    if table.shape != (words, 2):
        raise ModelError(f"{out}: expected {words} words, read {table.shape[0]}")
    channels, codes_out = table[:, 0].astype(int), table[:, 1]
    if np.any(channels != np.arange(words) % 2):
        raise ModelError(f"{out}: the words do not alternate A, B from the first one")
    return codes_out[0::2], codes_out[1::2]


def search_offsets(params, folder, lsb, codes=(0, 0), expected=(None, None)):
    """The tester's search on the model, both channels at once, 64 conversions a point."""
    folder.mkdir(parents=True, exist_ok=True)
    finders = [search.StepSearch(lsb, expected=expected[channel]) for channel in (0, 1)]
    point = 0
    while not all(finder.done for finder in finders):
        inputs = [finder.pending if finder.done else finder.next_input() for finder in finders]
        words = run_model(params, folder / f"search{point:02d}.txt", 2 * AVERAGED, codes, inputs, seed=SEED + point)
        for finder, channel_words in zip(finders, words):
            if not finder.done:
                finder.record(float(np.mean(channel_words)))
        point += 1
    return finders


def block_jobs(search_too):
    """The block runs that parameterise the model: (bench, conditions), the ramp first."""
    jobs = [("ramp", None), ("dac", None), ("comparators", None)]
    if search_too:
        jobs.append(("comparators", (SEARCH_VDD, SEARCH_TEMP)))
    return jobs


def run_block(job, top, vref, started):
    name, conditions = job
    folder = top / (name if conditions is None else f"{name}_search")
    supply, degrees = conditions or (None, None)
    if name == "ramp":
        return blocks.ramp_channels(folder, vref, started=started)
    return blocks.run(f"{name}_tb.sp", folder, supply, degrees, started=started)


def main():
    top = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    vref = float(os.environ["SIGNOFF_VREF"])
    elsewhere = not (math.isclose(vdd, SEARCH_VDD) and math.isclose(temp, SEARCH_TEMP))

    # block runs, one after another, and side by side only where cores are free
    results = whole.run_all(block_jobs(elsewhere), lambda job, started: run_block(job, top, vref, started))
    ramp_run, dac, comparators = results[:3]
    comparators_search = results[3] if elsewhere else comparators

    corner_params = top / "corner.params"
    terms = parameters(corner_params, ramp_run, dac, comparators)
    search_params = top / "search.params"
    parameters(search_params, ramp_run, dac, comparators_search)

    # offset search and trim
    lsb = search.nominal_lsb(vref)
    found = search_offsets(search_params, top / "search", lsb)
    code_a, code_b = search.trim_codes(found[0].offset_lsb, found[1].offset_lsb)
    print(f"search at {SEARCH_VDD} V, {SEARCH_TEMP} C: offset A {found[0].offset_lsb:+.3f} LSB, "
          f"B {found[1].offset_lsb:+.3f} LSB, codes A {code_a}, B {code_b}")
    expected = tuple(-(finder.offset_lsb - code) * lsb for finder, code in zip(found, (code_a, code_b)))
    left = search_offsets(corner_params, top / "trimmed", lsb, (code_a, code_b), expected) if elsewhere else None
    if left:
        residual = abs(left[0].offset_lsb - left[1].offset_lsb)
    else:
        residual = abs((found[0].offset_lsb - code_a) - (found[1].offset_lsb - code_b))

    # tone
    fullscale = ramp_run[2]["input_fullscale_v"]
    amplitude = fullscale * 10 ** (BACKOFF_DB / 20)
    frequency = CYCLES / WORDS * WORD_RATE
    record_a, record_b = run_model(corner_params, top / "tone.txt", WORDS, (code_a, code_b),
                                   amplitude=amplitude, frequency=frequency)
    record = np.empty(WORDS)
    record[0::2], record[1::2] = record_a, record_b
    result = sndr.analyse(record, CYCLES)

    # parameters that set the spurs, for the reader
    code_lsb = 2 * fullscale / 1024
    print(f"tone: {frequency / 1e6:.4f} MHz, {amplitude:.4f} V peak, full scale +-{fullscale:.4f} V")
    print(f"sndr_db = {result.sndr_db:.3f}")
    for name in ("spur_nyquist_dbc", "spur_image_dbc"):
        value = getattr(result, name)
        # a bin can be exactly empty in a record of identical channels
        print(f"{name} = {value:.2f}" if math.isfinite(value) else f"{name}: the bin holds no power")
    print(f"offset_residual_lsb = {residual:.4f}")
    # the ramp run's matching figures, as the ramp bench's rows read them
    figures = ramp_run[2]
    print(f"skew_ps = {figures['skew_ps']:.4f}")
    print(f"gain_mismatch_pct = {figures['gain_mismatch_pct']:.5f}")
    print(f"held_gain_mismatch_pct = {abs(terms['a_held_1_v'] / terms['a_weight_v_0'] / (terms['b_held_1_v'] / terms['b_weight_v_0']) - 1) * 100:.5f}")
    # noise terms, estimates from .noise
    noise = max(terms["a_comparator_noise_v"], terms["b_comparator_noise_v"])
    print(f"comparator_noise_estimate_lsb = {noise / code_lsb:.4f}")
    print(f"ktc_noise_estimate_lsb = {terms['a_ktc_noise_v'] / code_lsb:.4f}")
    print(whole.cpu_line())


if __name__ == "__main__":
    try:
        main()
    except (whole.SimulationError, search.SearchError, ModelError, ValueError, KeyError) as error:
        print(f"model failed: {error!r}", file=sys.stderr)
        sys.exit(1)
