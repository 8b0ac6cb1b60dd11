* StrongARM latch with buffered outputs
.subckt strongarm_latch inp inn clk outp outn vdda vssa

* clocked tail
xm0 foot clk vssa vssa sg13_lv_nmos w=5u l=0.13u ng=2

* input pair
xm1 nodem inp foot vssa sg13_lv_nmos w=6u l=0.15u ng=2      ; offset divided by the preamp gain stays near 1 mV sigma
xm2 nodep inn foot vssa sg13_lv_nmos w=6u l=0.15u ng=2

* cross-coupled pair
xm3 latchn latchp nodem vssa sg13_lv_nmos w=1.5u l=0.13u
xm4 latchp latchn nodep vssa sg13_lv_nmos w=1.5u l=0.13u
xm5 latchn latchp vdda vdda sg13_lv_pmos w=1.5u l=0.13u
xm6 latchp latchn vdda vdda sg13_lv_pmos w=1.5u l=0.13u

* precharge
xm7 latchn clk vdda vdda sg13_lv_pmos w=1u l=0.13u
xm8 latchp clk vdda vdda sg13_lv_pmos w=1u l=0.13u
xm9 nodem clk vdda vdda sg13_lv_pmos w=1u l=0.13u
xm10 nodep clk vdda vdda sg13_lv_pmos w=1u l=0.13u

* output buffers
* The latch nodes drive matched inverters and never the SR latch itself. A NAND
* input's capacitance depends on the held state and gave several mV of hysteresis.
xm11 midn latchn vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xm12 midn latchn vdda vdda sg13_lv_pmos w=1u l=0.13u
xm13 midp latchp vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xm14 midp latchp vdda vdda sg13_lv_pmos w=1u l=0.13u
xm15 outn midn vssa vssa sg13_lv_nmos w=1u l=0.13u
xm16 outn midn vdda vdda sg13_lv_pmos w=2u l=0.13u
xm17 outp midp vssa vssa sg13_lv_nmos w=1u l=0.13u
xm18 outp midp vdda vdda sg13_lv_pmos w=2u l=0.13u

xcwp outp vssa cparasitic c=3f
xcwn outn vssa cparasitic c=3f
.ends
