Yucta cdac and dac_driver of one channel, top plates held

* include
.include ../circuits/bootstrap_switch.spice
.include ../circuits/dac_driver.spice
.include ../circuits/cdac_tile16.spice
.include ../circuits/comparator.spice
.include ../circuits/cdac.spice
.include ../circuits/logic_interface.spice

* parameters
.param tcycle = {1/240e6}
.param tedge = 50p
.param lsb = 1.49m
.param t8 = {tcycle}          ; C8 down, then up at t8 + 3 cycles
.param t7 = {7*tcycle}        ; bits 7 to 1 and C0 each a cycle on and a cycle off
.param tall = {23*tcycle}     ; every bit at once
.param tstop = {26*tcycle}

* supplies and reference
vdda_src vdda_s 0 {vdd}
rvdda vdda_s vdda 1
vddd_src vddd_s 0 {vdd}
rvddd vddd_s vddd 1
rvssa vssa 0 1
rvssd vssd 0 1
vref_src vref_s 0 {vref}
rvref vref_s vref 10
xcref vref vssa cap_cmim w=75u l=75u m=3   ; the top cell's decoupling

* input at the common mode through 50 ohm
vinp_src inp_s 0 {vcm}
rinp inp_s inp 50
vinn_src inn_s 0 {vcm}
rinn inn_s inn 50
xwinp inp vssa cparasitic c=40f
xwinn inn vssa cparasitic c=40f

* switches held in hold, the preamplifier's tail on and the latch in precharge
xtrk trk vddd vddd vssd sg13g2_inv_1
xtrkb trkb vssd vddd vssd sg13g2_inv_1
xhold hold vssd vddd vssd sg13g2_inv_1
xwtrk trk vssa cparasitic c=20f
xwtrkb trkb vssa cparasitic c=20f
xwhold hold vssa cparasitic c=10f
xswp inp top_p trk trkb vdda vssa bootstrap_switch
xswn inn top_n trk trkb vdda vssa bootstrap_switch
xcmp top_p top_n hold strobe outp outn vdda vssa comparator
.ic v(top_p)={vcm} v(top_n)={vcm} v(outp)=0 v(outn)={vdd}

* sequencer lines, each the inverse of its signal
* A dn line moves the p side's a half to ground and the n side's b half to vref. The C8
* halves stay three cycles each way for the settling, the other bits one cycle, and at
* the end every bit moves at once for the array's reach.
.param on = {vdd}
vdn8 l_dn8 0 pwl(0 {on} {t8} {on} {t8 + tedge} 0 {t8 + 3*tcycle} 0 {t8 + 3*tcycle + tedge} {on}
+ {tall} {on} {tall + tedge} 0)
vdn7 l_dn7 0 pwl(0 {on} {t7} {on} {t7 + tedge} 0 {t7 + tcycle} 0 {t7 + tcycle + tedge} {on}
+ {tall} {on} {tall + tedge} 0)
vdn6 l_dn6 0 pwl(0 {on} {t7 + 2*tcycle} {on} {t7 + 2*tcycle + tedge} 0 {t7 + 3*tcycle} 0 {t7 + 3*tcycle + tedge} {on}
+ {tall} {on} {tall + tedge} 0)
vdn5 l_dn5 0 pwl(0 {on} {t7 + 4*tcycle} {on} {t7 + 4*tcycle + tedge} 0 {t7 + 5*tcycle} 0 {t7 + 5*tcycle + tedge} {on}
+ {tall} {on} {tall + tedge} 0)
vdn4 l_dn4 0 pwl(0 {on} {t7 + 6*tcycle} {on} {t7 + 6*tcycle + tedge} 0 {t7 + 7*tcycle} 0 {t7 + 7*tcycle + tedge} {on}
+ {tall} {on} {tall + tedge} 0)
vdn3 l_dn3 0 pwl(0 {on} {t7 + 8*tcycle} {on} {t7 + 8*tcycle + tedge} 0 {t7 + 9*tcycle} 0 {t7 + 9*tcycle + tedge} {on}
+ {tall} {on} {tall + tedge} 0)
vdn2 l_dn2 0 pwl(0 {on} {t7 + 10*tcycle} {on} {t7 + 10*tcycle + tedge} 0 {t7 + 11*tcycle} 0 {t7 + 11*tcycle + tedge} {on}
+ {tall} {on} {tall + tedge} 0)
vdn1 l_dn1 0 pwl(0 {on} {t7 + 12*tcycle} {on} {t7 + 12*tcycle + tedge} 0 {t7 + 13*tcycle} 0 {t7 + 13*tcycle + tedge} {on}
+ {tall} {on} {tall + tedge} 0)
vc0p l_c0p 0 pwl(0 {on} {t7 + 14*tcycle} {on} {t7 + 14*tcycle + tedge} 0 {t7 + 15*tcycle} 0 {t7 + 15*tcycle + tedge} {on}
+ {tall} {on} {tall + tedge} 0)
vquiet quiet 0 {on}

* interface cells, array and drivers
xli quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet
+ l_dn8 l_dn7 l_dn6 l_dn5 l_dn4 l_dn3 l_dn2 l_dn1 l_c0p quiet
+ outp outn sel win strobe
+ i_pa8 i_pb8 i_pa7 i_pb7 i_pa6 i_pb6 i_pa5 i_pb5 i_pa4 i_pb4 i_pa3 i_pb3 i_pa2 i_pb2 i_pa1 i_pb1 i_p0
+ i_na8 i_nb8 i_na7 i_nb7 i_na6 i_nb6 i_na5 i_nb5 i_na4 i_nb4 i_na3 i_nb3 i_na2 i_nb2 i_na1 i_nb1 i_n0
+ dec vddd vssd logic_interface
xdrv i_pa8 i_pb8 i_pa7 i_pb7 i_pa6 i_pb6 i_pa5 i_pb5 i_pa4 i_pb4 i_pa3 i_pb3 i_pa2 i_pb2 i_pa1 i_pb1 i_p0
+ i_na8 i_nb8 i_na7 i_nb7 i_na6 i_nb6 i_na5 i_nb5 i_na4 i_nb4 i_na3 i_nb3 i_na2 i_nb2 i_na1 i_nb1 i_n0
+ pa8 pb8 pa7 pb7 pa6 pb6 pa5 pb5 pa4 pb4 pa3 pb3 pa2 pb2 pa1 pb1 p0 na8 nb8 na7 nb7 na6 nb6 na5 nb5
+ na4 nb4 na3 nb3 na2 nb2 na1 nb1 n0
+ vref vssa dac_driver
xdac top_p top_n
+ pa8 pb8 pa7 pb7 pa6 pb6 pa5 pb5 pa4 pb4 pa3 pb3 pa2 pb2 pa1 pb1 p0 na8 nb8 na7 nb7 na6 nb6 na5 nb5
+ na4 nb4 na3 nb3 na2 nb2 na1 nb1 n0
+ vssa cdac

* values for the control block
.csparam tcycle = {tcycle}
.csparam tedge = {tedge}
.csparam lsb = {lsb}
.csparam t8 = {t8}
.csparam t7 = {t7}
.csparam tall = {tall}
.csparam tstop = {tstop}
.csparam reference = {vref}

.control
set num_threads=1
save v(top_p) v(top_n) v(vref)
tran 20p $&tstop 0 100p
let vtop = v(top_p) - v(top_n)

* each bit's step from rest, the a half of the p side down and the b half of the n side up
let before = t8 - 10p
let after = t8 + 3*tcycle - 10p
meas tran top_rest find vtop at=$&before
meas tran top_moved find vtop at=$&after
let step8 = top_rest - top_moved
let bit = 7
let start = t7
let steps = 0
while bit ge 0
  let before = start - 10p
  let after = start + tcycle - 10p
  meas tran top_rest find vtop at=$&before
  meas tran top_moved find vtop at=$&after
  let steps = steps + (top_rest - top_moved)
  let step{$&bit} = top_rest - top_moved
  let bit = bit - 1
  let start = start + 2*tcycle
end

* Full scale is the reach of the whole array, whose dummy stays on ground.
let before = tall - 10p
meas tran top_rest find vtop at=$&before
meas tran top_all find vtop at=$&tstop
let fullscale_v = top_rest - top_all
let cp_share = reference*511/512/fullscale_v - 1
echo "fullscale_v = $&fullscale_v"
echo "cp_share = $&cp_share"

* Weights in unit capacitors: the step over fullscale_v/511, nominally 256, 128 ... 2, 1.
let unit = fullscale_v/511
let weight_8 = step8/unit
echo "weight_8 = $&weight_8"
let bit = 7
while bit ge 0
  let weight = step{$&bit}/unit
  echo "weight_{$&bit} = $&weight"
  let bit = bit - 1
end
let weight_sum = (step8 + steps)/unit
echo "weight_sum = $&weight_sum"

* settling of the C8 step, both edges: time from the line's 50% point until the top-plate
* difference stays within 0.1 LSB of its value three cycles later
let settle_ns = 0
let edge = t8
let change = 0
while change lt 2
  let final_at = edge + 3*tcycle - 10p
  meas tran final find vtop at=$&final_at
  meas tran start_value find vtop at=$&edge
  let band = final + 0.1*lsb*(start_value - final)/abs(start_value - final)
  meas tran entered when vtop=$&band cross=last from=$&edge to=$&final_at
  let settle_ns = max(settle_ns, (entered - edge - tedge/2)*1e9)
  let edge = edge + 3*tcycle
  let change = change + 1
end
echo "settle_ns = $&settle_ns"

* the same for the whole array moving at once
meas tran start_value find vtop at=$&tall
let band = top_all + 0.1*lsb*(start_value - top_all)/abs(start_value - top_all)
meas tran entered when vtop=$&band cross=last from=$&tall to=$&tstop
let settle_all_ns = (entered - tall - tedge/2)*1e9
echo "settle_all_ns = $&settle_all_ns"

meas tran vref_low min v(vref) from=$&t8 to=$&tstop
let vref_droop_mv = (reference - vref_low)*1e3
echo "vref_droop_mv = $&vref_droop_mv"

rusage all
.endc

.end
