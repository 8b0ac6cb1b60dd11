Yucta switch: sampling delay, on-resistance and pedestal of channel A's switch pair

* include
.include ../circuits/frontend.spice
.include ../circuits/cdac.spice
.include ../circuits/cdac_tile16.spice
.include ../circuits/dac_driver.spice
.include ../circuits/preamp.spice
.include stress.inc

* parameters
.param tclk = {1/240e6}
.param tctl = 0.5n                  ; clock edge to a control line, as in the converter
.param edge = 25p                   ; the clock source's 50% point after its start
.param slope = 0.03e9               ; V/s on each side, small enough to keep 1.03 V plus the lead near full scale
.param lead = 3.3n                  ; ramp ahead of the sampling edge
.param tail = 1.2n                  ; ramp after it, past the hold phase's rise at ss
.param before = {slope*lead}
.param after = {slope*tail}
.param open = 3n                    ; hold time after a sampling edge
.param tstop = {39*tclk + edge + 1.5n}
.csparam tclk = {tclk}
.csparam slope = {slope}
.csparam common = {vcm}

* the front end and channel A's and B's top-plate loads, named as in the converter
.subckt sampler vinp vinn clk sel_a win_a sel_b win_b vref vdda vssa
xfront vinp vinn clk sel_a win_a sel_b win_b top_pa top_na top_pb top_nb hold_a hold_b vdda vssa frontend

* Zero-volt probes carry channel A's switch currents for the on-resistance.
vprobe_pa top_pa plate_pa 0
vprobe_na top_na plate_na 0
xdac_a plate_pa plate_na pa8 pb8 pa7 pb7 pa6 pb6 pa5 pb5 pa4 pb4 pa3 pb3 pa2 pb2 pa1 pb1 p0
+ na8 nb8 na7 nb7 na6 nb6 na5 nb5 na4 nb4 na3 nb3 na2 nb2 na1 nb1 n0 vssa cdac
xdrv_a vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa
+ vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa
+ pa8 pb8 pa7 pb7 pa6 pb6 pa5 pb5 pa4 pb4 pa3 pb3 pa2 pb2 pa1 pb1 p0
+ na8 nb8 na7 nb7 na6 nb6 na5 nb5 na4 nb4 na3 nb3 na2 nb2 na1 nb1 n0 vref vssa dac_driver
xpre_a plate_pa plate_na hold_a outp_a outn_a vdda vssa preamp

xdac_b top_pb top_nb pa8_b pb8_b pa7_b pb7_b pa6_b pb6_b pa5_b pb5_b pa4_b pb4_b pa3_b pb3_b pa2_b pb2_b
+ pa1_b pb1_b p0_b na8_b nb8_b na7_b nb7_b na6_b nb6_b na5_b nb5_b na4_b nb4_b na3_b nb3_b na2_b nb2_b
+ na1_b nb1_b n0_b vssa cdac
xdrv_b vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa
+ vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa vdda vssa
+ pa8_b pb8_b pa7_b pb7_b pa6_b pb6_b pa5_b pb5_b pa4_b pb4_b pa3_b pb3_b pa2_b pb2_b
+ pa1_b pb1_b p0_b na8_b nb8_b na7_b nb7_b na6_b nb6_b na5_b nb5_b na4_b nb4_b na3_b nb3_b na2_b nb2_b
+ na1_b nb1_b n0_b vref vssa dac_driver
xpre_b top_pb top_nb hold_b outp_b outn_b vdda vssa preamp
.ends sampler

* supplies and reference
vdda_src vdda_s 0 {vdd}
rvdda vdda_s vdda 1
rvssa vssa 0 1
vref_src vref_s 0 {vref}
rvref vref_s vref 10
xcref vref vssa cap_cmim w=75u l=75u m=3   ; the converter's reference decoupling

* Clock, and channel A's select and window lines through kit cells. Channel A samples on
* every third edge (counts 3 to 39), so a track lasts about 9.5 ns as in the converter.
* Channel B stays in hold.
vclk clk_s 0 pulse(0 {vdd} {tclk} 50p 50p {tclk/2 - 50p} {tclk})
rclk clk_s clk 50
vwin win_line 0 pulse(0 {vdd} {open} 50p 50p {3*tclk + tctl - open - 50p} {3*tclk})
vsel sel_line 0 pulse(0 {vdd} {2.5*tclk + tctl} 50p 50p {tclk - 50p} {3*tclk})
xwin win_a win_line vdda vssa sg13g2_buf_1
xsel sel_a sel_line vdda vssa sg13g2_buf_1
xwinb win_b vssa vdda vssa sg13g2_buf_1
xselb sel_b vssa vdda vssa sg13g2_buf_1

* Input offset x on each side around vcm (p = vcm + x, n = vcm - x). For the first ten
* samples it runs at slope from lead before to tail after the clock's 50% point, through
* each level once rising and once falling on each side. The last three samples hold it
* still at both ends and the middle of full scale.
.param e0 = {3*tclk + edge}
.param e1 = {6*tclk + edge}
.param e2 = {9*tclk + edge}
.param e3 = {12*tclk + edge}
.param e4 = {15*tclk + edge}
.param e5 = {18*tclk + edge}
.param e6 = {21*tclk + edge}
.param e7 = {24*tclk + edge}
.param e8 = {27*tclk + edge}
.param e9 = {30*tclk + edge}
.param e10 = {33*tclk + edge}
.param e11 = {36*tclk + edge}
.param e12 = {39*tclk + edge}
voffset offset 0 pwl(0 {-0.38 - before}
+ {e0 - lead} {-0.38 - before} {e0 + tail} {-0.38 + after}
+ {e1 - lead} {0.38 + before} {e1 + tail} {0.38 - after}
+ {e2 - lead} {-0.19 - before} {e2 + tail} {-0.19 + after}
+ {e3 - lead} {0.19 + before} {e3 + tail} {0.19 - after}
+ {e4 - lead} {0 - before} {e4 + tail} {0 + after}
+ {e5 - lead} {0 + before} {e5 + tail} {0 - after}
+ {e6 - lead} {0.19 - before} {e6 + tail} {0.19 + after}
+ {e7 - lead} {-0.19 + before} {e7 + tail} {-0.19 - after}
+ {e8 - lead} {0.38 - before} {e8 + tail} {0.38 + after}
+ {e9 - lead} {-0.38 + before} {e9 + tail} {-0.38 - after}
+ {e10 - lead} 0.38 {e10 + tail} 0.38
+ {e11 - lead} -0.38 {e11 + tail} -0.38
+ {e12 - lead} 0 {e12 + tail} 0)
binp_src inp_src 0 v={vcm} + v(offset)
binn_src inn_src 0 v={vcm} - v(offset)
rinp inp_src vinp 50
rinn inn_src vinn 50

xdut vinp vinn clk sel_a win_a sel_b win_b vref vdda vssa sampler

.save v(clk) v(vdda_s) v(offset) v(vinp) v(vinn) v(xdut.top_pa) v(xdut.top_na) v(xdut.hold_a)
+ i(v.xdut.vprobe_pa) i(v.xdut.vprobe_na)
+ v(stress_xswpa) v(stress_xswna) v(stress_xswpb) v(stress_xswnb)
+ v(junction_xswpa) v(junction_xswna) v(junction_xswpb) v(junction_xswnb)

.tran 10p {tstop} 0 200p

.control
set num_threads=1
* The top plates float in hold, so the operating point needs a shunt. 1e12 ohm left it
* singular with both channels' arrays, and 1e9 ohm moves a held plate by under 1 uV in
* the nanosecond before it is read.
option rshunt=1e9
run

* edge times, held values (read as the hold phase starts, before the preamplifier draws
* charge) and the currents for the on-resistance
let half = v(vdda_s)[0]/2
let tenth = v(vdda_s)[0]/10
let count = 13
let clock = vector(count)*0
let held_p = vector(count)*0
let held_n = vector(count)*0
let ron_p = vector(count)*0
let ron_n = vector(count)*0
let k = 0
while k < count
  let from = (3 + 3*k)*tclk - 0.3e-9
  meas tran t_clock when v(clk)=$&half rise=1 td=$&from
  meas tran t_hold when v(xdut.hold_a)=$&tenth rise=1 td=$&from
  meas tran value_p find v(xdut.top_pa) at=$&t_hold
  meas tran value_n find v(xdut.top_na) at=$&t_hold
  let at = (3 + 3*k)*tclk + 25e-12
  meas tran input_p find v(vinp) at=$&at
  meas tran input_n find v(vinn) at=$&at
  meas tran plate_p find v(xdut.top_pa) at=$&at
  meas tran plate_n find v(xdut.top_na) at=$&at
  meas tran current_p find i(v.xdut.vprobe_pa) at=$&at
  meas tran current_n find i(v.xdut.vprobe_na) at=$&at
  let clock[k] = t_clock
  let held_p[k] = value_p
  let held_n[k] = value_n
  let ron_p[k] = (input_p - plate_p)/current_p
  let ron_n[k] = (input_n - plate_n)/current_n
  let k = k + 1
end

* pedestal at the DC levels (0.27, 0.65 and 1.03 V on each side) and its straight-line fit
let level_dc = vector(3)*0.38 + common - 0.38
let dc_p = vector(3)*0
let dc_n = vector(3)*0
compose index_dc_p values 11 12 10
compose index_dc_n values 10 12 11
let j = 0
while j < 3
  let dc_p[j] = held_p[index_dc_p[j]]
  let dc_n[j] = held_n[index_dc_n[j]]
  let j = j + 1
end
let pedestal = vector(6)*0
let levels = vector(6)*0
let j = 0
while j < 3
  let pedestal[j] = dc_p[j] - level_dc[j]
  let pedestal[j + 3] = dc_n[j] - level_dc[j]
  let levels[j] = level_dc[j]
  let levels[j + 3] = level_dc[j]
  let j = j + 1
end
let level_mean = mean(levels)
let pedestal_gain = mean((levels - level_mean)*(pedestal - mean(pedestal)))/mean((levels - level_mean)^2)
let pedestal_offset_mv = (mean(pedestal) - pedestal_gain*level_mean)*1e3
let pedestal_027_mv = (pedestal[0] + pedestal[3])/2*1e3
let pedestal_065_mv = (pedestal[1] + pedestal[4])/2*1e3
let pedestal_103_mv = (pedestal[2] + pedestal[5])/2*1e3
let gain = 1 + pedestal_gain

* Delays from the clock pin's 50% crossing. A rising and a falling sample of one level give
* delay = (h_rise - h_fall)/(2*gain*slope), as the pedestal cancels. Against the held value
* at the same level held still, each slope gives its own delay; at 0.46 and 0.84 V that value
* is the parabola through the three DC samples of the side.
compose rise_p values 0 2 4 6 8
compose fall_p values 9 7 5 3 1
compose rise_n values 1 3 5 7 9
compose fall_n values 8 6 4 2 0
let still_p = vector(5)*0
let still_n = vector(5)*0
let still_p[0] = dc_p[0]
let still_p[1] = (3*dc_p[0] + 6*dc_p[1] - dc_p[2])/8
let still_p[2] = dc_p[1]
let still_p[3] = (-dc_p[0] + 6*dc_p[1] + 3*dc_p[2])/8
let still_p[4] = dc_p[2]
let still_n[0] = dc_n[0]
let still_n[1] = (3*dc_n[0] + 6*dc_n[1] - dc_n[2])/8
let still_n[2] = dc_n[1]
let still_n[3] = (-dc_n[0] + 6*dc_n[1] + 3*dc_n[2])/8
let still_n[4] = dc_n[2]
let late = clock - ((vector(count)*3 + 3)*tclk + 25e-12)
let delays = vector(10)*0
let slopes = vector(20)*0
let j = 0
while j < 5
  let delays[j] = ((held_p[rise_p[j]] - held_p[fall_p[j]])/(2*gain*slope) - (late[rise_p[j]] + late[fall_p[j]])/2)*1e12
  let delays[j + 5] = ((held_n[rise_n[j]] - held_n[fall_n[j]])/(2*gain*slope) - (late[rise_n[j]] + late[fall_n[j]])/2)*1e12
  let slopes[j] = ((held_p[rise_p[j]] - still_p[j])/(gain*slope) - late[rise_p[j]])*1e12
  let slopes[j + 5] = ((still_p[j] - held_p[fall_p[j]])/(gain*slope) - late[fall_p[j]])*1e12
  let slopes[j + 10] = ((held_n[rise_n[j]] - still_n[j])/(gain*slope) - late[rise_n[j]])*1e12
  let slopes[j + 15] = ((still_n[j] - held_n[fall_n[j]])/(gain*slope) - late[fall_n[j]])*1e12
  let j = j + 1
end
let delay_p_027_ps = delays[0]
let delay_p_046_ps = delays[1]
let delay_p_065_ps = delays[2]
let delay_p_084_ps = delays[3]
let delay_p_103_ps = delays[4]
let delay_n_027_ps = delays[5]
let delay_n_046_ps = delays[6]
let delay_n_065_ps = delays[7]
let delay_n_084_ps = delays[8]
let delay_n_103_ps = delays[9]
let delay_p_027_rise_ps = slopes[0]
let delay_p_046_rise_ps = slopes[1]
let delay_p_065_rise_ps = slopes[2]
let delay_p_084_rise_ps = slopes[3]
let delay_p_103_rise_ps = slopes[4]
let delay_p_027_fall_ps = slopes[5]
let delay_p_046_fall_ps = slopes[6]
let delay_p_065_fall_ps = slopes[7]
let delay_p_084_fall_ps = slopes[8]
let delay_p_103_fall_ps = slopes[9]
let delay_n_027_rise_ps = slopes[10]
let delay_n_046_rise_ps = slopes[11]
let delay_n_065_rise_ps = slopes[12]
let delay_n_084_rise_ps = slopes[13]
let delay_n_103_rise_ps = slopes[14]
let delay_n_027_fall_ps = slopes[15]
let delay_n_046_fall_ps = slopes[16]
let delay_n_065_fall_ps = slopes[17]
let delay_n_084_fall_ps = slopes[18]
let delay_n_103_fall_ps = slopes[19]
let delay_spread_ps = vecmax(delays) - vecmin(delays)
let delay_slope_spread_ps = vecmax(slopes) - vecmin(slopes)

* on-resistance at the clock edge, the larger of both sides and slopes
let ron_027_ohm = max(max(ron_p[0], ron_p[9]), max(ron_n[1], ron_n[8]))
let ron_065_ohm = max(max(ron_p[4], ron_p[5]), max(ron_n[4], ron_n[5]))
let ron_103_ohm = max(max(ron_p[8], ron_p[1]), max(ron_n[9], ron_n[0]))

* device stress and forward junction bias of all four switches, from stress.inc
let stress_v = max(max(vecmax(v(stress_xswpa)), vecmax(v(stress_xswna))), max(vecmax(v(stress_xswpb)), vecmax(v(stress_xswnb))))
let forward_v = max(max(vecmax(v(junction_xswpa)), vecmax(v(junction_xswna))), max(vecmax(v(junction_xswpb)), vecmax(v(junction_xswnb))))

print delay_p_027_ps delay_p_046_ps delay_p_065_ps delay_p_084_ps delay_p_103_ps
print delay_n_027_ps delay_n_046_ps delay_n_065_ps delay_n_084_ps delay_n_103_ps
print delay_p_027_rise_ps delay_p_046_rise_ps delay_p_065_rise_ps delay_p_084_rise_ps delay_p_103_rise_ps
print delay_p_027_fall_ps delay_p_046_fall_ps delay_p_065_fall_ps delay_p_084_fall_ps delay_p_103_fall_ps
print delay_n_027_rise_ps delay_n_046_rise_ps delay_n_065_rise_ps delay_n_084_rise_ps delay_n_103_rise_ps
print delay_n_027_fall_ps delay_n_046_fall_ps delay_n_065_fall_ps delay_n_084_fall_ps delay_n_103_fall_ps
print delay_spread_ps delay_slope_spread_ps
print ron_027_ohm ron_065_ohm ron_103_ohm
print pedestal_027_mv pedestal_065_mv pedestal_103_mv pedestal_gain pedestal_offset_mv
print stress_v forward_v
rusage all

* In batch mode ngspice runs the .tran line again after the control block, unless it quits.
quit
.endc
.end
