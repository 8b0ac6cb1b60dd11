# Yucta

Yucta is a two-channel time-interleaved 10-bit SAR ADC on IHP SG13G2 for the video front end of a display or set-top SoC. It converts at 20 MS/s from one 240 MHz clock and a 0.8 V reference, with a target of at least 53 dB SNDR over 1.08 to 1.32 V and -40 to 105 C. Each channel converts at 10 MS/s in 24 clock cycles, and channel B runs 12 cycles behind channel A.

```
 vinp, vinn ──┬──► channel A: bootstrap_switch ×2 ─► cdac ─► comparator ─► decision_a ──┐
              └──► channel B: bootstrap_switch ×2 ─► cdac ─► comparator ─► decision_b ──┤
 clk ─► phase_generator ─► track and hold phases per channel ─► switches, preamp tails  │
            ▲ window, select (per channel)                                               ▼
 vref ─► dac_driver ×2 (one per channel) ◄── DAC controls ── sequencer (SystemVerilog, d_cosim)
                                                              └─► data[9:0], valid, channel
```

## Results

All figures come from the schematic (every analog block as transistors, the sequencer in Verilator inside ngspice) in the sign-off run that CI makes, here the run of commit 81b2e8d on a clean clone on 2026-12-19; the run of commit eeb6286 on 2026-12-20 printed the same figures. Nothing is drawn or extracted yet, and the real-number model is not built, so the rows that need them are open.

| figure | value | limit | source | run |
|---|---|---|---|---|
| word error against the fitted lines, tt | 0.00 LSB | 2 LSB | schematic | convert, tt_1v20_27c |
| word error against the fitted lines, worst corner | 0.41 LSB | 3 LSB | schematic | convert, ff_1v32_105c |
| stream errors (missing, repeated, out of order or off grid) | 0 | 0 | schematic | convert, all three corners |
| power, analog supply and reference, 20 MS/s | 0.270 mW | 1.0 mW | schematic | convert, tt_1v20_27c |
| code error against the line of 16 levels, tt | 0.46 LSB | 2 LSB | schematic | levels, tt_1v20_27c |
| code error against the line of 16 levels, worst corner | 0.46 LSB | 3 LSB | schematic | levels, tt_1v20_27c (ss 0.45, ff 0.44) |
| inter-channel skew, nominal | 0.035 ps | 15 ps (stretch 5 ps) | schematic | ramp, ss_1v08_m40c |
| inter-channel skew, 8 mismatch samples | 3.34 ps | 15 ps | schematic | ramp, tt_1v20_27c, sample 7 |
| gain mismatch, nominal | 0.0010% | 0.2% | schematic | ramp, ss_1v08_m40c |
| gain mismatch, 8 mismatch samples | 0.158% | 0.2% | schematic | ramp, tt_1v20_27c, sample 4 |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| in the switches at vdd = 1.32 V | 1.375 V (not met) | 1.32 V | schematic | ramp, ss_1v08_m40c at 1.32 V (tt 1.367, ff 1.360) |
| largest forward junction bias in the switches | 0.113 V (not met) | reverse-biased | schematic | ramp, ss_1v08_m40c (printed as forward_v, no row) |
| inter-channel offset after search and trim, nominal | 0.125 LSB | 1 LSB | schematic | trim, ss_1v08_m40c (tt and ff 0.000) |
| inter-channel offset after search and trim, 4 mismatch samples | 0.625 LSB | 1 LSB | schematic | trim, tt_1v20_27c, sample 4 (others 0.375, 0.125, 0.375) |
| model SNDR, -1 dBFS near 5.9 MHz | not built | 53 dB (stretch 57 dB) | model | |
| model against transistor codes, 16 levels | not built | 2 LSB | model | |
| DAC full scale, differential | +-0.744 V (ff) to +-0.758 V (ss) | | schematic | ramp, all three corners |
| top-plate parasitic as a share of C_total | 5.4% (ss) to 7.3% (ff) | 4.5% budget | schematic | ramp, all three corners |

The sign-off run ends SIGNOFF OPEN: every row that ran is met except switch_stress, and the rows of the model, the sequencer's bench and its flow wait for those parts (`signoff/pending`). signoff also noted that the ramp bench's operating point converged only through ngspice's transient fallback, so a node may start unsettled. The first sample of that bench is taken 17 ns into the run.

The block benches are not part of sign-off. Their figures below come from `signoff sim signoff/yucta.toml BENCH --corner CORNER` runs on the schematic made while designing: the comparator and dac benches on the circuits of commit 6d7af04 (the first-cut switch), the switch bench on commit 1620582 and the phases bench on commit f73bac4 (both with the switch after the F1 repair, before the front end was drawn).

| figure | value | bench, corner |
|---|---|---|
| preamplifier tail drain voltage, least over the strobes | 0.192 V (at least 0.1 V asked) | comparator, ss_1v08_m40c |
| comparator decision, strobe to SR latch, 0.25 LSB input | 883 ps (1.18 ns budget) | comparator, ss_1v08_m40c |
| preamplifier gain | 5.36 (ff) to 6.65 (ss) | comparator, all three corners |
| comparator input noise, .noise estimate | 180 to 264 uV rms (0.37 mV budget) | comparator, all three corners |
| comparator offset over 30 mismatch samples | sigma 2.75 mV, worst +6.68 mV | comparator, tt_1v20_27c (`doc/sweeps/comparator.md`) |
| switch on-resistance at 0.27 / 0.65 / 1.03 V | 82 / 97 / 114 ohm (150 ohm budget) | switch, ss_1v08_m40c |
| single-ended sampling-delay spread, 0.27 to 1.03 V | 14.6 ps (tt), 32.5 ps (ss), 15.4 ps (ff) | switch, all three corners |
| clock to trkb, each channel | 117 ps (ff) to 223 ps (ss) | phases, all three corners |
| hold phase after trkb (non-overlap) | 432 ps (ff) to 784 ps (ss) | phases, all three corners |
| top-plate parasitic as a share of C_total, real loads | 5.69% (ss) to 7.93% (ff) | dac, all three corners |
| largest bottom-plate step, settling to 0.1 LSB | 1.81 ns (ss) | dac, ss_1v08_m40c |

The single-ended spread of one switch is larger than the channel's differential spread that the row delay_spread judges, because a differential pair's two sides lag by the mean of their on-resistances, which changes little with the input. The crossed corners (slow transistors at 1.32 V and 105 C, fast ones at 1.08 V and -40 C, passives opposite) are in `doc/crossed_corners.md`.

The trim codes come from one search at 1.2 V and 27 C. The offset left after trim is found at the corner's own supply and temperature where they differ from the search's, and in each of the four mismatch samples also at 1.08 V, -40 C and at 1.32 V, 105 C, so the drift of the channels apart after the tester's trim is judged where it can occur: at the corners without mismatch the two channels are one netlist and drift alike. The levels and convert stimuli stay inside +-0.70 V, within the DAC's full scale at every corner. The top-plate parasitic is over its 4.5% budget at every corner, which makes full scale about 0.01 V smaller than planned (see `doc/failures.md`).

## Running it

The main job converts a ramp with the whole circuit at the typical corner and prints every output word:

    make convert

The tests (the measurements' unit tests, then sign-off of every configuration in `signoff/`):

    make test

Both need the sign-off command `signoff`, which is installed on the project's machines and is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which CI prints. They also need ngspice 45 with its Verilator co-simulation (`vlnggen`), Verilator, KLayout with the IHP SG13G2 kit under `$PDK_ROOT` (the layout is built from its PCells), and Python 3 with numpy, scipy and pytest (`.ci/run` installs the Python packages).

## How it works

Each channel samples its input on the top plates of a split binary cap_cmim DAC through two bootstrapped NMOS switches. The first decision (D9) is made on the sampled input alone. Each of the bits C8 to C1 is split into a half resting at vref and a half resting at ground, and a decision moves one half on each side in opposite directions, so the comparator's common mode stays near vcm through the conversion. C0 is one unit on each side, and only the side that the last decision names moves. The comparator is a resistively loaded NMOS preamplifier ahead of a StrongARM latch and a NAND SR latch.

The sampling instant is where this design differs from a plain SAR. The track phase of each channel ends on the master clock's rising edge, passed through a shared clock receiver and two NAND gates per channel: the first gates the clock with the channel's select line, the second with its window line. The sequencer prepares select on the falling edge half a cycle ahead and opens the window at the start of track, so no sequencer output and no co-simulation bridge lies on the path that sets the instant. The two channels' paths are identical, and the skew between them is only the mismatch of these few gates and of the switches. The preamplifier's tail turns on from a non-overlapping hold phase that follows the end of track, so the input pair draws no input-dependent charge at the sampling instant.

Each switch turns off on one path whatever its input. At the sampling edge a local inverter from trkb lifts the PMOS gate that ties the switch's gate to the boot capacitor, so the gate is isolated at once, and an NMOS drops it onto the bottom plate, which turns a low input off within picoseconds. A high input stays on the boot capacitor until the bottom-plate pull-down has taken the plate below vdda less a threshold, and that device is sized so that this ends at about the same time. The four switches, the phase generator and the routes between them form one cell, `frontend`, which is drawn from the kit's PCells by `layout/frontend.py` with channel B's half the mirror image of channel A's, so the trk, trkb and hold routes of the two channels are equal by construction. Every bench simulates that cell extracted (wire capacitance).

One conversion takes 24 cycles of the 240 MHz clock:

| count | action |
|---|---|
| 0 | DAC returns to rest, window opens, track begins |
| 3 (rising edge) | sampling edge; the hold phase then turns the preamplifier on |
| 3, 5, ... 21 (falling edge) | strobes for D9 to D0 |
| 4, 6, ... 20 (rising edge) | DAC moves for the decision just made |
| 22, 23 | word formed, offset code subtracted, word registered |

Channel B runs 12 counts behind A. After reset both channels start in hold, so that the boot capacitors charge before the first track, and each channel's words are marked valid only after it has sampled once (channel A's first word at 100 ns, channel B's at 150 ns).

### Ports

| port | direction | function |
|---|---|---|
| vinp, vinn | in | differential input, common mode 0.65 V |
| vref | in | DAC reference, 0.8 V |
| clk | in | 240 MHz, 50% duty |
| vdda, vssa | supply | analog, 1.08 to 1.32 V |
| vddd, vssd | supply | sequencer and its interface cells |
| reset_n | in | sequencer reset, active low |
| offset_a[5:0], offset_b[5:0] | in, static | per-channel offset code in LSB, two's complement, subtracted from each word |
| data[9:0], valid, channel | out | offset-corrected word (saturating at 0 and 1023), its strobe at 20 MS/s, and its channel (0 for A) |

### Interface timing budget

The sequencer runs inside ngspice in Verilator through d_cosim. Its bridges carry the interface budget of the slow corner, and every control line then passes through a kit inverter (sg13g2) before it reaches an analog block, so the kit cells' own delays come on top. The comparator is left with what remains of its half cycle.

| path | budget |
|---|---|
| clock edge to a control line (clock tree, register, output buffer) | 0.5 ns |
| decision to the registers (input buffer, logic, setup) | 0.4 ns |
| comparator, strobe to decision, of the 2.08 ns half cycle | 1.18 ns less the kit cells' delay |

The same budget is to be the flow's input and output delays once the sequencer goes through OpenROAD.

## Benches

Every bench is a plain ngspice deck or a Python command that writes its own decks, and `signoff/yucta.toml` and `signoff/frontend.toml` name them. signoff supplies the models, the corner and the mismatch seed. The inputs are driven through 50 ohm from sources at the common mode `vcm`, the clock through 50 ohm with 50 ps edges, the reference through 10 ohm and each supply through 1 ohm. Every transient takes 1 ns as its largest step, because a 20 ps print step would otherwise become the largest step and cost about a third more time for the same figures.

| bench | what it runs | figures |
|---|---|---|
| convert | the whole converter with the sequencer on a slow ramp inside +-0.70 V, eight valid words (460 ns) | fit_error_lsb, stream_errors, power_mw |
| levels | 16 DC levels from -0.70 to +0.70 V, each its own run of the whole converter to channel B's first word (155 ns), one run at a time | code_error_lsb |
| ramp | both channels' front ends, DACs, drivers and comparators (the converter's own cells) sampling a piecewise ramp at six levels on both slopes, each sample followed by a step of every split half (217 ns) | skew_ps, delay_spread_ps, gain_mismatch_pct, stress_v, forward_v, fullscale_v, cp_share, each channel's gain and delays |
| trim | the tester's offset search on the whole converter in one continuous ngspice session, then the trimmed offset where supply or temperature differ from the search's | offset_lsb |
| frontend | the front end alone, each switch loaded by its channel's array and preamplifier, sampling a piecewise ramp at four levels on both slopes (154 ns) | skew_ps, delay_spread_ps |
| switch, phases, comparator, dac | block benches used while designing and for the model's parameters; no row reads them | see below |

The convert bench judges each word against lines fitted to the other seven words, with one slope for both channels and an intercept per channel, so that one wrong word shows its whole error. The levels bench fits a line to each channel's 16 codes. The first valid word of each channel is its code for a level.

The ramp bench samples every four cycles on each channel, channel A on edges 4, 8, ... 48 and channel B two cycles later, each after about 6 ns of track. At each edge the input passes a known level (+-0.68 V at both ends of full scale, +-0.34 V at half scale and +-0.02 V near zero) on a slope of +-0.05 V/ns that starts 3.5 ns before the edge, and each level is sampled once rising and once falling. The difference of a level's two held values gives that channel's sampling delay at that level, skew is the largest difference of the two channels' delays over the levels, and the delay spread is the largest minus the smallest delay of a channel. The means of the pairs give each channel's gain, offset and the charge that the preamplifier's input pair holds while the held residue drives it one way. One cycle after each hold every split half moves towards zero, and the channel's gain over that step is its conversion gain, so gain mismatch covers sampling and the whole array together and no single bit's unit mismatch reads as gain. The input keeps its slope for 1.5 ns after each edge and then moves to the far end of full scale, where it waits when the other channel's track opens, so each channel's consecutive samples lie at opposite ends and every track starts with the plate far from the input, the switch's worst case for voltage stress. Held values are read 1.95 ns after the edge, when the input waits at that end and before the other track opens, so the two samples of a level see the same input through the off switch. A second read before the array steps gives each channel's feedthrough from the input, about 1.2e-3 of it with the drawn switch, and the step is corrected by it. Behavioural sources sense the voltage across every device of the four switches (`benches/stress.inc`, written by `benches/make_stress.py` from the switch's netlist).

The trim bench follows the tester. It searches once at 1.2 V and 27 C on the corner's process and mismatch sample: a conversion at zero input places each channel's step from 511 to 512, and bisection in a window of two LSB around it finds the step to 1/8 LSB or better in five conversions a channel, with the input moved for each channel as soon as its word is out. The trim codes round the difference of the two offsets. Where the corner's supply or temperature differ from the search's (ss_1v08_m40c, ff_1v32_105c), a confirming session with the codes on the offset pins repeats the search there. At tt_1v20_27c the trimmed offset is the searched offset less the codes. In each mismatch sample the trimmed offset is also found at 1.08 V, -40 C and at 1.32 V, 105 C, and offset_lsb is the worst of the sessions, so the offset drift after the tester's trim is judged under mismatch at both ends of the operating range.

Longer runs are make targets outside CI, each recorded under `doc/` with the command that made it: `make sweep-comparator` (comparator offset over 30 samples, `doc/sweeps/comparator.md`), `make sweep-ramp` (skew, gain mismatch and delay spread over 30 samples, `doc/sweeps/ramp.md`) and `make crossed` (the block benches at the crossed corners, `doc/crossed_corners.md`).

## Simulation time

The whole converter simulates at 1.5 to 2.2 s per simulated ns on one core, against the 0.75 s/ns that the architecture's budget assumed. Convert at tt took 683 s, and 817 s in a later run, for 460 ns of ngspice elapsed time (`signoff sim` runs of the convert bench on an otherwise quiet machine, the second one `make convert` at commit eeb6286). In CI, the 16 levels runs of 155 ns took 4045 to 4203 CPU seconds per corner in the run of 81b2e8d (1.6 to 1.7 s/ns) and 5374 to 5554 in the run of eeb6286 (2.2 s/ns). XSPICE devices in a deck make ngspice cut its timestep tolerance trtol to 1, and the configuration sets it back (`xtrtol=7`), which made convert 1.5 times faster with the same words.

Two CI runs on clean clones, 8 cores, gave these times (the `time` of `.ci/run`, and per bench `python3 benches/cpu_report.py`, which `.ci/run` prints). The architecture's budget is about 32 minutes and 250 core-minutes.

| | run of 81b2e8d, 2026-12-19 | run of eeb6286, 2026-12-20 |
|---|---|---|
| wall time of `.ci/run` | 78 min | 110 min |
| user CPU time of `.ci/run` | 518 core-min | 706 core-min |
| convert, 3 decks, ngspice elapsed | 81.2 min | 109.5 min |
| levels, 3 commands of 16 runs, CPU | 206.6 min | 273.7 min |
| ramp, 14 decks, ngspice elapsed | 105.7 min | 139.0 min |
| trim, 7 commands of 2 sessions, CPU | 222.2 min | 313.9 min |

Both runs printed the same figures in every row. The second took about a third more on every bench with the same decks and the same numbers of runs; the cause was not looked into. ngspice's batch log gives wall time only (its 'Total analysis time' is wall time as well), so convert and ramp read elapsed time, which is more than their CPU time when CI runs more processes than cores: convert at tt read 2231 s in the second CI run against 817 s alone. Levels and trim count the CPU time of their ngspice runs. The trim bench is the longest: a search whose step lies at the edge of its first bracket takes up to nine conversions a channel, and each run holds two sessions.

## Repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a file, with the reason for each size beside the device |
| layout/ | the front end's layout script (`frontend.py`, KLayout with the kit's PCells) and the script of its picture |
| rtl/ | the sequencer (`sequencer.sv`, `sar_channel.sv`) and its d_cosim wrapper |
| benches/ | ngspice decks, the command benches, the crossed-corner configuration and the sweep summary |
| measure/ | the measurements in Python: words, line fits, ramp skew and gain, offset search |
| tests/ | pytest cases of the measurements; `tests/cases/` holds the inputs they read, `tests/faults/` the planted faults |
| signoff/ | the two configurations, the copied limits and the list of open items |
| doc/ | the design review table, the design failure notes, the sweeps, the crossed corners and the layout's picture |

The design review of the plan and of the first cut, with the test or run that covers each finding, is in `doc/design_review.rst`. Design failures met on the way, with their causes and fixes, are in `doc/failures.md`. `doc/frontend_layout.png` is made by `make layout-picture` from the built layout.
