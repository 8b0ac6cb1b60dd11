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

All figures come from the sign-off run that CI makes, here the run of commit bc6afae on a clean clone on 2026-12-20. The sampling front end (four switches, phase generator and the routes between them) is drawn and simulated extracted (wire capacitance) in every bench; every other analog block is schematic, as transistors, and the sequencer runs in Verilator inside ngspice. The real-number model is not built, so the rows that need it are open.

| figure | value | limit | source | run |
|---|---|---|---|---|
| word error against the fitted lines, tt | 0.57 LSB | 2 LSB | extracted front end | convert, tt_1v20_27c |
| word error against the fitted lines, worst corner | 1.76 LSB | 3 LSB | extracted front end | convert, ss_1v08_m40c (ff 0.57) |
| stream errors (missing, repeated, out of order or off grid) | 0 | 0 | extracted front end | convert, all three corners |
| power, analog supply and reference, 20 MS/s | 0.297 mW | 1.0 mW | extracted front end | convert, tt_1v20_27c |
| code error against the line of 16 levels, tt | 0.44 LSB | 2 LSB | extracted front end | levels, tt_1v20_27c |
| code error against the line of 16 levels, worst corner | 1.65 LSB | 3 LSB | extracted front end | levels, ss_1v08_m40c (ff 0.36) |
| inter-channel skew, nominal (worst level) | 1.16 ps | 15 ps (stretch 5 ps) | extracted front end | ramp, ss_1v08_m40c (tt 0.16, ff 0.38) |
| inter-channel skew, 8 mismatch samples | 8.05 ps | 15 ps | extracted front end | ramp, tt_1v20_27c, sample 7 (the others 0.95 to 6.93) |
| sampling-delay spread of a channel over six levels (the project's row) | 8.66 ps nominal, 9.33 ps in the samples | 20 ps | extracted front end | ramp, ss_1v08_m40c; tt sample 2 |
| gain mismatch, nominal | 0.019% | 0.2% | extracted front end | ramp, tt_1v20_27c (ss 0.019, ff 0.016) |
| gain mismatch, 8 mismatch samples | 0.023% | 0.2% | extracted front end | ramp, tt_1v20_27c, sample 3 |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| in the switches at vdd = 1.32 V | 1.421 V (not met) | 1.32 V | extracted front end | ramp, ss_1v08_m40c at 1.32 V (tt 1.389, ff 1.367) |
| largest forward junction bias in the switches | 0.228 V (not met) | reverse-biased | extracted front end | ramp, ss_1v08_m40c (printed as forward_v, no row) |
| inter-channel offset after search and trim, nominal | 0.13 LSB | 1 LSB | extracted front end | trim, ss_1v08_m40c (tt and ff 0.00) |
| inter-channel offset after search and trim, 4 mismatch samples, each at 1.2 V 27 C, 1.08 V -40 C and 1.32 V 105 C | 0.80 LSB | 1 LSB | extracted front end | trim, tt_1v20_27c, sample 2 at 1.08 V and -40 C (samples 1, 3, 4: 0.58, 0.42, 0.27) |
| skew of the front end alone | 0.54 ps | 15 ps (stretch 5 ps) | extracted layout | frontend, ss_1v08_m40c (tt 0.19, ff 0.09) |
| front end's DRC, LVS, area | 0 errors, match, 20,586 um2 (1,002 fF of wiring) | | extracted layout | signoff/frontend.toml |
| model SNDR, -1 dBFS near 5.9 MHz | not built | 53 dB (stretch 57 dB) | model | |
| model against transistor codes, 16 levels | not built | 2 LSB | model | |
| full scale at the input, differential | +-0.763 V (tt, ff) to +-0.770 V (ss) | | extracted front end | ramp, all three corners |
| top-plate parasitic as a share of C_total, all split halves moving | 5.9% (ss) to 8.3% (ff) | 4.5% budget | extracted front end | ramp, all three corners |
| input feedthrough of the off switches onto the held plates | 1.4e-3 (1,313 to 1,513 ppm) | | extracted front end | ramp, all runs |

The front end's configuration ends SIGNOFF PASS: DRC, LVS, extraction, its skew row and its planted route fault. The converter's ends SIGNOFF OPEN: every row that ran is met except switch_stress, the planted phase-path fault is caught, and the rows of the model, the sequencer's bench and its flow wait for those parts (`signoff/pending`). signoff also noted that the ramp bench's operating point converged only through ngspice's transient fallback at some corners. The offset in mismatch sample 2 (0.80 LSB) is within its limit but above the 0.67 LSB that the architecture allocates, because the trimmed channels drift 0.63 LSB apart between 27 C and -40 C in that sample (`doc/failures.md`). The 30-sample sweeps (`doc/sweeps/`) give skew sigma 2.87 ps with worst 9.99 ps, at the 10 ps allocation, and comparator offset sigma 2.95 mV.

The block benches are not part of sign-off. Their figures below come from `signoff sim signoff/yucta.toml BENCH --corner CORNER` runs on the schematic made while designing: the comparator and dac benches on the circuits of commit 6d7af04 (the first-cut switch), the switch bench on commit 1620582 and the phases bench on commit f73bac4 (both with the switch after the F1 repair, before the front end was drawn).

| figure | value | bench, corner |
|---|---|---|
| preamplifier tail drain voltage, least over the strobes | 0.192 V (at least 0.1 V asked) | comparator, ss_1v08_m40c |
| comparator decision, strobe to SR latch, 0.25 LSB input | 883 ps (1.18 ns budget) | comparator, ss_1v08_m40c |
| preamplifier gain | 5.36 (ff) to 6.65 (ss) | comparator, all three corners |
| comparator input noise, .noise estimate | 180 to 264 uV rms (0.37 mV budget) | comparator, all three corners |
| comparator offset over 30 mismatch samples | sigma 2.95 mV, worst -7.40 mV | comparator, tt_1v20_27c, commit a42a5ed (`doc/sweeps/comparator.md`) |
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

Every bench is a plain ngspice deck or a Python command that writes its own decks, and `signoff/yucta.toml` and `signoff/frontend.toml` name them. signoff supplies the models, the corner and the mismatch seed. The inputs are driven through 50 ohm from sources at the common mode `vcm`, the clock through 50 ohm with 50 ps edges, the reference through 10 ohm and each supply through 1 ohm. Every transient takes 1 ns as its largest step, because a 20 ps print step would otherwise become the largest step and cost about a third more time for the same figures. Every bench simulates with reltol 1e-4 except trim, which takes 1e-3 at about half the CPU time: its searches and confirming sessions at the three corners and in two mismatch samples placed each channel's offset within 0.094 LSB of the 1e-4 runs, inside the search's 1/8 LSB bracket. A looser setting for convert and levels failed in CI at two corners (`doc/failures.md`), and 3e-4 moved the ramp's skew between identical channels from 0.14 to 1.36 ps.

| bench | what it runs | figures |
|---|---|---|
| convert | the whole converter with the sequencer on a slow ramp inside +-0.70 V, eight valid words (460 ns) | fit_error_lsb, stream_errors, power_mw |
| levels | 16 DC levels from -0.70 to +0.70 V, each its own run of the whole converter to channel B's first word (155 ns), one run at a time, or up to three where cores are idle | code_error_lsb |
| ramp | both channels' front ends, DACs, drivers and comparators (the converter's own cells; the kit inverters of the select and window lines, the DAC drivers' inputs from sources) sampling a piecewise ramp at six levels on both slopes, each sample followed by a step of every split half (217 ns) | skew_ps, delay_spread_ps, gain_mismatch_pct, stress_v, forward_v, fullscale_v, cp_share, each channel's gain and delays |
| trim | the tester's offset search on the whole converter in one continuous ngspice session, then the trimmed offset where supply or temperature differ from the search's | offset_lsb |
| frontend | the front end alone, each switch loaded by its channel's array and preamplifier, sampling a piecewise ramp at four levels on both slopes (154 ns) | skew_ps, delay_spread_ps |
| switch, phases, comparator, dac | block benches used while designing and for the model's parameters; no row reads them | see below |

The convert bench judges each word against lines fitted to the other seven words, with one slope for both channels and an intercept per channel, so that one wrong word shows its whole error. The levels bench fits a line to each channel's 16 codes. The first valid word of each channel is its code for a level.

The ramp bench samples every four cycles on each channel, channel A on edges 4, 8, ... 48 and channel B two cycles later, each after about 6 ns of track. At each edge the input passes a known level (+-0.68 V at both ends of full scale, +-0.34 V at half scale and +-0.02 V near zero) on a slope of +-0.05 V/ns that starts 3.5 ns before the edge, and each level is sampled once rising and once falling. The difference of a level's two held values gives that channel's sampling delay at that level, skew is the largest difference of the two channels' delays over the levels, and the delay spread is the largest minus the smallest delay of a channel. The means of the pairs give each channel's gain, offset and the charge that the preamplifier's input pair holds while the held residue drives it one way. One cycle after each hold every split half moves towards zero, and the channel's gain over that step is its conversion gain, so gain mismatch covers sampling and the whole array together and no single bit's unit mismatch reads as gain. The input keeps its slope for 1.5 ns after each edge and then moves to the far end of full scale, where it waits when the other channel's track opens, so each channel's consecutive samples lie at opposite ends and every track starts with the plate far from the input, the switch's worst case for voltage stress. Held values are read 1.95 ns after the edge, when the input waits at that end and before the other track opens, so the two samples of a level see the same input through the off switch. A second read before the array steps gives each channel's feedthrough from the input, about 1.2e-3 of it with the drawn switch, and the step is corrected by it. After the transient, lines of the control block take the largest voltage across every device of the four switches from the saved node voltages (written into the deck by `benches/make_stress.py` from the switch's netlist; the switch bench takes the same from behavioural sources in `benches/stress.inc`).

The trim bench follows the tester. It searches once at 1.2 V and 27 C on the corner's process and mismatch sample: a conversion at zero input places each channel's step from 511 to 512, and bisection in a window of two LSB around it finds the step to 1/8 LSB or better in five conversions a channel, with the input moved for each channel as soon as its word is out. The trim codes round the difference of the two offsets. Where the corner's supply or temperature differ from the search's (ss_1v08_m40c, ff_1v32_105c), a confirming session with the codes on the offset pins repeats the search there, starting in a window of one LSB around the step that the search and the codes put there, which takes three or four conversions a channel while the step has moved less than half an LSB. A command bench (levels, trim) runs its ngspice processes one after another, and adds up to two beside them only where at least two cores hold no ngspice process and one of its own runs has ended (`benches/whole.py`), which is once signoff's pool has started all its runs, so that the cores left idle at the end of the pool work and no more ngspice processes run than cores. At tt_1v20_27c the trimmed offset is the searched offset less the codes. In each mismatch sample the trimmed offset is also found at 1.08 V, -40 C and at 1.32 V, 105 C, and offset_lsb is the worst of the sessions, so the offset drift after the tester's trim is judged under mismatch at both ends of the operating range.

Longer runs are make targets outside CI, each recorded under `doc/` with the command that made it: `make sweep-comparator` (comparator offset over 30 samples, `doc/sweeps/comparator.md`), `make sweep-ramp` (skew, gain mismatch and delay spread over 30 samples, `doc/sweeps/ramp.md`) and `make crossed` (the block benches at the crossed corners, `doc/crossed_corners.md`).

## Simulation time

The whole converter simulates at about 0.9 s per simulated ns on one core with a 1 ns largest step (convert at tt, 460 ns, 416 s of CPU in a `signoff sim` run on a quiet machine), and about 1.2 s/ns with eight ngspice processes on eight cores, as in CI. The final CI run on a clean clone, 8 cores, gave these times (the `time` of `.ci/run`, and per bench `python3 benches/cpu_report.py`, which `.ci/run` prints and which reads the CPU time of every ngspice run of the rows; the faults' runs count in the user time only).

| | final CI run, commit bc6afae, 2026-12-20 | budget | CI run of commit 974117d |
|---|---|---|---|
| wall time of `.ci/run` | 47.6 min | 55 min | 79.4 min |
| user CPU time of `.ci/run` | 297 core-min | 370 core-min | 485 core-min |
| frontend (3 runs, extracted), CPU | 6.2 min | | 6.8 min |
| convert (3 runs), CPU | 24.2 min | | 25.7 min |
| levels (3 commands of 16 runs), CPU | 137.6 min | | 154.6 min |
| ramp (14 runs), CPU | 46.3 min | | 88.8 min |
| trim (7 commands, 17 sessions), CPU | 65.5 min | | 189.0 min |

What brought it inside the budget (`doc/failures.md`): confirming trim sessions that start at the step the search predicts (three or four conversions a channel instead of five), trim at reltol 1e-3 (its offsets within 0.094 LSB of 1e-4), the ramp's DAC lines from sources instead of 68 kit inverters, no command starting more ngspice processes than cores, and the levels and trim commands taking the cores that signoff's pool leaves idle at its end (up to three processes a command, never more than eight on the machine; the largest count seen every 20 s during the run was 8). No ngspice run took more than 15 minutes: the longest deck is convert at ss, about 9 minutes.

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
