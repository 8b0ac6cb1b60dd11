Yucta comparator in channel A, on its sampled top plates

* include
.include ../circuits/phase_generator.spice
.include ../circuits/bootstrap_switch.spice
.include ../circuits/dac_driver.spice
.include ../circuits/cdac_tile16.spice
.include ../circuits/comparator.spice
.include ../circuits/cdac.spice
.include ../circuits/logic_interface.spice

* parameters
.param tclk = {1/240e6}
.param tctl = 0.5n
.param tedge = 50p
.param lsb = 1.49m
.param nsearch = 9
.param first = 1                    ; clock edge that starts the first frame
.param closing = {first + 4*nsearch}   ; the two eight-count frames start here
.param tread = 0.45n                ; after a frame's final edge, before its lines move
.param tstop = {(closing + 16)*tclk + tread}

* supplies, reference and clock
vdda_src vdda_s 0 {vdd}
rvdda vdda_s vdda 1
vcmp_src vcmp_s 0 {vdd}
rcmp vcmp_s vddc 1
vddd_src vddd_s 0 {vdd}
rvddd vddd_s vddd 1
rvssa vssa 0 1
rvssd vssd 0 1
vref_src vref_s 0 {vref}
rvref vref_s vref 10
xcref vref vssa cap_cmim w=75u l=75u m=3   ; the top cell's decoupling
vclk clk_s 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clk_s clk 50

* input, differential around vcm through 50 ohm, moved by the control block
vdiff_src diff 0 dc 0
binp_src inp_s 0 v={vcm} + v(diff)/2
binn_src inn_s 0 v={vcm} - v(diff)/2
rinp inp_s inp 50
rinn inn_s inn 50

* sequencer lines, active high as the sequencer drives them
* Nine search frames of four counts (track, then D9) come first. Two frames of eight
* counts follow: D9 at the threshold plus or minus 0.25 LSB, D8 on a large residue of
* the other sign from the C8 halves, and D7 after the halves have returned.
vwin1 win1 0 pulse(0 {vdd} {first*tclk + tctl} {tedge} {tedge} {3*tclk - tedge} {4*tclk} {nsearch})
vwin2 win2 0 pulse(0 {vdd} {closing*tclk + tctl} {tedge} {tedge} {3*tclk - tedge} {8*tclk} 2)
bwin l_win 0 v=v(win1) + v(win2) + v(op_track)
vsel1 sel1 0 pulse(0 {vdd} {(first + 2.5)*tclk + tctl} {tedge} {tedge} {tclk - tedge} {4*tclk} {nsearch})
vsel2 sel2 0 pulse(0 {vdd} {(closing + 2.5)*tclk + tctl} {tedge} {tedge} {tclk - tedge} {8*tclk} 2)
bsel l_sel 0 v=v(sel1) + v(sel2)
vstrobe1 strobe1 0 pulse(0 {vdd} {(first + 3.5)*tclk + tctl} {tedge} {tedge} {tclk - tedge} {4*tclk} {nsearch})
vstrobe2 strobe2 0 pulse(0 {vdd} {(closing + 3.5)*tclk + tctl} {tedge} {tedge} {tclk - tedge} {2*tclk} 3)
vstrobe3 strobe3 0 pulse(0 {vdd} {(closing + 11.5)*tclk + tctl} {tedge} {tedge} {tclk - tedge} {2*tclk} 3)
bstrobe l_strobe 0 v=v(strobe1) + v(strobe2) + v(strobe3)

* C8 halves for the large residues. The control block sets order to 1 when the last
* search decision was low, so that the frame with the high D9 comes first and every
* measured decision flips the SR latch.
vmove1 move1 0 pulse(0 {vdd} {(closing + 4)*tclk + tctl} {tedge} {tedge} {2*tclk - tedge} {16*tclk} 1)
vmove2 move2 0 pulse(0 {vdd} {(closing + 12)*tclk + tctl} {tedge} {tedge} {2*tclk - tedge} {16*tclk} 1)
vorder order 0 dc 1
bdn8 l_dn8 0 v=v(order) > 0.5 ? v(move1) : v(move2)
bup8 l_up8 0 v=v(order) > 0.5 ? v(move2) : v(move1)
vquiet quiet 0 0
* The control block holds the window open for the small-signal runs, so that the top
* plates have a DC path through the switches.
vop_track op_track 0 dc 0

* interface cells
xli l_sel l_win l_strobe l_up8 quiet quiet quiet quiet quiet quiet quiet
+ l_dn8 quiet quiet quiet quiet quiet quiet quiet quiet quiet
+ outp outn sel_a win_a strobe
+ i_pa8 i_pb8 i_pa7 i_pb7 i_pa6 i_pb6 i_pa5 i_pb5 i_pa4 i_pb4 i_pa3 i_pb3 i_pa2 i_pb2 i_pa1 i_pb1 i_p0
+ i_na8 i_nb8 i_na7 i_nb7 i_na6 i_nb6 i_na5 i_nb5 i_na4 i_nb4 i_na3 i_nb3 i_na2 i_nb2 i_na1 i_nb1 i_n0
+ dec vddd vssd logic_interface
xselb sel_b vssd vddd vssd sg13g2_buf_1
xwinb win_b vssd vddd vssd sg13g2_buf_1

* phase generator, channel B held in hold
xphase clk sel_a win_a sel_b win_b trk trkb hold trk_b trkb_b hold_b vdda vssa phase_generator
xwclk clk vssa cparasitic c=30f
xwtrk trk vssa cparasitic c=20f
xwtrkb trkb vssa cparasitic c=20f
xwhold hold vssa cparasitic c=10f
xwtrk_b trk_b vssa cparasitic c=20f
xwtrkb_b trkb_b vssa cparasitic c=20f
xwhold_b hold_b vssa cparasitic c=10f

* channel A, the comparator on its own supply
xwinp inp vssa cparasitic c=40f
xwinn inn vssa cparasitic c=40f
xswp inp top_p trk trkb vdda vssa bootstrap_switch
xswn inn top_n trk trkb vdda vssa bootstrap_switch
xdac top_p top_n
+ pa8 pb8 pa7 pb7 pa6 pb6 pa5 pb5 pa4 pb4 pa3 pb3 pa2 pb2 pa1 pb1 p0 na8 nb8 na7 nb7 na6 nb6 na5 nb5
+ na4 nb4 na3 nb3 na2 nb2 na1 nb1 n0
+ vssa cdac
xdrv i_pa8 i_pb8 i_pa7 i_pb7 i_pa6 i_pb6 i_pa5 i_pb5 i_pa4 i_pb4 i_pa3 i_pb3 i_pa2 i_pb2 i_pa1 i_pb1 i_p0
+ i_na8 i_nb8 i_na7 i_nb7 i_na6 i_nb6 i_na5 i_nb5 i_na4 i_nb4 i_na3 i_nb3 i_na2 i_nb2 i_na1 i_nb1 i_n0
+ pa8 pb8 pa7 pb7 pa6 pb6 pa5 pb5 pa4 pb4 pa3 pb3 pa2 pb2 pa1 pb1 p0 na8 nb8 na7 nb7 na6 nb6 na5 nb5
+ na4 nb4 na3 nb3 na2 nb2 na1 nb1 n0
+ vref vssa dac_driver
xcmp top_p top_n hold strobe outp outn vddc vssa comparator
* The run starts in hold, so the floating top plates start at vcm.
.ic v(top_p)={vcm} v(top_n)={vcm} v(outp)=0 v(outn)={vdd}

* preamplifier copy for gain and noise, loaded by a latch in precharge
vlin lin 0 {vdd}
vlinp linp 0 dc {vcm} ac 1
vlinn linn 0 dc {vcm}
xlin linp linn lin lop lon lin 0 preamp
xlinload lop lon 0 lsp lsn lin 0 strongarm_latch

* rppd noise check: the same RC with rppd and with an ideal resistor
vrc1 rc1in 0 dc 0 ac 1
xrc1 rc1in rc1 0 rppd w=1u l=60u
crc1 rc1 0 100f
vrc2 rc2in 0 dc 0 ac 1
rrc2 rc2in rc2 15k
crc2 rc2 0 100f

* values for the control block
.csparam tclk = {tclk}
.csparam lsb = {lsb}
.csparam nsearch = {nsearch}
.csparam first = {first}
.csparam closing = {closing}
.csparam tread = {tread}
.csparam tstop = {tstop}
.csparam vdd = {vdd}

.control
set num_threads=1

* preamplifier copy: operating point, gain, bandwidth
alter vop_track dc = $&vdd
op
let preamp_uw = -i(vlin)*v(lin)*1e6
let outcm_v = 0.5*(v(lop) + v(lon))
echo "preamp_uw = $&preamp_uw"
echo "outcm_v = $&outcm_v"
ac dec 20 1k 100G
let vout = mag(v(lop) - v(lon))
let gain = vout[0]
let corner = gain/sqrt(2)
meas ac bandwidth when vout=$&corner fall=1
let bandwidth_mhz = bandwidth/1e6
echo "gain = $&gain"
echo "bandwidth_mhz = $&bandwidth_mhz"
set gain = $&gain

* Noise of the linear copy referred to its input. The comparator is clocked, so this
* is an estimate only.
noise v(lop,lon) vlinp dec 20 10k 100G
let noise_estimate_uv = onoise_total/$gain*1e6
echo "noise_estimate_uv = $&noise_estimate_uv"
noise v(rc1) vrc1 dec 20 1k 1T
set rppd_rms = $&onoise_total
noise v(rc2) vrc2 dec 20 1k 1T
let rppd_noise_ratio = $rppd_rms/onoise_total
echo "rppd_noise_ratio = $&rppd_noise_ratio"
alter vop_track dc = 0

* offset search: bisection on the input, one D9 a frame
* Each decision is read just after the edge that starts the next frame, before any
* line moves, and the input for that frame is set there.
save v(strobe) v(hold) v(outp) v(top_p) v(top_n) v(xcmp.xpre.tail) i(vcmp_src)
* Vectors made in the const plot stay visible in the transient's plot.
setplot const
let half = 0.5*vdd
let low = -16m
let high = 16m
let probe = 0
let low_frame = -1
let high_frame = -1
let frame = 0
let t = (first + 4)*tclk + tread
stop when time > $&t
tran 20p $&tstop 0 100p
while frame < nsearch
  let decision = v(outp)[length(v(outp)) - 1] gt half
  if decision
    let high = probe
    let high_frame = frame
  else
    let low = probe
    let low_frame = frame
  end
  let frame = frame + 1
  if frame < nsearch
    let probe = 0.5*(low + high)
    alter vdiff_src dc = $&probe
    delete all
    let t = (first + 4*(frame + 1))*tclk + tread
    stop when time > $&t
    resume
  end
end

* the two large-residue frames
let threshold = 0.5*(low + high)
let order = 1 - decision
alter vorder dc = $&order
let probe = threshold + (2*order - 1)*0.25*lsb
alter vdiff_src dc = $&probe
delete all
let t = (closing + 8)*tclk + tread
stop when time > $&t
resume
let probe = threshold - (2*order - 1)*0.25*lsb
alter vdiff_src dc = $&probe
delete all
resume

* measures
let vtop = v(top_p) - v(top_n)
if (low_frame lt 0) | (high_frame lt 0)
  echo "offset search failed: every decision had the same sign"
else
  let rise = low_frame + 1
  meas tran strobe_low when v(strobe)=$&half rise=$&rise
  let rise = high_frame + 1
  meas tran strobe_high when v(strobe)=$&half rise=$&rise
  let t = strobe_low - 10p
  meas tran top_low find vtop at=$&t
  let t = strobe_high - 10p
  meas tran top_high find vtop at=$&t
  let offset_mv = 0.5*(top_low + top_high)*1e3
  let offset_input_mv = threshold*1e3
  let resolution_mv = 0.5*abs(top_high - top_low)*1e3
  echo "offset_mv = $&offset_mv"
  echo "offset_input_mv = $&offset_input_mv"
  echo "resolution_mv = $&resolution_mv"
end

* D9, D8 and D7 of both frames: decision time, tail, SR latch state and the time from the
* hold phase to D9 that the preamplifier has. The top plates' change from the hold phase
* to D7 (charge) is what the input pair leaves there after a large residue. Its part from
* D9 to D7 (memory) is the large residue's own, and hold_gain is the scale that the tail
* turning on gives the sampled difference before D9.
let decide_ps = 0
let tail_v = vdd
let enable_ns = 100
let correct = 1
let number = 0
while number < 6
  let rise = nsearch + number + 1
  meas tran strobe_at when v(strobe)=$&half rise=$&rise
  meas tran output_at when v(outp)=$&half cross=1 td=$&strobe_at
  let t = strobe_at - 10p
  meas tran top_at find vtop at=$&t
  meas tran tail_at find v(xcmp.xpre.tail) at=$&t
  let t = strobe_at + 1.5n
  meas tran state find v(outp) at=$&t
  let step = number % 3
  let frame_sign = (number lt 3)*(2*order - 1) + (number ge 3)*(1 - 2*order)
  * the frame of sign +1 decides high, low and high, the other low, high and low
  let expected = ((step ne 1)*frame_sign + (step eq 1)*(-frame_sign)) gt 0
  let correct = correct*((state gt half) eq expected)
  let decide_ps = max(decide_ps, (output_at - strobe_at)*1e12)
  let tail_v = min(tail_v, tail_at)
  if step eq 0
    let rise = nsearch + floor(number/3) + 1
    meas tran hold_at when v(hold)=$&half rise=$&rise
    let enable_ns = min(enable_ns, (strobe_at - hold_at)*1e9)
    let t = hold_at - 10p
    meas tran top_hold find vtop at=$&t
    let top_d9 = top_at
    if number eq 0
      let first_hold = top_hold
      let first_d9 = top_d9
    else
      let hold_gain = (top_d9 - first_d9)/(top_hold - first_hold)
    end
  end
  if step eq 2
    let moved_uv = (top_at - top_hold)*1e6
    let kept_uv = (top_at - top_d9)*1e6
    if frame_sign gt 0
      let charge_neg_uv = moved_uv
      let memory_neg_uv = kept_uv
    else
      let charge_pos_uv = moved_uv
      let memory_pos_uv = kept_uv
    end
  end
  let number = number + 1
end
echo "decide_ps = $&decide_ps"
echo "tail_v = $&tail_v"
echo "enable_ns = $&enable_ns"
echo "charge_pos_uv = $&charge_pos_uv"
echo "charge_neg_uv = $&charge_neg_uv"
echo "memory_pos_uv = $&memory_pos_uv"
echo "memory_neg_uv = $&memory_neg_uv"
echo "hold_gain = $&hold_gain"
echo "correct = $&correct"

* Comparator supply over the two eight-count frames, which hold for five counts of
* eight (the converter holds for 21 of 24).
let from = closing*tclk
let to = (closing + 16)*tclk
meas tran supply avg i(vcmp_src) from=$&from to=$&to
let power_uw = -supply*vdd*1e6
echo "power_uw = $&power_uw"

rusage all
.endc
.end
