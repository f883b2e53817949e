* comparator: decision time and kickback on int and vth

* the drawn blocks, each from its own extraction; a configuration that lists
* one of them puts its own netlist in place of the copy
.include $ROOT/build/layout/vi_core_pex.spice
.include $ROOT/build/layout/bias_pex.spice
.include $ROOT/build/layout/integrator_pex.spice
.include $ROOT/build/layout/comparator_pex.spice

.param overdrive=1m
.param sweep=0
.csparam supply={vdd}
.csparam stop={sweep ? 4.6u : 3.1u}
.csparam overdrive_value={overdrive}

Vdd vdd 0 {vdd}

* bias and both converters at zero input, as loads of bias and int
xbias vdd 0 ibias_a ibias_b vcp vth ib_d vdd 0 bias
Vin source 0 0
Rin source vin 1k
Rref source vref 1k
xcore vdd 0 vin vref int iref iref irev ibias_a ibias_b vcp 0 vi_core

* integrator with its reset gate open
xint vdd 0 int irev qs qsb rst rstb vth ib_d vdd 0 integrator
Rrst rst 0 1k
Rrstb vdd rstb 1k

* comparator with its clock gate enabled, its decision inverter, and the
* clock through a kit buffer
xcmp vdd 0 clk enable int vth qs qsb comparator
Renable vdd enable 1k
xq q qsb vdd 0 sg13g2_inv_1
Vclock clock_source 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
Rclock clock_source clock_in 1k
xclock clk clock_in vdd 0 sg13g2_buf_1

* routes from the comparator to the integrator's steering pair, at or above
* what the drawn macro's extraction gives them (1.3 fF on qs; 11.3 fF on qsb,
* which also reaches the decision inverter)
Cqs qs 0 5f
Cqsb qsb 0 12f

* int through 1 kOhm from vth plus the overdrive: + for edges 0 to 5, - for 6
* to 11, + for 12 to 17, then alternating, so that every edge from 18 on
* makes a new decision. Each change comes 15 ns after an edge, once the latch
* has decided, and settles over four time constants of 1 kOhm and C_int.
Vbase base 0 0.6
Vod drive base pwl(0 {overdrive} 565n {overdrive} 566n {-overdrive}
+ 1165n {-overdrive} 1166n {overdrive} 1765n {overdrive} 1766n {-overdrive}
+ 1865n {-overdrive} 1866n {overdrive} 1965n {overdrive} 1966n {-overdrive}
+ 2065n {-overdrive} 2066n {overdrive} 2165n {overdrive} 2166n {-overdrive}
+ 2265n {-overdrive} 2266n {overdrive} 2365n {overdrive} 2366n {-overdrive}
+ 2465n {-overdrive} 2466n {overdrive} 2565n {overdrive} 2566n {-overdrive}
+ 2665n {-overdrive} 2666n {overdrive} 2765n {overdrive} 2766n {-overdrive}
+ 2865n {-overdrive} 2866n {overdrive})

* With sweep 1 (and overdrive 0) int rises 4 mV across vth from edge 5 to
* edge 45 instead, for the model bench's offset
Vsweep ramp drive pwl(0 {-2m*sweep} 450n {-2m*sweep} 4450n {2m*sweep})
Rdrive ramp int 1k

.control
* Take vth from a clocked run with int at vth, just before edge 6, since the
* kicks shift vth from its operating point.
op
let vth_point = v(vth)
alter Vbase dc = $&vth_point
save v(vth)
tran 10p 648n 0 200p
let vth_edge = 0
meas tran vth_edge find v(vth) at=648n
if vth_edge < 0.3
  echo comparator: vth before edge 6 not found
  quit
end
alter Vbase dc = $&vth_edge

* decisions and kicks
save v(clk) v(int) v(vth) v(qs) v(qsb)
tran 10p $&stop 0 200p
wrdata comparator.txt v(clk) v(int) v(vth) v(qs) v(qsb)

setplot new
let vdd = supply
let overdrive = overdrive_value
wrdata comparator_inputs.txt vdd overdrive
.endc
.end
