* Yucta: two interleaved SAR channels, their phase generator and the reference decoupling
.subckt yucta vinp vinn clk vref
+ sel_a win_a strobe_a
+ i_a_pa8 i_a_pb8 i_a_pa7 i_a_pb7 i_a_pa6 i_a_pb6 i_a_pa5 i_a_pb5 i_a_pa4 i_a_pb4 i_a_pa3 i_a_pb3
+ i_a_pa2 i_a_pb2 i_a_pa1 i_a_pb1 i_a_p0 i_a_na8 i_a_nb8 i_a_na7 i_a_nb7 i_a_na6 i_a_nb6 i_a_na5
+ i_a_nb5 i_a_na4 i_a_nb4 i_a_na3 i_a_nb3 i_a_na2 i_a_nb2 i_a_na1 i_a_nb1 i_a_n0
+ outp_a outn_a
+ sel_b win_b strobe_b
+ i_b_pa8 i_b_pb8 i_b_pa7 i_b_pb7 i_b_pa6 i_b_pb6 i_b_pa5 i_b_pb5 i_b_pa4 i_b_pb4 i_b_pa3 i_b_pb3
+ i_b_pa2 i_b_pb2 i_b_pa1 i_b_pb1 i_b_p0 i_b_na8 i_b_nb8 i_b_na7 i_b_nb7 i_b_na6 i_b_nb6 i_b_na5
+ i_b_nb5 i_b_na4 i_b_nb4 i_b_na3 i_b_nb3 i_b_na2 i_b_nb2 i_b_na1 i_b_nb1 i_b_n0
+ outp_b outn_b vdda vssa

* sampling front end
xfront vinp vinn clk sel_a win_a sel_b win_b top_pa top_na top_pb top_nb hold_a hold_b vdda vssa frontend

* channels
xcha top_pa top_na hold_a strobe_a
+ i_a_pa8 i_a_pb8 i_a_pa7 i_a_pb7 i_a_pa6 i_a_pb6 i_a_pa5 i_a_pb5 i_a_pa4 i_a_pb4 i_a_pa3 i_a_pb3
+ i_a_pa2 i_a_pb2 i_a_pa1 i_a_pb1 i_a_p0 i_a_na8 i_a_nb8 i_a_na7 i_a_nb7 i_a_na6 i_a_nb6 i_a_na5
+ i_a_nb5 i_a_na4 i_a_nb4 i_a_na3 i_a_nb3 i_a_na2 i_a_nb2 i_a_na1 i_a_nb1 i_a_n0
+ outp_a outn_a vref vdda vssa channel
xchb top_pb top_nb hold_b strobe_b
+ i_b_pa8 i_b_pb8 i_b_pa7 i_b_pb7 i_b_pa6 i_b_pb6 i_b_pa5 i_b_pb5 i_b_pa4 i_b_pb4 i_b_pa3 i_b_pb3
+ i_b_pa2 i_b_pb2 i_b_pa1 i_b_pb1 i_b_p0 i_b_na8 i_b_nb8 i_b_na7 i_b_nb7 i_b_na6 i_b_nb6 i_b_na5
+ i_b_nb5 i_b_na4 i_b_nb4 i_b_na3 i_b_nb3 i_b_na2 i_b_nb2 i_b_na1 i_b_nb1 i_b_n0
+ outp_b outn_b vref vdda vssa channel

* estimated wire loads outside the drawn front end
xwclk clk vssa cparasitic c=30f        ; pad to the clock receiver
xwinp vinp vssa cparasitic c=40f       ; input pads to the front end
xwinn vinn vssa cparasitic c=40f

* Reference decoupling: 25 pF nominal keeps 20 pF at the bcs corner, so the 0.44 pC of a DAC
* returning to rest recovers through the 10 ohm feed in about 0.2 ns.
xcref vref vssa cap_cmim w=75u l=75u m=3
.ends yucta
