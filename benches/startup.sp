* startup: bias from a 10 us supply ramp, loaded by its blocks

* the drawn blocks, each from its own extraction; a configuration that lists
* one of them puts its own netlist in place of the copy
.include $ROOT/build/layout/vi_core_pex.spice
.include $ROOT/build/layout/bias_pex.spice
.include $ROOT/build/layout/integrator_pex.spice
.include $ROOT/build/layout/comparator_pex.spice

* supply ramp; op uses the full dc value
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* bias, with an ammeter on the input converter's bias current
xbias vdd 0 ib_a ibias_b vcp vth ib_d vdd 0 bias
Vib ibias_a ib_a 0

* converters at half scale into the integrator, reset closed
Vin source 0 0.15
Rin source vin 1k
Vref refsource 0 0.3
Rref refsource vref 1k
xcore vdd 0 vin vref int iref iref irev ibias_a ibias_b vcp 0 vi_core
xint vdd 0 int irev q qb rst rstb vth ib_d vdd 0 integrator
Rrst vdd rst 1k
Rrstb rstb 0 1k
Rq q 0 1k
Rqb vdd qb 1k

* comparator on int and vth, clock held low and gated off, as in reset
xcmp vdd 0 clock rstb int vth decision decisionb comparator
Rclock clock 0 1k

* temperature in kelvin, for the designed current
Btemp kelvin 0 v=temper+273.15

* copy of the start-up device Msu on its gate and drain voltages, with an
* ammeter: an extracted bias cell numbers its devices, so Msu has no name there
Esu su_copy 0 xbias.su 0 1
Epg pg_copy 0 xbias.pg 0 1
Vsu pg_copy pg_sense 0
xsu pg_sense su_copy 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* core gates near their running values, for the reference point
.nodeset v(xbias.ng)=0.31 v(xbias.pg)={vdd-0.49}

.control
* reference point at full vdd, with no transient operating point
optran 1 1 1 0 0 0
op
let bias = i(Vib)
let kelvin = v(kelvin)
wrdata startup_op.txt bias kelvin

* ramp, bias current and start-up device current
save i(Vib) i(Vsu)
tran 20n 60u
wrdata startup.txt i(Vib) i(Vsu)
.endc
.end
