* stability: loop gain of both converters, loop closed

* the drawn blocks, each from its own extraction; a configuration that lists
* one of them puts its own netlist in place of the copy
.include $ROOT/build/layout/vi_core_pex.spice
.include $ROOT/build/layout/bias_pex.spice
.include $ROOT/build/layout/integrator_pex.spice

* supplies and bias
Vdd vdd 0 {vdd}
xbias vdd 0 ibias_a ibias_b vcp vth ib_d vdd 0 bias

* both inputs through 1 kOhm, each with its own small signal
Vin source_a 0 dc {vin} ac 1
Rin source_a vin 1k
Vref source_b 0 dc {vin} ac 1
Rref source_b vref 1k

* converter A into int, converter B through the reversal mirror and steering pair
xcore vdd 0 vin vref hold iref iref irev ibias_a ibias_b vcp 0 vi_core
xint vdd 0 hold irev q qb rst rstb vth ib_d vdd 0 integrator

* steering from int, reset gate closed
Rq vdd q 1k
Rqb qb 0 1k
Rrst vdd rst 1k
Rrstb rstb 0 1k

* The closed reset gate holds int at vth, where the running loop keeps it on
* average, and the vth follower takes the difference of the two currents.

.control
ac dec 40 100 1g

* Estimate each loop from the closed loop. It matches a Tian probe on phase
* margin and crossover but reads the gain margin low (make tian).
let loop_a = v(xcore.xa_src) / (v(vin) - v(xcore.xa_src))
let loop_b = v(xcore.xb_src) / (v(vref) - v(xcore.xb_src))
let re_a = real(loop_a)
let im_a = imag(loop_a)
let re_b = real(loop_b)
let im_b = imag(loop_b)
wrdata stability.txt re_a im_a re_b im_b
.endc
.end
