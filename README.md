# Yucta

Yucta is a two-channel time-interleaved 10-bit SAR ADC on IHP SG13G2 for the video front end of a display or set-top SoC. It converts at 20 MS/s from one 240 MHz clock and a 0.8 V reference, with at least 53 dB SNDR asked over 1.08 to 1.32 V and -40 to 105 C. Each channel converts at 10 MS/s in 24 clock cycles, channel B runs 12 cycles behind channel A, and a per-channel offset code trimmed once by the tester keeps the fs/2 spur down. How it works, its ports, levels and timing are in the datasheet, `doc/datasheet.md`.

```
 vinp, vinn ──┬──► channel A: bootstrap_switch ×2 ─► cdac ─► comparator ─► decision_a ──┐
              └──► channel B: bootstrap_switch ×2 ─► cdac ─► comparator ─► decision_b ──┤
 clk ─► phase_generator ─► track and hold phases per channel ─► switches, preamp tails  │
            ▲ window, select (per channel)                                               ▼
 vref ─► dac_driver ×2 (one per channel) ◄── DAC controls ── sequencer (SystemVerilog, d_cosim)
                                                              └─► data[9:0], valid, channel
```

## Results

RESULTS

## Running it

The main job converts a ramp with the whole circuit on transistors at the typical corner and shows each output word as it leaves (about 8 minutes on one core):

    make convert

The tests (the measurements' and benches' unit tests, then sign-off of every configuration in `signoff/`):

    make test

Both need `signoff`, the project's sign-off command, which is installed on the project's machines. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which CI prints. They also need ngspice 45 with its Verilator co-simulation (`vlnggen`), Verilator 5, Icarus Verilog, KLayout with the IHP SG13G2 kit under `$PDK_ROOT`, the OpenROAD flow scripts under `$FLOW_HOME`, and Python 3 with numpy, scipy and pytest (`.ci/run` installs the Python packages, and Icarus where it is missing). The datasheet's plots need matplotlib (`make plots`).

Longer runs are make targets outside CI, each recorded under `doc/` with the command that made it: `make sweep-model` (the model's SNDR over 30 mismatch samples at the worst corner and the spectrum of its worst sample), `make sweep-ramp`, `make sweep-comparator`, `make crossed` and `make flow`.

## Simulation time

TIMES

## Repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a file, with the reason for each size beside the device |
| layout/ | the front end's layout script (KLayout with the kit's PCells) and the script of its picture |
| rtl/ | the sequencer (`sequencer.sv`, `sar_channel.sv`) and its d_cosim wrapper |
| model/ | the real-number model of a channel and the top that runs both around the sequencer |
| tb/ | the sequencer's self-checking testbench (Verilator) and reset test (Icarus) |
| flow/ | the sequencer's OpenROAD configuration, constraints and driver script |
| benches/ | ngspice decks, the command benches, the sweep summary and the datasheet's plots |
| measure/ | the measurements in Python: words, line fits, ramp skew and gain, offset search, SNDR |
| tests/ | pytest cases; `tests/cases/` holds the inputs they read, `tests/faults/` the planted faults |
| signoff/ | the two configurations, the copied limits and the list of open items |
| doc/ | the datasheet, the design review table, the design failure notes, the sweeps and the crossed corners |

The design review of the plan and of the first cut, with the test or run that covers each finding, is in `doc/design_review.rst`, and the design failures met on the way, with their causes and fixes, in `doc/failures.md`.
