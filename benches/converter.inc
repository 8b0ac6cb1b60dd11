* Whole converter with its sequencer, as a board and an SoC would drive it.
* A deck that includes this defines the input sources vinp_src and vinn_src on the
* nodes inp_src and inn_src, and the parameters off_a and off_b.

* the blocks above the leaf cells
.include ../circuits/yucta.spice
.include ../circuits/channel.spice
.include ../circuits/comparator.spice
.include ../circuits/cdac.spice
.include ../circuits/logic_interface.spice

* The top plates float whenever the switches are off, and the operating point at ss_1v08_m40c
* failed without a path to ground; 1e12 ohm on 1.1 pF is a time constant of about a second.
.option rshunt=1e12

* The whole converter runs at reltol 1e-3 in place of signoff's 1e-4 (this line comes after the
* header and wins), which halves its time points and Newton iterations with the same codes as
* 1e-4 in the runs compared (doc/failures.md).
.option reltol=1e-3

* Power-up state. Every digital node is 0 at the operating point, which is each control line's
* reset level, so the operating point is taken in reset. There both SR latches hold their state
* and the top plates float, so both are set here for the operating point alone. Left free, the
* latches settled at their metastable point and the operating point at tt found no solution.
.ic v(outp_a)=0 v(outn_a)={vdd} v(outp_b)=0 v(outn_b)={vdd}
.ic v(xdut.top_pa)={vcm} v(xdut.top_na)={vcm} v(xdut.top_pb)={vcm} v(xdut.top_nb)={vcm}

* timing
.param tclk = {1/240e6}
.param trst = {tclk/2}

* supplies, each through 1 ohm; the reference through 10 ohm
vdda_src vdda_s 0 {vdd}
rvdda vdda_s vdda 1
vddd_src vddd_s 0 {vdd}
rvddd vddd_s vddd 1
rvssa vssa 0 1
rvssd vssd 0 1
vref_src vref_s 0 {vref}
rvref vref_s vref 10

* clock through 50 ohm with 50 ps edges; first rising edge at one period
vclk clk_s 0 pulse(0 {vdd} {tclk} 50p 50p {tclk/2-50p} {tclk})
rclk clk_s clk 50

* A reset pulse, not a level from time zero: Verilator sees no negative edge on an input that starts low.
vrst rst_s 0 pwl(0 {vdd} 100p {vdd} 150p 0 {trst} 0 {trst + 50p} {vdd})
rrst rst_s reset_n 50

* inputs through 50 ohm
rinp inp_src vinp 50
rinn inn_src vinn 50

* static offset pins, two's complement
.param code_a = {off_a < 0 ? off_a + 64 : off_a}
.param code_b = {off_b < 0 ? off_b + 64 : off_b}
voa5 oa5 0 {vdd*(floor(code_a/32) - 2*floor(code_a/64))}
voa4 oa4 0 {vdd*(floor(code_a/16) - 2*floor(code_a/32))}
voa3 oa3 0 {vdd*(floor(code_a/8) - 2*floor(code_a/16))}
voa2 oa2 0 {vdd*(floor(code_a/4) - 2*floor(code_a/8))}
voa1 oa1 0 {vdd*(floor(code_a/2) - 2*floor(code_a/4))}
voa0 oa0 0 {vdd*(floor(code_a/1) - 2*floor(code_a/2))}
vob5 ob5 0 {vdd*(floor(code_b/32) - 2*floor(code_b/64))}
vob4 ob4 0 {vdd*(floor(code_b/16) - 2*floor(code_b/32))}
vob3 ob3 0 {vdd*(floor(code_b/8) - 2*floor(code_b/16))}
vob2 ob2 0 {vdd*(floor(code_b/4) - 2*floor(code_b/8))}
vob1 ob1 0 {vdd*(floor(code_b/2) - 2*floor(code_b/4))}
vob0 ob0 0 {vdd*(floor(code_b/1) - 2*floor(code_b/2))}

* Sequencer in Verilator, its outputs in the order stream, control_a, control_b, each joined by
* name to the kit cells of logic_interface through a bridge alone, as the routed block's pins are.
* The delays are the interface budget of the slow corner: 0.5 ns from the clock edge to a control
* line (clock tree, register, output buffer), and 0.4 ns from the decision to the registers (input
* buffer, logic, setup). Kit cells add their own delay on top.
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model decision_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=400p fall_delay=400p)
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model sequencer d_cosim simulation="$ROOT/build/cosim/yucta_cosim.so" delay=500p
ain1 [clk reset_n oa5 oa4 oa3 oa2 oa1 oa0 ob5 ob4 ob3 ob2 ob1 ob0] [dclk dreset_n doa5 doa4 doa3 doa2 doa1 doa0 dob5 dob4 dob3 dob2 dob1 dob0] tologic
ain2 [dec_a dec_b] [ddec_a ddec_b] decision_in
aseq [dclk dreset_n ddec_a ddec_b doa5 doa4 doa3 doa2 doa1 doa0 dob5 dob4 dob3 dob2 dob1 dob0]
+ [dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dqvalid dqchannel d_a_sel d_a_win d_a_strobe d_a_up8
+ d_a_up7 d_a_up6 d_a_up5 d_a_up4 d_a_up3 d_a_up2 d_a_up1 d_a_dn8 d_a_dn7 d_a_dn6 d_a_dn5
+ d_a_dn4 d_a_dn3 d_a_dn2 d_a_dn1 d_a_c0p d_a_c0n d_b_sel d_b_win d_b_strobe d_b_up8
+ d_b_up7 d_b_up6 d_b_up5 d_b_up4 d_b_up3 d_b_up2 d_b_up1 d_b_dn8 d_b_dn7 d_b_dn6 d_b_dn5
+ d_b_dn4 d_b_dn3 d_b_dn2 d_b_dn1 d_b_c0p d_b_c0n] sequencer
aout [dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dqvalid dqchannel d_a_sel d_a_win d_a_strobe d_a_up8
+ d_a_up7 d_a_up6 d_a_up5 d_a_up4 d_a_up3 d_a_up2 d_a_up1 d_a_dn8 d_a_dn7 d_a_dn6 d_a_dn5
+ d_a_dn4 d_a_dn3 d_a_dn2 d_a_dn1 d_a_c0p d_a_c0n d_b_sel d_b_win d_b_strobe d_b_up8
+ d_b_up7 d_b_up6 d_b_up5 d_b_up4 d_b_up3 d_b_up2 d_b_up1 d_b_dn8 d_b_dn7 d_b_dn6 d_b_dn5
+ d_b_dn4 d_b_dn3 d_b_dn2 d_b_dn1 d_b_c0p d_b_c0n]
+ [q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 qvalid qchannel l_a_sel l_a_win l_a_strobe l_a_up8 l_a_up7 l_a_up6
+ l_a_up5 l_a_up4 l_a_up3 l_a_up2 l_a_up1 l_a_dn8 l_a_dn7 l_a_dn6 l_a_dn5 l_a_dn4 l_a_dn3 l_a_dn2
+ l_a_dn1 l_a_c0p l_a_c0n l_b_sel l_b_win l_b_strobe l_b_up8 l_b_up7 l_b_up6 l_b_up5 l_b_up4 l_b_up3
+ l_b_up2 l_b_up1 l_b_dn8 l_b_dn7 l_b_dn6 l_b_dn5 l_b_dn4 l_b_dn3 l_b_dn2 l_b_dn1 l_b_c0p l_b_c0n] toanalog

* kit cells between logic and analog
xlia l_a_sel l_a_win l_a_strobe l_a_up8 l_a_up7 l_a_up6 l_a_up5 l_a_up4 l_a_up3 l_a_up2 l_a_up1 l_a_dn8
+ l_a_dn7 l_a_dn6 l_a_dn5 l_a_dn4 l_a_dn3 l_a_dn2 l_a_dn1 l_a_c0p l_a_c0n
+ outp_a outn_a sel_a win_a strobe_a
+ i_a_pa8 i_a_pb8 i_a_pa7 i_a_pb7 i_a_pa6 i_a_pb6 i_a_pa5 i_a_pb5 i_a_pa4 i_a_pb4 i_a_pa3 i_a_pb3
+ i_a_pa2 i_a_pb2 i_a_pa1 i_a_pb1 i_a_p0 i_a_na8 i_a_nb8 i_a_na7 i_a_nb7 i_a_na6 i_a_nb6 i_a_na5
+ i_a_nb5 i_a_na4 i_a_nb4 i_a_na3 i_a_nb3 i_a_na2 i_a_nb2 i_a_na1 i_a_nb1 i_a_n0
+ dec_a vddd vssd logic_interface
xlib l_b_sel l_b_win l_b_strobe l_b_up8 l_b_up7 l_b_up6 l_b_up5 l_b_up4 l_b_up3 l_b_up2 l_b_up1 l_b_dn8
+ l_b_dn7 l_b_dn6 l_b_dn5 l_b_dn4 l_b_dn3 l_b_dn2 l_b_dn1 l_b_c0p l_b_c0n
+ outp_b outn_b sel_b win_b strobe_b
+ i_b_pa8 i_b_pb8 i_b_pa7 i_b_pb7 i_b_pa6 i_b_pb6 i_b_pa5 i_b_pb5 i_b_pa4 i_b_pb4 i_b_pa3 i_b_pb3
+ i_b_pa2 i_b_pb2 i_b_pa1 i_b_pb1 i_b_p0 i_b_na8 i_b_nb8 i_b_na7 i_b_nb7 i_b_na6 i_b_nb6 i_b_na5
+ i_b_nb5 i_b_na4 i_b_nb4 i_b_na3 i_b_nb3 i_b_na2 i_b_nb2 i_b_na1 i_b_nb1 i_b_n0
+ dec_b vddd vssd logic_interface

* the converter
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
