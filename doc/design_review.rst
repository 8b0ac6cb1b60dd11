Design review
=============

Findings R1 to R9 come from a review of the plan before design work, C1 to C4
from a second review that worked cases from the plan and the specification without
simulating, F1 to F6 from a review of the first cut, which ran the switch and dac
benches and worked the rest by hand, and G1, G4 and G5 from a review of the built
specification, which ran the whole converter on a tone and the dac and ramp benches at ss
(its G2, on the strobe, and G3, on the switch's rating, are taken up with those revisions),
and I1 from the converter assembled from its own views. The figures in the failing-case column of R1 to C4 are
those reviews' estimates, not simulation results, and those of F1 to F6 come from the runs of
the first cut that the last review made. The fix column says what the design and its benches do, or, for a part not built yet,
what its plan holds. The last column names the bench or test that covers each finding
and says where that bench still misses or is not built; those items stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Top-plate parasitics shrink the DAC's reach to about +-0.77 V, so a ramp or level at +-0.8 V reads 0 or 1023 and sits 13 LSB off its line.
     - high
     - Full scale is what the DAC reaches (Cp budgeted at 4.5% of C_total); stimuli that must not clip stay inside +-0.72 V.
     - levels and convert at every corner with stimuli inside +-0.72 V; ramp prints ``fullscale_v`` and ``cp_share``.
   * - R2
     - Counting every terminal pair fails on the boosted gate against the grounded bulk, and a single cascode on the gate pull-down sees Vin + Vth (about 1.45 V).
     - high
     - Only \|Vgs\|, \|Vgd\| and \|Vds\| count, with junctions reverse-biased. The turn-off path is two NMOS in series with the middle held at vdda during track; the gate PMOS sits in a well on the boot capacitor's top; no clock doubler.
     - ramp ``stress_v`` and ``forward_v`` at vdd = 1.32 V at every corner (generated measures over every device of the four switches). Both still miss (1.421 V worst and up to 0.23 V forward with the extracted front end); switch_stress is listed in ``signoff/pending``.
   * - R3
     - The CPU budget did not close, and a levels command of 16 sequential runs passed the default 30-minute run limit.
     - high
     - Shortest useful runs, levels in four workers, ``minutes`` on long benches, four mismatch samples on the offset row.
     - CI's own run; the README records the core-minutes of each bench.
   * - R4
     - Channel B converts untracked plates in its first pass after reset and flags the word valid.
     - medium
     - A sampled flag per channel, set at its first sampling edge; valid stays low until then.
     - ``convert`` ``stream_errors``; levels takes the first valid word of each channel; the sequencer bench fails any word of a channel that has not sampled since reset, over four resets in mid-conversion, and the Icarus reset test counts such words in ``early_valid``.
   * - R5
     - With the preamplifier's tail on during track, 1 to 4 fC of input-dependent gate charge returns as an S-shaped error of up to 2 LSB.
     - high
     - The tail is off during track and turns on from the non-overlapping hold phase.
     - levels (linearity rows); the model carries the ramp bench's input-charge term (``charge_a_mv``, ``charge_b_mv``) on the plates, and model_agreement compares it with the transistor levels at tt.
   * - R6
     - At a nominal corner the two channels are one netlist, so the model could not see interleaving spurs.
     - medium
     - The SNDR rows run four mismatch samples at every corner.
     - model bench at every corner in four mismatch samples (rows sndr and sndr_stretch), each channel from its own block runs, printing ``spur_nyquist_dbc`` and ``spur_image_dbc``. The planted boot-capacitor fault is caught by the ramp bench's delay spread (row delay_spread); since the ramp bench tracks 12.5 ns it moves the model's SNDR by about 1 dB only, and the whole converter on a tone not at all (doc/failures.md).
   * - R7
     - One conversion per search point on the noisy model can round to the wrong trim code.
     - medium
     - The model's search averages 64 conversions per search point.
     - ``tests/test_search.py`` runs the search on a noisy synthetic channel with and without averaging; the model bench prints ``offset_residual_lsb``.
   * - R8
     - The NMOS preamplifier had almost no tail headroom at ss, -40 C, 1.08 V with inputs at 0.6 V.
     - medium
     - Input common mode 0.65 V and a pair at low current density.
     - comparator bench prints ``tail_v``; convert and levels at ss_1v08_m40c.
   * - R9
     - A 1.14 um square cap_cmim is under rule MIM.f.
     - low
     - The unit is 1.15 um square.
     - cdac netlist; DRC once the DAC is drawn.
   * - C1
     - The search was repeated at every corner and sample, so drift of offset after the tester's single trim was never judged; two latches 20 mV apart can drift 1.5 LSB apart and every row still passes.
     - high
     - The trim bench searches at 1.2 V and 27 C on the corner's process and mismatch, keeps those codes, and measures the offset left at the corner's own supply and temperature.
     - ``trim`` at every corner and sample.
   * - C2
     - The sequencer's delays were left out of the comparator's half cycle: a comparator needing 1.6 ns passes in ngspice and fails in silicon at the slow corner.
     - high
     - One interface budget, set from the slow corner: 0.5 ns from a clock edge to a control line and 0.4 ns from the decision to the registers. The ngspice bridges carry it, and the kit cells add their own delay. The flow is to use the same numbers as its input and output delays.
     - convert, levels and trim run with these delays. The flow (``flow/``, bench ``flow``) takes them as its output and input delays and misses them at its slow corner by 0.54 ns, most of it the clock tree; flow_setup_slack is listed in ``signoff/pending``.
   * - C3
     - Three words per channel and a free line hide a wrong last word (only e/3 shows).
     - medium
     - The convert bench takes eight words and judges each against lines fitted to the other words, with one slope shared by both channels.
     - ``convert`` ``fit_error_lsb``; ``tests/test_fit.py`` shows a lone 6 LSB error read in full. Judging against the levels line is not possible inside one bench and is listed in ``signoff/pending``.
   * - C4
     - After a full-scale change the boot capacitor drives the gate towards 2.2 V while the plate still holds the old sample near 0.27 V, which the gradual ramp never showed.
     - high
     - Each channel's consecutive samples in the ramp bench lie at opposite ends, with the input at the far end when track starts; the switch's gate edge is slowed.
     - ramp ``stress_v`` at vdd = 1.32 V at every corner; it still misses (1.421 V worst with the extracted front end, 1.375 V with the first-cut switch) and is listed in ``signoff/pending``.
   * - F1
     - A side whose input is below about 0.72 V turned off only when trk fell and the weak turn-off stack discharged the gate, 250 to 320 ps after a high side, so the sampling instant moved with the input (about 280 ps at mid-scale).
     - high
     - A local inverter from trkb lifts pgate at the edge, so every switch's gate leaves the boot capacitor at once, and a new NMOS drops the isolated gate onto the bottom plate. A high input, which stays on the boot capacitor until the bottom plate falls, turns off at about the same time because the bottom-plate pull-down is slowed to match. The switch's device stress rose with it (switch_stress stays open).
     - ramp ``delay_spread_ps`` (largest minus smallest sampling delay of a channel over six levels on both slopes) as the project's row delay_spread, at most 20 ps at every corner; the switch bench prints the delay against input for the model.
   * - F2
     - Gain mismatch divided by the step of the C8 halves alone, so their own unit mismatch read as gain mismatch (0.2006% in a further draw of eight samples), and the input jumped 0.5 ns before each sampling edge.
     - high
     - The ramp bench steps every split half after each hold (down after a positive sample, up after a negative one) and divides each channel's sampling gain by that reach. The input runs on its slope for 3.5 ns before each edge. Each channel's gain is printed.
     - ramp ``gain_mismatch_pct``; ``tests/test_ramp.py`` reads a synthetic channel whose C8 halves are 1% heavy as 128/255 of 1%, the array's share; the ramp bench over 30 samples (``make sweep-ramp``, ``doc/sweeps/ramp.md``).
   * - F3
     - The block benches loaded their blocks with stand-ins (an 8/0.3 um pair and a plain switch on the DAC, the preamplifier enabled 0.15 ns after sampling), so figures taken from them missed full scale by at least 0.85%.
     - medium
     - The switch, comparator and dac benches instantiate the committed blocks: the switch pair on its channel's array, drivers and preamplifier, the comparator behind the switches with its enable from the phase generator's hold phase and its strobe and outputs on the kit cells, and the array loaded by the real switches and comparator. Each prints the figures that the model takes.
     - the ramp, dac and comparators benches, which the model bench runs at each row's corner and draw (the comparators bench holds both channels behind the extracted front end, the dac bench both arrays); model_agreement at tt.
   * - F4
     - The switches sat inside the channel and the phase generator in the top, with the track routes as equal estimates, so no drawn cell held the routes that set the skew.
     - medium
     - One cell, ``frontend``, holds the four switches, the phase generator and the routes between them. The converter instantiates it once, it stands in ``[library] cells`` in place of its two children, and it is drawn (``layout/frontend.py``) with channel B the mirror image of channel A, so every bench simulates it extracted.
     - the front end's own configuration (``signoff/frontend.toml``): DRC, LVS, extraction and the bench ``frontend`` on the extracted cell, and the planted fault that draws channel B's trkb route longer.
   * - F5
     - Offset drift after the trim was never simulated under mismatch, because the samples ran at tt where the search and the check share supply and temperature.
     - medium
     - In each mismatch sample the trimmed offset is also found at 1.08 V, -40 C and at 1.32 V, 105 C, and offset_lsb is the worst of the three.
     - trim ``offset_lsb`` in the row offset_mismatch.
   * - F6
     - CI took 94 of its 120 minutes and 662 core-minutes on 8 cores before the extracted front end, the model and the flow were added.
     - high
     - Every transient takes 1 ns as its largest step, the offset search takes five conversions a channel, a confirming trim session runs only where supply or temperature differ from the search's and starts at the step that the search and the codes predict (three or four conversions a channel), every command bench runs one ngspice process at a time, so that no more ngspice processes run than cores, a command bench adds up to two processes only on cores that signoff's pool leaves free, the whole converter's benches (convert, levels, trim) take reltol 1e-3 and start from the sequencer's reset state (the same level codes, convert words and trim search as 1e-4 at tt, and the same convert words at ss and ff), and the ramp bench drives the DAC drivers' inputs from sources instead of 68 kit inverters and takes its stress figures from the saved voltages instead of behavioural sources.
     - CI's own run: ``benches/cpu_report.py`` prints each bench's CPU time, and the README's time table gives it against the budget. With the whole converter at reltol 1e-3 the CI run of 56f6c5c took 75.7 minutes and 466 core-minutes on a machine that takes twice the time per Newton iteration of earlier runs, over the budget of 30 minutes and 220 core-minutes. The runs that the rows ask for take 434 of them at the loosest tolerance that keeps their figures. With the ramp bench on the converter's timing and the model at every corner of the levels bench, the CI run of 224f5f6 took 81.5 minutes and 517 core-minutes, and the same work took 37.0 minutes and 237 core-minutes in the CI run of b3df545 on a faster machine (listed in ``signoff/pending``).
   * - G1
     - The model's third order at ss came from its parameterisation: the ramp bench's held reads went back to charge through a map fitted to the dac bench's steps from rest, which turned nearly linear reads into a compressive charge (HD3 -54 dBc). The model bench read 53.0 dB at ss without mismatch where the whole converter on a tone read 60.3 dB (HD3 -70.7 dBc), and nothing compared model and transistors away from tt.
     - high
     - The held charge is taken in the state the comparator sees it. Each sample's read nearer zero (before the array's step at the low level, after every split half has moved 510 units at the high level) gives its charge, in units of the channel's own array, with the map's slope from that step and only its cube's ratio from the dac bench (``benches/model.py``, doc/failures.md, Real-number model). The levels bench runs the model at every corner.
     - levels ``model_error_lsb`` at every corner (1, 2 and 1 LSB at tt, ss and ff in the CI run of b3df545), with the project's row model_agreement_corners at ss and ff beside the locked row at tt; ``make tone`` (``benches/tone.py``) puts the whole converter on transistors and the model on the same 64 instants of a coherent tone, pages in ``doc/tone/``. There the model reads 2.0 and 3.3 dB above the transistors at tt and ss, because the transistors' third harmonic at 5.94 MHz, which falls away at 0.94 MHz, has no term in the model; this stands in ``signoff/pending``.
   * - G4
     - Channel A's first word after reset sat up to 1.65 LSB off its line at ss, with a 0.85 LSB step at mid-scale, where channel B's did not. The whole converter's runs started from an operating point with the switches in track and held at 0.55 ns, a state the converter never has after reset, and A's first conversion came from it.
     - medium
     - The whole converter starts from the sequencer's reset state, both channels in hold with the plates at the common mode, so A's first track samples the input as every later one does. A's first track is two cycles, not three (review finding H1); the sequencer change that gives it three comes with the strobe's revision.
     - levels at ss: channel A 0.67 LSB and channel B 0.69 LSB from their lines in the CI run of b3df545, where tt reads 0.44 LSB; convert's first word at ss 0.5 LSB off the line of A's other words.
   * - G5
     - The ramp bench tracked about 6.3 ns where the converter tracks 12.5 ns, so the bottom-plate follower left the bottom plate 24 to 95 mV below the input at its sampling edges at ss, and the bench read 0.10 to 0.28% gain mismatch in four mismatch samples at ss where the converter on a tone showed about 0.02%. Its held reads also set the model.
     - medium
     - The ramp bench tracks three cycles before every edge, each channel sampling every six cycles, so that neither channel tracks while the other samples and no DAC moves within a cycle before the other channel's edge; it prints the bottom plate's distance from the input at each edge (``bottom_lag_a_mv``, ``bottom_lag_b_mv``). The follower itself is unchanged, and it now trails the moving input by 15 to 19.5 mV at every corner, which is the ramp's slope times its delay. Its repair comes with the switch's revision.
     - the project's rows model_skew and model_gain_match on the ramp runs inside every model draw (four samples at every corner; up to 11.02 ps and 0.041% in the CI run of b3df545, where ss samples of the 6.3 ns track read 0.10 to 0.28%); ``make sweep-ramp-ss``, the ramp over 30 mismatch samples at ss.
   * - I1
     - Sequencer pins joined to logic_interface delivered every control line inverted; convert at tt read 568.69 LSB off its line.
     - high
     - logic_interface made non-inverting; the benches' XSPICE inverters removed.
     - convert's function rows, every corner.
