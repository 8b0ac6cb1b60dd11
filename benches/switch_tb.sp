* bootstrap switch: on-resistance, device stress and settling

* include
.include ../circuits/bootstrap_switch.spice

* parameters
.param period=4.1667n
.param track=3*period
.param gap=8n
.param frame=track+gap
.param low=0.27
.param high=1.03

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 1
vref ref 0 {vref}

* track control through kit inverters
vctl ctl_src 0 pulse(0 {vdd} 2n 50p 50p {track-50p} {frame})
rctl ctl_src ctl 50
xinv1 trkb ctl vdda 0 sg13g2_inv_4
xinv2 trk trkb vdda 0 sg13g2_inv_2
xcw1 trkb 0 cparasitic c=20f
xcw2 trk 0 cparasitic c=20f

* input: full-scale steps between tracks, then ramps near each end for on-resistance
vsig sig 0 pwl(0 {low} 17n {low} 17.05n {high} 37n {high} 37.05n {low}
+ 58n {low} 58.05n 0.83 71n 0.83 75n {high} 78n {high} 78.05n 0.47 91.5n 0.47 95.5n {low})
rsig sig vin 50

* DUT
xdut vin vout trk trkb vdda 0 bootstrap_switch

* top-plate load: DAC halves at vref and ground, preamplifier gate, wire
vmeas vout plate 0
xcdac1 plate dac_high cap_cmim w=19u l=19.6u
xcdac2 plate dac_low cap_cmim w=19u l=19.6u
rdac1 dac_high ref 20
rdac2 dac_low 0 20
xcw3 plate 0 cparasitic c=25f
xpre vdda plate tail 0 sg13_lv_nmos w=8u l=0.3u
xtail tail 0 0 0 sg13_lv_nmos w=4u l=0.5u

.save v(vin) v(vout) v(sig) v(vdda) v(trk) v(trkb) i(vmeas)
+ v(xdut.gate) v(xdut.top) v(xdut.bottom) v(xdut.pgate) v(xdut.mid)

.tran 5p 100n

.control
run

* on-resistance and settling
let resistance = (v(vin)-v(vout))/i(vmeas)
let error = v(vout)-v(sig)
meas tran ron_high find resistance at=74.99n
meas tran ron_low find resistance at=95.49n
meas tran error_up find error at=34.9n
meas tran error_down find error at=55.4n
let ron_ohm = max(ron_high, ron_low)
let settle_mv = max(abs(error_up), abs(error_down))*1e3

* node voltages
let vi = v(vin)
let vo = v(vout)
let vd = v(vdda)
let tk = v(trk)
let tb = v(trkb)
let g = v(xdut.gate)
let t = v(xdut.top)
let b = v(xdut.bottom)
let p = v(xdut.pgate)
let m = v(xdut.mid)

* stress: every terminal pair of every device but the bulk
let stress_v = vecmax(abs(vi-g))
let stress_v = max(stress_v, vecmax(abs(g-vo)))
let stress_v = max(stress_v, vecmax(abs(vi-vo)))
let stress_v = max(stress_v, vecmax(abs(t-g)))
let stress_v = max(stress_v, vecmax(abs(g-vd)))
let stress_v = max(stress_v, vecmax(abs(t-vd)))
let stress_v = max(stress_v, vecmax(abs(b-tb)))
let stress_v = max(stress_v, vecmax(abs(tb)))
let stress_v = max(stress_v, vecmax(abs(b)))
let stress_v = max(stress_v, vecmax(abs(g-p)))
let stress_v = max(stress_v, vecmax(abs(p-t)))
let stress_v = max(stress_v, vecmax(abs(p-tk)))
let stress_v = max(stress_v, vecmax(abs(tk-b)))
let stress_v = max(stress_v, vecmax(abs(p-b)))
let stress_v = max(stress_v, vecmax(abs(tk-vd)))
let stress_v = max(stress_v, vecmax(abs(p-vd)))
let stress_v = max(stress_v, vecmax(abs(b-g)))
let stress_v = max(stress_v, vecmax(abs(b-vi)))
let stress_v = max(stress_v, vecmax(abs(vd-m)))
let stress_v = max(stress_v, vecmax(abs(g-m)))
let stress_v = max(stress_v, vecmax(abs(m-tb)))
let stress_v = max(stress_v, vecmax(abs(m)))
let stress_v = max(stress_v, vecmax(abs(tb-vd)))

* forward bias: n+ to substrate, p+ to the boot well and to the vdda well
let forward_v = -vecmin(vi)
let forward_v = max(forward_v, -vecmin(vo))
let forward_v = max(forward_v, -vecmin(g))
let forward_v = max(forward_v, -vecmin(b))
let forward_v = max(forward_v, -vecmin(p))
let forward_v = max(forward_v, -vecmin(m))
let forward_v = max(forward_v, -vecmin(t))
let forward_v = max(forward_v, vecmax(g-t))
let forward_v = max(forward_v, vecmax(vd-t))
let forward_v = max(forward_v, vecmax(p-vd))
let forward_v = max(forward_v, vecmax(m-vd))

print ron_ohm stress_v forward_v settle_mv
.endc
.end
