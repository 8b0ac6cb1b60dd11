"""Device area of each block from the schematics, for the datasheet's area estimate.

python3 benches/area.py [DRAWN_FRONTEND_UM2]

Device area is the sum of W x L of every MOS channel and rppd body, counted through the
subcircuits below the top cell, and a cap_cmim counts with 0.6 um around it on every side
(rule MIM.b's spacing and as much again for its bottom plate's margin, an assumption). Where
the drawn front end's area is given, each block's transistors and resistors are scaled by the
front end's ratio of drawn area (less its capacitors) to their device area, so the estimate
of an undrawn block assumes it is drawn as loosely as the front end.
"""

import re
import sys
from pathlib import Path

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
TOP = "yucta"
UNITS = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12, "": 1.0}


def number(text):
    found = re.fullmatch(r"([-+\d.eE]+?)([unmp]?)", text)
    if not found:
        raise ValueError(f"not a number: {text}")
    return float(found[1]) * UNITS[found[2]]


def read_subcircuits():
    cells = {}
    for path in sorted(CIRCUITS.glob("*.spice")):
        text = re.sub(r"\n\+", " ", path.read_text())
        for name, body in re.findall(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text):
            cells[name.lower()] = [line.split(";")[0].split() for line in body.splitlines()
                                   if line.strip() and not line.startswith("*")]
    return cells


MARGIN = 0.6       # um around a cap_cmim


def device_area(cells, name, memo=None):
    """um2 of (transistors and resistors, capacitors with their margin) in cell name."""
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    devices = capacitors = 0.0
    for words in cells[name]:
        if not words[0].lower().startswith("x"):
            continue
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1].lower()
        count = number(settings.get("m", "1"))
        if model in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd"):
            devices += count * number(settings["w"]) * number(settings["l"]) * 1e12
        elif model == "cap_cmim":
            width, length = number(settings["w"]) * 1e6, number(settings["l"]) * 1e6
            capacitors += count * (width + 2 * MARGIN) * (length + 2 * MARGIN)
        elif model in cells:
            inner = device_area(cells, model, memo)
            devices, capacitors = devices + count * inner[0], capacitors + count * inner[1]
    memo[name] = (devices, capacitors)
    return memo[name]


def main(argv):
    cells = read_subcircuits()
    blocks = {"frontend": 1, "cdac": 2, "comparator": 2, "dac_driver": 2, "yucta": 1}
    areas = {name: tuple(count * part for part in device_area(cells, name)) for name, count in blocks.items()}
    ratio = None
    if len(argv) > 1:
        devices, capacitors = areas["frontend"]
        ratio = (float(argv[1]) - capacitors) / devices
    for name, (devices, capacitors) in areas.items():
        line = f"{name}: transistors and resistors {devices:,.0f} um2, capacitors {capacitors:,.0f} um2"
        if ratio:
            line += f", estimate {devices * ratio + capacitors:,.0f} um2"
        print(line)
    if ratio:
        print(f"drawn front end over its transistors and resistors: {ratio:.2f}")


if __name__ == "__main__":
    main(sys.argv)
