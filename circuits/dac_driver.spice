* Bottom-plate drivers of one channel, supplied from the reference
.subckt dac_driver i_pa8 i_pb8 i_pa7 i_pb7 i_pa6 i_pb6 i_pa5 i_pb5 i_pa4 i_pb4 i_pa3 i_pb3 i_pa2 i_pb2 i_pa1 i_pb1 i_p0
+ i_na8 i_nb8 i_na7 i_nb7 i_na6 i_nb6 i_na5 i_nb5 i_na4 i_nb4 i_na3 i_nb3 i_na2 i_nb2 i_na1 i_nb1 i_n0
+ pa8 pb8 pa7 pb7 pa6 pb6 pa5 pb5 pa4 pb4 pa3 pb3 pa2 pb2 pa1 pb1 p0
+ na8 nb8 na7 nb7 na6 nb6 na5 nb5 na4 nb4 na3 nb3 na2 nb2 na1 nb1 n0 vref vssa

* Inputs swing to vdd, above the 0.8 V source of each PMOS, so a high input holds it off.
* Widths follow the load down to the minimum, and the n-wells sit on vref.

* p side
xmp_pa8 pa8 i_pa8 vref vref sg13_lv_pmos w=6u l=0.13u ng=3   ; only 0.8 V of gate drive: top plates within 0.1 LSB 1.9 ns after the control edge at ss, -40 C
xmn_pa8 pa8 i_pa8 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1   ; full vdd on the gate, so a sixth of the PMOS width keeps pace
xmp_pb8 pb8 i_pb8 vref vref sg13_lv_pmos w=6u l=0.13u ng=3
xmn_pb8 pb8 i_pb8 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xmp_pa7 pa7 i_pa7 vref vref sg13_lv_pmos w=3u l=0.13u ng=2
xmn_pa7 pa7 i_pa7 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp_pb7 pb7 i_pb7 vref vref sg13_lv_pmos w=3u l=0.13u ng=2
xmn_pb7 pb7 i_pb7 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp_pa6 pa6 i_pa6 vref vref sg13_lv_pmos w=1.5u l=0.13u ng=1
xmn_pa6 pa6 i_pa6 vssa vssa sg13_lv_nmos w=0.25u l=0.13u ng=1
xmp_pb6 pb6 i_pb6 vref vref sg13_lv_pmos w=1.5u l=0.13u ng=1
xmn_pb6 pb6 i_pb6 vssa vssa sg13_lv_nmos w=0.25u l=0.13u ng=1
xmp_pa5 pa5 i_pa5 vref vref sg13_lv_pmos w=0.75u l=0.13u ng=1   ; width halves with each bit
xmn_pa5 pa5 i_pa5 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_pb5 pb5 i_pb5 vref vref sg13_lv_pmos w=0.75u l=0.13u ng=1
xmn_pb5 pb5 i_pb5 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_pa4 pa4 i_pa4 vref vref sg13_lv_pmos w=0.4u l=0.13u ng=1
xmn_pa4 pa4 i_pa4 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_pb4 pb4 i_pb4 vref vref sg13_lv_pmos w=0.4u l=0.13u ng=1
xmn_pb4 pb4 i_pb4 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_pa3 pa3 i_pa3 vref vref sg13_lv_pmos w=0.2u l=0.13u ng=1
xmn_pa3 pa3 i_pa3 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_pb3 pb3 i_pb3 vref vref sg13_lv_pmos w=0.2u l=0.13u ng=1
xmn_pb3 pb3 i_pb3 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_pa2 pa2 i_pa2 vref vref sg13_lv_pmos w=0.15u l=0.13u ng=1   ; minimum width from here down
xmn_pa2 pa2 i_pa2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_pb2 pb2 i_pb2 vref vref sg13_lv_pmos w=0.15u l=0.13u ng=1
xmn_pb2 pb2 i_pb2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_pa1 pa1 i_pa1 vref vref sg13_lv_pmos w=0.15u l=0.13u ng=1
xmn_pa1 pa1 i_pa1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_pb1 pb1 i_pb1 vref vref sg13_lv_pmos w=0.15u l=0.13u ng=1
xmn_pb1 pb1 i_pb1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_p0 p0 i_p0 vref vref sg13_lv_pmos w=0.15u l=0.13u ng=1
xmn_p0 p0 i_p0 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1

* n side
xmp_na8 na8 i_na8 vref vref sg13_lv_pmos w=6u l=0.13u ng=3
xmn_na8 na8 i_na8 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xmp_nb8 nb8 i_nb8 vref vref sg13_lv_pmos w=6u l=0.13u ng=3
xmn_nb8 nb8 i_nb8 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1
xmp_na7 na7 i_na7 vref vref sg13_lv_pmos w=3u l=0.13u ng=2
xmn_na7 na7 i_na7 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp_nb7 nb7 i_nb7 vref vref sg13_lv_pmos w=3u l=0.13u ng=2
xmn_nb7 nb7 i_nb7 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp_na6 na6 i_na6 vref vref sg13_lv_pmos w=1.5u l=0.13u ng=1
xmn_na6 na6 i_na6 vssa vssa sg13_lv_nmos w=0.25u l=0.13u ng=1
xmp_nb6 nb6 i_nb6 vref vref sg13_lv_pmos w=1.5u l=0.13u ng=1
xmn_nb6 nb6 i_nb6 vssa vssa sg13_lv_nmos w=0.25u l=0.13u ng=1
xmp_na5 na5 i_na5 vref vref sg13_lv_pmos w=0.75u l=0.13u ng=1
xmn_na5 na5 i_na5 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_nb5 nb5 i_nb5 vref vref sg13_lv_pmos w=0.75u l=0.13u ng=1
xmn_nb5 nb5 i_nb5 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_na4 na4 i_na4 vref vref sg13_lv_pmos w=0.4u l=0.13u ng=1
xmn_na4 na4 i_na4 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_nb4 nb4 i_nb4 vref vref sg13_lv_pmos w=0.4u l=0.13u ng=1
xmn_nb4 nb4 i_nb4 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_na3 na3 i_na3 vref vref sg13_lv_pmos w=0.2u l=0.13u ng=1
xmn_na3 na3 i_na3 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_nb3 nb3 i_nb3 vref vref sg13_lv_pmos w=0.2u l=0.13u ng=1
xmn_nb3 nb3 i_nb3 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_na2 na2 i_na2 vref vref sg13_lv_pmos w=0.15u l=0.13u ng=1
xmn_na2 na2 i_na2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_nb2 nb2 i_nb2 vref vref sg13_lv_pmos w=0.15u l=0.13u ng=1
xmn_nb2 nb2 i_nb2 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_na1 na1 i_na1 vref vref sg13_lv_pmos w=0.15u l=0.13u ng=1
xmn_na1 na1 i_na1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_nb1 nb1 i_nb1 vref vref sg13_lv_pmos w=0.15u l=0.13u ng=1
xmn_nb1 nb1 i_nb1 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
xmp_n0 n0 i_n0 vref vref sg13_lv_pmos w=0.15u l=0.13u ng=1
xmn_n0 n0 i_n0 vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends
