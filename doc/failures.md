# Design failures

Each entry says what failed, why, and what fixed it. Every figure comes from the
schematic, in `signoff sim signoff/yucta.toml BENCH --corner CORNER` runs made while
designing, not from a CI run. An entry names the bench and corner where they were
written down at the time, and says 'bench not recorded' where they were not.

## Sequencer in ngspice

**Control lines of the wrong channel.** With the sequencer wrapped as one 54-bit output
vector, channel A's lines appeared on nodes meant for channel B and the valid pulse
showed up on a DAC line. Cause: ngspice's Verilator shim reads each output bit with
`1 << i` on an int, so bits 32 and above alias onto bits 0 to 21. Fix: the wrapper has
three output vectors of at most 21 bits (stream, control_a, control_b), and the
Makefile checks that vlnggen lists them in that order.

**Both channels on the same count.** Channel B ran in step with A, so both sampled on
the same edge. Cause: the bench held reset low from time zero, and Verilator starts its
inputs at 0, so the asynchronous reset saw no falling edge and the counters kept their
initial zero. Fix: the bench drives a reset pulse (high, low, high), as a power-on reset
circuit would.

**Control lines inverted at the analog blocks.** With the sequencer's output pins joined to
logic_interface through the bridges alone, as the routed block joins them, convert at
tt_1v20_27c read the words 0, 0, 0, 0, 31, 1023, 1023, 1023 for a ramp from -0.70 to
+0.70 V (fit error 568.69 LSB, 1.096 mW). Cause: `rtl/sequencer.sv` drives every control
line active high, and logic_interface passed each through one kit inverter, so every line
reached its block inverted. The benches had converted only because `benches/converter.inc`
held 42 XSPICE inverters between the co-simulation and the kit cells, put there so that the
operating point would start in the reset state (CI within 30 minutes, below), and no built
view held that inversion. Fix: logic_interface is non-inverting. Select, window, strobe and
C0 pass through kit buffers whose output stage is the inverter each replaces, and each split
bit's line drives the inverter of the half that takes its complement, which drives the other
half, so the DAC lines gain no stage. The sequencer, its flow and the model are unchanged.
The operating point is still the reset state, because every digital node starts at 0, which
is now each line's reset level. The block benches drive their l_ lines active high. Convert
then read 0.57, 1.19 and 1.00 LSB at tt, ss and ff, as with the XSPICE inverters.

## Bootstrapped switch and phase generator

**Turn-off cascode over its rating.** The cascode of the gate pull-down reached 1.62 V
gate to middle node at turn-off (tt, vdd = 1.32 V, switch bench). Cause: the turn-off
NMOS pulled the middle node down while the gate was still held at vin plus the boost
through the strong gate PMOS. Fix: the bottom-plate pull-down was made dominant and
the turn-off NMOS weak (2/0.5 um), so the gate falls with the bottom plate (1.15 V).

**Gate to bottom plate at turn-off.** 1.53 to 1.56 V (bench not recorded). Cause: the bottom plate fell
faster than the gate could follow through a 4 um gate PMOS. Fix: gate PMOS to 8 um and
the bottom-plate pull-down slowed to 4/0.25 um, which gave about 1.35 V.

**Bottom plate below ground at track start.** The boot capacitor's bottom plate fell
to -0.33 V, then -0.155 V, forward-biasing its junctions (bench not recorded). Cause: the gate charged from
the boot capacitor while the bottom plate floated. Fix: an rppd-delayed device (62 kOhm
with a small capacitor, 4/0.13 um) holds the bottom plate at ground for about 1 ns after
track starts, so the gate charges to vdda before the boost follows. The sag is gone.

**Whole front end over the voltage rule.** The ramp bench, with each channel's
consecutive samples at opposite ends of full scale, read stress_v 1.465 V and
forward_v 0.221 V at tt, vdd = 1.32 V with the first cut, and 1.39 to 1.40 V and 0.09
to 0.11 V at the three corners after the fixes above. Cause: trkb from the phase
generator dips to -0.09 V before each sampling edge and rises to 1.39 V on the clock's
falling edge in hold, when one 1 um PMOS holds it. Also, the boot capacitor's top sits
below vdda while the bottom plate is held, forward-biasing the charging PMOS's vdda-side
junction against its well.

**trkb disturbed by the clock.** With the window NAND's clocked input next to its
output and a strong clocked pull-up on the select NAND's output, each clock edge kicked
trkb: -0.09 V before every sampling edge and 1.39 V on the clock's falling edge in hold.
Weakening both pull-ups of the select NAND (1u/1u) let its output swing to 1.58 V and
-0.21 V instead, and an NMOS keeper on trkb fought the window PMOS at start-up (300 uA;
bench not recorded).
Fix: the window NAND's gated device moved to the ground end of its stack, only the
clocked pull-up of the select NAND weakened (2u/0.5u), a 1 um PMOS keeper holds trkb in
hold, and a small capacitor damps trk. The overshoot in hold is gone, but the dip before the
sampling edge is -48 mV, which still puts 1.368 V on the turn-off stack's PMOS at tt,
vdd = 1.32 V (ramp bench). Open.

**Filtering the turn-off stack's PMOS.** Four versions of the switch tried to take
the trkb dip off the stack's PMOS (switch bench, tt, vdd = 1.32 V, where the present switch
gives 1.370 V and 0.104 V forward bias). An RC on its gate gave 1.407 V and
0.195 V, because the PMOS turned on 500 ps late at track start, the middle node rose
late and the boot capacitor alone filled the gate, pulling its top to 1.16 V. A well
switch for the charging and gate PMOS added to that gave 1.409 V (with a top only
0.1 V below vdda neither device of the pair turns on, so the well floats). A weaker
filtered PMOS with a cascode above the lower stack device gave 1.425 V, and the same
with the PMOS at 2/0.13 um 1.378 V. Cause: the stack's lower NMOS also sees vdda less
the dip, and every device with its gate on trk or trkb and its source on the other rail
sees about 1.32 V or more, since vdda itself reaches 1.3203 V and trk and trkb overshoot
their rails. None of the versions was kept. Open: the limit needs trk and trkb held
within their rails, and the PMOS filtered on its turn-off only.

**Sampling instant moved with the input (review finding F1).** The rebuilt switch bench
(the switch pair on the real array, drivers and preamplifier, delay from each level's rising
and falling samples) read a spread of the single-ended sampling delay over 0.27 to 1.03 V of
213 ps at tt, 212 ps at ss and 223 ps at ff with the first-cut switch. Cause: the gate left
the boot capacitor only when trk fell, about 120 ps after trkb, so a side below about 0.72 V
(whose gate the bottom-plate pull-down leaves near vdda) turned off late through the weak
stack. Fix: a local inverter from trkb (xm15, xm16) drives pgate, xm4 shrinks to 2 um so that
pgate isolates the gate at once, and a new NMOS xm14 drops the isolated gate onto the bottom
plate; xm3 is slowed (3/0.34 um) so that a high input, which stays on the top plate until
the bottom plate falls, turns off at about the same time. The boot capacitor grew to 1.18
pF. Switch bench after the fix: 14.6 ps at tt, 32.5 ps at ss and 15.4 ps at ff.
About 38 versions were tried on the way (the switch bench with lumped plates, tt unless
said). Kicking pgate from trkb through a capacitor lifted it only 0.24 V against the
floating plates and slowed trkb to 800 ps. A PMOS from the top plate to pgate latched the
switch off at track start, and so did a kick of the local inverter into the gate. Sizing
sweeps of the local-inverter version went from 80 to 32 ps at tt. A weaker xm3 (2/0.5 um)
gave a hump at mid-scale (34 ps), a delayed xm3 moved every level later (29 to 33 ps, with
1.5 V of stress), a bigger xm4 cut the stress to 1.415 V but widened tt to 36 ps, and a
wider xm1 (16 um with 1.54 pF) gave 28 ps at ss but 20.7 ps at tt and 1.487 V. At ss the
rest is mostly the RC lag, because the on-resistance rises from 82 to 114 ohm across the
input range (about 37 ps on 1.16 pF), and the 1.03 V side turns off early with only about
0.3 V of overdrive.

**What the F1 repair does to the stress.** The switch bench at vdd = 1.32 V reads 1.408 V
at tt and 1.467 V at ss, against 1.375 V (ss) with the first cut, and the forward bias of
xm4's drain junction reaches 0.27 V at ss (below a diode's turn-on). Cause: a high input's
gate trails the falling top plate, so gate to bottom plate (xm14's Vds, xm6's Vgs, xm8's
Vgd) peaks at turn-off. Every version that lowered it moved the high input earlier and
widened the spread at ss. Open: switch_stress stays on the pending list.

**trk no longer used inside the switch.** After the F1 repair the switch's pgate is driven
from its own inverter on trkb, so its port trk drives nothing inside it, while the phase
generator still uses trk for its hold delay. The port and its routes to the four switches
stay in the schematic and the layout for now, and LVS matches them; they are to go at the
next revision of the switch.

**No operating point at ss_1v08_m40c** ('timestep too small' at the operating point),
first in the phases bench and then in every whole-converter run at ss (convert and all
16 levels). Cause: the top plates float while the switches are off. Fix: those decks set
`rshunt=1e12`, a time constant of about a second on 1 pF. Set for every bench instead,
it made the ramp bench's operating point fail at tt, so the ramp bench, which converges
at every corner without it, does not set it.

**First conversion after reset.** The convert bench read channel A's first word
about 3 LSB below the line through the other seven, which left fit_error_lsb at 3.95.
Cause: the sequencer left reset with channel A in track, so the first track began
before the boot capacitors had ever been charged in hold. Fix: both channels leave
reset in hold, and channel A's first track starts on the first clock edge.

## Front-end layout

**Input coupled onto the held plates.** The first drawn front end read 16.6 ps of skew in
the front end's bench at tt with channels that were mirror images, and 16.7 ps with channel B
rebuilt as an exact copy of A's extracted lines. Cause: 3.7 to 3.9 fF from each switch's
input to its top plate through the main device's interleaved finger risers, and the bench
read the held value after the input had moved 1.44 V for one channel's sample and 0.08 V for
the other's. Fix in the layout: the input and output tracks moved next to the device row and
xm1's input stripes joined under the device, which took the coupling to 2.1 to 2.4 fF (9.3 ps)
and then 1.4 to 1.6 fF (6.5 ps at tt, 7.4 ps at ff). What remains, about 1.2 fF, is the
sidewall between the source and drain stripes inside the kit's 4-finger device. Fix in the
benches: see the next entry. Open: during a conversion the input keeps moving, and about
1.4e-3 of its change reaches the held plates; cross-coupled dummy switches (about 1.5 fF from
vinn to top_p and from vinp to top_n) would cancel it, and the model is to carry the term.

**Planted route fault too small.** A 200 um detour of channel B's trkb added 8.5 fF and moved
the extracted skew at ff by 2 ps (1 mm gave 5 ps), because trkb's 12 um driver takes about
0.25 ps per fF. The planted fault is a 5 mm meander, which fails the row at every corner.

**Hold phase late in the drawn front end.** With the front end extracted, convert at
ss_1v08_m40c read the right first word and then 512 or 511 for every later one (fit error 464
LSB). Cause: each node of the hold delay chain carries 15 to 20 fF of drawn wire, which the
0.5 um inverters had never seen in the schematic, so the hold phase came 2.9 ns after the
sampling edge, with the D9 strobe; the preamplifier was still turning on, and D9 went wrong
for the smaller inputs. Fix: the chain's devices are 2 um wide in the schematic and the
layout. Convert at ss then reads 48, 179, 312, 445, 579, 712, 845, 977 (fit error 1.76 LSB).

**Planted fault's layout build failed at random.** A CI run stopped with the phase_path
fault's build (`make -B layout` in signoff's copy) failing in the kit's PCell library:
FileNotFoundError on /tmp/bondpad_code_pre.py. Cause: the library writes each preprocessed
PCell module to the temporary folder under a fixed name and removes it after loading, so two
KLayout runs at once (the phase_path and boot_capacitor faults both build the layout) can
remove each other's file. Six copies of the tree each building the layout at once, five
rounds by hand: 3 of 30 builds failed this way. Fix: every KLayout run of the Makefile gets a
temporary folder of its own (`mktemp -d` as TMPDIR) and removes it afterwards; ten rounds of
the same six parallel builds then gave 60 of 60.

## Benches

**Feedthrough read as skew.** With the drawn front end, the front end's bench read 6.5 ps of
skew at tt between mirror-image channels when held values were read one cycle after the edge,
and 8.5 to 9.8 ps when they were read 2.5 ns after it. Cause: a channel's two samples of a
level saw different inputs at the read, one cycle later because the input had moved on
differently after A's and B's samples, and at 2.5 ns because the other channel's track had
just opened and its plate was pulling the input through the 50 ohm source. One level, the
last sample of channel B, also lacked the far-end wait that its partner had. Fix: held values
are read at 1.95 ns, when the input waits at the far end and before the other track opens,
and the input waits at the far end after the last sample too. The extracted skew then reads
0.32 ps at tt, 0.65 ps at ss and 0.32 ps at ff.

**Feedthrough fitted channel by channel.** Correcting the ramp bench's array step for the
feedthrough with a share fitted for each channel gave 1425 ppm for A and -226 ppm for B, and
0.19% of gain mismatch with identical channels (tt). Cause: between the two reads the held
value also settles as the preamplifier takes its charge, and that settling bends with the
held value, which a fit in the held value and its sign alone did not hold. Fix: one share
for both channels (they are one mirrored layout) beside a held, sign and cubic term per
channel, which fits to 18 uV and gives 1402 ppm; the floor is then 0.019% at tt.

**Singular matrix with the extracted front end.** The ramp bench's operating point failed at
tt ('timestep too small') once the front end was extracted. Cause: the stress sources probed
inner nets by their hierarchical names (xdut.xfront.xswpa.gate), which do not exist in the
flat extracted cell, so each probe made a new node with nothing on it. Fix:
benches/make_stress.py writes the extracted names (xdut.xfront.xswpa_gate).

**Skew and gain floor at ss.** With identical channels the ramp bench read 3.5 ps of
skew and 0.072% of gain mismatch at ss_1v08_m40c (0.014 ps and 0.0003% at tt). Cause:
the input left its slope 0.5 ns after each sampling edge with a full-scale step, and
only after channel B's samples (A's next sample has the other sign). At ss the switch
was not yet off, so the step reached B's held values and not A's. Fix: the input keeps
its slope for 1.5 ns after each edge before it moves, and each track starts one cycle
after the other channel's sampling edge, so the input still waits at the far end when
track starts. The floor at ss then read 0.016 ps and 0.0001% (ramp bench). After the
later changes to the phase generator and the switch, the sign-off run of commit 81b2e8d
reads 0.035 ps and 0.0010% there.

**Measures run twice.** The convert bench took twice as long as expected and its
power measure failed the second time. Cause: a deck with both `.tran` and a `.control`
block that runs the analysis simulates twice in batch mode. Fix: the analysis runs
from the control block only, and the post script forms power_mw from the two average
currents.

**Offset search that never finished.** At ss_1v08_m40c the trim bench stopped after ten
conversions a channel. Cause: channel A's step lay at 0 V, the edge of its first bracket,
and the word at exactly 0 V was 512 after reset and 511 later in the session, so the
search found the step outside each bracket in turn and moved between the two. Fix: when
an edge answers both ways from the two brackets that share it, the search ends there, and
`tests/test_search.py` has such a channel.

**Offset search of five conversions, first version.** In the unit tests the new search moved
its window to two LSB around each new estimate whenever a word contradicted it, and with a 3%
gain error over +-25 LSB of offset 4% of the cases took 10 conversions, because a failed edge
test and a 1.5 LSB bracket need four more bisections. Fix: a window of one LSB when the
contradicting word is 511 or 512, and an edge comparison that counts the edge itself, which
brought the worst case to 9 and the mean at 3% to 5.16. A later version converted the same
window edge twice, because rounding left a converted input just outside a window built on it,
and a slack of 1e-6 LSB in the bracket fixed that.

**Operating point of one mismatch sample.** In the 30-sample sweep of the ramp bench
on commit 799cd56, sample 18 stopped at its operating point ('timestep too small',
trouble with the node of a stress source), and the fallback failed too; the other 29 ran.
On commit a42a5ed, whose ramp bench has 68 fewer kit inverters and so hands the mismatch
draws to the devices in another order, sample 15 failed the same way and sample 18 ran
(`doc/sweeps/ramp.md`). Two tries on sample 15's deck, by hand: `.option rshunt=1e12`
(for the top plates, which float in hold at time zero) failed the same way, and the deck
without the eight stress sources failed too, with every node NaN from the first step of
gmin stepping and 'trouble with node vdda'. So neither the floating plates nor the stress
sources are the cause; a device evaluated NaN for that draw, perhaps one of the long rppd
resistors, which warn that their terminal voltage is above vmax in every run. Not fixed:
the sample is listed as failed on the sweep's page, and CI's eight samples ran.

**CI over its budget (review finding F6).** With a 1 ns largest step, a five-conversion
search, confirming trim sessions only where conditions differ and one levels run at a time,
the CI run of commit 974117d took 79.4 minutes and 485 core-minutes against 55 and 370
(before: 101 minutes and 662 core-minutes). Cause: trim took 189 core-minutes (17 sessions of
551 ns), levels 155 and the ramp 89, the ramp bench's 217 ns being twice its former length for
the six levels and the whole-array step; the two faults add six runs after the rows; and the
trim samples' confirming sessions ran side by side while the levels commands still ran, up
to 11 ngspice processes on 8 cores. Open: one process per trim command, shorter confirming
sessions that start from the searched step, and a shorter ramp are the next steps.
Outcome after the attempts below: the CI run of commit bc6afae on a clean clone took 47.6
minutes and 297 core-minutes (levels 137.6, trim 65.5, ramp 46.3, convert 24.2, front end
6.2 CPU minutes), with at most 8 ngspice processes seen on the 8 cores.

**Looser reltol for the code benches, second attempt at the budget (F6).** Tried: reltol
3e-4 in place of signoff's 1e-4 for convert and levels (a line in `benches/converter.inc`),
1e-3 for trim, confirming trim sessions that start at the expected step, one process per
command, and the ramp's DAC lines driven from sources. Before CI, one run each on the
scratch copy of commit 974117d: the 32 level codes at tt and at ss and the eight convert
words at tt were the same as with 1e-4, at about 0.7 of the CPU time; 1e-3 moved one level
code at ss by 1 LSB. In CI on a clean clone of commit aede64a the 3e-4 runs failed where they
had not been tried: levels at ff_1v32_105c stopped at 0.80 ns of its fourth level
('timestep too small', 1212 iterations at the last point), convert at ss_1v08_m40c stopped
the same way at 291 ns, and convert at ff_1v32_105c read fit_error_lsb 1.00 against 0.57
with 1e-4, one word a code off. Cause: with the looser tolerance Newton stalls at some
event edges of the bridged sequencer and a decision can change; two corners of evidence
were too few for a setting that every corner uses. Fix: convert and levels keep signoff's
1e-4 and the CI run was stopped at 22 minutes. Trim keeps 1e-3 only after its searches at
all three corners and the confirming sessions of two mismatch samples were compared with
the 1e-4 runs of commit 974117d (next entry).

**Trim at reltol 1e-3, compared with 1e-4.** Runs of commit aede64a with convert and levels
back at 1e-4, against the CI run of commit 974117d (1e-4, confirming sessions of five
conversions from 0 V). Searches at 1.2 V and 27 C: +0.047/+0.047 LSB (A/B) at tt, ss and ff
with both; sample 1 -0.234/-2.562 against -0.328/-2.562; sample 2 +0.891/+3.063 with both.
Confirming sessions: ss at 1.08 V, -40 C +0.109/-0.016 against +0.141/-0.047; ff at 1.32 V,
105 C -0.016/-0.016 against +0.047/+0.047; sample 1 +0.578/+0.125 and +0.828/+0.250 against
+0.609/+0.141 and +0.797/+0.328; sample 2 -0.422/+0.375 and -0.547/+0.125 against
-0.422/+0.328 and -0.516/+0.047. No channel's offset moved by more than 0.094 LSB, inside
the search's 1/8 LSB bracket, with no common direction, and every session converged; the
worst trimmed offsets of samples 1 and 2 read 0.578 and 0.797 LSB against 0.469 and 0.750.
A sample's three sessions took 590 s of CPU with 4 processes on 8 cores, against about
2,000 s in that CI run. So trim keeps 1e-3; the offset's figures carry the 1/8 LSB
resolution of the search, which the two settings share.

**Planted phase-path fault unread at ss.** In the CI run of commit b6ab2e0 (42.9 minutes,
272 core-minutes, every row's run finished) the ramp bench under the planted phase-path
fault stopped at ss_1v08_m40c at 7.8 ns ('timestep too small', trouble with node
stress_xswpa), so the fault's skew row gave no value and the faults check failed. Cause: the
eight behavioural sources that formed the stress figures put nested max() and abs() of
twenty node voltages into the matrix, whose kinks stall Newton where the shifted hold phase
meets them. Fix: `benches/make_stress.py` writes the same largest values as lines of the
ramp's control block, read from the saved node voltages after the transient, so no source
sits in the matrix. At ss the nominal ramp then read stress 1.42085 V (the same as with the
sources), skew 1.238 ps (1.227) and gain mismatch 0.0183%, and the faulted ramp ran and
read 95.3 ps of skew.

**Operating point of the faulted ramp at ff.** The CI run of commit 4a907d0 (42.6 minutes,
265 core-minutes, every row's run finished) failed the faults check again: under the
planted phase-path fault the ramp's operating point at ff_1v32_105c gave NaN at every node
from the first Newton solve, and the transient fallback failed too, as in sample 15 of the
sweep. Cause: the first direct Newton solve from zero volts, with the top plates floating
in hold at time zero, reaches a bias where a device evaluates NaN. Tried on the operating
points alone (a 5 ps transient) of the 17 decks of that run and of sample 15: rshunt=1e12
let the faulted ff run converge but failed every tt run; `.option noopiter` (gmin stepping
first) and cshunt=1e-18 each let all 17 converge, and sample 15 still failed with both.
Fix: `.option noopiter` in the ramp bench, which changes how the operating point is found
and not the circuit. Sample 15 of the sweep stays listed as failed.

**Offset of mismatch sample 2 above its allocation.** The trim bench reads 0.797 LSB in
sample 2 (CI runs of commits b6ab2e0 and 4a907d0; 0.750 LSB with reltol 1e-4 in the run of
974117d), within the 1 LSB limit but above the 0.67 LSB that the architecture allocates to
the offset left after trim. Cause: the trim rounds the offsets at 1.2 V and 27 C (0.17 LSB
left), and between 27 C and -40 C channel A's offset moves by -0.31 LSB and channel B's by
+0.31 LSB in that sample, so the channels drift 0.63 LSB apart; the other samples drift 0.1
to 0.4 LSB. Not attempted yet: the drift is the comparators' offset drift under mismatch, and
a larger input pair in the preamplifier, or a trim at both ends of the temperature range,
would narrow it.

## Comparator

**Small inputs decided like the previous decision.** At tt (bench not recorded), inputs of 0.25 LSB were
decided wrongly in both directions. Cause: the NAND SR latch loaded the StrongARM's
nodes directly, and a NAND input's capacitance depends on its held state, which gave
more than 2 mV of hysteresis at the latch input. Fix: matched two-inverter buffers
inside strongarm_latch, in the same state at the start of every decision.

**Slow decision at ss_1v08_m40c** (1.00 to 1.08 ns against 1.2 ns, bench not recorded). Cause: the
regeneration stalls with the latch nodes near 0.55 V, because Vtn + |Vtp| is about vdd
at ss, -40 C, and wider cross-coupled devices made it worse. Fix: input pair 4 to 6 um,
clocked tail 3 to 5 um, cross-coupled devices 2 to 1.5 um, giving 953 ps (comparator bench).

## DAC

**C8 halves settled too slowly at ss.** A 4 um PMOS in the C8 driver reached only
0.049 LSB after 4.17 ns at ss_1v08_m40c (2.83 ns to 0.1 LSB; bench not recorded). Cause: with 0.8 V of gate
drive at ss, -40 C the PMOS is the slow side of the driver. Fix: 6 um for the C8 PMOS,
scaled down bit by bit, giving 1.86 ns to 0.1 LSB.

**Top-plate parasitic over budget.** The dac bench read Cp at 4.52% of C_total at tt
and 5.11% at ff_1v32_105c against the 4.5% budget, with stand-ins for the switch and
the preamplifier. Rebuilt with the real switch pair, comparator and kit cells (review
finding F3), it reads 6.77% at tt, 5.69% at ss and 7.93% at ff, and full scale 0.748, 0.755
and 0.740 V, so the +-0.72 V stimuli sit about 13 LSB inside full scale at ff, short of the
25 codes planned. Cause: mostly the preamplifier's 16/0.25 um input pair with its tail on
(the comparator bench's top-plate difference shrinks 4.3% when the tail turns on), then
about 25 fF of estimated wire and the switch. At ff the capacitors are 10% smaller while
device capacitance is not. Not fixed: the ramp bench measures full scale with the real
blocks, and every stimulus stays inside it.

**Bit steps that do not add up.** In the rebuilt dac bench at tt the steps of single bits
from rest add up to 504.5 units against 511 for the whole array moving at once. Cause: the
parasitic is nonlinear, and the preamplifier's pair adds the most capacitance when it is
balanced, as it is after a small step. A model that adds up single-bit steps would read full
scale 1.3% low, so the ramp bench measures the channel's gain with every split half moving.

## Block benches

**No operating point for the preamplifier's small-signal runs.** The rebuilt comparator
bench's op, ac and noise runs failed at ff, because the top plates float in hold. Fix: the
window is held open for those runs, so the switches tie the plates to the input.

**Transient run twice.** The rebuilt switch bench took twice its time. Cause: ngspice in
batch mode runs the transient again when a deck has netlist .meas lines and a control
block that runs the analysis. Fix: the switch bench ends its control block with quit.

## Sequencer flow

**Setup slack at the slow corner.** The stock OpenROAD flow of the sequencer (flow bench,
`flow/run.sh`; Liberty slow at 1.08 V and 125 C, fast, 5% derate) routes clean but leaves
-0.543 ns of setup slack at the slow corner (fast +0.063 ns). Every output reaches its pin
0.95 to 1.04 ns after the clock edge that launches it, against the interface budget of
0.5 ns. For strobe_a the clock tree takes 0.60 ns (four buffer levels and the falling-edge
inverter), clock to Q 0.31 ns and the output buffer 0.12 ns, so the register and buffer
alone use 0.43 ns of the 0.5 ns. About 100 sinks at the kit's fanout limit of 8 need three
tree levels or more. Attempts: CTS_BUF_DISTANCE 100 gave a root buffer driving 16 sinks
(0.56 ns latency, fanout broken); 50 gave four levels and the figure above; 20 gave five
levels and -0.67 ns after the tree. Counting the budgets from the mean clock arrival at the
registers instead of the clock pin (an experiment, not committed) makes the outputs pass by
0.02 ns and moves the miss to the decision inputs (-0.57 ns), whose input buffer, four gates
and 0.22 ns of setup need about 0.87 ns against 0.4 ns. Together the two paths need about
1.3 ns at the slow corner where the budgets give 0.9 ns, so the miss cannot be moved into
either budget by the flow's settings. Not fixed: what would fix it is a strobe formed from
the clock in the analog domain, as the sampling edge is, with the sequencer preparing its
enable half a cycle ahead. That changes the interface and every bench of the whole circuit,
and is listed in `signoff/pending`.

**Density rules.** The kit's KLayout deck reports 15 density items on the 175 um block
(global density and density over 800 um windows). They hold for a whole chip with its fill
and cannot be met by a block this small, so the flow bench prints them on their own line
and leaves them out of the violations, and `signoff/pending` lists them.

## Real-number model

**Bit weights from large steps.** The first model took each bit's weight from the dac bench's
steps from rest, scaled so that all split halves add up to the array's reach that the ramp
bench measures. At tt_1v20_27c without mismatch it gave 48.8 dB SNDR with the third harmonic
at -52.8 dBc (model bench, `signoff sim ... model --samples 0`). Cause: a large step takes
the preamplifier's pair off balance, and the pair's input capacitance changes with it, so
C8's step from rest reads 254.2 units where the bits below add up to 250.4, a missing-code
gap of about 4 LSB at mid-scale that the transistor levels do not show. The comparator
decides where the plates' difference crosses zero, so a decision compares charges and the
array's weights are its capacitance ratios. Fix: the capacitance ratios, which an ac run of
each bit at rest gave as exactly binary at the corners (see below for mismatch samples),
scaled to the ramp bench's reach. The same record then gave 58.6 dB.

**Model gain and the planted boot-capacitor fault.** With the weights fixed, the model
scaled them to the ramp bench's reach (every split half moving) and held gain times input
plus a pedestal. At tt_1v20_27c its codes on the 16 levels sat up to 2 LSB outside the
transistors' at the ends of +-0.70 V (0.43% too much gain), and the planted fault (boot
capacitor ten times too small, on a patched copy) read 57.0 dB against 58.5 dB, so the
sndr_typical row would not catch it, although the faulted ramp bench's held values lay up to
12.9 mV off their line. Second attempt: the held value's shape from plates read 0.4 ns
after each edge, before the preamplifier's tail turns on. The fault then read 32.7 dB, but
the design's cubic came out expansive (+2.6 LSB at 0.7 V) where the transistor levels show
-0.57 LSB, the model's SNDR fell to 55.1 dB and its codes moved to 3 LSB off at the ends.
Cause of both: the ramp bench reads voltages with the tail on, and the pair's input
capacitance falls as the residue drives it off balance, so the plates' voltage is
expansive in their charge, while a decision compares charges. Every ramp step also crosses
zero. Fix (third attempt): the dac bench's steps from rest give the plates' voltage against
charge (a cubic map), the ramp bench's settled reads go back through it to charge, and the
model works in charge. The charge slope at tt is then 667.3 units per volt against 667.35
codes per volt from the transistor levels, the model's codes lie within 1 LSB of them, its
SNDR reads 58.1 dB, and the fault reads 33.0 dB. At ss_1v08_m40c, though, the same fit gave
a quadratic term (HD2 -54 dBc, 50.5 dB with the step near zero taken apart) and codes 4 LSB
off channel B's transistor levels, which show no even order. The plate map is measured on
one polarity only (the dac bench's steps go down from rest), so an even part of the held
charge is the map's and not the switches'. Fix (fourth): the held charge is fitted with its
offset, slope, cube and a step at zero (the input-charge term, carried apart), and the even
part is left out. On the saved block runs: tt 58.5 dB and codes within 2 LSB of the
transistor levels, ss 53.0 dB (HD3 -54 dBc) and within 3 LSB, fault 34.8 dB.

**The held charge in the comparator's state.** The fourth fit still went through a map from
steps from rest, and at ss_1v08_m40c it turned the ramp bench's nearly linear reads into a
compressive charge (HD3 -54 dBc) that the whole converter on a tone does not show. Fifth
attempt: the ramp bench reads each hold twice, before and after every split half moves
towards zero, so both reads lie on one map of the plates' voltage against charge, 510 units
apart. A least-squares fit gives the map (linear, square and cube) and the twelve held
charges together, and the model's weights take the map's linear term. The dac bench is no
longer needed by the model. Tried on the block runs of the CI run of 75b7c73 (ramp at each
corner without mismatch, comparators at tt from the levels bench and at ss and ff by hand):
the codes on the 16 levels lie within 2 LSB of the transistor levels at tt and 1 LSB at ff,
but 4 LSB at ss, and the model's noiseless SNDR reads 57.8 dB at tt (HD3 -63 dBc), 52.7 dB at
ss and 58.9 dB at ff. Cause at ss: the ramp bench's late reads at +0.68 V lie 4.7 mV further
from zero than those at -0.68 V in both channels (0.4 mV at 0.34 V), which the fit carries as
an even term (HD2 -54 dBc); the transistor levels at ss are symmetric to 1 LSB. The ramp
bench tracks 6.3 ns and the bottom plate still trails the input at its sampling edges, so
its hold at the high level is not the converter's.

Sixth attempt: the same fit on the ramp bench revised to track for the converter's 12.5 ns
(by hand at the three corners, front end extracted). The even term at ss fell to 5e-5 of
the slope and the codes came within 1, 2 and 1 LSB (tt, ss, ff), but the held charge's cube
came out expansive, +0.0061, +0.0065 and +0.0022 of the slope per V^2, where a cubic fit
to the 32 transistor level codes of each corner gives -0.0024, -0.0002 and +0.0006 (each
+-0.0013), and the model's noiseless SNDR read 57.5 dB at tt and ss (HD3 -62 dBc). Cause:
the map's cube and the charges' cube trade against each other in the fit, because the two
reads of a level always lie the same 510 units apart, so the fit leaves the map too linear
(its cube a quarter of the dac bench's at ss).

Seventh attempt: each sample takes the read that lies nearer zero, the late read at the low
level and the stepped read (510 units added back) at the high level, through the dac
bench's map. The map then matters only over a small residue, except at half scale, where
both reads lie near 0.35 V. On the revised ramp bench (same runs): cube -0.0008, -0.0025
and +0.0027 of the slope, codes within 1, 2 and 1 LSB of the transistor levels, and
noiseless SNDR 59.1, 59.2 and 58.7 dB. In the four mismatch samples at ss (model bench by
hand, `signoff sim ... model --corner ss_1v08_m40c --samples 4`), though, sample 2 read
52.1 dB with 0.48% gain mismatch between the held charges, where its ramp run reads 0.016%.
Cause: the map's slope comes from the dac bench's steps of single bits from rest, fitted
against binary units, so a draw whose C8 lies 0.5% low moves the slope, and with it the
half-scale charges, by about as much.

Eighth attempt, kept: the map's slope is taken from the array's own step instead, the value
at which each sample's two reads lie 510 units apart on the map, with the dac bench giving
only the cube's ratio to the slope. Both channels then count their charge in their own
units as the converter does. On the same runs: cube +0.0004, -0.0016 and +0.0009 of the
slope (channel A; tt, ss, ff), held-charge gain mismatch 0.003 to 0.19% in the ss samples,
and the model bench's SNDR on the saved ss runs 58.4, 55.0, 58.5 and 58.4 dB (sample 2 set
by the offset left after the trim, fs/2 at -58.8 dBc). The dac bench's ratio still carries
a draw's bit mismatch (sample 2 channel A: cube -0.0065).

**The model against the whole converter on one tone.** With the eighth fit, `make tone` (the
whole converter in eight runs of ten words and the model on the same 64 instants, noiseless,
by hand on the circuits of 224f5f6) read the model 2.03 dB above the transistors at tt, 3.27 dB
at ss and 0.58 dB at ff, and 1.34 dB below them in ss mismatch sample 2 with the fs/2 bin left
out, against the 1 dB it should hold. Cause, narrowed but not found: the transistors' third
harmonic near -65 dBc at 5.94 MHz, in phase with an expansive cube, is absent from the model;
on a copy of the bench at 0.94 MHz the transistors read -77.1 dBc and the model -76.5 dBc, so
the static shape agrees and the missing term grows with the input's rate of change. A held
value that depends on the input's slope (the ramp bench samples at one slope magnitude) or on
the previous sample through the bottom-plate follower's settling would do it. Not fixed; the
next step is a ramp-bench sample at zero slope or after a different previous level, and a
model term from it. Listed in `signoff/pending` (model-tone-agreement).

**The planted boot-capacitor fault and the model.** With the ramp bench on the converter's
timing and the held charge as above, the fault (boot capacitor ten times too small, on a
patched copy, by hand at tt) read 57.7 dB on model_typical against 58.6 dB without it, so
sndr_typical no longer caught it. The faulted ramp bench reads a track bandwidth of 740
against 1,930 MHz, 58 ps of delay spread and 15.9 ps of skew, while its held values stay on
their line, because 12.5 ns of track give the slower switch time to settle. The whole
converter on the tone (`make tone` on the patched copy) read 58.84 dB against 57.75 dB
without the fault, with its third harmonic at -66.9 against -66.1 dBc, while the model on
the same instants read 56.28 dB (third harmonic -60.7 dBc from the delay spread). So on
transistors the fault costs nothing on this tone, and the model overstates what the ramp
bench's delay spread does to it. The fault is now judged by the delay_spread row (20 ps),
which it fails by a factor of three; sndr_typical stays as a row.

## Block benches of the model

**Comparators bench without an operating point.** The first deck, both channels behind the
extracted front end on lumped plates, failed its operating point after 1.5 minutes (Newton,
gmin and source stepping all gave NaN; `.option noopiter` and `.nodeset` on the plates did
not help). Cause: the floating top plates. Fix: `.option rshunt=1e12`, which converges in
2 s and moves a held plate by far less than 1 uV over the run.

**Comparators bench frames too short for the extracted front end.** Frames of four counts
with one cycle of track read offset 1.03 mV and pedestal -1.04 mV at tt, against -0.03 mV
with the schematic front end, because a held value kept 8 to 9% of the previous step; with
overlapping 12 ns windows the other channel's window opening 3.7 ns before the edge left a
steady 0.6 mV. Cause: with the extracted front end, opening a window puts a slow
differential error on the plates (0.9 mV after 3.7 ns, 1.5 uV after 12 ns). Fix: frames of
six counts with the converter's 12 ns track, B three counts behind A. The disturbance
itself is listed in `signoff/pending`.

**Small-signal weights in a mismatch sample.** The dac bench's ac run of each bit, which
gave the capacitance ratios exactly at the corners, found no operating point within the
model bench's 15-minute limit in the first CI run's mismatch samples (tt samples 1 to 3),
so that CI run was stopped. `.nodeset` on the plates and the SR latches' outputs did not
help, nor did the tails off. Small transient steps of each bit's halves (1 mV on the plates)
read the ratios 0.1 to 1.4% off binary at the nominal corner, and 0.1 to 0.3% with reltol
1e-6, which then stopped on a time step too small. Each of these errors is larger than a big
bit's own mismatch (0.08% for C7). Not fixed: the model takes binary ratios, and the DAC's
differential nonlinearity from unit mismatch is left out of it and listed in
`signoff/pending`.

**Comparators bench in one mismatch draw.** In the CI run of 8343cb7 the comparators bench
found no operating point in mismatch sample 4 at tt_1v20_27c ("Transient op failed, timestep
too small"), so that model run gave no SNDR; the other 11 draws and the nominal corners
converged. The 30-sample sweep at ss (`make sweep-model`) lost 6 draws the same way, each in
the run at the search's 1.2 V and 27 C. Cause: not the transient, whose operating point converged in
every one of these draws, but the ac and noise runs before it, which ngspice starts from an
operating point without the transient's `.ic`. The bench sits in hold there, so the top
plates are set only by leakage and rshunt, and Newton, gmin and source stepping all ended
in NaN ('timestep too small, trouble with node vdda', about 140 s each), so those draws had
no noise figures. A `.nodeset` on the plates and the SR outputs with the bench still in hold
did not help (ngspice drops nodesets once it starts gmin stepping). Fix: both windows stay
open while the small-signal copies run, so the switches drive the plates to the common mode
at that operating point, and the transient after `alterparam copies = 0` starts in hold as
before. Every figure of the draws that converged before is unchanged to the last printed
digit (tt, ss and ff without mismatch, tt samples 1 to 3), and tt samples 1 to 8 and the six
ss draws at 1.2 V and 27 C now converge (`signoff sim ... comparators`, and those six decks
assembled as the model bench assembles them).

**The ramp bench sampled in a state the converter never has.** It tracked about 6.3 ns where
the converter tracks 12.5 ns, and left each switch's bottom plate 24 to 95 mV off the input
at its sampling edges at ss_1v08_m40c (20 to 60 mV at tt, 33 to 104 mV at ff; extracted,
with measures added by hand to the deck of 56f6c5c). It read 0.104, 0.164, 0.252 and 0.276%
gain mismatch in ss mismatch samples 1 to 4, and its held reads at +0.68 V lay 4.7 mV
further from zero than at -0.68 V at ss, an even order that no transistor level shows. First
attempt at the converter's timing: three cycles of track in a period of five. At tt it read
94.1 ps of skew, 1.38% gain mismatch and 54.0 ps of delay spread (channel A's delays -39 to
-93 ps, B's -0.7 to 2.1 ps), because channel B's track was open at each of A's sampling
edges and drew current through the 50 ohm source, a state the converter never has either.
Fix: a period of six cycles, the shortest at which neither channel tracks while the other
samples; each window opens half a nanosecond after the other channel's edge, and no DAC line
moves within a cycle before it. The bottom plate then trails the ramp by 15 to 19.5 mV at
every corner (the slope times the follower's delay), the same ss samples read 0.022, 0.016,
0.029 and 0.002%, and the held reads' even order at ss is gone. The deck simulates 42% more
time in 13% more time points at tt (15,682 against 13,826).

## CI budget with the model

The final CI run (commit 8343cb7) took 60.4 minutes and 395 core-minutes on 8 cores,
against 60 minutes and 420 core-minutes. Per bench: levels 135.2, trim 63.7, model 69.4 (11
runs), ramp 50.5, convert 24.0, frontend 6.7, flow 5.7, model_typical 5.3, sequencer 0.2 CPU
minutes. The model's 12 runs start after convert, levels, ramp and trim in signoff's pool,
so they run last and set the end. Two steps kept it near the budget: the levels bench runs
the model's block runs at tt only, where model_agreement is judged, and the dac bench
dropped its per-bit ac runs. The first CI run of this change (a5c893f) was stopped after 40
minutes because those ac runs hung in the mismatch samples (see the block benches above).

## CI within 30 minutes

**Whole converter stalled at looser tolerances after power-up.** Runs of commit 682716c by
hand, one deck each, front end extracted. At reltol 3e-4 the fourth level of the levels bench
at ff_1v32_105c stopped at 0.796 ns ('timestep too small', 1,212 iterations at the last
point, cause unrecorded), as it had in CI. At that instant both comparators' SR latch outputs
sat near mid-supply and were resolving (outp_a 0.687 V, outn_a 0.580 V, channel B alike) and
the decision buffers followed, where the 1e-4 run crossed the same instant with the latch
still near its metastable point. At reltol 1e-3 convert at tt stopped the same way at
1.18 ns, and the first level at tt as well. Cause: d_cosim gives its first outputs after its
delay, and at the operating point every digital node is 0. The wrapper inverted the control
lines, so 0 put each line at the opposite of its reset level: both channels tracking, the DAC
lines away from rest and both strobes high with the preamplifiers off. Both StrongARM outputs
were then low and held both SR latch outputs high. When the reset levels arrived at 0.55 ns
both latch inputs rose together and the latches left that state into metastability, while
every switch and DAC line of both channels moved at the same instant. Fix: the wrapper gives
the flops' levels and the deck inverts them with XSPICE inverters (1 ps, the d_cosim delay
cut to 499 ps, so the interface budget stays 0.5 ns), so the operating point is the reset
state. That operating point failed at tt (gmin stepping failed, no solution), with the top
plates floating in hold and the latches free. Left free, the latches settled at their
metastable point (0.53 V at ss, 0.63 V at ff). With `.ic` on both SR latch outputs and the
four top plates, held for the operating point alone, it converges at all three corners.
Those XSPICE inverters later turned out to be the only place that held the interface's
polarity, and were replaced by a non-inverting logic_interface (Sequencer in ngspice, above).

**Tried and withdrawn on the way.** `.nodeset` on the SR latch outputs with the old
polarity had no effect, because the StrongARM forced both outputs high at the operating point.
Switching to reltol 1e-3 after the first 15 ns (`stop when`, `option reltol=1e-3`, `resume`)
kept 1e-4 all the way (8,391 time points against 8,382 at 1e-4), so ngspice reads the
tolerance once per transient. Trap integration at 1e-3 took 23% fewer iterations than gear at
1e-3, but moved convert's first word at tt (fit 0.81 against 0.57 LSB), and trap has stopped
this kit's MOS before, so gear stays.

**A stall at 3e-4 that is not the power-up.** Convert at ss_1v08_m40c at 3e-4 (old
power-up) stopped at 290.9 ns while channel A's StrongARM regenerated on a small residue
(latchp 0.49 V, latchn 0.57 V, both falling, the output inverter's input rising from 0.016 to
0.163 V over the last five points), again with the cause unrecorded, so a device's own
convergence flag and not a node held Newton. The same run at 1e-3 and at 3e-4 with a nodeset
passed that instant. It was not pursued further because the converter now runs at 1e-3, where
no run stalled mid-conversion (the list below, and the trim bench, at 1e-3 since commit
a42a5ed).

**The reset state at power-up moves channel A's first word.** Compared by hand on the same
netlists, front end extracted. At tt nothing moved: the 32 level codes and the eight convert
words at reltol 1e-3 with the new power-up equal those at 1e-4 with the old one (code error
0.44 LSB, convert fit 0.57 LSB), and the trim search reads +0.047 LSB on both channels with
five conversions each, as before. At ss and ff the new power-up at 1e-4 and at 1e-3 gave the
same eight convert words, so the tolerance moves none of them, but the power-up moves channel
A's first word. At ss it reads 46 where the old power-up read 48 (fit 1.19 against 1.76 LSB),
and the levels bench's code error at ss falls from 1.65 to 0.59 LSB. At ff it reads 45 where
the old power-up read 44 (fit 1.00 against 0.57 LSB, within the 3 LSB of the function row),
with the levels bench unchanged at 0.36 LSB. The old power-up tracked from the operating point
and held at 0.55 ns, so A's first track began near the input; the new one holds from time zero
with the plates at the common mode, so A's first track of two cycles covers the whole step.
A first track as long as every other is the repair that follows with the strobe and interface
change.

**No cheaper solver setting for the ramp bench.** Runs at tt of commit f38cb05 against the
bench as it stands (13,826 time points, 48,619 iterations, 80% of the time in device load).
Every looser setting moved a figure beyond what the rows can absorb unnoticed: chgtol 1e-13
(0.47 of the points) moved skew by 1.66 ps, reltol 3e-4 (0.67) moved the delay spread by
1.6 ps, trap (0.76) moved the spread by 0.73 ps and the conversion gain by 0.017%. A 4 ns
largest step saved nothing, because the step never reaches 1 ns: 44% of the points fall
within 0.35 ns after a clock edge and 24% where the control lines switch. KLU failed the
operating point (singular matrix at a switch's local node). Tighter settings move the figures
as well: chgtol 1e-16 (2.65 times the points) moves the delay spread by 1.6 ps and the
conversion gain by 0.014% against today's 1e-14, so the bench's own numerical floor is of
that size, well inside the rows' 20 ps and 0.2%. Against the 1e-16 run trap is closer than
today's setting on spread and gain but farther on skew, so the bench stays as it is until a
converged reference is chosen. Lumping the unit capacitors, as a measurement only, took a
quarter of the time off, so the 2,048 units cost about a quarter and the PSP transistors most
of the rest.

**Comparators bench at a 1 ns largest step, withdrawn.** 7.5% fewer time points and the same
offsets and noise in seven conditions, but the pedestal moved by up to 0.35 uV, enough to
flip the search's last step in about one channel run in two hundred, for a saving that the
run-to-run spread of the seconds (5 to 7%) hides.

**Longest commands first, withdrawn.** The benches were listed in `signoff/yucta.toml` with
levels, trim and model first, so that the pool would start them first. In the CI run of
commit 120970a signoff started convert, levels and ramp first and trim and model after them,
the order of the rows in the locked limits, so the list order had no effect and the original
order was put back. The model's twelve runs therefore still start last.

**Budget not met in CI.** The CI run of commit 120970a on a clean clone took 81.2 minutes and
494 core-minutes on 8 cores, against 30 minutes and 220 core-minutes. Its machine takes about
8.2 ms a Newton iteration of the whole converter, where the run of 8343cb7 (60.4 minutes, 395
core-minutes) had about 4.1 ms, and the benches that did not change took 1.3 to 1.8 times
longer. Per bench: levels 105.7, model 109.9, trim 98.4, ramp 80.9, convert 18.8, flow 10.1,
frontend 8.7, model_typical 7.5 CPU minutes. Cause: at reltol 1e-3 the converter's benches
need 86 iterations per simulated ns, and convert, levels and trim together simulate about
17 us of the whole converter, 223 core-minutes on this machine before any block bench. The
ramp deck runs 32 times (its rows, the model's draws and the faults) at about 5.5 minutes, and
none of its solver settings held its figures. Not fixed; listed as ci-budget. The same run
moved one figure that the trim bench already computed at 1e-3: mismatch sample 2 reads 0.891
LSB at 1.08 V and -40 C where it read 0.797 (the power-up moved its search), inside the 1 LSB
of the row.

**Reltol 3e-3 for the whole converter, withdrawn.** At tt (commit 4bf6988, by hand) four
levels and convert ran a third of the iterations of 1e-3 (5,053 a level against 13,300), and
gave no word at all: every output bit and the valid flag stayed at 0 for the 155 ns of each
level, and the four levels' runs were identical point for point, so the converter never ran.
The cause was not pursued. At 1e-3 the tolerance on a top plate near 0.6 V is 0.6 mV, under
half an LSB (0.78 mV), and at 3e-3 it would be over an LSB, so 1e-3 stays.

**Where the floor lies.** The runs below are what the locked rows and the specification's own
methods ask for, at the loosest tolerance at which each deck still gives its figures. CPU
figures are ngspice's own analysis times in the CI run of commit 56f6c5c on 8 cores.

| deck | runs | what asks for them | tolerance, and why not looser | CPU minutes |
|---|---|---|---|---|
| one level of the whole converter, 155 ns | 48 | 16 levels a corner, each its own short run (Linearity), three corners | 1e-3; 3e-3 gave no word | 89.2 |
| ramp deck, 217 ns | 32 | skew, gain and stress rows (14 runs), the model's twelve draws, model_typical and the levels bench's model at tt (14), the planted faults (4) | 1e-4; at tt by hand (commit f38cb05) 3e-4 reads skew 1.37 ps where a run at chgtol 1e-16 reads 0.07 ps and 1e-4 reads 0.16 ps, because 1 ps of delay is 50 uV at the bench's 0.05 V/ns | 169.9 |
| trim sessions of the whole converter | 17 | offset at three corners and four samples, each searched at 1.2 V and 27 C and confirmed where it runs | 1e-3 | 88.8 |
| comparators bench, 230 ns | 23 | each model draw at its corner, and at the search's 1.2 V and 27 C where these differ | 1e-4; a 1 ns largest step moved the pedestal | 60.2 |
| convert, 460 ns | 3 | function at three corners | 1e-3 | 22.0 |
| dac bench | 15 | each model draw | chgtol 1e-12 | 3.6 |

That is 434 of the run's 466 core-minutes (75.7 minutes of wall time). The levels and the
ramp deck alone take 259, above the 220 of the budget, and even spread perfectly over 8 cores
the ngspice runs take 54 minutes, against 30. The levers that remain are smaller than the gap: lumping the 16-unit
tiles (about 12% of a whole-converter run, and a quarter of the ramp deck) would replace the
DAC's unit capacitors and their separate mismatch draws by one device a tile, and the kit
cells between sequencer and analog blocks as behavioural inverters (10%) would take kit
devices out of the converter. Neither was taken, and the budget stays open as ci-budget.

**The ramp bench on the converter's timing and the model at every corner cost 50 core-minutes.**
The CI run of 224f5f6 took 81.5 minutes of wall time and 517 core-minutes of user time (rows
471.5 CPU minutes: levels 118.9, model 126.1, trim 95.1, ramp 84.4, convert 17.9, frontend
10.6, flow 10.1, model_typical 8.1, sequencer 0.3), against 75.7 minutes and 466
core-minutes for 56f6c5c. The ramp deck simulates 309 ns where it simulated 217 ns (13% more
time points, 36 runs in CI), and the levels bench runs the ramp, dac and comparators benches
at ss and ff as well as at tt. Neither was traded for a looser tolerance, and the budget
stays open in `signoff/pending`.

