Yucta ramp: both channels' front ends sample a piecewise ramp, then step their whole DAC arrays

* The front end, DACs, drivers and comparators are the converter's own (the yucta cell). The
* select and window lines come from pulse sources through the same kit cells as in the
* converter, the DAC drivers' inputs from pulse sources.
* Each channel samples every four cycles (A on edges 4, 8, ... 48; B two cycles later), six
* levels of the input on both slopes: both ends of full scale (+-hi), half scale (+-mid) and
* near 0 V (+-lo). A channel's samples alternate in sign, so that its next track always starts
* with the plate at the other end of full scale: the input waits at that end (full) when the
* track opens. Around each sampling edge the input runs at +-slope from 3.5 ns before to 1.5 ns
* after. One cycle after each sampling edge every split half of the channel's array moves, as
* after decisions towards zero (down after a positive sample, up after a negative one), and
* the halves return to rest when the next track opens.

* include
.include ../circuits/yucta.spice
.include ../circuits/channel.spice
.include ../circuits/comparator.spice
.include ../circuits/cdac.spice

* Operating point: under the planted phase-path fault at ff_1v32_105c the first Newton
* solve from zero gave NaN at every node and ngspice's fallbacks failed too. Starting with
* gmin stepping instead let the operating point of all 17 runs of the sign-off (the three
* corners, eight samples, three at 1.32 V and the fault's three) converge; rshunt=1e12 made
* the tt runs fail. This changes how the operating point is found, not the circuit.
.option noopiter

* parameters
.param tclk = {1/240e6}
.param tctl = 0.5n                  ; clock edge to a control line, as in the converter
.param hi = 0.68                    ; differential levels at the sampling edges
.param mid = 0.34
.param lo = 0.02
.param slope = 0.05e9               ; V/s around a sampling edge
.param edge = 25p                   ; the clock source's 50% point after its start
.param full = 0.76                  ; full scale, where the input waits when a track opens
.param lead = {slope*3.5n}
.param tail = {slope*1.5n}
.param tstop = {52.1*tclk}

* supplies and reference as in the converter
vdda_src vdda_s 0 {vdd}
rvdda vdda_s vdda 1
vddd_src vddd_s 0 {vdd}
rvddd vddd_s vddd 1
rvssa vssa 0 1
rvssd vssd 0 1
vref_src vref_s 0 {vref}
rvref vref_s vref 10
vclk clk_s 0 pulse(0 {vdd} {tclk} 50p 50p {tclk/2-50p} {tclk})
rclk clk_s clk 50

* sampling edges, A and B in turn
.param e0 = {4*tclk + edge}
.param e1 = {6*tclk + edge}
.param e2 = {8*tclk + edge}
.param e3 = {10*tclk + edge}
.param e4 = {12*tclk + edge}
.param e5 = {14*tclk + edge}
.param e6 = {16*tclk + edge}
.param e7 = {18*tclk + edge}
.param e8 = {20*tclk + edge}
.param e9 = {22*tclk + edge}
.param e10 = {24*tclk + edge}
.param e11 = {26*tclk + edge}
.param e12 = {28*tclk + edge}
.param e13 = {30*tclk + edge}
.param e14 = {32*tclk + edge}
.param e15 = {34*tclk + edge}
.param e16 = {36*tclk + edge}
.param e17 = {38*tclk + edge}
.param e18 = {40*tclk + edge}
.param e19 = {42*tclk + edge}
.param e20 = {44*tclk + edge}
.param e21 = {46*tclk + edge}
.param e22 = {48*tclk + edge}
.param e23 = {50*tclk + edge}

* input: differential d(t) around vcm, through 50 ohm
vdiff_src diff 0 pwl(
+ 0 {full} {e0 - 4n} {full}
+ {e0 - 3.5n} {hi - lead} {e0 + 1.5n} {hi + tail}
+ {e0 + 1.9n} {full} {e0 + 3n} {full}
+ {e1 - 3.5n} {hi - lead} {e1 + 1.5n} {hi + tail}
+ {e1 + 1.9n} {-full} {e1 + 3n} {-full}
+ {e2 - 3.5n} {-hi + lead} {e2 + 1.5n} {-hi - tail}
+ {e2 + 1.9n} {-full} {e2 + 3n} {-full}
+ {e3 - 3.5n} {-hi + lead} {e3 + 1.5n} {-hi - tail}
+ {e3 + 1.9n} {full} {e3 + 3n} {full}
+ {e4 - 3.5n} {mid - lead} {e4 + 1.5n} {mid + tail}
+ {e4 + 1.9n} {full} {e4 + 3n} {full}
+ {e5 - 3.5n} {mid - lead} {e5 + 1.5n} {mid + tail}
+ {e5 + 1.9n} {-full} {e5 + 3n} {-full}
+ {e6 - 3.5n} {-mid + lead} {e6 + 1.5n} {-mid - tail}
+ {e6 + 1.9n} {-full} {e6 + 3n} {-full}
+ {e7 - 3.5n} {-mid + lead} {e7 + 1.5n} {-mid - tail}
+ {e7 + 1.9n} {full} {e7 + 3n} {full}
+ {e8 - 3.5n} {lo - lead} {e8 + 1.5n} {lo + tail}
+ {e8 + 1.9n} {full} {e8 + 3n} {full}
+ {e9 - 3.5n} {lo - lead} {e9 + 1.5n} {lo + tail}
+ {e9 + 1.9n} {-full} {e9 + 3n} {-full}
+ {e10 - 3.5n} {-lo + lead} {e10 + 1.5n} {-lo - tail}
+ {e10 + 1.9n} {-full} {e10 + 3n} {-full}
+ {e11 - 3.5n} {-lo + lead} {e11 + 1.5n} {-lo - tail}
+ {e11 + 1.9n} {full} {e11 + 3n} {full}
+ {e12 - 3.5n} {hi + lead} {e12 + 1.5n} {hi - tail}
+ {e12 + 1.9n} {full} {e12 + 3n} {full}
+ {e13 - 3.5n} {hi + lead} {e13 + 1.5n} {hi - tail}
+ {e13 + 1.9n} {-full} {e13 + 3n} {-full}
+ {e14 - 3.5n} {-hi - lead} {e14 + 1.5n} {-hi + tail}
+ {e14 + 1.9n} {-full} {e14 + 3n} {-full}
+ {e15 - 3.5n} {-hi - lead} {e15 + 1.5n} {-hi + tail}
+ {e15 + 1.9n} {full} {e15 + 3n} {full}
+ {e16 - 3.5n} {mid + lead} {e16 + 1.5n} {mid - tail}
+ {e16 + 1.9n} {full} {e16 + 3n} {full}
+ {e17 - 3.5n} {mid + lead} {e17 + 1.5n} {mid - tail}
+ {e17 + 1.9n} {-full} {e17 + 3n} {-full}
+ {e18 - 3.5n} {-mid - lead} {e18 + 1.5n} {-mid + tail}
+ {e18 + 1.9n} {-full} {e18 + 3n} {-full}
+ {e19 - 3.5n} {-mid - lead} {e19 + 1.5n} {-mid + tail}
+ {e19 + 1.9n} {full} {e19 + 3n} {full}
+ {e20 - 3.5n} {lo + lead} {e20 + 1.5n} {lo - tail}
+ {e20 + 1.9n} {full} {e20 + 3n} {full}
+ {e21 - 3.5n} {lo + lead} {e21 + 1.5n} {lo - tail}
+ {e21 + 1.9n} {-full} {e21 + 3n} {-full}
+ {e22 - 3.5n} {-lo - lead} {e22 + 1.5n} {-lo + tail}
+ {e22 + 1.9n} {-full} {e22 + 3n} {-full}
+ {e23 - 3.5n} {-lo - lead} {e23 + 1.5n} {-lo + tail}
+ {e23 + 1.9n} {full} {tstop} {full})
binp_src inp_src 0 v={vcm} + v(diff)/2
binn_src inn_src 0 v={vcm} - v(diff)/2
rinp inp_src vinp 50
rinn inn_src vinn 50

* Control lines. The window and select lines, and the strobes that stay off, pass through
* the converter's own kit inverters (logic_interface), each line the inverse of its signal as
* the sequencer drives it. The window opens 2 ns after the other channel's sampling edge,
* once the input waits at the far end. The DAC drivers' inputs come straight from sources:
* every split half of a channel moves together and is read a cycle later, settled, so the
* 68 kit inverters that would drive them set no figure here and are left out of this bench
* (a third of its transistors). C0 stays off.
.param open = {2n - tctl}
vquiet quiet 0 {vdd}
vwin_a l_a_win 0 pulse({vdd} 0 {2*tclk + tctl + open} 50p 50p {2*tclk - open - 50p} {4*tclk})
vsel_a l_a_sel 0 pulse({vdd} 0 {3.5*tclk + tctl} 50p 50p {tclk - 50p} {4*tclk})
vwin_b l_b_win 0 pulse({vdd} 0 {4*tclk + tctl + open} 50p 50p {2*tclk - open - 50p} {4*tclk})
vsel_b l_b_sel 0 pulse({vdd} 0 {5.5*tclk + tctl} 50p 50p {tclk - 50p} {4*tclk})

* DAC driver inputs: dn moves every half down (after a positive sample), up every half up;
* each with its complement, as the kit inverters give them
vdn_a dn_a 0 pulse(0 {vdd} {5*tclk + tctl} 50p 50p {tclk + open - 50p} {8*tclk})
vdnb_a dnb_a 0 pulse({vdd} 0 {5*tclk + tctl} 50p 50p {tclk + open - 50p} {8*tclk})
vup_a up_a 0 pulse(0 {vdd} {9*tclk + tctl} 50p 50p {tclk + open - 50p} {8*tclk})
vupb_a upb_a 0 pulse({vdd} 0 {9*tclk + tctl} 50p 50p {tclk + open - 50p} {8*tclk})
vdn_b dn_b 0 pulse(0 {vdd} {7*tclk + tctl} 50p 50p {tclk + open - 50p} {8*tclk})
vdnb_b dnb_b 0 pulse({vdd} 0 {7*tclk + tctl} 50p 50p {tclk + open - 50p} {8*tclk})
vup_b up_b 0 pulse(0 {vdd} {11*tclk + tctl} 50p 50p {tclk + open - 50p} {8*tclk})
vupb_b upb_b 0 pulse({vdd} 0 {11*tclk + tctl} 50p 50p {tclk + open - 50p} {8*tclk})

* kit cells of the select, window and strobe lines and of the decisions' load, as in
* logic_interface, and the converter's analog part
xsel_a sel_a l_a_sel vddd vssd sg13g2_inv_1
xwin_a win_a l_a_win vddd vssd sg13g2_inv_1
xstrobe_a strobe_a quiet vddd vssd sg13g2_inv_4
xdec_a dec_a outp_a vddd vssd sg13g2_buf_1
xdecn_a decn_a outn_a vddd vssd sg13g2_buf_1
xsel_b sel_b l_b_sel vddd vssd sg13g2_inv_1
xwin_b win_b l_b_win vddd vssd sg13g2_inv_1
xstrobe_b strobe_b quiet vddd vssd sg13g2_inv_4
xdec_b dec_b outp_b vddd vssd sg13g2_buf_1
xdecn_b decn_b outn_b vddd vssd sg13g2_buf_1

xdut vinp vinn clk vref
+ sel_a win_a strobe_a
+ dn_a upb_a dn_a upb_a dn_a upb_a dn_a upb_a dn_a upb_a dn_a upb_a
+ dn_a upb_a dn_a upb_a vssd up_a dnb_a up_a dnb_a up_a dnb_a up_a
+ dnb_a up_a dnb_a up_a dnb_a up_a dnb_a up_a dnb_a vssd
+ outp_a outn_a
+ sel_b win_b strobe_b
+ dn_b upb_b dn_b upb_b dn_b upb_b dn_b upb_b dn_b upb_b dn_b upb_b
+ dn_b upb_b dn_b upb_b vssd up_b dnb_b up_b dnb_b up_b dnb_b up_b
+ dnb_b up_b dnb_b up_b dnb_b up_b dnb_b up_b dnb_b vssd
+ outp_b outn_b vdda vssa yucta

* Held values are read 1.95 ns after each sampling edge, once the input has reached the far
* end and before the other channel's track opens, so that the two samples of a level see the
* same input through the off switch and its feedthrough drops out of their difference. A second read just before the array steps, with
* the input moved on, gives each channel's feedthrough, and the step read two cycles after
* the edge is corrected by it.
btop_a top_a 0 v=v(xdut.top_pa) - v(xdut.top_na)
btop_b top_b 0 v=v(xdut.top_pb) - v(xdut.top_nb)
binput input 0 v=v(vinp) - v(vinn)
.meas tran held_a0 find v(top_a) at={4*tclk + edge + 1.95n}
.meas tran late_a0 find v(top_a) at={4*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_a0 find v(top_a) at={6*tclk}
.meas tran in_held_a0 find v(input) at={4*tclk + edge + 1.95n}
.meas tran in_late_a0 find v(input) at={4*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_a0 find v(input) at={6*tclk}
.meas tran held_a1 find v(top_a) at={8*tclk + edge + 1.95n}
.meas tran late_a1 find v(top_a) at={8*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_a1 find v(top_a) at={10*tclk}
.meas tran in_held_a1 find v(input) at={8*tclk + edge + 1.95n}
.meas tran in_late_a1 find v(input) at={8*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_a1 find v(input) at={10*tclk}
.meas tran held_a2 find v(top_a) at={12*tclk + edge + 1.95n}
.meas tran late_a2 find v(top_a) at={12*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_a2 find v(top_a) at={14*tclk}
.meas tran in_held_a2 find v(input) at={12*tclk + edge + 1.95n}
.meas tran in_late_a2 find v(input) at={12*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_a2 find v(input) at={14*tclk}
.meas tran held_a3 find v(top_a) at={16*tclk + edge + 1.95n}
.meas tran late_a3 find v(top_a) at={16*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_a3 find v(top_a) at={18*tclk}
.meas tran in_held_a3 find v(input) at={16*tclk + edge + 1.95n}
.meas tran in_late_a3 find v(input) at={16*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_a3 find v(input) at={18*tclk}
.meas tran held_a4 find v(top_a) at={20*tclk + edge + 1.95n}
.meas tran late_a4 find v(top_a) at={20*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_a4 find v(top_a) at={22*tclk}
.meas tran in_held_a4 find v(input) at={20*tclk + edge + 1.95n}
.meas tran in_late_a4 find v(input) at={20*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_a4 find v(input) at={22*tclk}
.meas tran held_a5 find v(top_a) at={24*tclk + edge + 1.95n}
.meas tran late_a5 find v(top_a) at={24*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_a5 find v(top_a) at={26*tclk}
.meas tran in_held_a5 find v(input) at={24*tclk + edge + 1.95n}
.meas tran in_late_a5 find v(input) at={24*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_a5 find v(input) at={26*tclk}
.meas tran held_a6 find v(top_a) at={28*tclk + edge + 1.95n}
.meas tran late_a6 find v(top_a) at={28*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_a6 find v(top_a) at={30*tclk}
.meas tran in_held_a6 find v(input) at={28*tclk + edge + 1.95n}
.meas tran in_late_a6 find v(input) at={28*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_a6 find v(input) at={30*tclk}
.meas tran held_a7 find v(top_a) at={32*tclk + edge + 1.95n}
.meas tran late_a7 find v(top_a) at={32*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_a7 find v(top_a) at={34*tclk}
.meas tran in_held_a7 find v(input) at={32*tclk + edge + 1.95n}
.meas tran in_late_a7 find v(input) at={32*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_a7 find v(input) at={34*tclk}
.meas tran held_a8 find v(top_a) at={36*tclk + edge + 1.95n}
.meas tran late_a8 find v(top_a) at={36*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_a8 find v(top_a) at={38*tclk}
.meas tran in_held_a8 find v(input) at={36*tclk + edge + 1.95n}
.meas tran in_late_a8 find v(input) at={36*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_a8 find v(input) at={38*tclk}
.meas tran held_a9 find v(top_a) at={40*tclk + edge + 1.95n}
.meas tran late_a9 find v(top_a) at={40*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_a9 find v(top_a) at={42*tclk}
.meas tran in_held_a9 find v(input) at={40*tclk + edge + 1.95n}
.meas tran in_late_a9 find v(input) at={40*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_a9 find v(input) at={42*tclk}
.meas tran held_a10 find v(top_a) at={44*tclk + edge + 1.95n}
.meas tran late_a10 find v(top_a) at={44*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_a10 find v(top_a) at={46*tclk}
.meas tran in_held_a10 find v(input) at={44*tclk + edge + 1.95n}
.meas tran in_late_a10 find v(input) at={44*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_a10 find v(input) at={46*tclk}
.meas tran held_a11 find v(top_a) at={48*tclk + edge + 1.95n}
.meas tran late_a11 find v(top_a) at={48*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_a11 find v(top_a) at={50*tclk}
.meas tran in_held_a11 find v(input) at={48*tclk + edge + 1.95n}
.meas tran in_late_a11 find v(input) at={48*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_a11 find v(input) at={50*tclk}
.meas tran held_b0 find v(top_b) at={6*tclk + edge + 1.95n}
.meas tran late_b0 find v(top_b) at={6*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_b0 find v(top_b) at={8*tclk}
.meas tran in_held_b0 find v(input) at={6*tclk + edge + 1.95n}
.meas tran in_late_b0 find v(input) at={6*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_b0 find v(input) at={8*tclk}
.meas tran held_b1 find v(top_b) at={10*tclk + edge + 1.95n}
.meas tran late_b1 find v(top_b) at={10*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_b1 find v(top_b) at={12*tclk}
.meas tran in_held_b1 find v(input) at={10*tclk + edge + 1.95n}
.meas tran in_late_b1 find v(input) at={10*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_b1 find v(input) at={12*tclk}
.meas tran held_b2 find v(top_b) at={14*tclk + edge + 1.95n}
.meas tran late_b2 find v(top_b) at={14*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_b2 find v(top_b) at={16*tclk}
.meas tran in_held_b2 find v(input) at={14*tclk + edge + 1.95n}
.meas tran in_late_b2 find v(input) at={14*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_b2 find v(input) at={16*tclk}
.meas tran held_b3 find v(top_b) at={18*tclk + edge + 1.95n}
.meas tran late_b3 find v(top_b) at={18*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_b3 find v(top_b) at={20*tclk}
.meas tran in_held_b3 find v(input) at={18*tclk + edge + 1.95n}
.meas tran in_late_b3 find v(input) at={18*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_b3 find v(input) at={20*tclk}
.meas tran held_b4 find v(top_b) at={22*tclk + edge + 1.95n}
.meas tran late_b4 find v(top_b) at={22*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_b4 find v(top_b) at={24*tclk}
.meas tran in_held_b4 find v(input) at={22*tclk + edge + 1.95n}
.meas tran in_late_b4 find v(input) at={22*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_b4 find v(input) at={24*tclk}
.meas tran held_b5 find v(top_b) at={26*tclk + edge + 1.95n}
.meas tran late_b5 find v(top_b) at={26*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_b5 find v(top_b) at={28*tclk}
.meas tran in_held_b5 find v(input) at={26*tclk + edge + 1.95n}
.meas tran in_late_b5 find v(input) at={26*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_b5 find v(input) at={28*tclk}
.meas tran held_b6 find v(top_b) at={30*tclk + edge + 1.95n}
.meas tran late_b6 find v(top_b) at={30*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_b6 find v(top_b) at={32*tclk}
.meas tran in_held_b6 find v(input) at={30*tclk + edge + 1.95n}
.meas tran in_late_b6 find v(input) at={30*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_b6 find v(input) at={32*tclk}
.meas tran held_b7 find v(top_b) at={34*tclk + edge + 1.95n}
.meas tran late_b7 find v(top_b) at={34*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_b7 find v(top_b) at={36*tclk}
.meas tran in_held_b7 find v(input) at={34*tclk + edge + 1.95n}
.meas tran in_late_b7 find v(input) at={34*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_b7 find v(input) at={36*tclk}
.meas tran held_b8 find v(top_b) at={38*tclk + edge + 1.95n}
.meas tran late_b8 find v(top_b) at={38*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_b8 find v(top_b) at={40*tclk}
.meas tran in_held_b8 find v(input) at={38*tclk + edge + 1.95n}
.meas tran in_late_b8 find v(input) at={38*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_b8 find v(input) at={40*tclk}
.meas tran held_b9 find v(top_b) at={42*tclk + edge + 1.95n}
.meas tran late_b9 find v(top_b) at={42*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_b9 find v(top_b) at={44*tclk}
.meas tran in_held_b9 find v(input) at={42*tclk + edge + 1.95n}
.meas tran in_late_b9 find v(input) at={42*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_b9 find v(input) at={44*tclk}
.meas tran held_b10 find v(top_b) at={46*tclk + edge + 1.95n}
.meas tran late_b10 find v(top_b) at={46*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_b10 find v(top_b) at={48*tclk}
.meas tran in_held_b10 find v(input) at={46*tclk + edge + 1.95n}
.meas tran in_late_b10 find v(input) at={46*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_b10 find v(input) at={48*tclk}
.meas tran held_b11 find v(top_b) at={50*tclk + edge + 1.95n}
.meas tran late_b11 find v(top_b) at={50*tclk + edge + tclk + tctl - 0.1n}
.meas tran step_b11 find v(top_b) at={52*tclk}
.meas tran in_held_b11 find v(input) at={50*tclk + edge + 1.95n}
.meas tran in_late_b11 find v(input) at={50*tclk + edge + tclk + tctl - 0.1n}
.meas tran in_step_b11 find v(input) at={52*tclk}

* control
.csparam tstop = {tstop}
.control
set num_threads=1
tran 20p $&tstop 0 1n
* begin stress: generated by benches/make_stress.py from circuits/bootstrap_switch.spice, do not edit
* Largest |Vgs|, |Vgd|, |Vds| and forward junction bias over the devices of each switch,
* over the whole transient, from the saved node voltages.
let stress_xswpa = vecmax(abs(v(xdut.xfront.xswpa_gate) - v(xdut.top_pa)))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_gate) - v(vinp))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(vinp) - v(xdut.top_pa))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_gate) - v(vdda))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_gate) - v(xdut.xfront.xswpa_top))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_top) - v(vdda))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.trkb_a) - v(vssa))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.trkb_a) - v(xdut.xfront.xswpa_bottom))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_bottom) - v(vssa))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_release) - v(vssa))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_release) - v(xdut.xfront.xswpa_bottom))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_bottom) - v(vssa))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_mid) - v(xdut.xfront.xswpa_gate))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_mid) - v(vdda))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(vdda) - v(xdut.xfront.xswpa_gate))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.trkb_a) - v(vssa))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.trkb_a) - v(xdut.xfront.xswpa_local))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_local) - v(vssa))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.trkb_a) - v(vdda))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.trkb_a) - v(xdut.xfront.xswpa_local))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_local) - v(vdda))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_pgate) - v(xdut.xfront.xswpa_top))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_pgate) - v(xdut.xfront.xswpa_gate))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_gate) - v(xdut.xfront.xswpa_top))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_local) - v(xdut.xfront.xswpa_bottom))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_local) - v(xdut.xfront.xswpa_pgate))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_pgate) - v(xdut.xfront.xswpa_bottom))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_gate) - v(xdut.xfront.xswpa_bottom))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_gate) - v(xdut.xfront.xswpa_pgate))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_pgate) - v(xdut.xfront.xswpa_bottom))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_local) - v(vdda))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_local) - v(xdut.xfront.xswpa_pgate))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_pgate) - v(vdda))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_gate) - v(vinp))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_gate) - v(xdut.xfront.xswpa_bottom))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_bottom) - v(vinp))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_pgate) - v(xdut.xfront.xswpa_bottom))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_pgate) - v(xdut.xfront.xswpa_gate))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_gate) - v(xdut.xfront.xswpa_bottom))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(vdda) - v(xdut.xfront.xswpa_mid))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(vdda) - v(xdut.xfront.xswpa_gate))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_gate) - v(xdut.xfront.xswpa_mid))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.trkb_a) - v(vssa))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.trkb_a) - v(xdut.xfront.xswpa_mid))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_mid) - v(vssa))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.trkb_a) - v(vdda))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.trkb_a) - v(xdut.xfront.xswpa_mid))))
let stress_xswpa = max(stress_xswpa, vecmax(abs(v(xdut.xfront.xswpa_mid) - v(vdda))))
let junction_xswpa = vecmax(v(vssa) - v(xdut.top_pa))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(vinp)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vdda) - v(xdut.xfront.xswpa_top)))
let junction_xswpa = max(junction_xswpa, vecmax(v(xdut.xfront.xswpa_top) - v(xdut.xfront.xswpa_top)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(vssa)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(xdut.xfront.xswpa_bottom)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(vssa)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(xdut.xfront.xswpa_bottom)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(xdut.xfront.xswpa_gate)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(vdda)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(vssa)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(xdut.xfront.xswpa_local)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vdda) - v(vdda)))
let junction_xswpa = max(junction_xswpa, vecmax(v(xdut.xfront.xswpa_local) - v(vdda)))
let junction_xswpa = max(junction_xswpa, vecmax(v(xdut.xfront.xswpa_top) - v(xdut.xfront.xswpa_top)))
let junction_xswpa = max(junction_xswpa, vecmax(v(xdut.xfront.xswpa_gate) - v(xdut.xfront.xswpa_top)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(xdut.xfront.xswpa_bottom)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(xdut.xfront.xswpa_pgate)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(xdut.xfront.xswpa_bottom)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(xdut.xfront.xswpa_pgate)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vdda) - v(vdda)))
let junction_xswpa = max(junction_xswpa, vecmax(v(xdut.xfront.xswpa_pgate) - v(vdda)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(vinp)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(xdut.xfront.xswpa_bottom)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(xdut.xfront.xswpa_bottom)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(xdut.xfront.xswpa_gate)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(xdut.xfront.xswpa_mid)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(xdut.xfront.xswpa_gate)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(vssa)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vssa) - v(xdut.xfront.xswpa_mid)))
let junction_xswpa = max(junction_xswpa, vecmax(v(vdda) - v(vdda)))
let junction_xswpa = max(junction_xswpa, vecmax(v(xdut.xfront.xswpa_mid) - v(vdda)))
let stress_xswna = vecmax(abs(v(xdut.xfront.xswna_gate) - v(xdut.top_na)))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_gate) - v(vinn))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(vinn) - v(xdut.top_na))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_gate) - v(vdda))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_gate) - v(xdut.xfront.xswna_top))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_top) - v(vdda))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.trkb_a) - v(vssa))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.trkb_a) - v(xdut.xfront.xswna_bottom))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_bottom) - v(vssa))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_release) - v(vssa))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_release) - v(xdut.xfront.xswna_bottom))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_bottom) - v(vssa))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_mid) - v(xdut.xfront.xswna_gate))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_mid) - v(vdda))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(vdda) - v(xdut.xfront.xswna_gate))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.trkb_a) - v(vssa))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.trkb_a) - v(xdut.xfront.xswna_local))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_local) - v(vssa))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.trkb_a) - v(vdda))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.trkb_a) - v(xdut.xfront.xswna_local))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_local) - v(vdda))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_pgate) - v(xdut.xfront.xswna_top))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_pgate) - v(xdut.xfront.xswna_gate))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_gate) - v(xdut.xfront.xswna_top))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_local) - v(xdut.xfront.xswna_bottom))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_local) - v(xdut.xfront.xswna_pgate))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_pgate) - v(xdut.xfront.xswna_bottom))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_gate) - v(xdut.xfront.xswna_bottom))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_gate) - v(xdut.xfront.xswna_pgate))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_pgate) - v(xdut.xfront.xswna_bottom))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_local) - v(vdda))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_local) - v(xdut.xfront.xswna_pgate))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_pgate) - v(vdda))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_gate) - v(vinn))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_gate) - v(xdut.xfront.xswna_bottom))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_bottom) - v(vinn))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_pgate) - v(xdut.xfront.xswna_bottom))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_pgate) - v(xdut.xfront.xswna_gate))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_gate) - v(xdut.xfront.xswna_bottom))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(vdda) - v(xdut.xfront.xswna_mid))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(vdda) - v(xdut.xfront.xswna_gate))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_gate) - v(xdut.xfront.xswna_mid))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.trkb_a) - v(vssa))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.trkb_a) - v(xdut.xfront.xswna_mid))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_mid) - v(vssa))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.trkb_a) - v(vdda))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.trkb_a) - v(xdut.xfront.xswna_mid))))
let stress_xswna = max(stress_xswna, vecmax(abs(v(xdut.xfront.xswna_mid) - v(vdda))))
let junction_xswna = vecmax(v(vssa) - v(xdut.top_na))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(vinn)))
let junction_xswna = max(junction_xswna, vecmax(v(vdda) - v(xdut.xfront.xswna_top)))
let junction_xswna = max(junction_xswna, vecmax(v(xdut.xfront.xswna_top) - v(xdut.xfront.xswna_top)))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(vssa)))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(xdut.xfront.xswna_bottom)))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(vssa)))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(xdut.xfront.xswna_bottom)))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(xdut.xfront.xswna_gate)))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(vdda)))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(vssa)))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(xdut.xfront.xswna_local)))
let junction_xswna = max(junction_xswna, vecmax(v(vdda) - v(vdda)))
let junction_xswna = max(junction_xswna, vecmax(v(xdut.xfront.xswna_local) - v(vdda)))
let junction_xswna = max(junction_xswna, vecmax(v(xdut.xfront.xswna_top) - v(xdut.xfront.xswna_top)))
let junction_xswna = max(junction_xswna, vecmax(v(xdut.xfront.xswna_gate) - v(xdut.xfront.xswna_top)))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(xdut.xfront.xswna_bottom)))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(xdut.xfront.xswna_pgate)))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(xdut.xfront.xswna_bottom)))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(xdut.xfront.xswna_pgate)))
let junction_xswna = max(junction_xswna, vecmax(v(vdda) - v(vdda)))
let junction_xswna = max(junction_xswna, vecmax(v(xdut.xfront.xswna_pgate) - v(vdda)))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(vinn)))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(xdut.xfront.xswna_bottom)))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(xdut.xfront.xswna_bottom)))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(xdut.xfront.xswna_gate)))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(xdut.xfront.xswna_mid)))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(xdut.xfront.xswna_gate)))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(vssa)))
let junction_xswna = max(junction_xswna, vecmax(v(vssa) - v(xdut.xfront.xswna_mid)))
let junction_xswna = max(junction_xswna, vecmax(v(vdda) - v(vdda)))
let junction_xswna = max(junction_xswna, vecmax(v(xdut.xfront.xswna_mid) - v(vdda)))
let stress_xswpb = vecmax(abs(v(xdut.xfront.xswpb_gate) - v(xdut.top_pb)))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_gate) - v(vinp))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(vinp) - v(xdut.top_pb))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_gate) - v(vdda))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_gate) - v(xdut.xfront.xswpb_top))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_top) - v(vdda))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.trkb_b) - v(vssa))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.trkb_b) - v(xdut.xfront.xswpb_bottom))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_bottom) - v(vssa))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_release) - v(vssa))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_release) - v(xdut.xfront.xswpb_bottom))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_bottom) - v(vssa))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_mid) - v(xdut.xfront.xswpb_gate))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_mid) - v(vdda))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(vdda) - v(xdut.xfront.xswpb_gate))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.trkb_b) - v(vssa))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.trkb_b) - v(xdut.xfront.xswpb_local))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_local) - v(vssa))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.trkb_b) - v(vdda))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.trkb_b) - v(xdut.xfront.xswpb_local))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_local) - v(vdda))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_pgate) - v(xdut.xfront.xswpb_top))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_pgate) - v(xdut.xfront.xswpb_gate))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_gate) - v(xdut.xfront.xswpb_top))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_local) - v(xdut.xfront.xswpb_bottom))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_local) - v(xdut.xfront.xswpb_pgate))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_pgate) - v(xdut.xfront.xswpb_bottom))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_gate) - v(xdut.xfront.xswpb_bottom))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_gate) - v(xdut.xfront.xswpb_pgate))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_pgate) - v(xdut.xfront.xswpb_bottom))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_local) - v(vdda))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_local) - v(xdut.xfront.xswpb_pgate))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_pgate) - v(vdda))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_gate) - v(vinp))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_gate) - v(xdut.xfront.xswpb_bottom))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_bottom) - v(vinp))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_pgate) - v(xdut.xfront.xswpb_bottom))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_pgate) - v(xdut.xfront.xswpb_gate))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_gate) - v(xdut.xfront.xswpb_bottom))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(vdda) - v(xdut.xfront.xswpb_mid))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(vdda) - v(xdut.xfront.xswpb_gate))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_gate) - v(xdut.xfront.xswpb_mid))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.trkb_b) - v(vssa))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.trkb_b) - v(xdut.xfront.xswpb_mid))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_mid) - v(vssa))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.trkb_b) - v(vdda))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.trkb_b) - v(xdut.xfront.xswpb_mid))))
let stress_xswpb = max(stress_xswpb, vecmax(abs(v(xdut.xfront.xswpb_mid) - v(vdda))))
let junction_xswpb = vecmax(v(vssa) - v(xdut.top_pb))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(vinp)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vdda) - v(xdut.xfront.xswpb_top)))
let junction_xswpb = max(junction_xswpb, vecmax(v(xdut.xfront.xswpb_top) - v(xdut.xfront.xswpb_top)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(vssa)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(xdut.xfront.xswpb_bottom)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(vssa)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(xdut.xfront.xswpb_bottom)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(xdut.xfront.xswpb_gate)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(vdda)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(vssa)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(xdut.xfront.xswpb_local)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vdda) - v(vdda)))
let junction_xswpb = max(junction_xswpb, vecmax(v(xdut.xfront.xswpb_local) - v(vdda)))
let junction_xswpb = max(junction_xswpb, vecmax(v(xdut.xfront.xswpb_top) - v(xdut.xfront.xswpb_top)))
let junction_xswpb = max(junction_xswpb, vecmax(v(xdut.xfront.xswpb_gate) - v(xdut.xfront.xswpb_top)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(xdut.xfront.xswpb_bottom)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(xdut.xfront.xswpb_pgate)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(xdut.xfront.xswpb_bottom)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(xdut.xfront.xswpb_pgate)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vdda) - v(vdda)))
let junction_xswpb = max(junction_xswpb, vecmax(v(xdut.xfront.xswpb_pgate) - v(vdda)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(vinp)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(xdut.xfront.xswpb_bottom)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(xdut.xfront.xswpb_bottom)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(xdut.xfront.xswpb_gate)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(xdut.xfront.xswpb_mid)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(xdut.xfront.xswpb_gate)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(vssa)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vssa) - v(xdut.xfront.xswpb_mid)))
let junction_xswpb = max(junction_xswpb, vecmax(v(vdda) - v(vdda)))
let junction_xswpb = max(junction_xswpb, vecmax(v(xdut.xfront.xswpb_mid) - v(vdda)))
let stress_xswnb = vecmax(abs(v(xdut.xfront.xswnb_gate) - v(xdut.top_nb)))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_gate) - v(vinn))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(vinn) - v(xdut.top_nb))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_gate) - v(vdda))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_gate) - v(xdut.xfront.xswnb_top))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_top) - v(vdda))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.trkb_b) - v(vssa))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.trkb_b) - v(xdut.xfront.xswnb_bottom))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_bottom) - v(vssa))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_release) - v(vssa))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_release) - v(xdut.xfront.xswnb_bottom))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_bottom) - v(vssa))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_mid) - v(xdut.xfront.xswnb_gate))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_mid) - v(vdda))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(vdda) - v(xdut.xfront.xswnb_gate))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.trkb_b) - v(vssa))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.trkb_b) - v(xdut.xfront.xswnb_local))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_local) - v(vssa))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.trkb_b) - v(vdda))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.trkb_b) - v(xdut.xfront.xswnb_local))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_local) - v(vdda))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_pgate) - v(xdut.xfront.xswnb_top))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_pgate) - v(xdut.xfront.xswnb_gate))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_gate) - v(xdut.xfront.xswnb_top))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_local) - v(xdut.xfront.xswnb_bottom))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_local) - v(xdut.xfront.xswnb_pgate))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_pgate) - v(xdut.xfront.xswnb_bottom))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_gate) - v(xdut.xfront.xswnb_bottom))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_gate) - v(xdut.xfront.xswnb_pgate))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_pgate) - v(xdut.xfront.xswnb_bottom))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_local) - v(vdda))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_local) - v(xdut.xfront.xswnb_pgate))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_pgate) - v(vdda))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_gate) - v(vinn))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_gate) - v(xdut.xfront.xswnb_bottom))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_bottom) - v(vinn))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_pgate) - v(xdut.xfront.xswnb_bottom))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_pgate) - v(xdut.xfront.xswnb_gate))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_gate) - v(xdut.xfront.xswnb_bottom))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(vdda) - v(xdut.xfront.xswnb_mid))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(vdda) - v(xdut.xfront.xswnb_gate))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_gate) - v(xdut.xfront.xswnb_mid))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.trkb_b) - v(vssa))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.trkb_b) - v(xdut.xfront.xswnb_mid))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_mid) - v(vssa))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.trkb_b) - v(vdda))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.trkb_b) - v(xdut.xfront.xswnb_mid))))
let stress_xswnb = max(stress_xswnb, vecmax(abs(v(xdut.xfront.xswnb_mid) - v(vdda))))
let junction_xswnb = vecmax(v(vssa) - v(xdut.top_nb))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(vinn)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vdda) - v(xdut.xfront.xswnb_top)))
let junction_xswnb = max(junction_xswnb, vecmax(v(xdut.xfront.xswnb_top) - v(xdut.xfront.xswnb_top)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(vssa)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(xdut.xfront.xswnb_bottom)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(vssa)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(xdut.xfront.xswnb_bottom)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(xdut.xfront.xswnb_gate)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(vdda)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(vssa)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(xdut.xfront.xswnb_local)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vdda) - v(vdda)))
let junction_xswnb = max(junction_xswnb, vecmax(v(xdut.xfront.xswnb_local) - v(vdda)))
let junction_xswnb = max(junction_xswnb, vecmax(v(xdut.xfront.xswnb_top) - v(xdut.xfront.xswnb_top)))
let junction_xswnb = max(junction_xswnb, vecmax(v(xdut.xfront.xswnb_gate) - v(xdut.xfront.xswnb_top)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(xdut.xfront.xswnb_bottom)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(xdut.xfront.xswnb_pgate)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(xdut.xfront.xswnb_bottom)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(xdut.xfront.xswnb_pgate)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vdda) - v(vdda)))
let junction_xswnb = max(junction_xswnb, vecmax(v(xdut.xfront.xswnb_pgate) - v(vdda)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(vinn)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(xdut.xfront.xswnb_bottom)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(xdut.xfront.xswnb_bottom)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(xdut.xfront.xswnb_gate)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(xdut.xfront.xswnb_mid)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(xdut.xfront.xswnb_gate)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(vssa)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vssa) - v(xdut.xfront.xswnb_mid)))
let junction_xswnb = max(junction_xswnb, vecmax(v(vdda) - v(vdda)))
let junction_xswnb = max(junction_xswnb, vecmax(v(xdut.xfront.xswnb_mid) - v(vdda)))
print stress_xswpa
print junction_xswpa
print stress_xswna
print junction_xswna
print stress_xswpb
print junction_xswpb
print stress_xswnb
print junction_xswnb
* end stress
rusage all
shell exec awk -f $ROOT/benches/cpu_seconds.awk
.endc
.end
