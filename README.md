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

All figures come from the sign-off run that CI made of commit b3df545 on a clean clone on 2026-12-22, except where a row says otherwise. The sampling front end (four switches, phase generator and the routes between them) is drawn and simulated extracted (wire capacitance) in every bench. Every other analog block is schematic, as transistors, and the sequencer runs in Verilator inside ngspice. The SNDR is the real-number model's, on block runs at the same corner and mismatch draw.

| figure | value | limit | source | run |
|---|---|---|---|---|
| model SNDR, -1 dBFS at 5.92 MHz, worst corner, four mismatch samples | 56.59 dB | 53 dB (stretch 57 dB) | model | model, ss_1v08_m40c, sample 2 (samples 1, 3, 4: 57.92, 57.59, 57.87) |
| model SNDR at tt and ff, mismatch samples | 56.99 to 58.35 dB (tt), 56.61 to 57.64 dB (ff) | 53 dB | model | model |
| model SNDR, tt without mismatch | 58.34 dB | 53 dB | model | model_typical, tt_1v20_27c |
| model against the whole converter on one tone, same 64 instants | +2.03 dB (tt), +3.27 dB (ss), +0.58 dB (ff), -1.34 dB (ss sample 2, fs/2 left out) | 1 dB (not met at tt and ss) | model and extracted front end | `make tone`, by hand on the circuits of 224f5f6, `doc/tone/` |
| model SNDR over 30 mismatch samples at ss | mean 51.63 dB, sigma 1.07 dB, 22 of 24 below 53 dB | 53 dB | model | `make sweep-model` on 8343cb7, `doc/sweeps/model.md`, with the earlier model and ramp bench, not rerun (6 samples gave no value) |
| spurs at fs/2 and fs/2 - fin, worst | -62.48 dBc and -73.88 dBc | | model | model, ff sample 4 and ss sample 2 |
| offset left after the model's search and trim | 0.09 to 0.58 LSB | | model | model, all samples |
| model against transistor codes, 16 levels | 1 LSB (tt), 2 LSB (ss), 1 LSB (ff) | 2 LSB | model and extracted front end | levels |
| word error against the fitted lines, tt / worst corner | 0.57 / 1.19 LSB | 2 / 3 LSB | extracted front end | convert, tt_1v20_27c / ss_1v08_m40c |
| stream errors | 0 | 0 | extracted front end | convert, all three corners |
| power, analog supply and reference, 20 MS/s | 0.297 mW | 1.0 mW | extracted front end | convert, tt_1v20_27c |
| code error against the line of 16 levels, tt / worst corner | 0.44 / 0.69 LSB | 2 / 3 LSB | extracted front end | levels, tt_1v20_27c / ss_1v08_m40c |
| inter-channel skew, nominal / 8 mismatch samples | 0.45 / 6.42 ps | 15 ps (stretch 5 ps) | extracted front end | ramp, tt_1v20_27c / tt sample 7 |
| skew and gain mismatch in the model's ramp runs, four samples at every corner | up to 11.02 ps and 0.041% | 15 ps and 0.2% (the project's rows) | extracted front end | ramp inside model, ss samples 1 and 4 |
| skew, gain mismatch over 30 mismatch samples at ss | worst 11.87 ps, 0.034% | 15 ps, 0.2% | extracted front end | `make sweep-ramp-ss` on the circuits of 224f5f6, `doc/sweeps/ramp_ss.md` |
| sampling-delay spread of a channel (the project's row) | 11.24 ps | 20 ps | extracted front end | ramp, ss_1v08_m40c |
| gain mismatch, nominal / 8 mismatch samples | 0.020 / 0.019% | 0.2% | extracted front end | ramp, ss_1v08_m40c / tt sample 4 |
| bottom plate behind the input at the ramp bench's sampling edges | 16.7 (tt), 18.1 (ss), 19.5 mV (ff) | | extracted front end | ramp |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| in the switches at vdd = 1.32 V | 1.419 V (not met) | 1.32 V | extracted front end | ramp, ss_1v08_m40c at 1.32 V |
| inter-channel offset after search and trim, nominal / 4 samples | 0.25 / 0.63 LSB | 1 LSB | extracted front end | trim, ss_1v08_m40c / tt sample 4 at 1.08 V, -40 C |
| sequencer testbench: failures, words checked | 0, 2,400 | 0, at least 1,000 | model (Verilator) | sequencer |
| unknown output bits after reset | 0 | 0 | RTL (Icarus) | sequencer |
| sequencer flow: violations, setup slack, hold slack | 0, -0.543 ns (not met), +0.053 ns | 0, 0, 0 | routed layout | flow (slow and fast Liberty, 5% derate) |
| skew of the front end alone | 0.65 ps | 15 ps | extracted layout | frontend, ss_1v08_m40c |
| front end's DRC, LVS, area | 0 errors, match, 20,586 um2 | | extracted layout | signoff/frontend.toml |
| planted faults | all four caught | | | phase path 91.5 ps skew, route 36.6 ps skew (front end), boot capacitor 646 ps delay spread, offset sign 2,100 failures |

The front end's configuration ends SIGNOFF PASS. The converter's ends SIGNOFF OPEN: every row that ran is met except switch_stress and flow_setup_slack, which stand in `signoff/pending` with their reasons, and the four planted faults are caught. The benches give the sequencer's outputs and inputs the interface budgets of the datasheet's Timing section, and with the routed sequencer's own delays in their place the converter fails its function at the slow corner. The model's SNDR at the slow corner once missed 53 dB, which this page put on the switches' third order and the channels' gain difference; both came from the model's parameterisation and from a ramp bench that tracked half as long as the converter, and neither the transistor levels nor the whole converter on a tone show them (`doc/failures.md`, Real-number model). The model now meets 53 dB at every corner and sample, but on the same instants of a tone it reads 2 to 3 dB above the transistors at tt and ss without mismatch, which stands in `signoff/pending`. The datasheet, `doc/datasheet.md`, gives every figure with its source, the area and the plots.

## Running it

The main job converts a ramp with the whole circuit on transistors at the typical corner and shows each output word as it leaves (2.5 minutes of ngspice on one core of the machine of the last CI run, and about 6 minutes on slower machines):

    make convert

The tests (the measurements' and benches' unit tests, then sign-off of every configuration in `signoff/`):

    make test

Both need `signoff`, the project's sign-off command, which is installed on the project's machines. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which CI prints. They also need ngspice 45 with its Verilator co-simulation (`vlnggen`), Verilator 5, Icarus Verilog, KLayout with the IHP SG13G2 kit under `$PDK_ROOT`, the OpenROAD flow scripts under `$FLOW_HOME`, and Python 3 with numpy, scipy and pytest (`.ci/run` installs the Python packages, and Icarus where it is missing). The datasheet's plots need matplotlib (`make plots`).

Longer runs are make targets outside CI, each recorded under `doc/` with the command that made it: `make tone CORNER=... SAMPLE=...` (the whole converter on transistors and the model on the same 64 instants of a coherent tone, `doc/tone/`), `make sweep-model` (the model's SNDR over 30 mismatch samples at the worst corner and the spectrum of its worst sample), `make sweep-ramp` and `make sweep-ramp-ss` (tt and ss), `make sweep-comparator`, `make crossed` and `make flow`.

## Simulation time

The final CI run, `bash .ci/run` on a clean clone with an empty HOME and 8 cores, took 37.0 minutes of wall time and 237 core-minutes of user time (commit b3df545, 2026-12-22). The budget is 30 minutes and 220 core-minutes on 8 cores, with a ceiling of 60 minutes and 420 core-minutes. The run is over the budget and inside the ceiling, and stays listed as ci-budget in `signoff/pending`. On a 2-core machine of the same speed the user time alone would need at least 119 minutes, about CI's 120. Counted every 20 s, 5.2 ngspice processes ran on average, and 9 ran at once in three counts in a row during the spec check, one more than the cores: a command bench's extra run (`benches/whole.py`) counts the cores free when it starts, and signoff's pool started another run beside it afterwards. `.ci/run` ends with `benches/cpu_report.py`, which sums the CPU time of each bench's runs:

| bench | runs | CPU minutes, b3df545 | CPU minutes, 224f5f6 | Newton iterations of one run, b3df545 |
|---|---|---|---|---|
| frontend (extracted) | 3 | 3.6 | 10.6 | |
| convert | 3 | 7.6 | 17.9 | 40,076 |
| levels (16 levels a corner, and the model's block runs at every corner) | 3 commands | 55.9 | 118.9 | 13,312 a level at tt |
| trim | 7 commands, 17 sessions | 45.0 | 95.1 | 47,598 a search session at tt, 29,983 a confirming one |
| ramp | 14 | 37.6 | 84.4 | 55,995 at tt |
| model (ramp, dac and comparators benches, then the model) | 12 commands | 56.4 | 126.1 | comparators 46,854 |
| model_typical | 1 | 3.5 | 8.1 | |
| flow | 1 | 3.8 | 10.1 | |
| sequencer | 1 | 0.2 | 0.3 | |
| total of the rows (the faults' runs count in the user time only) | | 213.6 | 471.5 | |

The work is the same as in the run of 224f5f6: the kit buffers of logic_interface add 1 to 3% to the Newton iterations (convert 40,076 against about 40,000, ramp 55,995 against 54,600). The time fell by more than half because this run's machine took about 3.8 ms a Newton iteration of convert (152 s for 40,076 at tt), where the machine of 224f5f6 took about 9 ms (17.9 CPU minutes for three convert runs), so on such a machine the run would again take about 80 minutes.

Where the time goes (`rusage all` on one run of each deck, and perf on the first 20 ns of a level): device evaluation is about 80% of every run and the PSP transistor model about half of the CPU samples of a level, and lumping the 2,048 unit capacitors (a measurement only) took a quarter off the ramp deck. The step never reaches the 1 ns largest step. A level's time points fall within 0.3 ns after a rising clock edge (25%), where the control lines switch (10%), within 0.3 ns after a falling edge (25%) and around the strobe and decision (26%). In the CI run of 56f6c5c the whole converter's benches alone (convert, levels and trim) took 207 core-minutes, and the 32 runs of the ramp deck (its rows, the model's draws, model_typical, the levels bench's model runs and the planted faults) 170 more; the ramp deck now runs 36 times, each about 13% longer. The settings that were tried are in `doc/failures.md` (CI within 30 minutes), with the floor. The runs that the rows and the specification's methods ask for, at the loosest tolerance at which each deck still gives its figures, took 434 core-minutes of ngspice in the CI run of 56f6c5c. The 48 levels (each level its own run, at reltol 1e-3, where 3e-3 gave no word) took 89 of them and the 32 ramp-deck runs (at 1e-4, where 3e-4 reads 1.37 ps of skew against 0.07 ps in a converged run, both at tt by hand on commit f38cb05) 170, so these two alone are over the 220 of the budget.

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
