* dump_driver: dump against int, loaded by the reference current

* the drawn blocks, each from its own extraction; a configuration that lists
* one of them puts its own netlist in place of the copy
.include $ROOT/build/layout/vi_core_pex.spice
.include $ROOT/build/layout/bias_pex.spice
.include $ROOT/build/layout/integrator_pex.spice

* supplies and bias
Vdd vdd 0 {vdd}
xbias vdd 0 ibias_a ibias_b vcp vth ib_d vdd 0 bias

* converters at half scale into int, which is held at vth plus dv
Vin source 0 0.15
Rin source vin 1k
Vref refsource 0 0.3
Rref refsource vref 1k
xcore vdd 0 vin vref iin iref iref irev ibias_a ibias_b vcp 0 vi_core
Vdv dv 0 0
Bint int 0 v=v(vth)+v(dv)
Vii iin int 0
xint vdd 0 int irev q qb rst rstb vth ib_d vdd 0 integrator

* q low, so dump carries the reference current as it does before each rise
* of q; reset gate open
Vq q 0 0
Vqb qb 0 {vdd}
Vrst rst 0 0
Vrstb rstb 0 {vdd}

.control
dc Vdv -2m 2m 1m

* offset at vth, and the share of int's movement that dump follows
meas dc dump_mid find v(xint.dump) at=0
meas dc int_mid find v(int) at=0
meas dc dump_low find v(xint.dump) at=-2m
meas dc dump_high find v(xint.dump) at=2m
let dump_offset_mv = 1000*(dump_mid - int_mid)
let tracking = (dump_high - dump_low)/4m
let loop_gain_db = 20*log10(tracking/(1 - tracking))
print dump_offset_mv tracking loop_gain_db
.endc
.end
