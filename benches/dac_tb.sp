Yucta cdac and dac_driver of both channels, top plates held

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

* switches held in hold, the preamplifiers' tails on and the latches in precharge
xtrk trk vddd vddd vssd sg13g2_inv_1
xtrkb trkb vssd vddd vssd sg13g2_inv_1
xhold hold vssd vddd vssd sg13g2_inv_1
xwtrk trk vssa cparasitic c=20f
xwtrkb trkb vssa cparasitic c=20f
xwhold hold vssa cparasitic c=10f
.ic v(top_pa)={vcm} v(top_na)={vcm} v(outp_a)=0 v(outn_a)={vdd}
.ic v(top_pb)={vcm} v(top_nb)={vcm} v(outp_b)=0 v(outn_b)={vdd}

* sequencer lines, active high as the sequencer drives them
* Both channels follow the same lines. A dn line moves the p side's a half to ground and
* the n side's b half to vref. The C8 halves stay three cycles each way for the settling,
* the other bits one cycle, and at the end every bit moves at once for the array's reach.
.param on = {vdd}
vdn8 l_dn8 0 pwl(0 0 {t8} 0 {t8 + tedge} {on} {t8 + 3*tcycle} {on} {t8 + 3*tcycle + tedge} 0
+ {tall} 0 {tall + tedge} {on})
vdn7 l_dn7 0 pwl(0 0 {t7} 0 {t7 + tedge} {on} {t7 + tcycle} {on} {t7 + tcycle + tedge} 0
+ {tall} 0 {tall + tedge} {on})
vdn6 l_dn6 0 pwl(0 0 {t7 + 2*tcycle} 0 {t7 + 2*tcycle + tedge} {on} {t7 + 3*tcycle} {on} {t7 + 3*tcycle + tedge} 0
+ {tall} 0 {tall + tedge} {on})
vdn5 l_dn5 0 pwl(0 0 {t7 + 4*tcycle} 0 {t7 + 4*tcycle + tedge} {on} {t7 + 5*tcycle} {on} {t7 + 5*tcycle + tedge} 0
+ {tall} 0 {tall + tedge} {on})
vdn4 l_dn4 0 pwl(0 0 {t7 + 6*tcycle} 0 {t7 + 6*tcycle + tedge} {on} {t7 + 7*tcycle} {on} {t7 + 7*tcycle + tedge} 0
+ {tall} 0 {tall + tedge} {on})
vdn3 l_dn3 0 pwl(0 0 {t7 + 8*tcycle} 0 {t7 + 8*tcycle + tedge} {on} {t7 + 9*tcycle} {on} {t7 + 9*tcycle + tedge} 0
+ {tall} 0 {tall + tedge} {on})
vdn2 l_dn2 0 pwl(0 0 {t7 + 10*tcycle} 0 {t7 + 10*tcycle + tedge} {on} {t7 + 11*tcycle} {on} {t7 + 11*tcycle + tedge} 0
+ {tall} 0 {tall + tedge} {on})
vdn1 l_dn1 0 pwl(0 0 {t7 + 12*tcycle} 0 {t7 + 12*tcycle + tedge} {on} {t7 + 13*tcycle} {on} {t7 + 13*tcycle + tedge} 0
+ {tall} 0 {tall + tedge} {on})
vc0p l_c0p 0 pwl(0 0 {t7 + 14*tcycle} 0 {t7 + 14*tcycle + tedge} {on} {t7 + 15*tcycle} {on} {t7 + 15*tcycle + tedge} 0
+ {tall} 0 {tall + tedge} {on})
vquiet quiet 0 0

* channel A: switches, comparator, interface cells, drivers and array
xswap inp top_pa trk trkb vdda vssa bootstrap_switch
xswan inn top_na trk trkb vdda vssa bootstrap_switch
xcmp_a top_pa top_na hold strobe_a outp_a outn_a vdda vssa comparator
xli_a quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet
+ l_dn8 l_dn7 l_dn6 l_dn5 l_dn4 l_dn3 l_dn2 l_dn1 l_c0p quiet
+ outp_a outn_a sel_a win_a strobe_a
+ i_pa8_a i_pb8_a i_pa7_a i_pb7_a i_pa6_a i_pb6_a i_pa5_a i_pb5_a i_pa4_a i_pb4_a i_pa3_a i_pb3_a i_pa2_a i_pb2_a i_pa1_a i_pb1_a i_p0_a
+ i_na8_a i_nb8_a i_na7_a i_nb7_a i_na6_a i_nb6_a i_na5_a i_nb5_a i_na4_a i_nb4_a i_na3_a i_nb3_a i_na2_a i_nb2_a i_na1_a i_nb1_a i_n0_a
+ dec_a vddd vssd logic_interface
xdrv_a i_pa8_a i_pb8_a i_pa7_a i_pb7_a i_pa6_a i_pb6_a i_pa5_a i_pb5_a i_pa4_a i_pb4_a i_pa3_a i_pb3_a i_pa2_a i_pb2_a i_pa1_a i_pb1_a i_p0_a
+ i_na8_a i_nb8_a i_na7_a i_nb7_a i_na6_a i_nb6_a i_na5_a i_nb5_a i_na4_a i_nb4_a i_na3_a i_nb3_a i_na2_a i_nb2_a i_na1_a i_nb1_a i_n0_a
+ pa8_a pb8_a pa7_a pb7_a pa6_a pb6_a pa5_a pb5_a pa4_a pb4_a pa3_a pb3_a pa2_a pb2_a pa1_a pb1_a p0_a
+ na8_a nb8_a na7_a nb7_a na6_a nb6_a na5_a nb5_a na4_a nb4_a na3_a nb3_a na2_a nb2_a na1_a nb1_a n0_a
+ vref vssa dac_driver
xdac_a top_pa top_na
+ pa8_a pb8_a pa7_a pb7_a pa6_a pb6_a pa5_a pb5_a pa4_a pb4_a pa3_a pb3_a pa2_a pb2_a pa1_a pb1_a p0_a
+ na8_a nb8_a na7_a nb7_a na6_a nb6_a na5_a nb5_a na4_a nb4_a na3_a nb3_a na2_a nb2_a na1_a nb1_a n0_a
+ vssa cdac

* channel B: switches, comparator, interface cells, drivers and array
xswbp inp top_pb trk trkb vdda vssa bootstrap_switch
xswbn inn top_nb trk trkb vdda vssa bootstrap_switch
xcmp_b top_pb top_nb hold strobe_b outp_b outn_b vdda vssa comparator
xli_b quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet
+ l_dn8 l_dn7 l_dn6 l_dn5 l_dn4 l_dn3 l_dn2 l_dn1 l_c0p quiet
+ outp_b outn_b sel_b win_b strobe_b
+ i_pa8_b i_pb8_b i_pa7_b i_pb7_b i_pa6_b i_pb6_b i_pa5_b i_pb5_b i_pa4_b i_pb4_b i_pa3_b i_pb3_b i_pa2_b i_pb2_b i_pa1_b i_pb1_b i_p0_b
+ i_na8_b i_nb8_b i_na7_b i_nb7_b i_na6_b i_nb6_b i_na5_b i_nb5_b i_na4_b i_nb4_b i_na3_b i_nb3_b i_na2_b i_nb2_b i_na1_b i_nb1_b i_n0_b
+ dec_b vddd vssd logic_interface
xdrv_b i_pa8_b i_pb8_b i_pa7_b i_pb7_b i_pa6_b i_pb6_b i_pa5_b i_pb5_b i_pa4_b i_pb4_b i_pa3_b i_pb3_b i_pa2_b i_pb2_b i_pa1_b i_pb1_b i_p0_b
+ i_na8_b i_nb8_b i_na7_b i_nb7_b i_na6_b i_nb6_b i_na5_b i_nb5_b i_na4_b i_nb4_b i_na3_b i_nb3_b i_na2_b i_nb2_b i_na1_b i_nb1_b i_n0_b
+ pa8_b pb8_b pa7_b pb7_b pa6_b pb6_b pa5_b pb5_b pa4_b pb4_b pa3_b pb3_b pa2_b pb2_b pa1_b pb1_b p0_b
+ na8_b nb8_b na7_b nb7_b na6_b nb6_b na5_b nb5_b na4_b nb4_b na3_b nb3_b na2_b nb2_b na1_b nb1_b n0_b
+ vref vssa dac_driver
xdac_b top_pb top_nb
+ pa8_b pb8_b pa7_b pb7_b pa6_b pb6_b pa5_b pb5_b pa4_b pb4_b pa3_b pb3_b pa2_b pb2_b pa1_b pb1_b p0_b
+ na8_b nb8_b na7_b nb7_b na6_b nb6_b na5_b nb5_b na4_b nb4_b na3_b nb3_b na2_b nb2_b na1_b nb1_b n0_b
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
save v(top_pa) v(top_na) v(top_pb) v(top_nb) v(vref)
* A 300 ps largest step gives the weights of a 100 ps one to 1e-5 in 60% of the time.
tran 20p $&tstop 0 300p
let settle_ns = 0
let settle_all_ns = 0

foreach side a b
  let vtop = v(top_p$side) - v(top_n$side)

  * each bit's step from rest, the a half of the p side down and the b half of the n side up
  let before = t8 - 10p
  let after = t8 + 3*tcycle - 10p
  meas tran top_rest find vtop at=$&before
  meas tran top_moved find vtop at=$&after
  let step8 = top_rest - top_moved
  let bit = 7
  let start = t7
  while bit ge 0
    let before = start - 10p
    let after = start + tcycle - 10p
    meas tran top_rest find vtop at=$&before
    meas tran top_moved find vtop at=$&after
    let step{$&bit} = top_rest - top_moved
    let bit = bit - 1
    let start = start + 2*tcycle
  end

  * Full scale is the reach of the whole array, whose dummy stays on ground.
  let before = tall - 10p
  meas tran top_rest find vtop at=$&before
  meas tran top_all find vtop at=$&tstop
  let fullscale = top_rest - top_all
  let cp_share = reference*511/512/fullscale - 1
  echo "fullscale_{$side}_v = $&fullscale"
  echo "cp_share_$side = $&cp_share"

  * Weights in unit capacitors: the step over fullscale/511, nominally 256, 128 ... 2, 1.
  let unit = fullscale/511
  let weight = step8/unit
  echo "weight_{$side}_8 = $&weight"
  let bit = 7
  while bit ge 0
    let weight = step{$&bit}/unit
    echo "weight_{$side}_{$&bit} = $&weight"
    let bit = bit - 1
  end

  * settling of the C8 step, both edges: time from the line's 50% point until the top-plate
  * difference stays within 0.1 LSB of its value three cycles later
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

  * the same for the whole array moving at once
  meas tran start_value find vtop at=$&tall
  let band = top_all + 0.1*lsb*(start_value - top_all)/abs(start_value - top_all)
  meas tran entered when vtop=$&band cross=last from=$&tall to=$&tstop
  let settle_all_ns = max(settle_all_ns, (entered - tall - tedge/2)*1e9)
end

* slower channel, both arrays moving together as in the converter
echo "settle_ns = $&settle_ns"
echo "settle_all_ns = $&settle_all_ns"
meas tran vref_low min v(vref) from=$&t8 to=$&tstop
let vref_droop_mv = (reference - vref_low)*1e3
echo "vref_droop_mv = $&vref_droop_mv"

rusage all
.endc

.end
