* bootstrapped sampling switch
.subckt bootstrap_switch vin vout trk trkb vdda vssa

* main switch
xm1 vin gate vout vssa sg13_lv_nmos w=12u l=0.13u ng=4   ; 125 ohm at ss, -40 C, 1.08 V, 1.03 V input

* boot capacitor and its charge path
xcb top bottom cap_cmim w=20u l=20u   ; 600 fF, over ten times the gate load
xm2 top gate vdda top sg13_lv_pmos w=8u l=0.13u
xm3 bottom trkb vssa vssa sg13_lv_nmos w=4u l=0.25u   ; 1 um2 on the sampling path

* Bottom hold at track start. xm12 keeps the bottom plate at ground for about a
* nanosecond after trkb falls, so the gate charges to vdda first and the boot capacitor
* cannot pull the bottom plate below ground. The boost then follows the bottom plate up.
xr1 trkb release vssa rppd w=0.5u l=120u   ; 62 kohm, with xcr and xm12 about 1 ns, long enough at ss
xcr release vssa cap_cmim w=3u l=3u
xm12 bottom release vssa vssa sg13_lv_nmos w=4u l=0.13u

* gate precharge
xm13 vdda mid gate vssa sg13_lv_nmos w=2u l=0.13u

* gate drive
xm4 gate pgate top top sg13_lv_pmos w=12u l=0.13u   ; strong, so the gate follows the bottom plate down at turn-off
xm5 pgate trk bottom vssa sg13_lv_nmos w=0.5u l=0.13u   ; short, little charge kicked into pgate
xm6 pgate gate bottom vssa sg13_lv_nmos w=1u l=0.13u
xm7 pgate trk vdda vdda sg13_lv_pmos w=2u l=0.13u
xm8 bottom gate vin vssa sg13_lv_nmos w=0.3u l=0.5u   ; weak on purpose, the boost rises no faster than the top plate settles
xcp pgate bottom cap_cmim w=4u l=4u   ; pgate rides on the bottom plate through both edges

* At turn-off xm3 pulls the bottom plate (and with it the gate) down before xm10 has drawn
* the middle node low, which keeps the cascode xm9 within the supply, so xm10 is kept
* weaker than xm3.

* turn-off stack
xm9 gate vdda mid vssa sg13_lv_nmos w=8u l=0.13u
xm10 mid trkb vssa vssa sg13_lv_nmos w=2u l=0.5u   ; 1 um2 on the sampling path
xm11 mid trkb vdda vdda sg13_lv_pmos w=2u l=0.13u
xcm mid vssa cap_cmim w=6u l=6u   ; damps the kick from trkb into the middle node

* estimated wire and plate loads
xcw1 bottom vssa cparasitic c=15f
xcw2 gate vssa cparasitic c=5f
.ends
