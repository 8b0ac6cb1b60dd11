* NAND SR latch
.subckt sr_latch s_n r_n q qb vdda vssa

* q = nand(s_n, qb)
xm1 q s_n vdda vdda sg13_lv_pmos w=1u l=0.13u
xm2 q qb vdda vdda sg13_lv_pmos w=1u l=0.13u
xm3 q s_n mid1 vssa sg13_lv_nmos w=1u l=0.13u
xm4 mid1 qb vssa vssa sg13_lv_nmos w=1u l=0.13u

* qb = nand(r_n, q)
xm5 qb r_n vdda vdda sg13_lv_pmos w=1u l=0.13u
xm6 qb q vdda vdda sg13_lv_pmos w=1u l=0.13u
xm7 qb r_n mid2 vssa sg13_lv_nmos w=1u l=0.13u
xm8 mid2 q vssa vssa sg13_lv_nmos w=1u l=0.13u

xcwq q vssa cparasitic c=3f
xcwqb qb vssa cparasitic c=3f
.ends
