* bootstrap switch pair: on-resistance, device stress and settling

* include
.include ../circuits/phase_generator.spice
.include ../circuits/bootstrap_switch.spice

* parameters
.param tclk = {1/240e6}
.param tctl = 0.5n
.param low = 0.27
.param high = 1.03
.param mirror = {low + high}

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 1
vref_src ref 0 {vref}

* clock and the sequencer's lines through kit cells, tracking from edge 1 to 4, 7 to 10 and so on
vclk clk_src 0 pulse(0 {vdd} {tclk} 50p 50p {tclk/2-50p} {tclk})
rclk clk_src clk 50
vwin win_line 0 pulse({vdd} 0 {tclk + tctl} 50p 50p {3*tclk - 50p} {6*tclk})
vsel sel_line 0 pulse({vdd} 0 {3.5*tclk + tctl} 50p 50p {tclk - 50p} {6*tclk})
xwin win_a win_line vdda 0 sg13g2_inv_1
xsel sel_a sel_line vdda 0 sg13g2_inv_1
xwinb win_b vdda vdda 0 sg13g2_inv_1
xselb sel_b vdda vdda 0 sg13g2_inv_1
xphase clk sel_a win_a sel_b win_b trk trkb hold trk_b trkb_b hold_b vdda 0 phase_generator
xcw1 trk 0 cparasitic c=20f
xcw2 trkb 0 cparasitic c=20f
xcw3 hold 0 cparasitic c=15f
xcw4 trk_b 0 cparasitic c=20f
xcw5 trkb_b 0 cparasitic c=20f
xcw6 hold_b 0 cparasitic c=15f

* Input, differential around vcm through 50 ohm. Sample 1 (edge 4) low; sample 2 (edge 10) high,
* with the full-scale step inside the first half nanosecond of track; sample 3 (edge 16) low,
* already there when track starts; sample 4 (edge 22) high again, its last 4 ns a ramp that
* carries current for the on-resistance.
.param t7 = {7*tclk + 25p}
.param t10 = {10*tclk + 25p}
.param t16 = {16*tclk + 25p}
.param t22 = {22*tclk + 25p}
vsig sigp 0 pwl(0 {low} {t7 + 0.5n} {low} {t7 + 1n} {high} {t10 + 2n} {high} {t10 + 2.5n} {low}
+ {t16 + 2n} {low} {t16 + 2.5n} {high} {t22 - 6n} {high} {t22 - 5.5n} 0.83 {t22 - 4n} 0.83 {t22} {high})
bsign sign 0 v={mirror} - v(sigp)
rsigp sigp inp 50
rsign sign inn 50
xcw7 inp 0 cparasitic c=40f
xcw8 inn 0 cparasitic c=40f

* switches
xswp inp topp trk trkb vdda 0 bootstrap_switch
xswn inn topn trk trkb vdda 0 bootstrap_switch

* Top plates: 1.13 pF in four parts, one quarter stepping by vref a cycle after sampling
* (as after the first decision) and back when track restarts.
vmovep movep 0 pulse({vref} 0 {5*tclk + tctl} 50p 50p {2*tclk - 50p} {6*tclk})
vmoven moven 0 pulse(0 {vref} {5*tclk + tctl} 50p 50p {2*tclk - 50p} {6*tclk})
vmeasp topp platep 0
vmeasn topn platen 0
xcp1 platep refp cap_cmim w=9.5u l=19.6u
xcp2 platep gndp cap_cmim w=9.5u l=19.6u
xcp3 platep gndp cap_cmim w=9.5u l=19.6u
xcp4 platep drvp cap_cmim w=9.5u l=19.6u
xcn1 platen refn cap_cmim w=9.5u l=19.6u
xcn2 platen gndn cap_cmim w=9.5u l=19.6u
xcn3 platen gndn cap_cmim w=9.5u l=19.6u
xcn4 platen drvn cap_cmim w=9.5u l=19.6u
rrefp refp ref 20
rgndp gndp 0 10
rdrvp drvp movep 20
rrefn refn ref 20
rgndn gndn 0 10
rdrvn drvn moven 20
xcw9 platep 0 cparasitic c=25f
xcw10 platen 0 cparasitic c=25f

* preamplifier input pair and tail
xprep vdda platep tail 0 sg13_lv_nmos w=8u l=0.3u
xpren vdda platen tail 0 sg13_lv_nmos w=8u l=0.3u
xtail tail hold 0 0 sg13_lv_nmos w=4u l=0.5u

.save v(inp) v(inn) v(topp) v(topn) v(sigp) v(sign) v(vdda) v(trk) v(trkb) i(vmeasp) i(vmeasn)
+ v(xswp.bottom) v(xswp.gate) v(xswp.mid) v(xswp.pgate) v(xswp.release) v(xswp.top) v(xswn.bottom) v(xswn.gate) v(xswn.mid) v(xswn.pgate) v(xswn.release) v(xswn.top)

.tran 5p {23*tclk}

.control
run

* on-resistance at the end of the last track, high end on the p side and low end on the n side
let ron_p = (v(inp)-v(topp))/i(vmeasp)
let ron_n = (v(inn)-v(topn))/i(vmeasn)
meas tran ron_high find ron_p at=91.54n
meas tran ron_low find ron_n at=91.54n
let ron_ohm = max(ron_high, ron_low)

* top-plate error at the end of tracks 2 and 3
let error_p = v(topp)-v(sigp)
let error_n = v(topn)-v(sign)
meas tran error_p2 find error_p at=41.55n
meas tran error_n2 find error_n at=41.55n
meas tran error_p3 find error_p at=66.55n
meas tran error_n3 find error_n at=66.55n
let settle_mv = max(max(abs(error_p2), abs(error_n2)), max(abs(error_p3), abs(error_n3)))*1e3

* stress: gate-source, gate-drain and drain-source of every device
let stress_v = 0
* forward bias: n+ above its p bulk, p+ above its n-well
let forward_v = -1
* xswp
let stress_v = max(stress_v, vecmax(abs(v(xswp.gate)-v(topp))))
let stress_v = max(stress_v, vecmax(abs(v(xswp.gate)-v(inp))))
let stress_v = max(stress_v, vecmax(abs(v(inp)-v(topp))))
let stress_v = max(stress_v, vecmax(abs(v(xswp.gate)-v(vdda))))
let stress_v = max(stress_v, vecmax(abs(v(xswp.gate)-v(xswp.top))))
let stress_v = max(stress_v, vecmax(abs(v(xswp.top)-v(vdda))))
let stress_v = max(stress_v, vecmax(abs(v(trkb))))
let stress_v = max(stress_v, vecmax(abs(v(trkb)-v(xswp.bottom))))
let stress_v = max(stress_v, vecmax(abs(v(xswp.bottom))))
let stress_v = max(stress_v, vecmax(abs(v(xswp.release))))
let stress_v = max(stress_v, vecmax(abs(v(xswp.release)-v(xswp.bottom))))
let stress_v = max(stress_v, vecmax(abs(v(xswp.mid)-v(xswp.gate))))
let stress_v = max(stress_v, vecmax(abs(v(xswp.mid)-v(vdda))))
let stress_v = max(stress_v, vecmax(abs(v(vdda)-v(xswp.gate))))
let stress_v = max(stress_v, vecmax(abs(v(xswp.pgate)-v(xswp.top))))
let stress_v = max(stress_v, vecmax(abs(v(xswp.pgate)-v(xswp.gate))))
let stress_v = max(stress_v, vecmax(abs(v(trk)-v(xswp.bottom))))
let stress_v = max(stress_v, vecmax(abs(v(trk)-v(xswp.pgate))))
let stress_v = max(stress_v, vecmax(abs(v(xswp.pgate)-v(xswp.bottom))))
let stress_v = max(stress_v, vecmax(abs(v(xswp.gate)-v(xswp.bottom))))
let stress_v = max(stress_v, vecmax(abs(v(xswp.gate)-v(xswp.pgate))))
let stress_v = max(stress_v, vecmax(abs(v(trk)-v(vdda))))
let stress_v = max(stress_v, vecmax(abs(v(xswp.pgate)-v(vdda))))
let stress_v = max(stress_v, vecmax(abs(v(xswp.bottom)-v(inp))))
let stress_v = max(stress_v, vecmax(abs(v(vdda)-v(xswp.mid))))
let stress_v = max(stress_v, vecmax(abs(v(xswp.gate)-v(xswp.mid))))
let stress_v = max(stress_v, vecmax(abs(v(trkb)-v(xswp.mid))))
let stress_v = max(stress_v, vecmax(abs(v(xswp.mid))))
let stress_v = max(stress_v, vecmax(abs(v(trkb)-v(vdda))))
let forward_v = max(forward_v, vecmax(-v(topp)))
let forward_v = max(forward_v, vecmax(-v(inp)))
let forward_v = max(forward_v, vecmax(v(vdda)-v(xswp.top)))
let forward_v = max(forward_v, vecmax(-v(xswp.bottom)))
let forward_v = max(forward_v, vecmax(-v(xswp.gate)))
let forward_v = max(forward_v, vecmax(-v(vdda)))
let forward_v = max(forward_v, vecmax(v(xswp.gate)-v(xswp.top)))
let forward_v = max(forward_v, vecmax(-v(xswp.pgate)))
let forward_v = max(forward_v, vecmax(v(xswp.pgate)-v(vdda)))
let forward_v = max(forward_v, vecmax(-v(xswp.mid)))
let forward_v = max(forward_v, vecmax(v(xswp.mid)-v(vdda)))
* xswn
let stress_v = max(stress_v, vecmax(abs(v(xswn.gate)-v(topn))))
let stress_v = max(stress_v, vecmax(abs(v(xswn.gate)-v(inn))))
let stress_v = max(stress_v, vecmax(abs(v(inn)-v(topn))))
let stress_v = max(stress_v, vecmax(abs(v(xswn.gate)-v(vdda))))
let stress_v = max(stress_v, vecmax(abs(v(xswn.gate)-v(xswn.top))))
let stress_v = max(stress_v, vecmax(abs(v(xswn.top)-v(vdda))))
let stress_v = max(stress_v, vecmax(abs(v(trkb))))
let stress_v = max(stress_v, vecmax(abs(v(trkb)-v(xswn.bottom))))
let stress_v = max(stress_v, vecmax(abs(v(xswn.bottom))))
let stress_v = max(stress_v, vecmax(abs(v(xswn.release))))
let stress_v = max(stress_v, vecmax(abs(v(xswn.release)-v(xswn.bottom))))
let stress_v = max(stress_v, vecmax(abs(v(xswn.mid)-v(xswn.gate))))
let stress_v = max(stress_v, vecmax(abs(v(xswn.mid)-v(vdda))))
let stress_v = max(stress_v, vecmax(abs(v(vdda)-v(xswn.gate))))
let stress_v = max(stress_v, vecmax(abs(v(xswn.pgate)-v(xswn.top))))
let stress_v = max(stress_v, vecmax(abs(v(xswn.pgate)-v(xswn.gate))))
let stress_v = max(stress_v, vecmax(abs(v(trk)-v(xswn.bottom))))
let stress_v = max(stress_v, vecmax(abs(v(trk)-v(xswn.pgate))))
let stress_v = max(stress_v, vecmax(abs(v(xswn.pgate)-v(xswn.bottom))))
let stress_v = max(stress_v, vecmax(abs(v(xswn.gate)-v(xswn.bottom))))
let stress_v = max(stress_v, vecmax(abs(v(xswn.gate)-v(xswn.pgate))))
let stress_v = max(stress_v, vecmax(abs(v(trk)-v(vdda))))
let stress_v = max(stress_v, vecmax(abs(v(xswn.pgate)-v(vdda))))
let stress_v = max(stress_v, vecmax(abs(v(xswn.bottom)-v(inn))))
let stress_v = max(stress_v, vecmax(abs(v(vdda)-v(xswn.mid))))
let stress_v = max(stress_v, vecmax(abs(v(xswn.gate)-v(xswn.mid))))
let stress_v = max(stress_v, vecmax(abs(v(trkb)-v(xswn.mid))))
let stress_v = max(stress_v, vecmax(abs(v(xswn.mid))))
let stress_v = max(stress_v, vecmax(abs(v(trkb)-v(vdda))))
let forward_v = max(forward_v, vecmax(-v(topn)))
let forward_v = max(forward_v, vecmax(-v(inn)))
let forward_v = max(forward_v, vecmax(v(vdda)-v(xswn.top)))
let forward_v = max(forward_v, vecmax(-v(xswn.bottom)))
let forward_v = max(forward_v, vecmax(-v(xswn.gate)))
let forward_v = max(forward_v, vecmax(-v(vdda)))
let forward_v = max(forward_v, vecmax(v(xswn.gate)-v(xswn.top)))
let forward_v = max(forward_v, vecmax(-v(xswn.pgate)))
let forward_v = max(forward_v, vecmax(v(xswn.pgate)-v(vdda)))
let forward_v = max(forward_v, vecmax(-v(xswn.mid)))
let forward_v = max(forward_v, vecmax(v(xswn.mid)-v(vdda)))

print ron_ohm settle_mv stress_v forward_v
.endc
.end
