Yucta front end: the sampling front end alone samples a piecewise ramp on both channels

* The front end cell with each switch loaded by its channel's top plate (the DAC array with
* its drivers at rest) and its preamplifier input, enabled from the hold phase as in the
* converter. sel and win come from pulse sources through the converter's kit buffers.
* Each channel samples every four cycles (A on edges 4, 8, ... 32; B two cycles later) at
* four levels on both slopes, with its samples alternating in sign and the input waiting at
* the far end of full scale whenever a track opens, as in the ramp bench.

* include
.include ../circuits/cdac.spice
.include ../circuits/cdac_tile16.spice
.include ../circuits/dac_driver.spice
.include ../circuits/preamp.spice

* parameters
.param tclk = {1/240e6}
.param tctl = 0.5n                  ; clock edge to a control line, as in the converter
.param hi = 0.68                    ; differential levels at the sampling edges
.param lo = 0.02
.param slope = 0.05e9               ; V/s around a sampling edge
.param edge = 25p                   ; the clock source's 50% point after its start
.param full = 0.76                  ; full scale, where the input waits when a track opens
.param lead = {slope*3.5n}
.param tail = {slope*1.5n}
.param tstop = {37.1*tclk}

* supplies and reference as in the converter
vdda_src vdda_s 0 {vdd}
rvdda vdda_s vdda 1
vddd_src vddd_s 0 {vdd}
rvddd vddd_s vddd 1
rvssa vssa 0 1
rvssd vssd 0 1
vref_src vref_s 0 {vref}
rvref vref_s vref 10
xcref vref vssa cap_cmim w=75u l=75u m=3
vclk clk_s 0 pulse(0 {vdd} {tclk} 50p 50p {tclk/2-50p} {tclk})
rclk clk_s clk 50
xwclk clk vssa cparasitic c=30f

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
+ {e4 - 3.5n} {lo - lead} {e4 + 1.5n} {lo + tail}
+ {e4 + 1.9n} {full} {e4 + 3n} {full}
+ {e5 - 3.5n} {lo - lead} {e5 + 1.5n} {lo + tail}
+ {e5 + 1.9n} {-full} {e5 + 3n} {-full}
+ {e6 - 3.5n} {-lo + lead} {e6 + 1.5n} {-lo - tail}
+ {e6 + 1.9n} {-full} {e6 + 3n} {-full}
+ {e7 - 3.5n} {-lo + lead} {e7 + 1.5n} {-lo - tail}
+ {e7 + 1.9n} {full} {e7 + 3n} {full}
+ {e8 - 3.5n} {hi + lead} {e8 + 1.5n} {hi - tail}
+ {e8 + 1.9n} {full} {e8 + 3n} {full}
+ {e9 - 3.5n} {hi + lead} {e9 + 1.5n} {hi - tail}
+ {e9 + 1.9n} {-full} {e9 + 3n} {-full}
+ {e10 - 3.5n} {-hi - lead} {e10 + 1.5n} {-hi + tail}
+ {e10 + 1.9n} {-full} {e10 + 3n} {-full}
+ {e11 - 3.5n} {-hi - lead} {e11 + 1.5n} {-hi + tail}
+ {e11 + 1.9n} {full} {e11 + 3n} {full}
+ {e12 - 3.5n} {lo + lead} {e12 + 1.5n} {lo - tail}
+ {e12 + 1.9n} {full} {e12 + 3n} {full}
+ {e13 - 3.5n} {lo + lead} {e13 + 1.5n} {lo - tail}
+ {e13 + 1.9n} {-full} {e13 + 3n} {-full}
+ {e14 - 3.5n} {-lo - lead} {e14 + 1.5n} {-lo + tail}
+ {e14 + 1.9n} {-full} {e14 + 3n} {-full}
+ {e15 - 3.5n} {-lo - lead} {e15 + 1.5n} {-lo + tail}
+ {e15 + 1.9n} {full} {tstop} {full})
binp_src inp_src 0 v={vcm} + v(diff)/2
binn_src inn_src 0 v={vcm} - v(diff)/2
rinp inp_src vinp 50
rinn inn_src vinn 50

* sel and win as the sequencer drives them, through the converter's kit buffers
.param open = {2n - tctl}
vwin_a l_a_win 0 pulse(0 {vdd} {2*tclk + tctl + open} 50p 50p {2*tclk - open - 50p} {4*tclk})
vsel_a l_a_sel 0 pulse(0 {vdd} {3.5*tclk + tctl} 50p 50p {tclk - 50p} {4*tclk})
vwin_b l_b_win 0 pulse(0 {vdd} {4*tclk + tctl + open} 50p 50p {2*tclk - open - 50p} {4*tclk})
vsel_b l_b_sel 0 pulse(0 {vdd} {5.5*tclk + tctl} 50p 50p {tclk - 50p} {4*tclk})
xwin_a win_a l_a_win vddd vssd sg13g2_buf_1
xsel_a sel_a l_a_sel vddd vssd sg13g2_buf_1
xwin_b win_b l_b_win vddd vssd sg13g2_buf_1
xsel_b sel_b l_b_sel vddd vssd sg13g2_buf_1

* the front end
xdut vinp vinn clk sel_a win_a sel_b win_b top_pa top_na top_pb top_nb hold_a hold_b vdda vssa frontend

* loads: each channel's array at rest (a halves and C0 at vref, b halves at ground) and preamplifier
xdrv_a vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa
+ pa8 pb8 pa7 pb7 pa6 pb6 pa5 pb5 pa4 pb4 pa3 pb3 pa2 pb2 pa1 pb1 p0_a
+ na8 nb8 na7 nb7 na6 nb6 na5 nb5 na4 nb4 na3 nb3 na2 nb2 na1 nb1 n0_a vref vssa dac_driver
xdac_a top_pa top_na pa8 pb8 pa7 pb7 pa6 pb6 pa5 pb5 pa4 pb4 pa3 pb3 pa2 pb2 pa1 pb1 p0_a
+ na8 nb8 na7 nb7 na6 nb6 na5 nb5 na4 nb4 na3 nb3 na2 nb2 na1 nb1 n0_a vssa cdac
xpre_a top_pa top_na hold_a prep_a pren_a vdda vssa preamp
xdrv_b vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa
+ qa8 qb8 qa7 qb7 qa6 qb6 qa5 qb5 qa4 qb4 qa3 qb3 qa2 qb2 qa1 qb1 p0_b
+ ma8 mb8 ma7 mb7 ma6 mb6 ma5 mb5 ma4 mb4 ma3 mb3 ma2 mb2 ma1 mb1 n0_b vref vssa dac_driver
xdac_b top_pb top_nb qa8 qb8 qa7 qb7 qa6 qb6 qa5 qb5 qa4 qb4 qa3 qb3 qa2 qb2 qa1 qb1 p0_b
+ ma8 mb8 ma7 mb7 ma6 mb6 ma5 mb5 ma4 mb4 ma3 mb3 ma2 mb2 ma1 mb1 n0_b vssa cdac
xpre_b top_pb top_nb hold_b prep_b pren_b vdda vssa preamp

* Held values are read 1.95 ns after each sampling edge, once the input has reached the far
* end and before the other channel's track opens, so that the two samples of a level see
* the same input through the off switch.
btop_a top_a 0 v=v(top_pa) - v(top_na)
btop_b top_b 0 v=v(top_pb) - v(top_nb)
.meas tran held_a0 find v(top_a) at={4*tclk + edge + 1.95n}
.meas tran held_a1 find v(top_a) at={8*tclk + edge + 1.95n}
.meas tran held_a2 find v(top_a) at={12*tclk + edge + 1.95n}
.meas tran held_a3 find v(top_a) at={16*tclk + edge + 1.95n}
.meas tran held_a4 find v(top_a) at={20*tclk + edge + 1.95n}
.meas tran held_a5 find v(top_a) at={24*tclk + edge + 1.95n}
.meas tran held_a6 find v(top_a) at={28*tclk + edge + 1.95n}
.meas tran held_a7 find v(top_a) at={32*tclk + edge + 1.95n}
.meas tran held_b0 find v(top_b) at={6*tclk + edge + 1.95n}
.meas tran held_b1 find v(top_b) at={10*tclk + edge + 1.95n}
.meas tran held_b2 find v(top_b) at={14*tclk + edge + 1.95n}
.meas tran held_b3 find v(top_b) at={18*tclk + edge + 1.95n}
.meas tran held_b4 find v(top_b) at={22*tclk + edge + 1.95n}
.meas tran held_b5 find v(top_b) at={26*tclk + edge + 1.95n}
.meas tran held_b6 find v(top_b) at={30*tclk + edge + 1.95n}
.meas tran held_b7 find v(top_b) at={34*tclk + edge + 1.95n}

* control
.csparam tstop = {tstop}
.save v(top_a) v(top_b)
.control
set num_threads=1
tran 20p $&tstop 0 1n
rusage all
shell exec awk -f $ROOT/benches/cpu_seconds.awk
.endc
.end
