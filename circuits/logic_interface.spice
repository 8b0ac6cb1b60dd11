* Kit cells between the sequencer's outputs and one channel's analog inputs
.subckt logic_interface l_sel l_win l_strobe l_up8 l_up7 l_up6 l_up5 l_up4 l_up3 l_up2 l_up1 l_dn8 l_dn7 l_dn6 l_dn5 l_dn4
+ l_dn3 l_dn2 l_dn1 l_c0p l_c0n
+ outp outn
+ sel win strobe
+ i_pa8 i_pb8 i_pa7 i_pb7 i_pa6 i_pb6 i_pa5 i_pb5 i_pa4 i_pb4 i_pa3 i_pb3 i_pa2 i_pb2 i_pa1 i_pb1 i_p0
+ i_na8 i_nb8 i_na7 i_nb7 i_na6 i_nb6 i_na5 i_nb5 i_na4 i_nb4 i_na3 i_nb3 i_na2 i_nb2 i_na1 i_nb1 i_n0
+ dec vddd vssd

* phase generator controls
xsel sel l_sel vddd vssd sg13g2_buf_1
xwin win l_win vddd vssd sg13g2_buf_1
xstrobe strobe l_strobe vddd vssd sg13g2_buf_4     ; drives both latch clocks of the comparator

* DAC driver inputs. Each line drives the inverter of the half that takes its complement,
* and that inverter drives the other half, so the pair adds no stage to the line.
xdn8 i_nb8 l_dn8 vddd vssd sg13g2_inv_2
xdnb8 i_pa8 i_nb8 vddd vssd sg13g2_inv_2
xup8 i_pb8 l_up8 vddd vssd sg13g2_inv_2
xupb8 i_na8 i_pb8 vddd vssd sg13g2_inv_2
xdn7 i_nb7 l_dn7 vddd vssd sg13g2_inv_2
xdnb7 i_pa7 i_nb7 vddd vssd sg13g2_inv_2
xup7 i_pb7 l_up7 vddd vssd sg13g2_inv_2
xupb7 i_na7 i_pb7 vddd vssd sg13g2_inv_2
xdn6 i_nb6 l_dn6 vddd vssd sg13g2_inv_1
xdnb6 i_pa6 i_nb6 vddd vssd sg13g2_inv_1
xup6 i_pb6 l_up6 vddd vssd sg13g2_inv_1
xupb6 i_na6 i_pb6 vddd vssd sg13g2_inv_1
xdn5 i_nb5 l_dn5 vddd vssd sg13g2_inv_1
xdnb5 i_pa5 i_nb5 vddd vssd sg13g2_inv_1
xup5 i_pb5 l_up5 vddd vssd sg13g2_inv_1
xupb5 i_na5 i_pb5 vddd vssd sg13g2_inv_1
xdn4 i_nb4 l_dn4 vddd vssd sg13g2_inv_1
xdnb4 i_pa4 i_nb4 vddd vssd sg13g2_inv_1
xup4 i_pb4 l_up4 vddd vssd sg13g2_inv_1
xupb4 i_na4 i_pb4 vddd vssd sg13g2_inv_1
xdn3 i_nb3 l_dn3 vddd vssd sg13g2_inv_1
xdnb3 i_pa3 i_nb3 vddd vssd sg13g2_inv_1
xup3 i_pb3 l_up3 vddd vssd sg13g2_inv_1
xupb3 i_na3 i_pb3 vddd vssd sg13g2_inv_1
xdn2 i_nb2 l_dn2 vddd vssd sg13g2_inv_1
xdnb2 i_pa2 i_nb2 vddd vssd sg13g2_inv_1
xup2 i_pb2 l_up2 vddd vssd sg13g2_inv_1
xupb2 i_na2 i_pb2 vddd vssd sg13g2_inv_1
xdn1 i_nb1 l_dn1 vddd vssd sg13g2_inv_1
xdnb1 i_pa1 i_nb1 vddd vssd sg13g2_inv_1
xup1 i_pb1 l_up1 vddd vssd sg13g2_inv_1
xupb1 i_na1 i_pb1 vddd vssd sg13g2_inv_1
xc0p i_p0 l_c0p vddd vssd sg13g2_buf_1
xc0n i_n0 l_c0n vddd vssd sg13g2_buf_1

* decision back to the sequencer; outn gets the same load
xdec dec outp vddd vssd sg13g2_buf_1
xdecn decn outn vddd vssd sg13g2_buf_1
.ends logic_interface
