* core_transfer: vi_core in its own sign-off, fed and loaded as in the transfer bench

* the drawn blocks, each from its own extraction; a configuration that lists
* one of them puts its own netlist in place of the copy
.include $ROOT/build/layout/vi_core_pex.spice
.include $ROOT/build/layout/bias_pex.spice
.include $ROOT/build/layout/integrator_pex.spice

* supplies and bias
Vdd vdd 0 {vdd}
xbias vdd 0 ibias_a ibias_b vcp vth ib_d vdd 0 bias

* both inputs through 1 kOhm from one sweep
Vin source 0 0.15
Rin source vin 1k
Rref source vref 1k

* converters into the integrator, with ammeters
xcore vdd 0 vin vref iin iref irev_in irev ibias_a ibias_b vcp 0 vi_core
Viin iin hold 0
Viref iref irev_in 0
Virev steer irev 0
xint vdd 0 hold steer q qb rst rstb vth ib_d vdd 0 integrator

* steering from int, reset gate closed
Rq vdd q 1k
Rqb qb 0 1k
Rrst vdd rst 1k
Rrstb rstb 0 1k

.control
dc Vin 0 0.3 0.01
wrdata transfer.txt i(Viin) i(Viref) i(Virev) v(xcore.xa_gate) v(xcore.xb_gate)
.endc
.end
