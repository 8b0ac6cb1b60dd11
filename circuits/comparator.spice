* Comparator: preamp, StrongARM latch and SR latch
.subckt comparator inp inn en strobe outp outn vdda vssa
xpre inp inn en prep pren vdda vssa preamp
xlatch prep pren strobe latp latn vdda vssa strongarm_latch
* latn falls when inp > inn, which sets q
xsr latn latp outp outn vdda vssa sr_latch
.ends
