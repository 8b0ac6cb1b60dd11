"""sequencer bench: the self-checking testbench around the model (Verilator) and the reset test (Icarus).

Both are built here from the RTL in the tree, so that a patched copy is what gets checked.
The channel terms are set by hand: two channels that differ in gain, threshold and bit
weights, with no noise, feedthrough or input-charge term, so that the testbench's reference
conversion of each held value is exact.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import reset  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/signal.sv", "model/channel.sv", "rtl/sar_channel.sv", "rtl/sequencer.sv", "model/converter.sv",
           "tb/sequencer_tb.sv"]
LSB = 0.8 / 512 / 1.06


def channel_terms(name, gain, threshold, weight_error):
    terms = {"held_0_v": 0.4e-3, "held_1_v": gain, "held_2_v": 2e-3, "held_3_v": -4e-3,
             "threshold_v": threshold, "charge_v": 0.0,
             "comparator_noise_v": 0.0, "ktc_noise_v": 0.0, "bandwidth_hz": 1.5e9}
    for index, level in enumerate((-0.68, -0.34, -0.02, 0.02, 0.34, 0.68)):
        terms[f"delay_level_v_{index}"] = level
        terms[f"delay_s_{index}"] = 30e-12 + 2e-12 * index
    for bit in range(9):
        terms[f"weight_v_{bit}"] = 2 ** bit * LSB * (1 + weight_error * (-1) ** bit)
    return {f"{name}_{key}": value for key, value in terms.items()}


def write_parameters(path):
    terms = {"charge_range_v": 0.1, "feedthrough": 0.0}
    terms |= channel_terms("a", 0.985, 1.1e-3, 2e-3)
    terms |= channel_terms("b", 0.990, -2.3e-3, -3e-3)
    path.write_text("".join(f"{key} {value:.9e}\n" for key, value in terms.items()))


def verilator_bench(folder):
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "sequencer.params"
    write_parameters(params)
    build = subprocess.run(["verilator", "--binary", "--timing", "--build-jobs", "1", "-Wno-fatal",
                            "--top-module", "sequencer_tb", "-Mdir", str(folder / "obj"), "-o", "sequencer_tb",
                            *[str(ROOT / source) for source in SOURCES]],
                           capture_output=True, text=True, timeout=600)
    (folder / "verilator.log").write_text(build.stdout + build.stderr)
    if build.returncode:
        raise RuntimeError(f"verilator exited with {build.returncode}, see {folder / 'verilator.log'}")
    result = subprocess.run([str(folder / "obj" / "sequencer_tb"), f"+params={params}"],
                            capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise RuntimeError(f"the testbench exited with {result.returncode}, see {folder / 'run.log'}")
    figures = {}
    for name in ("failures", "words_checked"):
        found = re.findall(rf"(?m)^{name} = (\d+)$", result.stdout)
        if len(found) != 1:
            raise RuntimeError(f"the testbench printed {name} {len(found)} times, see {folder / 'run.log'}")
        figures[name] = int(found[0])
    for line in result.stdout.splitlines():
        if line.startswith(("failure at", "saturated")):
            print(line)
    return figures


def main():
    top = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer"))
    checked = verilator_bench(top / "model")
    icarus = reset.run(top / "reset")
    print(f"early_valid = {icarus['early_valid']}")
    print(f"failures = {checked['failures'] + icarus['early_valid']}")
    print(f"words_checked = {checked['words_checked']}")
    print(f"unknown_outputs = {icarus['unknown_outputs']}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"verilator and icarus cpu seconds: {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sequencer failed: {error}", file=sys.stderr)
        sys.exit(1)
