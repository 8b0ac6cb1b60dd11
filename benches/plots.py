"""The datasheet's plots, each from a recorded run.

python3 benches/plots.py levels RUNS PNG    code error of the 16 levels at each corner (RUNS: a signoff folder)
python3 benches/plots.py sweep PAGE PNG     skew and gain mismatch over a ramp sweep's samples
python3 benches/plots.py spectrum WORDS PNG the model's spectrum of a coherent record (channel word lines)
python3 benches/plots.py worst RUNS PNG     the spectrum of the model run with the lowest SNDR under RUNS
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import sndr  # noqa: E402

CORNERS = ("tt_1v20_27c", "ss_1v08_m40c", "ff_1v32_105c")
SIZE = (6.0, 3.4)


def levels(runs, png):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        log = Path(runs) / "spec" / "levels" / corner / "command.log"
        found = re.findall(r"(?m)^level ([-+\d.]+) V: A (\d+) B (\d+)$", log.read_text())
        if len(found) != 16:
            raise SystemExit(f"{log}: expected 16 levels, read {len(found)}")
        table = np.array(found, float)
        for column, name, style in ((1, "A", "o-"), (2, "B", "s--")):
            inputs, codes = table[:, 0], table[:, column]
            slope, intercept = np.polyfit(inputs, codes, 1)
            axes.plot(inputs, codes - (slope * inputs + intercept), style, markersize=3, label=f"{corner} {name}")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("code minus fitted line (LSB)")
    axes.axhline(2, color="grey", linewidth=0.8)
    axes.axhline(-2, color="grey", linewidth=0.8)
    axes.legend(fontsize=6, ncol=3)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=110)


def sweep(page, png):
    rows = re.findall(r"(?m)^\| (\d+) \| ([-+\d.]+) \| ([-+\d.]+) \| ([-+\d.]+) \|$", Path(page).read_text())
    if not rows:
        raise SystemExit(f"{page}: no sample rows")
    table = np.array(rows, float)
    figure, (skew, gain) = plt.subplots(1, 2, figsize=SIZE)
    skew.plot(table[:, 0], table[:, 1], "o", markersize=3)
    skew.axhline(15, color="grey", linewidth=0.8)
    skew.set_xlabel("mismatch sample")
    skew.set_ylabel("skew (ps)")
    gain.plot(table[:, 0], table[:, 2], "o", markersize=3)
    gain.axhline(0.2, color="grey", linewidth=0.8)
    gain.set_xlabel("mismatch sample")
    gain.set_ylabel("gain mismatch (%)")
    for axes in (skew, gain):
        axes.grid(alpha=0.3)
        axes.set_ylim(bottom=0)
    figure.tight_layout()
    figure.savefig(png, dpi=110)


def spectrum(words, png, cycles=1213):
    table = np.loadtxt(words, ndmin=2)
    codes = table[:, 1]
    result = sndr.analyse(codes, cycles)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(np.maximum(power / power[cycles], 1e-30))
    frequency = np.arange(len(power)) / len(codes) * 20
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:], power_db[1:], linewidth=0.6)
    axes.set_xlabel("frequency (MHz), 20 MS/s")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-130, 5)
    axes.set_title(f"SNDR {result.sndr_db:.2f} dB, fs/2 {result.spur_nyquist_dbc:.1f} dBc, "
                   f"fs/2 - fin {result.spur_image_dbc:.1f} dBc", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=110)


def worst(runs, png):
    found = []
    for log in Path(runs).glob("spec/model*/*/command.log"):
        value = re.findall(r"(?m)^sndr_db = ([-+\d.]+)$", log.read_text())
        if value and (log.parent / "tone.txt").is_file():
            found.append((float(value[-1]), log.parent))
    if not found:
        raise SystemExit(f"{runs}: no model run with a record")
    value, folder = min(found)
    print(f"lowest SNDR {value} dB in {folder}")
    spectrum(folder / "tone.txt", png)


if __name__ == "__main__":
    commands = {"levels": levels, "sweep": sweep, "spectrum": spectrum, "worst": worst}
    if len(sys.argv) != 4 or sys.argv[1] not in commands:
        raise SystemExit(__doc__)
    commands[sys.argv[1]](sys.argv[2], sys.argv[3])
