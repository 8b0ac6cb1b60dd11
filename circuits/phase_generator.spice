* sampling phase generator for both channels
.subckt phase_generator clk sel_a win_a sel_b win_b trk_a trkb_a hold_a trk_b trkb_b hold_b vdda vssa

* clock receiver
xn0 clock_bar clk vssa vssa sg13_lv_nmos w=7.7u l=0.13u   ; 1 um2 path devices, because the 2 nm length mismatch does not shrink with width
xp0 clock_bar clk vdda vdda sg13_lv_pmos w=7.7u l=0.13u
xn00 clock clock_bar vssa vssa sg13_lv_nmos w=7.7u l=0.13u
xp00 clock clock_bar vdda vdda sg13_lv_pmos w=7.7u l=0.13u

* channel A: select gate
xn1a gated_a clock vselect_a vssa sg13_lv_nmos w=7.7u l=0.13u
xn2a vselect_a sel_a vssa vssa sg13_lv_nmos w=7.7u l=0.13u
xp1a gated_a clock vdda vdda sg13_lv_pmos w=2u l=0.5u   ; slow rise at the clock's fall in hold, so xp3a lets go of trkb_a without a kick
xp2a gated_a sel_a vdda vdda sg13_lv_pmos w=2u l=0.13u

* channel A: window gate, drives the sampling edge
* The clocked device sits at the ground end of the stack, so gated_a does not couple
* into trkb_a through it while win_a is low in hold.
xn3a vwindow_a gated_a vssa vssa sg13_lv_nmos w=4u l=0.26u
xn4a trkb_a win_a vwindow_a vssa sg13_lv_nmos w=2u l=0.13u
xp3a trkb_a gated_a vdda vdda sg13_lv_pmos w=12u l=0.13u   ; sets the sampling edge into both switches
xp4a trkb_a win_a vdda vdda sg13_lv_pmos w=1u l=0.13u   ; small, so the window edge couples little into trkb
xk1a trkb_a trk_a vdda vdda sg13_lv_pmos w=1u l=0.13u   ; keeper through hold, weak against the stack at track start

* channel A: track phase
xn5a trk_a trkb_a vssa vssa sg13_lv_nmos w=2u l=0.13u
xp5a trk_a trkb_a vdda vdda sg13_lv_pmos w=3u l=0.13u
xcta trk_a vssa cap_cmim w=6u l=6u   ; damps the kick from trkb_a into trk_a at the sampling edge

* channel A: hold delay
xn6a delay1_a trk_a vssa vssa sg13_lv_nmos w=2u l=0.3u   ; 2 um drives the 15 to 20 fF of drawn wire on each node of the chain
xp6a delay1_a trk_a vdda vdda sg13_lv_pmos w=2u l=0.3u
xn7a delay2_a delay1_a vssa vssa sg13_lv_nmos w=2u l=0.3u
xp7a delay2_a delay1_a vdda vdda sg13_lv_pmos w=2u l=0.3u
xn8a delay3_a delay2_a vssa vssa sg13_lv_nmos w=2u l=0.3u
xp8a delay3_a delay2_a vdda vdda sg13_lv_pmos w=2u l=0.3u
xn9a delay4_a delay3_a vssa vssa sg13_lv_nmos w=2u l=0.3u
xp9a delay4_a delay3_a vdda vdda sg13_lv_pmos w=2u l=0.3u

* channel A: hold phase
xn10a hold_a trk_a vssa vssa sg13_lv_nmos w=1u l=0.13u
xn11a hold_a delay4_a vssa vssa sg13_lv_nmos w=1u l=0.13u
xp10a vhold_a trk_a vdda vdda sg13_lv_pmos w=2u l=0.13u
xp11a hold_a delay4_a vhold_a vdda sg13_lv_pmos w=2u l=0.13u

* channel B: select gate
xn1b gated_b clock vselect_b vssa sg13_lv_nmos w=7.7u l=0.13u
xn2b vselect_b sel_b vssa vssa sg13_lv_nmos w=7.7u l=0.13u
xp1b gated_b clock vdda vdda sg13_lv_pmos w=2u l=0.5u   ; slow rise at the clock's fall in hold, so xp3b lets go of trkb_b without a kick
xp2b gated_b sel_b vdda vdda sg13_lv_pmos w=2u l=0.13u

* channel B: window gate, drives the sampling edge
* The clocked device sits at the ground end of the stack, so gated_b does not couple
* into trkb_b through it while win_b is low in hold.
xn3b vwindow_b gated_b vssa vssa sg13_lv_nmos w=4u l=0.26u
xn4b trkb_b win_b vwindow_b vssa sg13_lv_nmos w=2u l=0.13u
xp3b trkb_b gated_b vdda vdda sg13_lv_pmos w=12u l=0.13u   ; sets the sampling edge into both switches
xp4b trkb_b win_b vdda vdda sg13_lv_pmos w=1u l=0.13u   ; small, so the window edge couples little into trkb
xk1b trkb_b trk_b vdda vdda sg13_lv_pmos w=1u l=0.13u   ; keeper through hold, weak against the stack at track start

* channel B: track phase
xn5b trk_b trkb_b vssa vssa sg13_lv_nmos w=2u l=0.13u
xp5b trk_b trkb_b vdda vdda sg13_lv_pmos w=3u l=0.13u
xctb trk_b vssa cap_cmim w=6u l=6u   ; damps the kick from trkb_b into trk_b at the sampling edge

* channel B: hold delay
xn6b delay1_b trk_b vssa vssa sg13_lv_nmos w=2u l=0.3u   ; 2 um drives the 15 to 20 fF of drawn wire on each node of the chain
xp6b delay1_b trk_b vdda vdda sg13_lv_pmos w=2u l=0.3u
xn7b delay2_b delay1_b vssa vssa sg13_lv_nmos w=2u l=0.3u
xp7b delay2_b delay1_b vdda vdda sg13_lv_pmos w=2u l=0.3u
xn8b delay3_b delay2_b vssa vssa sg13_lv_nmos w=2u l=0.3u
xp8b delay3_b delay2_b vdda vdda sg13_lv_pmos w=2u l=0.3u
xn9b delay4_b delay3_b vssa vssa sg13_lv_nmos w=2u l=0.3u
xp9b delay4_b delay3_b vdda vdda sg13_lv_pmos w=2u l=0.3u

* channel B: hold phase
xn10b hold_b trk_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xn11b hold_b delay4_b vssa vssa sg13_lv_nmos w=1u l=0.13u
xp10b vhold_b trk_b vdda vdda sg13_lv_pmos w=2u l=0.13u
xp11b hold_b delay4_b vhold_b vdda sg13_lv_pmos w=2u l=0.13u
.ends
