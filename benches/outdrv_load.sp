* hv33_mux2_1 into pin A of hv33_outdrv and into A's Liberty capacitance

* benches/run_bench.tcl writes corner.sp into the run folder: the model
* sections, vdd, temperature and the netlists of the multiplexer and the
* driver. benches/pin_cap.tcl writes pin_cap.sp there with cin, the
* capacitance of pin A in the Liberty of the same corner.
.include corner.sp
.include pin_cap.sp

.param bit=1.608n ramp={0.1n/0.6} start=4n rload=2k cload=250f

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* INPUTS
* A0 low and A1 high, so that Y follows S. S rests low for the settled
* start and then toggles every bit of 622 Mbps, with a 100 ps 20 to 80 %
* ramp, three times each way.
Va0 a0 0 0
Va1 a1 0 {vdd}
Vs s 0 pwl(0 0
+ {start} 0 {start+ramp} {vdd}
+ {start+bit} {vdd} {start+bit+ramp} 0
+ {start+2*bit} 0 {start+2*bit+ramp} {vdd}
+ {start+3*bit} {vdd} {start+3*bit+ramp} 0
+ {start+4*bit} 0 {start+4*bit+ramp} {vdd}
+ {start+5*bit} {vdd} {start+5*bit+ramp} 0)

* MULTIPLEXER INTO THE DRIVER
Xmux_driver a0 a1 s y_driver vdd vss hv33_mux2_1
Xdriver y_driver y yn vdd vss hv33_outdrv
Ry y 0 {rload}
Cy y 0 {cload}
Ryn yn 0 {rload}
Cyn yn 0 {cload}

* MULTIPLEXER INTO THE CAPACITOR
Xmux_cap a0 a1 s y_cap vdd vss hv33_mux2_1
Ccap y_cap 0 {cin}

* EDGES
* The third rise and the third fall of each output, each searched from the
* select edge that starts it.
.tran 1p {start+6*bit}
.meas tran tr_driver_s trig v(y_driver) val={0.2*vdd} td={start+4*bit} rise=1
+ targ v(y_driver) val={0.8*vdd} td={start+4*bit} rise=1
.meas tran tf_driver_s trig v(y_driver) val={0.8*vdd} td={start+5*bit} fall=1
+ targ v(y_driver) val={0.2*vdd} td={start+5*bit} fall=1
.meas tran tr_cap_s trig v(y_cap) val={0.2*vdd} td={start+4*bit} rise=1
+ targ v(y_cap) val={0.8*vdd} td={start+4*bit} rise=1
.meas tran tf_cap_s trig v(y_cap) val={0.8*vdd} td={start+5*bit} fall=1
+ targ v(y_cap) val={0.2*vdd} td={start+5*bit} fall=1
.meas tran tr_driver_ps param='tr_driver_s*1e12'
.meas tran tf_driver_ps param='tf_driver_s*1e12'
.meas tran tr_cap_ps param='tr_cap_s*1e12'
.meas tran tf_cap_ps param='tf_cap_s*1e12'

.end
