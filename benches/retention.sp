* Retention of the flip-flop and the latch at their DC operating points

* Each case is one instance that holds one stored value with its clock
* stopped at one level and its data input at the other value. A case's own
* DC sweep starts with one storage node forced to the stored value through
* a conductance of 1 mS and lowers the conductance to zero, each point
* starting from the last. A cell whose feedback holds keeps the stored value
* at Q at the end of the sweep, while a cut feedback leaves a node with no
* memory at DC, which settles where leakage puts it. No nodesets are used,
* so the operating point of one case cannot drop the start of another.
* A case counts only if its own sweep ran from 1 mS to zero, so a failed
* sweep, which would leave the last case's vectors in place, is an error.

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vhigh high 0 {vdd}
Vlow low 0 0

* FORCING CONDUCTANCE OF EACH CASE, IN SIEMENS
Vkff0l kff0l 0 0
Vkff1l kff1l 0 0
Vkff0h kff0h 0 0
Vkff1h kff1h 0 0
Vkla0 kla0 0 0
Vkla1 kla1 0 0

* FLIP-FLOP, CLOCK LOW: THE SLAVE HOLDS
Xff0l high low high qff0l vdd vss hv33_dfrtp_1
Xff1l low low high qff1l vdd vss hv33_dfrtp_1
Bff0l xff0l.c 0 I = v(kff0l) * (v(xff0l.c) - v(high))
Bff1l xff1l.c 0 I = v(kff1l) * (v(xff1l.c) - v(low))

* FLIP-FLOP, CLOCK HIGH: THE MASTER HOLDS
Xff0h high high high qff0h vdd vss hv33_dfrtp_1
Xff1h low high high qff1h vdd vss hv33_dfrtp_1
Bff0h xff0h.b 0 I = v(kff0h) * (v(xff0h.b) - v(high))
Bff1h xff1h.b 0 I = v(kff1h) * (v(xff1h.b) - v(low))

* LATCH, GATE_N HIGH: IT HOLDS
Xla0 high high qla0 vdd vss hv33_dlxtn_1
Xla1 low high qla1 vdd vss hv33_dlxtn_1
Bla0 xla0.b 0 I = v(kla0) * (v(xla0.b) - v(high))
Bla1 xla1.b 0 I = v(kla1) * (v(xla1.b) - v(low))

.control
let errors = 0
let cases = 0

* STORED 0
foreach case ff0l ff0h la0
  dc vk$case 1m 0 -0.1m
  let last = length(v(q$case)) - 1
  let q = v(q$case)[last]
  let swept = v(k$case)[0] gt 0.9m and abs(v(k$case)[last]) lt 1n
  let wrong = not swept or q gt v(high)[last] / 2
  echo "q_$case = $&q"
  echo "error_$case = $&wrong"
  let errors = errors + wrong
  let cases = cases + swept
end

* STORED 1
foreach case ff1l ff1h la1
  dc vk$case 1m 0 -0.1m
  let last = length(v(q$case)) - 1
  let q = v(q$case)[last]
  let swept = v(k$case)[0] gt 0.9m and abs(v(k$case)[last]) lt 1n
  let wrong = not swept or q lt v(high)[last] / 2
  echo "q_$case = $&q"
  echo "error_$case = $&wrong"
  let errors = errors + wrong
  let cases = cases + swept
end

echo "q_errors = $&errors"
echo "cases = $&cases"
.endc
.end
