* tian: input converter loop gain by a Tian probe at the feedback gate

.include ../build/netlist/vi_core_tian.spice
* the drawn blocks, each from its own extraction; a configuration that lists
* one of them puts its own netlist in place of the copy
.include $ROOT/build/layout/bias_pex.spice
.include $ROOT/build/layout/integrator_pex.spice

* supplies and bias
Vdd vdd 0 {vdd}
xbias vdd 0 ibias_a ibias_b vcp vth ib_d vdd 0 bias

* both inputs through 1 kOhm, as in the stability bench
Vin source_a 0 dc {vin} ac 0
Rin source_a vin 1k
Vref source_b 0 dc {vin}
Rref source_b vref 1k

* vi_core with converter A opened between src and the gate of M2
xcore vdd 0 vin vref hold iref iref irev ibias_a ibias_b vcp 0 src fb vi_core_tian
xint vdd 0 hold irev q qb rst rstb vth ib_d vdd 0 integrator

* probe: series source from the follower side to the feedback gate, shunt source into src
Vprobe src fb dc 0 ac 1
Iprobe 0 src dc 0 ac 0

* steering from int, reset gate closed
Rq vdd q 1k
Rqb qb 0 1k
Rrst vdd rst 1k
Rrstb rstb 0 1k

* The closed reset gate holds int at vth, where the running loop keeps it on
* average, and the vth follower takes the difference of the two currents.

.control
* voltage injection
ac dec 40 100 1g
let vx_re = real(v(src))
let vx_im = imag(v(src))
let vy_re = real(v(fb))
let vy_im = imag(v(fb))

* current injection
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 100 1g
let i_re = real(i(Vprobe))
let i_im = imag(i(Vprobe))

* closed-loop estimate of the stability bench, probe at rest
alter Iprobe acmag=0
alter Vin acmag=1
ac dec 40 100 1g
let loop = v(src) / (v(vin) - v(src))
let cl_re = real(loop)
let cl_im = imag(loop)
let vx_re = ac1.vx_re
let vx_im = ac1.vx_im
let vy_re = ac1.vy_re
let vy_im = ac1.vy_im
let i_re = ac2.i_re
let i_im = ac2.i_im
wrdata tian.txt vx_re vx_im vy_re vy_im i_re i_im cl_re cl_im
.endc
.end
