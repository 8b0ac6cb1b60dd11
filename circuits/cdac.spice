* Split binary capacitor array, both sides of one channel
.subckt cdac top_p top_n pa8 pb8 pa7 pb7 pa6 pb6 pa5 pb5 pa4 pb4 pa3 pb3 pa2 pb2 pa1 pb1 p0
+ na8 nb8 na7 nb7 na6 nb6 na5 nb5 na4 nb4 na3 nb3 na2 nb2 na1 nb1 n0 vssa

* p side, halves of C8 to C5 from tiles
xtpa8_0 top_p pa8 cdac_tile16
xtpa8_1 top_p pa8 cdac_tile16
xtpa8_2 top_p pa8 cdac_tile16
xtpa8_3 top_p pa8 cdac_tile16
xtpa8_4 top_p pa8 cdac_tile16
xtpa8_5 top_p pa8 cdac_tile16
xtpa8_6 top_p pa8 cdac_tile16
xtpa8_7 top_p pa8 cdac_tile16
xtpb8_0 top_p pb8 cdac_tile16
xtpb8_1 top_p pb8 cdac_tile16
xtpb8_2 top_p pb8 cdac_tile16
xtpb8_3 top_p pb8 cdac_tile16
xtpb8_4 top_p pb8 cdac_tile16
xtpb8_5 top_p pb8 cdac_tile16
xtpb8_6 top_p pb8 cdac_tile16
xtpb8_7 top_p pb8 cdac_tile16
xtpa7_0 top_p pa7 cdac_tile16
xtpa7_1 top_p pa7 cdac_tile16
xtpa7_2 top_p pa7 cdac_tile16
xtpa7_3 top_p pa7 cdac_tile16
xtpb7_0 top_p pb7 cdac_tile16
xtpb7_1 top_p pb7 cdac_tile16
xtpb7_2 top_p pb7 cdac_tile16
xtpb7_3 top_p pb7 cdac_tile16
xtpa6_0 top_p pa6 cdac_tile16
xtpa6_1 top_p pa6 cdac_tile16
xtpb6_0 top_p pb6 cdac_tile16
xtpb6_1 top_p pb6 cdac_tile16
xtpa5_0 top_p pa5 cdac_tile16
xtpb5_0 top_p pb5 cdac_tile16

* p side, halves of C4 to C1 and C0 unit by unit
xcpa4_0 top_p pa4 cap_cmim w=1.15u l=1.15u
xcpa4_1 top_p pa4 cap_cmim w=1.15u l=1.15u
xcpa4_2 top_p pa4 cap_cmim w=1.15u l=1.15u
xcpa4_3 top_p pa4 cap_cmim w=1.15u l=1.15u
xcpa4_4 top_p pa4 cap_cmim w=1.15u l=1.15u
xcpa4_5 top_p pa4 cap_cmim w=1.15u l=1.15u
xcpa4_6 top_p pa4 cap_cmim w=1.15u l=1.15u
xcpa4_7 top_p pa4 cap_cmim w=1.15u l=1.15u
xcpb4_0 top_p pb4 cap_cmim w=1.15u l=1.15u
xcpb4_1 top_p pb4 cap_cmim w=1.15u l=1.15u
xcpb4_2 top_p pb4 cap_cmim w=1.15u l=1.15u
xcpb4_3 top_p pb4 cap_cmim w=1.15u l=1.15u
xcpb4_4 top_p pb4 cap_cmim w=1.15u l=1.15u
xcpb4_5 top_p pb4 cap_cmim w=1.15u l=1.15u
xcpb4_6 top_p pb4 cap_cmim w=1.15u l=1.15u
xcpb4_7 top_p pb4 cap_cmim w=1.15u l=1.15u
xcpa3_0 top_p pa3 cap_cmim w=1.15u l=1.15u
xcpa3_1 top_p pa3 cap_cmim w=1.15u l=1.15u
xcpa3_2 top_p pa3 cap_cmim w=1.15u l=1.15u
xcpa3_3 top_p pa3 cap_cmim w=1.15u l=1.15u
xcpb3_0 top_p pb3 cap_cmim w=1.15u l=1.15u
xcpb3_1 top_p pb3 cap_cmim w=1.15u l=1.15u
xcpb3_2 top_p pb3 cap_cmim w=1.15u l=1.15u
xcpb3_3 top_p pb3 cap_cmim w=1.15u l=1.15u
xcpa2_0 top_p pa2 cap_cmim w=1.15u l=1.15u
xcpa2_1 top_p pa2 cap_cmim w=1.15u l=1.15u
xcpb2_0 top_p pb2 cap_cmim w=1.15u l=1.15u
xcpb2_1 top_p pb2 cap_cmim w=1.15u l=1.15u
xcpa1_0 top_p pa1 cap_cmim w=1.15u l=1.15u
xcpb1_0 top_p pb1 cap_cmim w=1.15u l=1.15u
xcp0 top_p p0 cap_cmim w=1.15u l=1.15u
xcpdummy top_p vssa cap_cmim w=1.15u l=1.15u   ; completes 512 units, bottom fixed on vssa

* n side, halves of C8 to C5 from tiles
xtna8_0 top_n na8 cdac_tile16
xtna8_1 top_n na8 cdac_tile16
xtna8_2 top_n na8 cdac_tile16
xtna8_3 top_n na8 cdac_tile16
xtna8_4 top_n na8 cdac_tile16
xtna8_5 top_n na8 cdac_tile16
xtna8_6 top_n na8 cdac_tile16
xtna8_7 top_n na8 cdac_tile16
xtnb8_0 top_n nb8 cdac_tile16
xtnb8_1 top_n nb8 cdac_tile16
xtnb8_2 top_n nb8 cdac_tile16
xtnb8_3 top_n nb8 cdac_tile16
xtnb8_4 top_n nb8 cdac_tile16
xtnb8_5 top_n nb8 cdac_tile16
xtnb8_6 top_n nb8 cdac_tile16
xtnb8_7 top_n nb8 cdac_tile16
xtna7_0 top_n na7 cdac_tile16
xtna7_1 top_n na7 cdac_tile16
xtna7_2 top_n na7 cdac_tile16
xtna7_3 top_n na7 cdac_tile16
xtnb7_0 top_n nb7 cdac_tile16
xtnb7_1 top_n nb7 cdac_tile16
xtnb7_2 top_n nb7 cdac_tile16
xtnb7_3 top_n nb7 cdac_tile16
xtna6_0 top_n na6 cdac_tile16
xtna6_1 top_n na6 cdac_tile16
xtnb6_0 top_n nb6 cdac_tile16
xtnb6_1 top_n nb6 cdac_tile16
xtna5_0 top_n na5 cdac_tile16
xtnb5_0 top_n nb5 cdac_tile16

* n side, halves of C4 to C1 and C0 unit by unit
xcna4_0 top_n na4 cap_cmim w=1.15u l=1.15u
xcna4_1 top_n na4 cap_cmim w=1.15u l=1.15u
xcna4_2 top_n na4 cap_cmim w=1.15u l=1.15u
xcna4_3 top_n na4 cap_cmim w=1.15u l=1.15u
xcna4_4 top_n na4 cap_cmim w=1.15u l=1.15u
xcna4_5 top_n na4 cap_cmim w=1.15u l=1.15u
xcna4_6 top_n na4 cap_cmim w=1.15u l=1.15u
xcna4_7 top_n na4 cap_cmim w=1.15u l=1.15u
xcnb4_0 top_n nb4 cap_cmim w=1.15u l=1.15u
xcnb4_1 top_n nb4 cap_cmim w=1.15u l=1.15u
xcnb4_2 top_n nb4 cap_cmim w=1.15u l=1.15u
xcnb4_3 top_n nb4 cap_cmim w=1.15u l=1.15u
xcnb4_4 top_n nb4 cap_cmim w=1.15u l=1.15u
xcnb4_5 top_n nb4 cap_cmim w=1.15u l=1.15u
xcnb4_6 top_n nb4 cap_cmim w=1.15u l=1.15u
xcnb4_7 top_n nb4 cap_cmim w=1.15u l=1.15u
xcna3_0 top_n na3 cap_cmim w=1.15u l=1.15u
xcna3_1 top_n na3 cap_cmim w=1.15u l=1.15u
xcna3_2 top_n na3 cap_cmim w=1.15u l=1.15u
xcna3_3 top_n na3 cap_cmim w=1.15u l=1.15u
xcnb3_0 top_n nb3 cap_cmim w=1.15u l=1.15u
xcnb3_1 top_n nb3 cap_cmim w=1.15u l=1.15u
xcnb3_2 top_n nb3 cap_cmim w=1.15u l=1.15u
xcnb3_3 top_n nb3 cap_cmim w=1.15u l=1.15u
xcna2_0 top_n na2 cap_cmim w=1.15u l=1.15u
xcna2_1 top_n na2 cap_cmim w=1.15u l=1.15u
xcnb2_0 top_n nb2 cap_cmim w=1.15u l=1.15u
xcnb2_1 top_n nb2 cap_cmim w=1.15u l=1.15u
xcna1_0 top_n na1 cap_cmim w=1.15u l=1.15u
xcnb1_0 top_n nb1 cap_cmim w=1.15u l=1.15u
xcn0 top_n n0 cap_cmim w=1.15u l=1.15u
xcndummy top_n vssa cap_cmim w=1.15u l=1.15u

* top-plate wiring to the switch and preamplifier
* Switch and preamplifier add their own capacitance, and all of it must stay under 4.5% of the array.
xcwtop_p top_p vssa cparasitic c=25f   ; estimate until the array is drawn
xcwtop_n top_n vssa cparasitic c=25f

* bottom-plate wiring, estimated at 0.1 fF a unit plus the run to the driver
xcwpa8 pa8 vssa cparasitic c=15f
xcwpb8 pb8 vssa cparasitic c=15f
xcwpa7 pa7 vssa cparasitic c=8f
xcwpb7 pb7 vssa cparasitic c=8f
xcwpa6 pa6 vssa cparasitic c=5f
xcwpb6 pb6 vssa cparasitic c=5f
xcwpa5 pa5 vssa cparasitic c=3f
xcwpb5 pb5 vssa cparasitic c=3f
xcwpa4 pa4 vssa cparasitic c=2f
xcwpb4 pb4 vssa cparasitic c=2f
xcwpa3 pa3 vssa cparasitic c=2f
xcwpb3 pb3 vssa cparasitic c=2f
xcwpa2 pa2 vssa cparasitic c=2f
xcwpb2 pb2 vssa cparasitic c=2f
xcwpa1 pa1 vssa cparasitic c=2f
xcwpb1 pb1 vssa cparasitic c=2f
xcwp0 p0 vssa cparasitic c=2f
xcwna8 na8 vssa cparasitic c=15f
xcwnb8 nb8 vssa cparasitic c=15f
xcwna7 na7 vssa cparasitic c=8f
xcwnb7 nb7 vssa cparasitic c=8f
xcwna6 na6 vssa cparasitic c=5f
xcwnb6 nb6 vssa cparasitic c=5f
xcwna5 na5 vssa cparasitic c=3f
xcwnb5 nb5 vssa cparasitic c=3f
xcwna4 na4 vssa cparasitic c=2f
xcwnb4 nb4 vssa cparasitic c=2f
xcwna3 na3 vssa cparasitic c=2f
xcwnb3 nb3 vssa cparasitic c=2f
xcwna2 na2 vssa cparasitic c=2f
xcwnb2 nb2 vssa cparasitic c=2f
xcwna1 na1 vssa cparasitic c=2f
xcwnb1 nb1 vssa cparasitic c=2f
xcwn0 n0 vssa cparasitic c=2f
.ends
