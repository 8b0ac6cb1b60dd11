Yucta ramp: both channels' front ends sample a piecewise ramp, then step their DACs

* The phase generator, switches, DACs, drivers and comparators are the converter's own
* (the yucta cell); its control lines come from pulse sources through the same kit cells
* as in the converter. Channel A samples on clock edges 4, 10, 16 and 22, channel B on
* 7, 13, 19 and 25, each after two cycles of track. One cycle after each sampling edge
* the C8 halves move as after a decision D9 = 1, and they return to rest when track restarts.
* At each sampling edge the input passes +-v0 with slope +-slope: A and B each see a rising
* and a falling pass through +v0, one falling pass through -v0 and a rising one through
* -v1. Two levels of one sign give the gain apart from the preamplifier's input charge,
* which the held values carry while the pair is driven hard one way or the other. The
* input keeps its slope for 1.5 ns after the edge, so
* that the switch is off before it moves, and then goes to the far end of full scale, where
* the other channel's track starts: each channel's consecutive samples are at opposite ends,
* and every track starts with the plate a full scale away from the input (the switch's
* worst stress).

* include
.include ../circuits/yucta.spice
.include ../circuits/channel.spice
.include ../circuits/comparator.spice
.include ../circuits/cdac.spice
.include ../circuits/logic_interface.spice
.include stress.inc

* parameters
.param tclk = {1/240e6}
.param tctl = 0.5n                  ; clock edge to a control line, as in the converter
.param v0 = 0.68                    ; differential level at a sampling edge
.param v1 = 0.30                    ; the level of each channel's last sample, for the gain
.param slope = 0.05e9               ; V/s around a sampling edge
.param edge = 25p                   ; the clock source's 50% point after its start
.param full = 0.76                  ; full scale, where the input waits between samples
.param tstop = {28.5*tclk}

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

* input: differential d(t) around vcm, through 50 ohm
.param t4 = {4*tclk + edge}
.param t7 = {7*tclk + edge}
.param t10 = {10*tclk + edge}
.param t13 = {13*tclk + edge}
.param t16 = {16*tclk + edge}
.param t19 = {19*tclk + edge}
.param t22 = {22*tclk + edge}
.param t25 = {25*tclk + edge}
.param d = {slope*0.5n}
.param late = {slope*1.5n}
vdiff_src diff 0 pwl(
+ 0 {full} {t4 - 1n} {full} {t4 - 0.5n} {v0 - d} {t4 + 1.5n} {v0 + late}
+ {t4 + 2.5n} {full} {t7 - 1n} {full} {t7 - 0.5n} {v0 - d} {t7 + 1.5n} {v0 + late}
+ {t7 + 2.5n} {-full} {t10 - 1n} {-full} {t10 - 0.5n} {-v0 + d} {t10 + 1.5n} {-v0 - late}
+ {t10 + 2.5n} {-full} {t13 - 1n} {-full} {t13 - 0.5n} {-v0 + d} {t13 + 1.5n} {-v0 - late}
+ {t13 + 2.5n} {full} {t16 - 1n} {full} {t16 - 0.5n} {v0 + d} {t16 + 1.5n} {v0 - late}
+ {t16 + 2.5n} {full} {t19 - 1n} {full} {t19 - 0.5n} {v0 + d} {t19 + 1.5n} {v0 - late}
+ {t19 + 2.5n} {-full} {t22 - 1n} {-full} {t22 - 0.5n} {-v1 - d} {t22 + 1.5n} {-v1 + late}
+ {t22 + 2.5n} {-full} {t25 - 1n} {-full} {t25 - 0.5n} {-v1 - d} {t25 + 1.5n} {-v1 + late}
+ {tstop} {-v1 + late})
binp_src inp_src 0 v={vcm} + v(diff)/2
binn_src inn_src 0 v={vcm} - v(diff)/2
rinp inp_src vinp 50
rinn inn_src vinn 50

* Control lines, each the inverse of its signal as the sequencer drives them. Channel B
* runs three cycles after A. Strobes stay off; only the C8 halves move.
.param shift_b = {3*tclk}
vquiet quiet 0 {vdd}
vwin_a l_a_win 0 pulse({vdd} 0 {2*tclk + tctl} 50p 50p {2*tclk - 50p} {6*tclk})
vsel_a l_a_sel 0 pulse({vdd} 0 {3.5*tclk + tctl} 50p 50p {tclk - 50p} {6*tclk})
vdn8_a l_a_dn8 0 pulse({vdd} 0 {5*tclk + tctl} 50p 50p {3*tclk - 50p} {6*tclk})
vwin_b l_b_win 0 pulse({vdd} 0 {2*tclk + tctl + shift_b} 50p 50p {2*tclk - 50p} {6*tclk})
vsel_b l_b_sel 0 pulse({vdd} 0 {3.5*tclk + tctl + shift_b} 50p 50p {tclk - 50p} {6*tclk})
vdn8_b l_b_dn8 0 pulse({vdd} 0 {5*tclk + tctl + shift_b} 50p 50p {3*tclk - 50p} {6*tclk})

* kit cells and the converter's analog part
xlia l_a_sel l_a_win quiet quiet quiet quiet quiet quiet quiet quiet quiet l_a_dn8 quiet quiet quiet
+ quiet quiet quiet quiet quiet quiet
+ outp_a outn_a sel_a win_a strobe_a
+ i_a_pa8 i_a_pb8 i_a_pa7 i_a_pb7 i_a_pa6 i_a_pb6 i_a_pa5 i_a_pb5 i_a_pa4 i_a_pb4 i_a_pa3 i_a_pb3
+ i_a_pa2 i_a_pb2 i_a_pa1 i_a_pb1 i_a_p0 i_a_na8 i_a_nb8 i_a_na7 i_a_nb7 i_a_na6 i_a_nb6 i_a_na5
+ i_a_nb5 i_a_na4 i_a_nb4 i_a_na3 i_a_nb3 i_a_na2 i_a_nb2 i_a_na1 i_a_nb1 i_a_n0
+ dec_a vddd vssd logic_interface
xlib l_b_sel l_b_win quiet quiet quiet quiet quiet quiet quiet quiet quiet l_b_dn8 quiet quiet quiet
+ quiet quiet quiet quiet quiet quiet
+ outp_b outn_b sel_b win_b strobe_b
+ i_b_pa8 i_b_pb8 i_b_pa7 i_b_pb7 i_b_pa6 i_b_pb6 i_b_pa5 i_b_pb5 i_b_pa4 i_b_pb4 i_b_pa3 i_b_pb3
+ i_b_pa2 i_b_pb2 i_b_pa1 i_b_pb1 i_b_p0 i_b_na8 i_b_nb8 i_b_na7 i_b_nb7 i_b_na6 i_b_nb6 i_b_na5
+ i_b_nb5 i_b_na4 i_b_nb4 i_b_na3 i_b_nb3 i_b_na2 i_b_nb2 i_b_na1 i_b_nb1 i_b_n0
+ dec_b vddd vssd logic_interface
xdut vinp vinn clk vref
+ sel_a win_a strobe_a
+ i_a_pa8 i_a_pb8 i_a_pa7 i_a_pb7 i_a_pa6 i_a_pb6 i_a_pa5 i_a_pb5 i_a_pa4 i_a_pb4 i_a_pa3 i_a_pb3
+ i_a_pa2 i_a_pb2 i_a_pa1 i_a_pb1 i_a_p0 i_a_na8 i_a_nb8 i_a_na7 i_a_nb7 i_a_na6 i_a_nb6 i_a_na5
+ i_a_nb5 i_a_na4 i_a_nb4 i_a_na3 i_a_nb3 i_a_na2 i_a_nb2 i_a_na1 i_a_nb1 i_a_n0
+ outp_a outn_a
+ sel_b win_b strobe_b
+ i_b_pa8 i_b_pb8 i_b_pa7 i_b_pb7 i_b_pa6 i_b_pb6 i_b_pa5 i_b_pb5 i_b_pa4 i_b_pb4 i_b_pa3 i_b_pb3
+ i_b_pa2 i_b_pb2 i_b_pa1 i_b_pb1 i_b_p0 i_b_na8 i_b_nb8 i_b_na7 i_b_nb7 i_b_na6 i_b_nb6 i_b_na5
+ i_b_nb5 i_b_na4 i_b_nb4 i_b_na3 i_b_nb3 i_b_na2 i_b_nb2 i_b_na1 i_b_nb1 i_b_n0
+ outp_b outn_b vdda vssa yucta

* held value one cycle after each sampling edge, and after the DAC step two cycles later
btop_a top_a 0 v=v(xdut.xcha.top_p) - v(xdut.xcha.top_n)
btop_b top_b 0 v=v(xdut.xchb.top_p) - v(xdut.xchb.top_n)
.meas tran held_a4 find v(top_a) at={5*tclk}
.meas tran step_a4 find v(top_a) at={7*tclk}
.meas tran held_a10 find v(top_a) at={11*tclk}
.meas tran step_a10 find v(top_a) at={13*tclk}
.meas tran held_a16 find v(top_a) at={17*tclk}
.meas tran step_a16 find v(top_a) at={19*tclk}
.meas tran held_a22 find v(top_a) at={23*tclk}
.meas tran step_a22 find v(top_a) at={25*tclk}
.meas tran held_b7 find v(top_b) at={8*tclk}
.meas tran step_b7 find v(top_b) at={10*tclk}
.meas tran held_b13 find v(top_b) at={14*tclk}
.meas tran step_b13 find v(top_b) at={16*tclk}
.meas tran held_b19 find v(top_b) at={20*tclk}
.meas tran step_b19 find v(top_b) at={22*tclk}
.meas tran held_b25 find v(top_b) at={26*tclk}
.meas tran step_b25 find v(top_b) at={28*tclk}

* control
.tran 20p {tstop}
.end
