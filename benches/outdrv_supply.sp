* hv33_outdrv average supply currents at 622 Mbps and with an output held high

* benches/run_bench.tcl writes corner.sp into the run folder: the model
* sections, vdd, temperature and the netlist of the driver.
.include corner.sp

.param rload=2k cload=250f bit=1.608n ramp=50p

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvdd_held vdd_held 0 {vdd}
Vvss_held vss_held 0 0

* SWITCHING DRIVER
* Alternating bits from 1 ns; the average runs over ten whole periods after
* the first two.
Va a 0 pulse(0 {vdd} 1n {ramp} {ramp} {bit-ramp} {2*bit})
Xswitching a y yn vdd vss hv33_outdrv
Ry y 0 {rload}
Cy y 0 {cload}
Ryn yn 0 {rload}
Cyn yn 0 {cload}

* HELD DRIVER
* A high, with Y's load current through a zero-volt source
Xheld vdd_held y_held yn_held vdd_held vss_held hv33_outdrv
Vy_held y_held y_load 0
Ry_held y_load 0 {rload}
Ryn_held yn_held 0 {rload}

.tran 1p 40n 0 5p
.control
run
meas tran vdd_ma avg i(vvdd) from=7.432n to=39.592n
meas tran vss_ma avg i(vvss) from=7.432n to=39.592n
meas tran held_ma avg i(vy_held) from=7.432n to=39.592n
let vdd_ma = -1000 * vdd_ma
let vss_ma = 1000 * vss_ma
let held_ma = 1000 * held_ma
print vdd_ma vss_ma held_ma
.endc

.end
