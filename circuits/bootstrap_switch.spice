* bootstrapped sampling switch
.subckt bootstrap_switch vin vout trk trkb vdda vssa

* main switch
xm1 vin gate vout vssa sg13_lv_nmos w=12u l=0.13u ng=4   ; 122 ohm at ss, -40 C, 1.08 V, 1.03 V input

* boot capacitor and its charge path
xcb top bottom cap_cmim w=20u l=20u   ; 600 fF, over ten times the gate load
xm2 top gate vdda top sg13_lv_pmos w=8u l=0.13u   ; refills the top from vdda while the gate first rises, so the bottom sags less
xm3 bottom trkb vssa vssa sg13_lv_nmos w=4u l=0.25u   ; 1 um2 on the sampling path

* gate drive
xm4 gate pgate top top sg13_lv_pmos w=8u l=0.13u   ; strong, so the gate follows the bottom plate down at turn-off
xm5 pgate trk bottom vssa sg13_lv_nmos w=0.5u l=1u   ; weak start slows the first gate rise
xm6 pgate gate bottom vssa sg13_lv_nmos w=1u l=0.13u
xm7 pgate trk vdda vdda sg13_lv_pmos w=1u l=0.13u
xm8 bottom gate vin vssa sg13_lv_nmos w=0.3u l=0.5u   ; weak on purpose, see below

* The bottom plate follows the input only slowly through xm8, so the boosted gate rises no faster
* than the top plate settles after a full-scale change. At turn-off xm3 pulls the bottom plate
* (and with it the gate) down before xm10 has drawn the middle node low, which keeps the cascode
* xm9 within the supply, so xm10 is kept weaker than xm3.

* turn-off stack
xm9 gate vdda mid vssa sg13_lv_nmos w=8u l=0.13u
xm10 mid trkb vssa vssa sg13_lv_nmos w=2u l=0.5u   ; 1 um2 on the sampling path
xm11 mid trkb vdda vdda sg13_lv_pmos w=1u l=0.13u

* estimated wire and plate loads
xcw1 bottom vssa cparasitic c=15f
xcw2 gate vssa cparasitic c=5f
.ends
