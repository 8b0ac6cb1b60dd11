* Sampling front end: both channels' switches, the phase generator and the routes between them
.subckt frontend vinp vinn clk sel_a win_a sel_b win_b top_pa top_na top_pb top_nb hold_a hold_b vdda vssa

* phase generator
xphase clk sel_a win_a sel_b win_b trk_a trkb_a hold_a trk_b trkb_b hold_b vdda vssa phase_generator

* channel A switches
xswpa vinp top_pa trk_a trkb_a vdda vssa bootstrap_switch
xswna vinn top_na trk_a trkb_a vdda vssa bootstrap_switch

* channel B switches
xswpb vinp top_pb trk_b trkb_b vdda vssa bootstrap_switch
xswnb vinn top_nb trk_b trkb_b vdda vssa bootstrap_switch
.ends frontend
