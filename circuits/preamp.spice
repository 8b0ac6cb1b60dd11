* Comparator preamplifier
.subckt preamp inp inn en outp outn vdda vssa

* loads
xrp vdda outp vssa rppd w=1u l=60u   ; output common mode 0.69 to 0.73 V from ss to ff, because the drop tracks the reference resistor
xrn vdda outn vssa rppd w=1u l=60u
xcwp outp vssa cparasitic c=5f
xcwn outn vssa cparasitic c=5f

* input pair
xm1 outn inp tail vssa sg13_lv_nmos w=16u l=0.25u ng=4            ; low current density keeps the tail at 0.19 V at ss, -40 C
xm2 outp inn tail vssa sg13_lv_nmos w=16u l=0.25u ng=4

* tail, switched by en
* The tail is off while en is low, so the pair draws no input-dependent gate charge during track.
xm3 tail bias foot vssa sg13_lv_nmos w=8u l=0.5u ng=4              ; 4:1 mirror of the reference branch
xm4 foot en vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2               ; 8 to 16 mV drop when on

* reference branch
xrb vdda bias vssa rppd w=0.5u l=85u
xm5 bias bias dfoot vssa sg13_lv_nmos w=2u l=0.5u ng=1
xm6 dfoot vdda vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1            ; copies the tail switch drop into the mirror
.ends
