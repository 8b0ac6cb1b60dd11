* phase generator: sampling-edge delay, skew, non-overlap and power

* include
.include ../circuits/phase_generator.spice
.include ../circuits/bootstrap_switch.spice

* parameters
.param period=4.1667n
.param edge=50p
.param start=1n
.param lag=0.4n
.param frame=24*period

* supplies: the phase generator alone on vdda
vsupply supply 0 {vdd}
rsupply supply vdda 1
vswitch switch_supply 0 {vdd}
rswitch switch_supply vdds 1
vlogic logic_supply 0 {vdd}
rlogic logic_supply vddd 1
vref ref 0 {vref}

* clock through 50 ohm
vclk clk_src 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 50

* window and select from the sequencer, each through a kit buffer
* channel A counts from clock edge 1, channel B from edge 13
vwin_a win_a_src 0 pulse(0 {vdd} {start+period+lag} {edge} {edge} {3*period-edge} {frame})
vsel_a sel_a_src 0 pulse(0 {vdd} {start+3.5*period+lag} {edge} {edge} {period-edge} {frame})
vwin_b win_b_src 0 pulse(0 {vdd} {start+13*period+lag} {edge} {edge} {3*period-edge} {frame})
vsel_b sel_b_src 0 pulse(0 {vdd} {start+15.5*period+lag} {edge} {edge} {period-edge} {frame})
xbuf1 win_a win_a_src vddd 0 sg13g2_buf_1
xbuf2 sel_a sel_a_src vddd 0 sg13g2_buf_1
xbuf3 win_b win_b_src vddd 0 sg13g2_buf_1
xbuf4 sel_b sel_b_src vddd 0 sg13g2_buf_1

* DUT
xdut clk sel_a win_a sel_b win_b trk_a trkb_a hold_a trk_b trkb_b hold_b vdda 0 phase_generator

* track and hold wiring
xcw1 trk_a 0 cparasitic c=20f
xcw2 trkb_a 0 cparasitic c=20f
xcw3 trk_b 0 cparasitic c=20f
xcw4 trkb_b 0 cparasitic c=20f
xcw5 hold_a 0 cparasitic c=10f
xcw6 hold_b 0 cparasitic c=10f
xtail_a 0 hold_a 0 0 sg13_lv_nmos w=2u l=0.25u
xtail_b 0 hold_b 0 0 sg13_lv_nmos w=2u l=0.25u

* input at common mode
vin input_src 0 {vcm}
rin_ap input_src in_ap 50
rin_an input_src in_an 50
rin_bp input_src in_bp 50
rin_bn input_src in_bn 50

* switches with their top plates, p and n side of each channel
xswitch_ap in_ap plate_ap trk_a trkb_a vdds 0 bootstrap_switch
xswitch_an in_an plate_an trk_a trkb_a vdds 0 bootstrap_switch
xswitch_bp in_bp plate_bp trk_b trkb_b vdds 0 bootstrap_switch
xswitch_bn in_bn plate_bn trk_b trkb_b vdds 0 bootstrap_switch
xcap_ap plate_ap ref cap_cmim w=19u l=19.6u
xcap_ap2 plate_ap 0 cap_cmim w=19u l=19.6u
xcap_an plate_an ref cap_cmim w=19u l=19.6u
xcap_an2 plate_an 0 cap_cmim w=19u l=19.6u
xcap_bp plate_bp ref cap_cmim w=19u l=19.6u
xcap_bp2 plate_bp 0 cap_cmim w=19u l=19.6u
xcap_bn plate_bn ref cap_cmim w=19u l=19.6u
xcap_bn2 plate_bn 0 cap_cmim w=19u l=19.6u

.save v(clk) v(trkb_a) v(trkb_b) v(hold_a) v(hold_b) v(trk_a) v(trk_b) i(vsupply) v(supply)
+ v(xswitch_ap.gate) v(xswitch_bp.gate)

.tran 5p {start+25*period+1n}

.control
* The top plates float while the switches are off, so the slow corner's operating point needs a shunt.
option rshunt=1e12
run
let half = v(supply)[0]/2
let period = 4.1667e-9
let sample_a = 1e-9 + 4*period - 0.3e-9
let sample_b = 1e-9 + 16*period - 0.3e-9
let from = 1e-9 + period
let to = 1e-9 + 25*period
meas tran clock_a when v(clk)=$&half rise=1 td=$&sample_a
meas tran clock_b when v(clk)=$&half rise=1 td=$&sample_b
meas tran edge_a when v(trkb_a)=$&half rise=1 td=$&sample_a
meas tran edge_b when v(trkb_b)=$&half rise=1 td=$&sample_b
meas tran hold_rise_a when v(hold_a)=$&half rise=1 td=$&sample_a
meas tran hold_rise_b when v(hold_b)=$&half rise=1 td=$&sample_b
meas tran current avg i(vsupply) from=$&from to=$&to
let delay_a_ps = (edge_a - clock_a)*1e12
let delay_b_ps = (edge_b - clock_b)*1e12
let skew_ps = delay_a_ps - delay_b_ps
let nonoverlap_ps = min(hold_rise_a - edge_a, hold_rise_b - edge_b)*1e12
let power_uw = -current*v(supply)[0]*1e6
print delay_a_ps delay_b_ps skew_ps nonoverlap_ps power_uw
.endc
.end
