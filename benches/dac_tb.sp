Yucta cdac and dac_driver: settling of the C8 step, array and parasitic capacitance

* include
.include ../circuits/cdac_tile16.spice
.include ../circuits/cdac.spice
.include ../circuits/dac_driver.spice

* parameters
.param tcycle=4.1667n
.param tedge=50p
.param topen=2n
.param tstep=4n
.param tstop=28n
.param lsb=1.49m
.csparam tcycle={tcycle}
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam lsb={lsb}

* supplies and reference
vdd vdd_ext 0 {vdd}
rvdd vdd_ext vdda 1
vrefsrc vref_ext 0 dc {vref} ac 0
rref vref_ext vref 10
xcdec vref 0 cap_cmim w=29u l=29u m=16   ; about 20 pF of on-chip decoupling
* The drivers' ground has its own source so that the ac run can move every bottom plate.
vdrvgnd vssdrv 0 dc 0 ac 0

* input sources at the common mode
vinp inp_ext 0 dc {vcm} ac 0
rinp inp_ext inp 50
vinn inn_ext 0 dc {vcm} ac 0
rinn inn_ext inn 50

* sampling switches, opened before the step
* The gate is driven to vcm + vdd, as the bootstrapped switch holds it.
vtrack track 0 pulse({vcm+vdd} 0 {topen} {tedge} {tedge} 1 2)
xmswp inp track top_p 0 sg13_lv_nmos w=10u l=0.13u ng=4   ; main device of the bootstrapped switch
xmswn inn track top_n 0 sg13_lv_nmos w=10u l=0.13u ng=4

* preamplifier input pair as the top-plate load, tail on
xmprep outn top_p tail 0 sg13_lv_nmos w=8u l=0.3u ng=4
xmpren outp top_n tail 0 sg13_lv_nmos w=8u l=0.3u ng=4
xrloadn vdda outn 0 rppd w=0.5u l=23u
xrloadp vdda outp 0 rppd w=0.5u l=23u
xmtail tail bias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xmbias bias bias 0 0 sg13_lv_nmos w=2u l=0.5u
xrbias vdda bias 0 rppd w=0.5u l=46u

* control cells: a halves and C0 at vref, b halves at ground
vstepa move_a 0 pulse({vdd} 0 {tstep-tedge/2} {tedge} {tedge} 1 2)
vstepb move_b 0 pulse(0 {vdd} {tstep-tedge/2} {tedge} {tedge} 1 2)
xinvpa8 i_pa8 move_a vdda 0 sg13g2_inv_1
xinvpb8 i_pb8 0 vdda 0 sg13g2_inv_1
xinvpa7 i_pa7 vdda vdda 0 sg13g2_inv_1
xinvpb7 i_pb7 0 vdda 0 sg13g2_inv_1
xinvpa6 i_pa6 vdda vdda 0 sg13g2_inv_1
xinvpb6 i_pb6 0 vdda 0 sg13g2_inv_1
xinvpa5 i_pa5 vdda vdda 0 sg13g2_inv_1
xinvpb5 i_pb5 0 vdda 0 sg13g2_inv_1
xinvpa4 i_pa4 vdda vdda 0 sg13g2_inv_1
xinvpb4 i_pb4 0 vdda 0 sg13g2_inv_1
xinvpa3 i_pa3 vdda vdda 0 sg13g2_inv_1
xinvpb3 i_pb3 0 vdda 0 sg13g2_inv_1
xinvpa2 i_pa2 vdda vdda 0 sg13g2_inv_1
xinvpb2 i_pb2 0 vdda 0 sg13g2_inv_1
xinvpa1 i_pa1 vdda vdda 0 sg13g2_inv_1
xinvpb1 i_pb1 0 vdda 0 sg13g2_inv_1
xinvp0 i_p0 vdda vdda 0 sg13g2_inv_1
xinvna8 i_na8 vdda vdda 0 sg13g2_inv_1
xinvnb8 i_nb8 move_b vdda 0 sg13g2_inv_1
xinvna7 i_na7 vdda vdda 0 sg13g2_inv_1
xinvnb7 i_nb7 0 vdda 0 sg13g2_inv_1
xinvna6 i_na6 vdda vdda 0 sg13g2_inv_1
xinvnb6 i_nb6 0 vdda 0 sg13g2_inv_1
xinvna5 i_na5 vdda vdda 0 sg13g2_inv_1
xinvnb5 i_nb5 0 vdda 0 sg13g2_inv_1
xinvna4 i_na4 vdda vdda 0 sg13g2_inv_1
xinvnb4 i_nb4 0 vdda 0 sg13g2_inv_1
xinvna3 i_na3 vdda vdda 0 sg13g2_inv_1
xinvnb3 i_nb3 0 vdda 0 sg13g2_inv_1
xinvna2 i_na2 vdda vdda 0 sg13g2_inv_1
xinvnb2 i_nb2 0 vdda 0 sg13g2_inv_1
xinvna1 i_na1 vdda vdda 0 sg13g2_inv_1
xinvnb1 i_nb1 0 vdda 0 sg13g2_inv_1
xinvn0 i_n0 vdda vdda 0 sg13g2_inv_1

* DUT
xdriver i_pa8 i_pb8 i_pa7 i_pb7 i_pa6 i_pb6 i_pa5 i_pb5 i_pa4 i_pb4 i_pa3 i_pb3 i_pa2 i_pb2 i_pa1 i_pb1 i_p0
+ i_na8 i_nb8 i_na7 i_nb7 i_na6 i_nb6 i_na5 i_nb5 i_na4 i_nb4 i_na3 i_nb3 i_na2 i_nb2 i_na1 i_nb1 i_n0
+ pa8 pb8 pa7 pb7 pa6 pb6 pa5 pb5 pa4 pb4 pa3 pb3 pa2 pb2 pa1 pb1 p0
+ na8 nb8 na7 nb7 na6 nb6 na5 nb5 na4 nb4 na3 nb3 na2 nb2 na1 nb1 n0 vref vssdrv dac_driver
xdac top_p top_n pa8 pb8 pa7 pb7 pa6 pb6 pa5 pb5 pa4 pb4 pa3 pb3 pa2 pb2 pa1 pb1 p0
+ na8 nb8 na7 nb7 na6 nb6 na5 nb5 na4 nb4 na3 nb3 na2 nb2 na1 nb1 n0 0 cdac

.control
save v(top_p) v(top_n) v(pa8) v(pb8) v(na8) v(nb8) v(pa7) v(nb7) v(vref) i(vinp)
tran 5p $&tstop

* measures
* The step is timed from the control edge at the standard cells' input, and the final
* value is taken 24 ns later, when every net has long settled.
let vdiff = v(top_p) - v(top_n)
let tbefore = tstep - 0.5n
let tsettle = tstep + tcycle
meas tran top_before find vdiff at=$&tbefore
meas tran top_settle find vdiff at=$&tsettle
meas tran top_final find vdiff at=$&tstop
meas tran pa8_before find v(pa8) at=$&tbefore
meas tran pa8_final find v(pa8) at=$&tstop
meas tran nb8_before find v(nb8) at=$&tbefore
meas tran nb8_final find v(nb8) at=$&tstop
let att = abs(top_final - top_before) / (abs(pa8_final - pa8_before) + abs(nb8_final - nb8_before))
set att_value = "$&att"

* Bottom-plate errors are referred to the top plates through the C8 half's weight.
let worst = abs(top_settle - top_final)
foreach net pa8 pb8 na8 nb8 pa7 nb7
  meas tran {$net}_settle find v($net) at=$&tsettle
  meas tran {$net}_end find v($net) at=$&tstop
  let err = abs({$net}_settle - {$net}_end) * att
  if err > worst
    let worst = err
  end
end
let settle_lsb = worst / lsb
let step_mv = abs(top_final - top_before) * 1e3
echo "settle_lsb = $&settle_lsb"
echo "step_mv = $&step_mv"

* time for the top-plate difference to enter 0.1 LSB of its final value for good
let band = top_final + 0.1 * lsb * (top_before - top_final) / abs(top_before - top_final)
meas tran top_in_band when vdiff=$&band cross=last
let settle_ns = (top_in_band - tstep) * 1e9
echo "settle_ns = $&settle_ns"

meas tran vref_before find v(vref) at=$&tbefore
meas tran vref_min min v(vref) from=$&tstep to=$&tstop
let vref_droop_mv = (vref_before - vref_min) * 1e3
echo "vref_droop_mv = $&vref_droop_mv"

* Every driven bottom plate moves by 1 V against a held top plate; the dummy
* is on ground, so the result is scaled by 512/511.
alter @vrefsrc[acmag] = 1
alter @vdrvgnd[acmag] = 1
ac lin 1 1meg 1meg
let ctotal_ff = abs(imag(i(vinp))) / (2 * pi * 1e6) * 512 / 511 * 1e15
* The C8 half is a quarter of the array, so its step attenuation gives Cp.
let cp_ff = ctotal_ff * (0.25 / $att_value - 1)
let cp_pct = 100 * cp_ff / ctotal_ff
echo "ctotal_ff = $&ctotal_ff"
echo "cp_ff = $&cp_ff"
echo "cp_pct = $&cp_pct"
.endc

.end
