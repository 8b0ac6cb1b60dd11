* bootstrapped sampling switch
.subckt bootstrap_switch vin vout trk trkb vdda vssa

* main switch
xm1 vin gate vout vssa sg13_lv_nmos w=12u l=0.13u ng=4   ; 114 ohm at ss, -40 C, 1.08 V, 1.03 V input

* boot capacitor and its charge path
xcb top bottom cap_cmim w=28u l=28u   ; 1.18 pF, about twenty times the 60 fF gate load, which keeps the boost up at ss
xm2 top gate vdda top sg13_lv_pmos w=8u l=0.13u
xm3 bottom trkb vssa vssa sg13_lv_nmos w=3u l=0.34u   ; 1 um2 on the sampling path, slow so that a high input turns off no earlier than a low one

* Bottom hold at track start. xm12 keeps the bottom plate at ground for about a
* nanosecond after trkb falls, so the gate charges to vdda first and the boot capacitor
* cannot pull the bottom plate below ground. The boost then follows the bottom plate up.
xr1 trkb release vssa rppd w=0.5u l=120u   ; 62 kohm, with xcr and xm12 about 1 ns, long enough at ss
xcr release vssa cap_cmim w=3u l=3u
xm12 bottom release vssa vssa sg13_lv_nmos w=4u l=0.13u

* gate precharge
xm13 vdda mid gate vssa sg13_lv_nmos w=2u l=0.13u

* Local copy of trk. The phase generator's trk falls about 120 ps after trkb rises, too
* late for the turn-off, so pgate is driven from trkb through this inverter. Its strong
* NMOS switches it early in the trkb edge.
xm15 local trkb vssa vssa sg13_lv_nmos w=12u l=0.13u   ; 1.6 um2 on the sampling path
xm16 local trkb vdda vdda sg13_lv_pmos w=8u l=0.13u

* gate drive
xm4 gate pgate top top sg13_lv_pmos w=2u l=0.13u   ; small, so pgate isolates the gate at once, and pgate crosses its threshold at about 20 mV/ps, which keeps its mismatch well under 1 ps
xm5 pgate local bottom vssa sg13_lv_nmos w=0.5u l=0.13u
xm6 pgate gate bottom vssa sg13_lv_nmos w=1u l=0.13u
xm7 pgate local vdda vdda sg13_lv_pmos w=8u l=0.13u   ; pulls pgate to vdda within a few ps of the edge
xm8 bottom gate vin vssa sg13_lv_nmos w=0.3u l=0.5u   ; weak on purpose, the boost rises no faster than the top plate settles

* Turn-off. When pgate reaches vdda, xm4 lets go of a gate whose top plate is below about
* vdda + 0.4 V and xm14 drops that gate onto the bottom plate, so an input below about
* 0.7 V turns off at once. A higher input keeps its gate on the top plate until xm3 has
* taken the bottom plate below vdda - Vth, and xm3 is sized so that this ends at about
* the same time.
xm14 gate pgate bottom vssa sg13_lv_nmos w=8u l=0.25u   ; wide, so inputs around mid-scale with little drive on it turn off with the rest

* At turn-off xm3 pulls the bottom plate (and with it the gate) down before xm10 has drawn
* the middle node low, which keeps the cascode xm9 within the supply, so xm10 is kept
* weaker than xm3.

* turn-off stack
xm9 gate vdda mid vssa sg13_lv_nmos w=8u l=0.13u
xm10 mid trkb vssa vssa sg13_lv_nmos w=2u l=0.5u   ; 1 um2 on the sampling path
xm11 mid trkb vdda vdda sg13_lv_pmos w=2u l=0.13u
xcm mid vssa cap_cmim w=6u l=6u   ; damps the kick from trkb into the middle node
.ends
