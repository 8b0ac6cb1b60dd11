Yucta convert: the whole converter on a slow ramp, first eight valid words

* include
.include converter.inc

* parameters
.param off_a = 0
.param off_b = 0
.param first = {3*tclk}                 ; channel A's first sampling edge
.param span = {350e-9}                  ; from the first to the eighth sampling edge
.param vlow = -0.70
.param vhigh = 0.70
.param tstop = {first + span + 87.5e-9 + 10e-9}

* input: a ramp inside +-0.72 V from A's first sample to the eighth, then held
vinp_src inp_src 0 pwl(0 {vcm + vlow/2} {first} {vcm + vlow/2} {first + span} {vcm + vhigh/2} {tstop} {vcm + vhigh/2})
vinn_src inn_src 0 pwl(0 {vcm - vlow/2} {first} {vcm - vlow/2} {first + span} {vcm - vhigh/2} {tstop} {vcm - vhigh/2})

* supply currents over two whole conversions of each channel; the post script forms power_mw
.meas tran ianalog avg i(vdda_src) from=200n to=400n
.meas tran ireference avg i(vref_src) from=200n to=400n

* control: the transient runs from the control block only, so that batch mode runs it once
.csparam tstop = {tstop}
.save v(qvalid) v(qchannel) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(inp_src) v(inn_src) i(vdda_src) i(vref_src)
.control
set num_threads=1
tran 20p $&tstop 0 1n
wrdata words.txt v(qvalid) v(qchannel) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
wrdata input.txt v(inp_src) v(inn_src)
rusage all
shell exec awk -f $ROOT/benches/cpu_seconds.awk
.endc
.end
