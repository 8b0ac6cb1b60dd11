Comparator testbench on sampled top plates

* include
.include ../circuits/preamp.spice
.include ../circuits/strongarm_latch.spice
.include ../circuits/sr_latch.spice
.include ../circuits/comparator.spice

* parameters
.param tstep = 8.3333n
.param tsample1 = 2n
.param tsample2 = {tsample1 + 5*tstep}
.param ttrack = 12.5n
.param tstrobe = 2.6n
.param thigh = 4.1667n
.param tdac = 4.3n
.param tedge = 50p
.param lsb = 1.49m
.param vsmall = {0.25*lsb}
.param vlarge = 0.4
.param vbottom = {vref/2}
.param tstop = {tsample2 + tstrobe + 2*tstep + thigh + 0.3n}

* supplies
vsupa supa 0 {vdd}
rsupa supa vdda 1
vsupd vddd 0 {vdd}

* input sources, 50 ohm, polarity swapped during the second track
vinp srcp 0 pwl(0 {vcm + vsmall/2} {tsample1 + 20n} {vcm + vsmall/2} {tsample1 + 20n + 1n} {vcm - vsmall/2})
vinn srcn 0 pwl(0 {vcm - vsmall/2} {tsample1 + 20n} {vcm - vsmall/2} {tsample1 + 20n + 1n} {vcm + vsmall/2})
rsrcp srcp swp 50
rsrcn srcn swn 50

* sampling switches
* The gate swings to vcm + vdd, as the bootstrapped switch does.
vtrack gate 0 pwl(0 {vcm + vdd} {tsample1} {vcm + vdd} {tsample1 + tedge} 0
+ {tsample2 - ttrack} 0 {tsample2 - ttrack + tedge} {vcm + vdd} {tsample2} {vcm + vdd} {tsample2 + tedge} 0)
xswp swp gate topp vssa sg13_lv_nmos w=4u l=0.13u
xswn swn gate topn vssa sg13_lv_nmos w=4u l=0.13u
vgnd vssa 0 0

* DAC stand-in: one capacitor a side, bottom plates driven through 50 ohm
* The first conversion samples +0.25 LSB and the second -0.25 LSB. In each, a
* 0.4 V step of the other sign sits between two decisions on the small input,
* so every decision toggles the SR latch and the small ones follow a large one.
vbotp drvp 0 pwl(0 {vbottom}
+ {tsample1 + tdac} {vbottom} {tsample1 + tdac + 0.1n} {vbottom - vlarge/2}
+ {tsample1 + tdac + tstep} {vbottom - vlarge/2} {tsample1 + tdac + tstep + 0.1n} {vbottom}
+ {tsample2 + tdac} {vbottom} {tsample2 + tdac + 0.1n} {vbottom + vlarge/2}
+ {tsample2 + tdac + tstep} {vbottom + vlarge/2} {tsample2 + tdac + tstep + 0.1n} {vbottom})
vbotn drvn 0 pwl(0 {vbottom}
+ {tsample1 + tdac} {vbottom} {tsample1 + tdac + 0.1n} {vbottom + vlarge/2}
+ {tsample1 + tdac + tstep} {vbottom + vlarge/2} {tsample1 + tdac + tstep + 0.1n} {vbottom}
+ {tsample2 + tdac} {vbottom} {tsample2 + tdac + 0.1n} {vbottom - vlarge/2}
+ {tsample2 + tdac + tstep} {vbottom - vlarge/2} {tsample2 + tdac + tstep + 0.1n} {vbottom})
rbotp drvp botp 50
rbotn drvn botn 50
xcdacp topp botp cap_cmim w=27u l=27u
xcdacn topn botn cap_cmim w=27u l=27u
xcwp topp vssa cparasitic c=30f
xcwn topn vssa cparasitic c=30f

* en, high from 0.2 ns after each sampling instant until the next track
ven enpulse 0 pwl(0 0 {tsample1 + 0.15n} 0 {tsample1 + 0.15n + tedge} {vdd}
+ {tsample2 - ttrack - 0.2n} {vdd} {tsample2 - ttrack - 0.2n + tedge} 0
+ {tsample2 + 0.15n} 0 {tsample2 + 0.15n + tedge} {vdd})
xenbuf en enpulse vddd vssa sg13g2_buf_1

* strobe, three decisions per conversion
.param s1 = {tsample1 + tstrobe - 50p}
.param s2 = {tsample2 + tstrobe - 50p}
vstrobe strobepulse 0 pwl(0 0
+ {s1} 0 {s1 + tedge} {vdd} {s1 + thigh} {vdd} {s1 + thigh + tedge} 0
+ {s1 + tstep} 0 {s1 + tstep + tedge} {vdd} {s1 + tstep + thigh} {vdd} {s1 + tstep + thigh + tedge} 0
+ {s1 + 2*tstep} 0 {s1 + 2*tstep + tedge} {vdd} {s1 + 2*tstep + thigh} {vdd} {s1 + 2*tstep + thigh + tedge} 0
+ {s2} 0 {s2 + tedge} {vdd} {s2 + thigh} {vdd} {s2 + thigh + tedge} 0
+ {s2 + tstep} 0 {s2 + tstep + tedge} {vdd} {s2 + tstep + thigh} {vdd} {s2 + tstep + thigh + tedge} 0
+ {s2 + 2*tstep} 0 {s2 + 2*tstep + tedge} {vdd} {s2 + 2*tstep + thigh} {vdd} {s2 + 2*tstep + thigh + tedge} 0)
xstrobebuf strobe strobepulse vddd vssa sg13g2_buf_1

* DUT
xdut topp topn en strobe outp outn vdda vssa comparator
xloadp bufp outp vddd vssa sg13g2_buf_1
xloadn bufn outn vddd vssa sg13g2_buf_1
.ic v(outp)=0 v(outn)={vdd}

* preamp copy for gain and noise, loaded by a latch in precharge
vlin lin 0 {vdd}
vlinp linp 0 dc {vcm} ac 1
vlinn linn 0 dc {vcm}
xlin linp linn lin lop lon lin vssa preamp
xlinload lop lon vssa lsp lsn lin vssa strongarm_latch

* rppd noise check: the same RC with rppd and with an ideal resistor
vrc1 rc1in 0 dc 0 ac 1
xrc1 rc1in rc1 vssa rppd w=1u l=60u
crc1 rc1 0 100f
vrc2 rc2in 0 dc 0 ac 1
rrc2 rc2in rc2 15k
crc2 rc2 0 100f

* values for the control block
.csparam tstop = {tstop}
.csparam tsample1 = {tsample1}
.csparam tsample2 = {tsample2}
.csparam tstep = {tstep}
.csparam tstrobe = {tstrobe}

.control
* operating point of the copy
op
let preamp_uw = -i(vlin)*v(lin)*1e6
let tail_ua = @n.xlin.xm3.nsg13_lv_nmos[ids]*1e6
let bias_uw = @n.xlin.xm5.nsg13_lv_nmos[ids]*v(lin)*1e6
let offset = v(lop) - v(lon)
let outcm_v = 0.5*(v(lop) + v(lon))
echo "outcm_v = $&outcm_v"
echo "preamp_uw = $&preamp_uw"
echo "tail_ua = $&tail_ua"
echo "bias_uw = $&bias_uw"
set preamp = $&preamp_uw
set offset = $&offset

* gain and bandwidth
ac dec 20 1k 100G
let vdiff = mag(v(lop) - v(lon))
let gain = vdiff[0]
let corner = gain/sqrt(2)
meas ac bandwidth when vdiff=$&corner fall=1
let bandwidth_mhz = bandwidth/1e6
echo "gain = $&gain"
echo "bandwidth_mhz = $&bandwidth_mhz"
set gain = $&gain
let offset_mv = $offset/$gain*1e3
echo "offset_mv = $&offset_mv"

* noise, an estimate from the linear preamp alone
noise v(lop,lon) vlinp dec 20 10k 100G
let noise_uv = onoise_total/$gain*1e6
echo "noise_uv = $&noise_uv"
noise v(rc1) vrc1 dec 20 1k 1T
set rppd_rms = $&onoise_total
noise v(rc2) vrc2 dec 20 1k 1T
let rppd_noise_ratio = $rppd_rms/onoise_total
echo "rppd_noise_ratio = $&rppd_noise_ratio"

* decisions
save v(strobe) v(outp) v(vdda) v(xdut.xpre.tail) i(vsupa) v(topp) v(topn) v(xdut.prep) v(xdut.pren)
tran 5p $&tstop
let half = 0.5*v(vdda)[0]
let vpre = v(xdut.prep) - v(xdut.pren)
let vtop = v(topp) - v(topn)
let t1 = tsample1 + tstrobe
let t2 = tsample2 + tstrobe
meas tran tail find v(xdut.xpre.tail) at=$&t1
meas tran d1 trig v(strobe) val=$&half rise=1 targ v(outp) val=$&half rise=1
meas tran d3 trig v(strobe) val=$&half rise=3 targ v(outp) val=$&half rise=2
meas tran d4 trig v(strobe) val=$&half rise=4 targ v(outp) val=$&half fall=2
meas tran d6 trig v(strobe) val=$&half rise=6 targ v(outp) val=$&half fall=3
let t = t1 + 1.5n
meas tran o1 find v(outp) at=$&t
let t = t1 + tstep + 1.5n
meas tran o2 find v(outp) at=$&t
let t = t1 + 2*tstep + 1.5n
meas tran o3 find v(outp) at=$&t
let t = t2 + 1.5n
meas tran o4 find v(outp) at=$&t
let t = t2 + tstep + 1.5n
meas tran o5 find v(outp) at=$&t
let t = t2 + 2*tstep + 1.5n
meas tran o6 find v(outp) at=$&t
let t = t1 + 2*tstep
meas tran supply avg i(vsupa) from=$&t1 to=$&t
let t = t1 - 10p
meas tran before1 find vpre at=$&t
meas tran top1 find vtop at=$&t
let t = t1 + 2*tstep - 10p
meas tran before3 find vpre at=$&t
let t = t1 + 1.5n
meas tran after1 find vtop at=$&t
let memory_uv = (before3 - before1)/$gain*1e6
let kickback_uv = (after1 - top1)*1e6
let power_uw = -supply*v(vdda)[0]*1e6
let latch_uw = power_uw - $preamp
let decide_ps = max(max(d1, d3), max(d4, d6))*1e12
let correct = (o1 gt half)*(o2 lt half)*(o3 gt half)*(o4 lt half)*(o5 gt half)*(o6 lt half)
echo "tail_v = $&tail"
echo "decide_ps = $&decide_ps"
echo "memory_uv = $&memory_uv"
echo "kickback_uv = $&kickback_uv"
echo "power_uw = $&power_uw"
echo "latch_uw = $&latch_uw"
echo "correct = $&correct"
.endc
.end
