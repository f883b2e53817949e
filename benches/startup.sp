* startup: bias from a 10 us supply ramp, loaded by its blocks

* supply ramp; op uses the full dc value
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* bias, with an ammeter on the input converter's bias current
xbias vdd 0 ib_a ibias_b vcp vcn vth dump bias
Vib ibias_a ib_a 0

* converters at half scale into the integrator, reset closed
Vin source 0 0.15
Rin source vin 1k
Vref refsource 0 0.3
Rref refsource vref 1k
xcore vdd 0 vin vref int iref iref irev ibias_a ibias_b vcp vcn vi_core
xint vdd 0 int irev dump q qb rst rstb vth integrator
Rrst vdd rst 1k
Rrstb rstb 0 1k
Rq q 0 1k
Rqb vdd qb 1k

* temperature in kelvin, for the designed current
Btemp kelvin 0 v=temper+273.15

* core gates near their running values, for the reference point
.nodeset v(xbias.ng)=0.31 v(xbias.pg)={vdd-0.49}

.control
* reference point at full vdd, with no transient operating point
optran 1 1 1 0 0 0
op
let running = i(Vib)
let kelvin = v(kelvin)
let designed = 1.1e-6 * (kelvin / 300.15)^1.5
let deviation = abs(running / designed - 1)
set running = $&running
set deviation = $&deviation
save i(Vib) @n.xbias.xmsu.nsg13_lv_nmos[ids]
tran 20n 60u
meas tran core find i(Vib) at=30u
meas tran branch find @n.xbias.xmsu.nsg13_lv_nmos[ids] at=30u
let ratio = core / $running
let share = 100 * branch / core
let branch_na = 1e9 * branch
let bias_ua = 1e6 * $running
echo "bias_ua = $&bias_ua"
echo "startup_na = $&branch_na"
echo "startup_share_pct = $&share"
if $deviation le 0.25
  echo "bias_ratio = $&ratio"
else
  echo "reference point is $deviation off the designed current: no bias_ratio"
end
.endc
.end
