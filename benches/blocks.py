"""Block benches run inside a command bench, on signoff's models, corner and mismatch draw.

signoff runs a plain deck with its own header and the listed cells in place of the deck's
includes. A command does the same here: the deck's includes of cells that the netlist
defines are dropped, the others are read from the project, and the header comes first.
$ROOT, which signoff sets in its own runs, becomes the project's folder. A run at other conditions (the offset search's supply and temperature) sets them after the
header, where they win.
"""

import re
from pathlib import Path

from benches import whole
from measure import ramp

BENCHES = whole.ROOT / "benches"

# The model takes only the weights and the full scale from the dac bench: charge moved between
# settled states, which a 100 times looser charge tolerance leaves unchanged to 1e-5 at every
# corner in 43% fewer time points. The settling and droop that the dac bench prints for itself
# move by up to 60%, so the bench keeps signoff's tolerance and only the model's runs loosen it.
OPTIONS = {"dac_tb.sp": ".option chgtol=1e-12"}


def defined_cells(netlist):
    return set(re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text()))


def assemble(deck_name, vdd=None, temp=None):
    """The deck's text for this run."""
    header, netlist = whole.environment()
    cells = defined_cells(netlist)
    title, *lines = (BENCHES / deck_name).read_text().splitlines()
    kept = []
    for line in lines:
        found = re.match(r"(?i)^\.include\s+(\S+)", line)
        if found:
            path = (BENCHES / found[1]).resolve()
            if not path.exists():
                raise whole.SimulationError(f"{deck_name} includes {found[1]}, which does not exist")
            if path.stem in cells:
                continue
            line = f".include {path}"
        kept.append(line.replace("$ROOT", str(whole.ROOT)))
    conditions = [OPTIONS[deck_name]] if deck_name in OPTIONS else []
    if vdd is not None:
        conditions.append(f".param vdd = {vdd}")
    if temp is not None:
        conditions.append(f".temp {temp}")
    return "\n".join([title, f".include {header}", f".include {netlist}", *conditions, *kept, ""])


def run(deck_name, folder, vdd=None, temp=None, minutes=15, started=None):
    """Run a block deck; returns its 'name = number' figures."""
    whole.run_text(folder, assemble(deck_name, vdd, temp), minutes, started)
    return ramp.read_log(folder / "run.log")


def ramp_channels(folder, vref, vdd=None, temp=None, started=None):
    """The ramp bench: each channel's sampling terms, the feedthrough share, the bench's figures
    and each channel's reads of every sample (measure.ramp.held_reads)."""
    values = run("ramp.sp", folder, vdd, temp, started=started)
    levels, slope = ramp.deck_parameters(folder / "run.sp")
    channels, share = ramp.channels_of(values, levels, slope, ramp.SAMPLES, stepped=True)
    reads = {name: ramp.held_reads(values, levels, slope, channels[name], name, share) for name in channels}
    return channels, share, ramp.bench_figures(values, vref, levels, slope), reads
