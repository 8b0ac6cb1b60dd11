Yucta comparators: offset, pedestal, noise and decision time of both channels

* include
.include ../circuits/comparator.spice

* Operating point: with the extracted front end and these loads, Newton, gmin and source
* stepping all failed after 1.5 minutes. A 1e12 ohm shunt on every node lets it converge in
* two seconds, and it moves a held top plate by far less than 1 uV.
.option rshunt=1e12

* parameters
.param tclk = {1/240e6}
.param tctl = 0.5n                  ; clock edge to a control line, as in the converter
.param tedge = 50p
.param nsearch = 9
.param first = 0                    ; clock count at which channel A's first frame starts
.param tread = 0.45n                ; after a clock edge, before any line moves
.param tstop = {(first + 6*nsearch + 1)*tclk + tread}
.param copies = 1                   ; small-signal copies, dropped before the transient

* supplies and clock
vdda_src vdda_s 0 {vdd}
rvdda vdda_s vdda 1
vddd_src vddd_s 0 {vdd}
rvddd vddd_s vddd 1
rvssa vssa 0 1
rvssd vssd 0 1
vclk clk_s 0 pulse(0 {vdd} {tclk} {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clk_s clk 50
xwclk clk vssa cparasitic c=30f

* input, differential around vcm through 50 ohm, moved by the control block
vdiff_src diff 0 dc 0
binp_src inp_s 0 v={vcm} + v(diff)/2
binn_src inn_s 0 v={vcm} - v(diff)/2
rinp inp_s vinp 50
rinn inn_s vinn 50

* Sequencer lines as the sequencer drives them. Each channel's frame is six counts: the
* window opens three cycles before the sampling edge, as in the converter, and the strobe
* follows the edge by half a cycle. Channel B's frames are three counts later.
* Both windows stay open while the small-signal copies run, because .ac and .noise take no
* .ic. With the switches off only leakage and the shunt set the top plates, and in some
* mismatch draws their operating point then failed. In track the switches hold the plates at
* vcm, where the .ic puts them for the transient.
* A window opening disturbs the input pins for several nanoseconds in the extracted front
* end, so no window opens within three cycles before either channel's sampling edge.
vwin_a l_win_a 0 pulse({vdd*copies} {vdd} {first*tclk + tctl} {tedge} {tedge} {3*tclk - tedge} {6*tclk} {nsearch})
vsel_a l_sel_a 0 pulse(0 {vdd} {(first + 2.5)*tclk + tctl} {tedge} {tedge} {tclk - tedge} {6*tclk} {nsearch})
vstrobe_a l_strobe_a 0 pulse(0 {vdd} {(first + 3.5)*tclk + tctl} {tedge} {tedge} {tclk - tedge} {6*tclk} {nsearch})
vwin_b l_win_b 0 pulse({vdd*copies} {vdd} {(first + 3)*tclk + tctl} {tedge} {tedge} {3*tclk - tedge} {6*tclk} {nsearch})
vsel_b l_sel_b 0 pulse(0 {vdd} {(first + 5.5)*tclk + tctl} {tedge} {tedge} {tclk - tedge} {6*tclk} {nsearch})
vstrobe_b l_strobe_b 0 pulse(0 {vdd} {(first + 6.5)*tclk + tctl} {tedge} {tedge} {tclk - tedge} {6*tclk} {nsearch})

* kit cells of the control lines and of the decisions' load, as in logic_interface
xsel_a sel_a l_sel_a vddd vssd sg13g2_buf_1
xwin_a win_a l_win_a vddd vssd sg13g2_buf_1
xstrobe_a strobe_a l_strobe_a vddd vssd sg13g2_buf_4
xdec_a dec_a outp_a vddd vssd sg13g2_buf_1
xdecn_a decn_a outn_a vddd vssd sg13g2_buf_1
xsel_b sel_b l_sel_b vddd vssd sg13g2_buf_1
xwin_b win_b l_win_b vddd vssd sg13g2_buf_1
xstrobe_b strobe_b l_strobe_b vddd vssd sg13g2_buf_4
xdec_b dec_b outp_b vddd vssd sg13g2_buf_1
xdecn_b decn_b outn_b vddd vssd sg13g2_buf_1

* the front end
xfe vinp vinn clk sel_a win_a sel_b win_b top_pa top_na top_pb top_nb hold_a hold_b vdda vssa frontend

* Each array is one lumped cap_cmim a side. 27.15 um square gives the 1.11 pF of 512 units of
* 1.15 um square (1.5 fF/um2 and 0.04 fF/um of edge), and cdac's 25 fF wiring estimate is
* added. The bottom plates sit on vssa, as on the drivers at rest.
xcpa top_pa vssa cap_cmim w=27.15u l=27.15u
xcna top_na vssa cap_cmim w=27.15u l=27.15u
xwpa top_pa vssa cparasitic c=25f
xwna top_na vssa cparasitic c=25f
xcpb top_pb vssa cap_cmim w=27.15u l=27.15u
xcnb top_nb vssa cap_cmim w=27.15u l=27.15u
xwpb top_pb vssa cparasitic c=25f
xwnb top_nb vssa cparasitic c=25f

* comparators, enabled by their hold phases
xcmp_a top_pa top_na hold_a strobe_a outp_a outn_a vdda vssa comparator
xcmp_b top_pb top_nb hold_b strobe_b outp_b outn_b vdda vssa comparator
* The run starts in hold, so the floating top plates start at vcm.
.ic v(top_pa)={vcm} v(top_na)={vcm} v(outp_a)=0 v(outn_a)={vdd}
.ic v(top_pb)={vcm} v(top_nb)={vcm} v(outp_b)=0 v(outn_b)={vdd}

* values for the control block
.csparam tclk = {tclk}
.csparam tctl = {tctl}
.csparam nsearch = {nsearch}
.csparam first = {first}
.csparam tread = {tread}
.csparam tstop = {tstop}
.csparam vdd = {vdd}

* Preamplifier copies for gain and noise, one a channel so that each has its own mismatch
* draw, biased at vcm and loaded by a latch in precharge. The comparator is clocked and
* devices are silent in a transient, so their noise is an estimate from .noise.
* The copies and the kT/C circuit are dropped before the transient, where they would cost a
* fifth of its time. They come last, so the other devices keep their mismatch draws.
.if (copies == 1)
vlin lin 0 {vdd}
vlinp_a linp_a 0 dc {vcm} ac 1
vlinn_a linn_a 0 dc {vcm}
xlin_a linp_a linn_a lin lop_a lon_a lin 0 preamp
xlinload_a lop_a lon_a 0 lsp_a lsn_a lin 0 strongarm_latch
vlinp_b linp_b 0 dc {vcm} ac 1
vlinn_b linn_b 0 dc {vcm}
xlin_b linp_b linn_b lin lop_b lon_b lin 0 preamp
xlinload_b lop_b lon_b 0 lsp_b lsn_b lin 0 strongarm_latch

* Sampled noise of one channel's top plates, also an estimate: each lumped side charged
* through an rppd of about the switch's on-resistance. Integrated kT/C does not depend on
* the resistance.
vktc ktc_in 0 dc {vcm} ac 1
xrktc_p ktc_in ktc_p 0 rppd w=2u l=0.5u   ; about 100 ohm
xrktc_n ktc_in ktc_n 0 rppd w=2u l=0.5u
xcktc_p ktc_p 0 cap_cmim w=27.15u l=27.15u
xcktc_n ktc_n 0 cap_cmim w=27.15u l=27.15u
xwktc_p ktc_p 0 cparasitic c=25f
xwktc_n ktc_n 0 cparasitic c=25f
.endif

.control
set num_threads=1

* preamplifier copies: gain, then noise referred to the input
ac lin 1 1k 1k
let gain = mag(v(lop_a) - v(lon_a))
set gain_a = $&gain
let gain = mag(v(lop_b) - v(lon_b))
set gain_b = $&gain
noise v(lop_a,lon_a) vlinp_a dec 20 10k 100G
let noise_a_uv = onoise_total/$gain_a*1e6
echo "noise_a_uv = $&noise_a_uv"
noise v(lop_b,lon_b) vlinp_b dec 20 10k 100G
let noise_b_uv = onoise_total/$gain_b*1e6
echo "noise_b_uv = $&noise_b_uv"

* kT/C of the top plates, differential. It is read across the capacitors themselves,
* because the model's 55 mOhm series resistor adds white noise at the plate up to 2.6 THz
* that the held charge does not carry.
noise v(xcktc_p.1,xcktc_n.1) vktc dec 20 1k 1T
let ktc_uv = onoise_total*1e6
echo "ktc_uv = $&ktc_uv"
rusage all

alterparam copies = 0
reset

* Offset searches: a bisection on the shared input for each channel, one D9 a frame. Read k
* comes just after the clock edge that follows a strobe, channel A on even k and B on odd k.
* It sets the input for the other channel's next frame, about 8 ns before that channel
* samples, so the input never moves between a sampling edge and its strobe.
save v(top_pa) v(top_na) v(top_pb) v(top_nb) v(hold_a) v(hold_b) v(strobe_a) v(strobe_b)
+ v(outp_a) v(outp_b) v(xcmp_a.latp) v(xcmp_a.latn) v(xcmp_b.latp) v(xcmp_b.latn)
setplot const
let half = 0.5*vdd
let low = vector(2)*0 - 16m
let high = vector(2)*0 + 16m
let low_frame = vector(2)*0 - 1
let high_frame = vector(2)*0 - 1
let probes = vector(2*nsearch)*0
let next = vector(2)*0
let k = 0
let t = (first + 4)*tclk + tread
stop when time > $&t
tran 20p $&tstop 0 100p
while k < 2*nsearch
  let channel = k % 2
  let frame = floor(k/2)
  if channel eq 0
    let decision = v(outp_a)[length(v(outp_a)) - 1] gt half
  else
    let decision = v(outp_b)[length(v(outp_b)) - 1] gt half
  end
  if decision
    let high[channel] = next[channel]
    let high_frame[channel] = frame
  else
    let low[channel] = next[channel]
    let low_frame[channel] = frame
  end
  let next[channel] = 0.5*(low[channel] + high[channel])
  let k = k + 1
  if k < 2*nsearch
    let other = 1 - channel
    let probes[k] = next[other]
    let probe = next[other]
    alter vdiff_src dc = $&probe
    delete all
    let t = (first + 4 + 3*k)*tclk + tread
    stop when time > $&t
    resume
  end
end

* Per channel: the offset is the middle of the last bracket. Both ends of the bracket lie
* closest to it, so the pedestal is their mean, and the decision time the longer of the
* two, taken at the StrongARM's outputs, whose first fall sets the SR latch.
let channel = 0
foreach side a b
  if (low_frame[channel] lt 0) | (high_frame[channel] lt 0)
    echo "offset search of channel $side failed: every decision had the same sign"
  else
    let threshold = 0.5*(low[channel] + high[channel])
    let offset_mv = threshold*1e3
    echo "offset_{$side}_mv = $&offset_mv"
    let vtop = v(top_p$side) - v(top_n$side)
    let latched = 0.5*(v(xcmp_{$side}.latp) + v(xcmp_{$side}.latn) - abs(v(xcmp_{$side}.latp) - v(xcmp_{$side}.latn)))
    let pedestal = 0
    let decide_ps = 0
    let end = 0
    while end < 2
      if end eq 0
        let frame = low_frame[channel]
      else
        let frame = high_frame[channel]
      end
      let rise = frame + 1
      meas tran hold_at when v(hold_$side)=$&half rise=$&rise
      let t = hold_at - 10p
      meas tran top_held find vtop at=$&t
      let pedestal = pedestal + 0.5*(top_held - probes[2*frame + channel])
      meas tran strobe_at when v(strobe_$side)=$&half rise=$&rise
      meas tran latched_at when latched=$&half fall=1 td=$&strobe_at
      let decide_ps = max(decide_ps, (latched_at - strobe_at)*1e12)
      let end = end + 1
    end
    let pedestal_mv = pedestal*1e3
    echo "pedestal_{$side}_mv = $&pedestal_mv"
    echo "decide_{$side}_ps = $&decide_ps"
  end
  let channel = channel + 1
end

rusage all
.endc
.end
