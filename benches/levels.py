"""levels bench: 16 DC levels inside +-0.72 V, each its own run of the whole converter.

Each run lasts until channel B's first valid word; the first valid word of each channel
is its code for that level. Each run has its own folder. The real-number model converts the
same levels on the block runs of the same corner, and the largest difference of its codes from
the transistors' is model_error_lsb.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model, whole  # noqa: E402
from measure import fit, words  # noqa: E402

LEVELS = np.linspace(-0.70, 0.70, 16)
STOP = 155e-9

# The levels run one after another, and two at a time only where whole.run_all finds cores
# that signoff's pool leaves free.


def body(level, folder):
    return f"""{whole.offset_sources(0, 0)}
vinp_src inp_src 0 {{vcm + {level:.6f}/2}}
vinn_src inn_src 0 {{vcm - {level:.6f}/2}}
.save v(qvalid) v(qchannel) {' '.join(f'v(q{bit})' for bit in range(9, -1, -1))}
.control
set num_threads=1
tran 20p {STOP} 0 {whole.MAX_STEP}
wrdata {folder}/words.txt v(qvalid) v(qchannel) {' '.join(f'v(q{bit})' for bit in range(9, -1, -1))}
rusage all
.endc"""


def convert(index, level, top, vdd, started=None):
    folder = top / f"level{index:02d}"
    whole.run_batch(folder, f"* levels: {level:+.4f} V", body(level, folder), minutes=40, started=started)
    time, values = words.read_table(folder / "words.txt", words.columns())
    return words.first_of_each(words.decode(time, values, vdd))


def model_codes(top, blocks_run):
    """Each level's first word of each channel on the model, offset pins at 0."""
    ramp_run, dac, comparators = blocks_run
    params = top / "model.params"
    model.parameters(params, ramp_run, dac, comparators)
    codes = []
    for index, level in enumerate(LEVELS):
        words = model.run_model(params, top / f"model{index:02d}.txt", 2, dc=(level, level), seed=model.SEED + index)
        codes.append((int(words[0][0]), int(words[1][0])))
    return codes


def main():
    top, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    blocks = model.block_jobs(search_too=False)
    jobs = [("model", job) for job in blocks] + [("level", pair) for pair in enumerate(LEVELS)]

    def work(job, started):
        kind, what = job
        if kind == "model":
            return model.run_block(what, top / "blocks", vref, started)
        return convert(*what, top, vdd, started)

    results = whole.run_all(jobs, work)
    blocks_run, codes = results[:len(blocks)], results[len(blocks):]
    for level, (code_a, code_b) in zip(LEVELS, codes):
        print(f"level {level:+.4f} V: A {code_a} B {code_b}")
    errors = [fit.line_error(LEVELS, [pair[channel] for pair in codes]) for channel in (0, 1)]
    print(f"code_error_a_lsb = {errors[0]:.4f}")
    print(f"code_error_b_lsb = {errors[1]:.4f}")
    print(f"code_error_lsb = {max(errors):.4f}")

    # the model on the same levels
    predicted = model_codes(top, blocks_run)
    for level, pair, guess in zip(LEVELS, codes, predicted):
        print(f"level {level:+.4f} V on the model: A {guess[0]} ({guess[0] - pair[0]:+d}) B {guess[1]} ({guess[1] - pair[1]:+d})")
    difference = max(abs(guess[channel] - pair[channel]) for pair, guess in zip(codes, predicted) for channel in (0, 1))
    print(f"model_error_lsb = {difference:.4f}")
    print(whole.cpu_line())


if __name__ == "__main__":
    try:
        main()
    except (whole.SimulationError, words.WordError, model.ModelError, ValueError, KeyError) as error:
        print(f"levels failed: {error}", file=sys.stderr)
        sys.exit(1)
