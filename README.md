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

RESULTS

## Running it

The main job converts a ramp with the whole circuit at the typical corner and prints every output word:

    make convert

The tests (the measurements' unit tests, then sign-off of every configuration in `signoff/`):

    make test

Both need the sign-off command `signoff`, which is installed on the project's machines and is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which CI prints. They also need ngspice 45 with its Verilator co-simulation (`vlnggen`), Verilator, and Python 3 with numpy, scipy and pytest (`.ci/run` installs the Python packages).

## How it works

Each channel samples its input on the top plates of a split binary cap_cmim DAC through two bootstrapped NMOS switches. The first decision (D9) is made on the sampled input alone. Each of the bits C8 to C1 is split into a half resting at vref and a half resting at ground, and a decision moves one half on each side in opposite directions, so the comparator's common mode stays near vcm through the conversion. C0 is one unit on each side, and only the side that the last decision names moves. The comparator is a resistively loaded NMOS preamplifier ahead of a StrongARM latch and a NAND SR latch.

The sampling instant is where this design differs from a plain SAR. The track phase of each channel ends on the master clock's rising edge, passed through a shared clock receiver and two NAND gates per channel: the first gates the clock with the channel's select line, the second with its window line. The sequencer prepares select on the falling edge half a cycle ahead and opens the window at the start of track, so no sequencer output and no co-simulation bridge lies on the path that sets the instant. The two channels' paths are identical, and the skew between them is only the mismatch of these few gates and of the switches. The preamplifier's tail turns on from a non-overlapping hold phase that follows the end of track, so the input pair draws no input-dependent charge at the sampling instant.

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
