* One converter channel: DAC, drivers and comparator on the top plates that the front end samples
.subckt channel top_p top_n hold strobe
+ i_pa8 i_pb8 i_pa7 i_pb7 i_pa6 i_pb6 i_pa5 i_pb5 i_pa4 i_pb4 i_pa3 i_pb3 i_pa2 i_pb2 i_pa1 i_pb1 i_p0
+ i_na8 i_nb8 i_na7 i_nb7 i_na6 i_nb6 i_na5 i_nb5 i_na4 i_nb4 i_na3 i_nb3 i_na2 i_nb2 i_na1 i_nb1 i_n0
+ outp outn vref vdda vssa

* capacitor array and its drivers
xdac top_p top_n
+ pa8 pb8 pa7 pb7 pa6 pb6 pa5 pb5 pa4 pb4 pa3 pb3 pa2 pb2 pa1 pb1 p0 na8 nb8 na7 nb7 na6 nb6 na5 nb5
+ na4 nb4 na3 nb3 na2 nb2 na1 nb1 n0
+ vssa cdac
xdrv i_pa8 i_pb8 i_pa7 i_pb7 i_pa6 i_pb6 i_pa5 i_pb5 i_pa4 i_pb4 i_pa3 i_pb3 i_pa2 i_pb2 i_pa1 i_pb1 i_p0
+ i_na8 i_nb8 i_na7 i_nb7 i_na6 i_nb6 i_na5 i_nb5 i_na4 i_nb4 i_na3 i_nb3 i_na2 i_nb2 i_na1 i_nb1 i_n0
+ pa8 pb8 pa7 pb7 pa6 pb6 pa5 pb5 pa4 pb4 pa3 pb3 pa2 pb2 pa1 pb1 p0 na8 nb8 na7 nb7 na6 nb6 na5 nb5
+ na4 nb4 na3 nb3 na2 nb2 na1 nb1 n0
+ vref vssa dac_driver

* comparator
xcmp top_p top_n hold strobe outp outn vdda vssa comparator
.ends channel
