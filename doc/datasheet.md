# Yucta datasheet

Yucta is a two-channel time-interleaved 10-bit SAR ADC on IHP SG13G2 (sg13_lv devices, cap_cmim, rppd) for the video front end of a display or set-top SoC. It converts a differential input at 20 MS/s from one 240 MHz clock and a 0.8 V reference supplied by the SoC. Each channel converts at 10 MS/s in 24 clock cycles, channel B runs 12 cycles behind channel A, and the two channels' words leave as one stream with a channel flag. The converter's figures hold over 1.08 to 1.32 V and -40 to 105 C with the sequencer's interface budgets of the Timing section.

## Using it

The SoC drives the input differentially around a common mode of 0.65 V through about 50 ohm a side, supplies the reference (0.8 V, through at most 10 ohm), the 240 MHz clock and the analog and digital supplies (both 1.08 to 1.32 V, the same voltage). The reference does not follow the supply. After power-up, `reset_n` is asserted and released in the clock's low phase (the flow times its release within 1 ns after a falling edge). Both channels leave reset in hold, so that the boot capacitors charge before the first track. Channel A's first word is valid after about 96 ns and channel B's after about 146 ns, and from then on a word leaves every 50 ns with `valid` high for one clock cycle.

The two channels' offsets differ, and the difference would put a spur at fs/2. A tester trims it once: at 1.2 V and 27 C it steps the input through mid-scale in conversion mode, finds where each channel's word steps from 511 to 512 to 1/8 LSB, and sets the static pins `offset_a` and `offset_b` to the codes that round the difference of the two offsets (`measure/search.py` holds the search the benches use). The sequencer subtracts each channel's code from its words and saturates at 0 and 1023. Gain is not trimmed.

## Ports

| port | direction | function |
|---|---|---|
| vinp, vinn | in | differential input, common mode 0.65 V, each side 0.27 to 1.03 V at full scale |
| vref | in | DAC reference, 0.8 V |
| clk | in | 240 MHz, 50% duty |
| vdda, vssa | supply | analog, 1.08 to 1.32 V, counted in power |
| vddd, vssd | supply | sequencer and its interface cells, the same voltage as vdda, not counted in power |
| reset_n | in | sequencer reset, active low |
| offset_a[5:0], offset_b[5:0] | in, static | per-channel offset code in LSB, two's complement, subtracted from each word |
| data[9:0], valid, channel | out | offset-corrected word (saturating at 0 and 1023), its strobe at 20 MS/s, and its channel (0 for A) |

## Levels

Full scale is what the DAC can reach. With top-plate sampling every DAC step is attenuated by the top-plate parasitic, so full scale at the input is vref x 511/512 x C_total/(C_total + Cp) over the channel's sampling gain. -1 dBFS is taken against the full scale measured at each corner.

| figure | value | source and run |
|---|---|---|
| full scale at the input, differential | +-0.763 V (tt, ff) to +-0.765 V (ss) | ramp bench, extracted front end, CI run of b3df545 |
| LSB at the input | about 1.49 mV | 2 x full scale / 1024 |
| top-plate parasitic, share of C_total | 6.0% (ss) to 8.3% (ff), against a 4.5% budget | ramp bench, extracted front end, CI run of b3df545 |
| track bandwidth of a channel | 1.29 GHz (ss) to 2.21 GHz (ff) | ramp bench, extracted front end, CI run of b3df545 |
| input reaching the held plates through the off switches | 1.37e-3 to 1.54e-3 | ramp bench, extracted front end, CI run of b3df545 |

## Timing

One conversion takes 24 cycles of the 240 MHz clock:

| count | action |
|---|---|
| 0 | DAC returns to rest, window opens, track begins |
| 3 (rising edge) | sampling edge; the hold phase then turns the preamplifier on |
| 3, 5, ... 21 (falling edge) | strobes for D9 to D0 |
| 4, 6, ... 20 (rising edge) | DAC moves for the decision just made |
| 22, 23 | word formed, offset code subtracted, word registered |

The track phase of each channel ends on the master clock's rising edge through a short path of matched gates, so no sequencer output lies on the path that sets the sampling instant. The sequencer's outputs and inputs carry this interface budget, which the benches set as the co-simulation bridges' delays and which the flow takes as its output and input delays:

| path | budget |
|---|---|
| clock edge to a control line (clock tree, register, output buffer) | 0.5 ns |
| decision to the registers (input buffer, logic, setup) | 0.4 ns |
| comparator, strobe to decision, of the 2.08 ns half cycle | 1.18 ns less the kit cells' delay |

The routed sequencer does not meet the first two at the flow's slow corner (1.08 V, 125 C): its outputs leave 0.95 to 1.04 ns after the clock edge (flow bench, `signoff sim` while designing, routed layout), and the figures below give the slack. With the routed sequencer's own delays on the bridges the converter's words are wrong at the slow corner, so the converter's figures on this page hold only with the budgets above. See Open items.

## Performance

Every figure below comes from the CI run of commit b3df545 on a clean clone (2026-12-22) unless the run column says otherwise. "Extracted front end" means the sampling front end is the extracted layout and the other blocks are schematic, as transistors.

| figure | value | limit | source | run |
|---|---|---|---|---|
| SNDR, -1 dBFS at 5.92 MHz, offset trimmed, gain untrimmed, four mismatch samples | ss: 57.92, 56.59, 57.59, 57.87 dB | 53 dB (stretch 57 dB) | model | model, ss_1v08_m40c |
| the same | tt: 57.83, 57.48, 56.99, 58.35 dB | 53 dB (stretch 57 dB) | model | model, tt_1v20_27c |
| the same | ff: 57.42, 57.64, 57.45, 56.61 dB | 53 dB (stretch 57 dB) | model | model, ff_1v32_105c |
| the same, without mismatch | 58.34 dB | 53 dB | model | model_typical, tt_1v20_27c |
| model against the whole converter on one tone, same 64 instants, noiseless | +2.03 (tt), +3.27 (ss), +0.58 (ff), -1.34 dB (ss sample 2, fs/2 left out) | 1 dB (not met at tt and ss) | model and extracted front end | `make tone` by hand on the circuits of 224f5f6 (`doc/tone/`) |
| the same over 30 samples at ss | 24 ran: mean 51.63 dB, sigma 1.07 dB, lowest 49.98 dB; 22 below 53 dB | 53 dB | model | `make sweep-model` on 8343cb7 (`doc/sweeps/model.md`), with the earlier model and ramp bench, not rerun; 6 samples gave no value |
| spur at fs/2 (offset), worst | -62.48 dBc | | model | model, ff sample 4 |
| spur at fs/2 - fin (gain and skew), worst | -73.88 dBc | | model | model, ss sample 2 |
| offset left after the model's trim | 0.09 to 0.58 LSB | | model | model |
| comparator noise, input-referred, estimate from .noise | 0.12 (ss) to 0.18 LSB (ff) rms | | .noise of the preamplifier, schematic | comparators bench inside model |
| kT/C noise, estimate from .noise | 0.048 (ss) to 0.068 LSB (ff) rms | | .noise, schematic | comparators bench inside model |
| model against transistor codes, 16 levels | 1 LSB (tt), 2 LSB (ss), 1 LSB (ff) | 2 LSB (tt the specification's, ss and ff the project's) | model and extracted front end | levels |
| word error against the fitted lines | 0.57 LSB (tt), 1.19 LSB (ss), 1.00 LSB (ff) | 2 LSB tt, 3 LSB | extracted front end | convert |
| stream errors | 0 | 0 | extracted front end | convert |
| power, analog supply and reference | 0.297 mW | 1.0 mW | extracted front end | convert, tt_1v20_27c |
| code error against the line of 16 levels | 0.44 LSB (tt), 0.69 LSB (ss), 0.36 LSB (ff) | 2 LSB tt, 3 LSB | extracted front end | levels |
| inter-channel skew | 0.45 (tt), 0.44 (ss), 0.43 ps (ff); 1.13 to 6.42 ps in 8 samples at tt | 15 ps (stretch 5 ps) | extracted front end | ramp |
| skew and gain mismatch in the model's ramp runs, four samples at every corner | 1.44 to 11.02 ps, 0.0004 to 0.041% | 15 ps, 0.2% (the project's rows) | extracted front end | ramp inside model |
| skew over 30 samples | sigma 2.87 ps, worst 9.99 ps | 15 ps | extracted front end | `make sweep-ramp`, commit a42a5ed (`doc/sweeps/ramp.md`), with the ramp bench tracking 6.3 ns, not rerun |
| skew, gain mismatch and delay spread over 30 samples at ss | skew sigma 3.12 ps, worst 11.87 ps; gain mismatch worst 0.034%; delay spread worst 13.04 ps | 15 ps, 0.2%, 20 ps | extracted front end | `make sweep-ramp-ss` on the circuits of 224f5f6 (`doc/sweeps/ramp_ss.md`) |
| sampling-delay spread of a channel | 3.14 (tt), 11.24 (ss), 2.13 ps (ff) | 20 ps (the project's row) | extracted front end | ramp |
| gain mismatch | 0.011 to 0.020%; up to 0.019% in 8 samples at tt | 0.2% | extracted front end | ramp |
| bottom plate behind the input at the sampling edges | 16.7 (tt), 18.1 (ss), 19.5 mV (ff) | | extracted front end | ramp |
| device stress in the switches at vdd = 1.32 V | 1.366 to 1.419 V (not met) | 1.32 V | extracted front end | ramp at 1.32 V |
| forward junction bias in the switches | up to 0.240 V (not met) | reverse-biased | extracted front end | ramp |
| inter-channel offset after search and trim | 0 (tt), 0.25 (ss), 0 LSB (ff); 0.33 to 0.63 LSB in 4 samples | 1 LSB | extracted front end | trim |
| sequencer testbench: failures, words checked | 0, 2,400 | 0, 1,000 | model and RTL (Verilator) | sequencer |
| output bits unknown after reset | 0 | 0 | RTL (Icarus) | sequencer |
| sequencer flow: violations | 0 (and 15 chip density items, apart) | 0 | routed layout | flow |
| sequencer flow: setup slack, slow / fast | -0.543 (not met) / +0.063 ns | 0 | routed layout | flow |
| sequencer flow: hold slack | +0.053 ns | 0 | routed layout | flow |
| skew of the front end alone | 0.08 (tt), 0.65 (ss), 0.27 ps (ff) | 15 ps | extracted layout | frontend (`signoff/frontend.toml`) |

The limits are the specification's, and the delay spread is the project's own row. A "not met" row is listed in `signoff/pending` with its reason.

## Dynamic range

SNDR comes from a real-number SystemVerilog model of both channels (`model/`) around the sequencer's own RTL, run in Verilator. Each term of the model takes its value from block benches run at the same corner and mismatch draw as the row, so the two channels differ as the transistors do:

| term | equation in the model | block bench and figure |
|---|---|---|
| sampling instant | t = t_edge + delay(v), linear between six levels | ramp: delay_a_m680_ps ... delay_b_p680_ps |
| sampling bandwidth | amplitude x 1/sqrt(1 + (f/f3dB)^2); its phase is in the delay | ramp: bandwidth_a_mhz, bandwidth_b_mhz |
| held value (charge injection, gain, pedestal, switch nonlinearity) | held = h0 + h1 v + h2 v^2 + h3 v^3, fitted with a step s x sign(v) to the charge of each of the twelve samples, counted in the channel's own array units; the step is the input-charge term below | ramp: late_a0 ... late_b11 and step_a0 ... step_b11 |
| plate map | V = c1 (Q + r Q^3), the plates' voltage for a charge of Q units with the tail on; c1 is the value at which each sample's reads before and after the array's step lie 510 units apart, r comes from the dac bench's steps from rest; the model works in volts of c1 | ramp: late and step reads; dac: weight_a_0 ... weight_a_8 and fullscale_a_v, the same for b |
| kT/C | Gaussian, sigma from .noise (an estimate) | comparators: ktc_uv |
| DAC | plates = held + the moved bits' weights, c1 x 2^k; each bit's own mismatch is not in the model (see below) | ramp: the plate map's slope c1 |
| feedthrough | plates += share x (input at the strobe - input at the sampling instant) | ramp: feedthrough_ppm |
| comparator | decides on plates - threshold + noise; threshold = held(offset) | comparators: offset_a_mv, offset_b_mv, noise_a_uv, noise_b_uv (noise an estimate from .noise) |
| preamplifier input charge (review finding R5) | plates += charge x tanh(plates/0.1 V) | ramp: charge_a_mv, charge_b_mv |

A decision compares charges: the comparator flips where the plates' difference crosses zero, whatever the preamplifier's input capacitance does on the way. The plates' voltage, though, is not linear in their charge once the preamplifier's tail is on, because the pair's input capacitance falls as the residue drives it off balance (a step of C8 from rest reads 254.2 units and the bits below it 250.4; dac bench at tt_1v20_27c, schematic with the front end extracted, `signoff sim` while designing). So the model works in charge, and it takes each sample's charge from the read that lies nearer zero: the plates before the array's step at the low level (+-0.02 V), and after every split half has moved 510 units towards zero at the high level (+-0.68 V), where the residue is about 0.08 V. Only at half scale do both reads lie near 0.35 V, and there the map's cube counts. The map's slope is set so that each sample's two reads lie 510 units apart, so each channel counts its charge in its own array's units, as its codes do, and the channels' gain mismatch is the ratio of their held charges' slopes. The model's codes on the 16 levels lie within 1, 2 and 1 LSB of the transistors' at tt, ss and ff, and a cubic fitted to the 32 transistor codes of each corner gives a third order of -0.0024, -0.0002 and +0.0006 of the slope (each +-0.0013), where the model's is +0.0004, -0.0016 and +0.0009 (block runs by hand on the revised ramp bench, extracted front end; transistor levels from the CI run of 75b7c73). The attempts that led here are in `doc/failures.md` (Real-number model).

The model bench runs the ramp, dac and comparators benches, writes the parameters, searches the offset on the model at 1.2 V and 27 C with that draw's comparators there (64 conversions a search point, because the model carries noise), keeps the codes for the corner's own supply and temperature, and converts a coherent tone of 1213 cycles in 4096 words (5.923 MHz) at -1 dBFS. The model leaves out each bit's own capacitor mismatch, the DAC's differential nonlinearity (the design review's estimate is 0.2 LSB sigma at mid-scale). A small-signal run of the array gives the ratios exactly, but its operating point did not converge in 15 minutes in a mismatch sample, and small transient steps read them only to 0.1 to 1%. The preamplifier's input range in the charge term (0.1 V) is an assumption, not a block run; with the pair's charge following the residue, the term moves no decision's sign, as the tail that stays off during track intends.

The model is held to the transistors on the same sampling instants by `make tone` (`benches/tone.py`): the whole converter converts a coherent tone of 19 cycles in 64 words (5.94 MHz, -1 dBFS) in eight runs of ten words from reset, each dropping its first two words, and the model converts the same instants from the block runs of that corner and draw with its noise terms at zero, as no transient carries noise. The pages in `doc/tone/` give both records word by word. Both sides leave the offset pins at 0, so in a mismatch sample the channels' offset difference stands at fs/2, where the tester's trim would take it out; the table gives that sample's SNDR without the fs/2 bin. Untrimmed, sample 2 reads 47.19 dB on transistors and 56.06 dB on the model, because the transistors' channels lie 2.7 LSB apart and the model's 0.7 LSB, so the model's untrimmed offset is not the transistors'. Its SNDR rows trim the model's own offset, and the trim bench finds the transistors'. The runs were made on the circuits and benches of the commit that follows 75b7c73 (the pages say "75b7c73 with uncommitted changes"), front end extracted.

| corner, draw | SNDR on transistors | SNDR on the model | third harmonic, transistors / model | page |
|---|---|---|---|---|
| tt_1v20_27c, no mismatch | 57.75 dB | 59.78 dB (+2.03) | -66.1 / -77.8 dBc | `doc/tone/tt_1v20_27c.md` |
| ss_1v08_m40c, no mismatch | 57.91 dB | 61.18 dB (+3.27) | -65.2 / -84.9 dBc | `doc/tone/ss_1v08_m40c.md` |
| ff_1v32_105c, no mismatch | 60.37 dB | 60.95 dB (+0.58) | -84.9 / -72.2 dBc | `doc/tone/ff_1v32_105c.md` |
| ss_1v08_m40c, mismatch sample 2, fs/2 left out | 59.78 dB | 58.44 dB (-1.34) | -75.8 / -66.1 dBc | `doc/tone/ss_1v08_m40c_sample2.md` |

The model holds the transistors within 1 dB at ff only. At tt and at ss without mismatch the transistors show a third harmonic near -65 dBc that the model does not, in phase with an expansive static cube, while at ff and in the ss mismatch sample their third harmonic lies below the model's. At tt on a tone of 3 cycles in 64 words (0.94 MHz; a copy of the bench with only the cycle count changed, run by hand) the transistors' third harmonic falls to -77.1 dBc and the model reads -76.5 dBc, so the static shape agrees and the difference grows with the input's rate of change. Two mechanisms would do that, and neither is measured yet: a held value that depends on the input's slope at the sampling instant (the ramp bench samples every level at one slope magnitude, so its held shape carries that slope as a constant), and one that depends on the channel's previous sample through the bottom-plate follower, which trails the input by 15 to 19.5 mV at the ramp bench's edges and settles for only about four time constants in a track. Until the model has such a term, its SNDR can read 2 to 3 dB above the transistors' (listed in `signoff/pending`).

![The model's spectrum at the worst corner and sample](model_spectrum.png)

The model's spectrum of the worst run in CI (ss_1v08_m40c, sample 2, 56.59 dB; CI run of b3df545), made by `python3 benches/plots.py worst build/signoff/yucta doc/model_spectrum.png` from that run. The offset left after the trim (0.34 LSB) sets the fs/2 spur at -62.9 dBc, the largest term.

## Linearity and matching

![Code error of the 16 levels at each corner](levels.png)

Each channel's code minus its fitted line at the 16 levels, at the three corners (levels bench, extracted front end, CI run of b3df545; `make plots RUNS=...`). Every code lies within 0.7 LSB of its line. Before the converter started from the reset state, channel A's first level at ss stood 1.65 LSB off.

![Skew and gain mismatch over 30 mismatch samples](ramp_sweep.png)

Skew and gain mismatch over the 30-sample sweep of the ramp bench at tt (`make sweep-ramp` on commit a42a5ed, extracted front end, `doc/sweeps/ramp.md`; sample 15 did not run). The grey lines are the limits.

![The sampling front end's layout](frontend_layout.png)

The drawn sampling front end, channel A on one side of the phase generator and channel B its mirror image (`make layout-picture`).

## Area

Only the sampling front end is drawn. The rest is an estimate from the schematics' device areas (`python3 benches/area.py 20586`), and is labelled so.

| block | area (um2) | basis |
|---|---|---|
| sampling front end (four switches, phase generator, routes) | 20,586 | drawn and signed off (`signoff/frontend.toml`), extracted layout |
| two capacitor arrays (2,048 units) | 11,310, estimate | every cap_cmim with 0.6 um around it on each side (rule MIM.b's spacing and as much again for the bottom plate's margin, an assumption) |
| reference decoupling (three 75 um squares) | 17,419, estimate | the same |
| two comparators and two DAC drivers | 19,860, estimate | transistor and resistor area times 52, the drawn front end's ratio of area (less its capacitors) to device area; the front end is routed loosely for symmetry, so this is high |
| sequencer | 30,625 | the die of its OpenROAD flow (175 um square, 722 cells), routed |
| total | about 99,800, estimate | |

The reference decoupling and the sequencer's die take half of it. The sequencer's die is the flow's floorplan at 45% utilisation and not a floorplan inside the macro.

## Stability and start-up

Yucta holds no feedback amplifier and no self-biased block. The preamplifier is an open-loop differential pair with resistor loads and a tail mirror referenced to a resistor, the latches are regenerative only during a decision, and the bootstrapped switches are clocked. So no stability or start-up row applies.

## How it works

Each channel samples its input on the top plates of a split binary cap_cmim DAC through two bootstrapped NMOS switches. The first decision (D9) is made on the sampled input alone. Each of the bits C8 to C1 is split into a half resting at vref and a half resting at ground, and a decision moves one half on each side in opposite directions, so the comparator's common mode stays near vcm through the conversion. C0 is one unit on each side, and only the side that the last decision names moves. The comparator is a resistively loaded NMOS preamplifier ahead of a StrongARM latch and a NAND SR latch.

The sampling instant is where this design differs from a plain SAR. The track phase of each channel ends on the master clock's rising edge, passed through a shared clock receiver and two NAND gates per channel: the first gates the clock with the channel's select line, the second with its window line. The sequencer prepares select on the falling edge half a cycle ahead and opens the window at the start of track, so no sequencer output and no co-simulation bridge lies on the path that sets the instant. The two channels' paths are identical, and the skew between them is only the mismatch of these few gates and of the switches. The preamplifier's tail turns on from a non-overlapping hold phase that follows the end of track, so the input pair draws no input-dependent charge at the sampling instant.

Each switch turns off on one path whatever its input. At the sampling edge a local inverter from trkb lifts the PMOS gate that ties the switch's gate to the boot capacitor, so the gate is isolated at once, and an NMOS drops it onto the bottom plate, which turns a low input off within picoseconds. A high input stays on the boot capacitor until the bottom-plate pull-down has taken the plate below vdda less a threshold, and that device is sized so that this ends at about the same time. The four switches, the phase generator and the routes between them form one cell, `frontend`, which is drawn from the kit's PCells by `layout/frontend.py` with channel B's half the mirror image of channel A's, so the trk, trkb and hold routes of the two channels are equal by construction. Every bench simulates that cell extracted (wire capacitance).

The sequencer (`rtl/sequencer.sv`, `rtl/sar_channel.sv`) holds both channel counters and their sampled flags, the SAR registers, the DAC controls, strobes, window and select lines, the offset subtraction and the output mux. Each channel's words are marked valid only after it has sampled once since reset. Its control lines are active high, and each reaches its analog block through the kit cells of `circuits/logic_interface.spice`. Select, window, strobe and C0 pass through a buffer. For each split bit the line drives an inverter for the half that takes its complement, and that inverter drives a second one for the other half. In ngspice the sequencer runs in Verilator through d_cosim, and its output pins join those cells through the bridges alone.

## Benches

Every bench is a plain ngspice deck or a Python command that writes its own decks, and `signoff/yucta.toml` and `signoff/frontend.toml` name them. signoff supplies the models, the corner and the mismatch seed. The inputs are driven through 50 ohm from sources at the common mode, the clock through 50 ohm with 50 ps edges, the reference through 10 ohm and each supply through 1 ohm. Every transient takes 1 ns as its largest step. The block benches simulate with reltol 1e-4. The whole converter (convert, levels, trim) takes 1e-3 in about 0.45 of the Newton iterations of 1e-4, and starts from the reset state, with both SR latches and the four top plates set for the operating point alone. In hand runs with the extracted front end, 1e-3 gave the same 32 level codes, eight convert words and trim search as 1e-4 at tt, and the same eight convert words at ss and ff; the levels at ss and ff were run at 1e-3 only. The model's dac runs take a charge tolerance of 1e-12, which leaves the weights it reads within 0.0003%.

| bench | what it runs | figures |
|---|---|---|
| convert | the whole converter with the sequencer on a slow ramp inside +-0.70 V, eight valid words (460 ns) | fit_error_lsb, stream_errors, power_mw |
| levels | 16 DC levels from -0.70 to +0.70 V, each its own run of the whole converter to channel B's first word (155 ns); then the model, from the ramp, dac and comparators benches at the same corner, on the same levels | code_error_lsb, model_error_lsb |
| ramp | both channels' front ends, DACs, drivers and comparators sampling a piecewise ramp at six levels on both slopes, each tracked for 12.5 ns and followed by a step of every split half (309 ns) | skew_ps, delay_spread_ps, gain_mismatch_pct, stress_v, forward_v, fullscale_v, cp_share, each channel's gain, delays, bandwidth and bottom-plate lag |
| trim | the tester's offset search on the whole converter in one continuous ngspice session, then the trimmed offset where supply or temperature differ from the search's | offset_lsb |
| model | the ramp, dac and comparators benches at the row's corner and draw, then the model with the offset search and a coherent tone | sndr_db, spur_nyquist_dbc, spur_image_dbc, offset_residual_lsb, the ramp run's skew_ps and gain_mismatch_pct, the noise estimates |
| model_typical | the same at the typical corner without mismatch, for the planted boot-capacitor fault | sndr_db |
| sequencer | the self-checking testbench around the model in Verilator (2400 words, four offset settings, resets in mid-conversion) and the reset test in Icarus | failures, words_checked, unknown_outputs |
| flow | the stock OpenROAD flow of the sequencer, sg13g2_stdcell, 240 MHz, slow and fast Liberty with a 5% derate | violations, setup_slack_ns, hold_slack_ns |
| frontend | the front end alone, extracted, each switch loaded by its channel's array and preamplifier (154 ns) | skew_ps, delay_spread_ps |
| tone | outside CI (`make tone`): the whole converter in eight runs of ten words from reset and the model, on the same 64 instants of a coherent tone at 5.94 MHz, noiseless | SNDR with and without fs/2, SFDR and the named spurs of both, the codes word by word |
| comparators, dac | block benches of both channels that the model reads: offset, pedestal and noise of each channel's sampling and comparator; each bit's weight | see the model's terms |
| switch, phases, comparator | block benches used while designing; no row reads them | |

The convert bench judges each word against lines fitted to the other seven words, with one slope for both channels and an intercept per channel, so that one wrong word shows its whole error. The levels bench fits a line to each channel's 16 codes, and the first valid word of each channel is its code for a level.

The ramp bench samples on the converter's own timing. Each channel tracks for three cycles (12.5 ns) before each of its sampling edges and samples every six cycles, channel A on edges 3, 9, ... 69 and channel B three cycles later, so that neither channel tracks while the other samples. At each edge the input passes a known level (+-0.68 V, +-0.34 V and +-0.02 V) on a slope of +-0.05 V/ns that starts 3.5 ns before the edge, and each level is sampled once rising and once falling. The difference of a level's two held values gives that channel's sampling delay at that level, skew is the largest difference of the two channels' delays over the levels, and the delay spread is the largest minus the smallest delay of a channel. The means of the pairs give each channel's gain, offset and the charge that the preamplifier's input pair holds while the held residue drives it one way. One cycle after each hold every split half moves towards zero and is read a cycle later, and the channel's gain over that step is its conversion gain, so gain mismatch covers sampling and the whole array together. No DAC line moves within a cycle before the other channel's edge. Half a nanosecond before each edge the plates trail the moving input by the slope times the track's time constant, which gives the sampling bandwidth, and at each edge the bench prints how far each switch's bottom plate lies from the input (`bottom_lag_a_mv`, `bottom_lag_b_mv`, the largest of each channel). After the transient the control block takes the largest voltage across every device of the four switches from the saved node voltages (`benches/make_stress.py` writes those lines from the switch's netlist).

The trim bench follows the tester. It searches once at 1.2 V and 27 C on the corner's process and mismatch sample, and where the corner's supply or temperature differ, a confirming session with the codes on the offset pins repeats the search there. In each mismatch sample the trimmed offset is also found at 1.08 V, -40 C and at 1.32 V, 105 C, and offset_lsb is the worst of the sessions. A command bench (levels, trim, model) runs its ngspice processes one after another, and adds up to two beside them only where at least two cores hold no ngspice process and one of its own runs has ended (`benches/whole.py`).

The sequencer's testbench (`tb/sequencer_tb.sv`) queues, at each sampling edge, the word that the model's held value, its threshold and bit weights, the offset code and saturation give, and checks every valid word against it, the channel order, the 12-cycle grid and that no channel's word is valid before that channel has sampled since reset. Its channel terms are set by hand, two channels that differ in gain, threshold and weights, without noise, so that the reference is exact. The input is slightly over full scale and the offset codes include -32 and 31, so words saturate both ways.

## Open items

These stand in `signoff/pending`, which CI prints, each with its reason.

- The model reads 2 to 3 dB more SNDR than the whole converter on transistors on the same instants of a 5.94 MHz tone, because the transistors' third harmonic near -65 dBc is dynamic and not in the model (see Dynamic range). Before the model took its held charge in the comparator's state and the ramp bench tracked as the converter does, it read 49.98 to 51.27 dB at ss, and this datasheet put that loss on the switches' third order; neither the transistor levels nor the transistor tone at ss show that static third order.
- The switches' device stress at 1.32 V and a forward junction bias of up to 0.24 V.
- The routed sequencer's outputs leave about 1 ns after the clock edge at the slow Liberty corner, against the 0.5 ns budget (setup slack -0.543 ns). A strobe formed from the clock in the analog domain, as the sampling edge is, would leave the sequencer half a cycle.
- The model leaves out each bit's own capacitor mismatch, and its map's cube takes each draw's bit mismatch from the dac bench.
- About 1.4e-3 of the input reaches the held plates through the off switches; the model carries it, and the cancelling dummy switches are not built.
