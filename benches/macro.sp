* macro: the modulator held in reset

.include ../spice/adc_analog.spice

* supply, clock, inputs
Vdd vdd 0 {vdd}
Vclock clock_source 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
Rclock clock_source clock_in 1k
Vin vin_source 0 0.15
Rin vin_source vin 1k
Vref vref_source 0 0.3
Rref vref_source vref 1k

* rstb held low: reset gate closed, q held low
Rrst rstb 0 1k
xadc vdd 0 vin vref clock_in rstb q clk vdd adc_analog

.control
save xadc.int xadc.vth q
tran 10n 6u

* int against vth over the last microsecond, and q through the reset
meas tran int_mean avg v(xadc.int) from=5u to=6u
meas tran vth_mean avg v(xadc.vth) from=5u to=6u
meas tran q_peak max v(q) from=1u to=6u
let reset_offset_mv = 1000*(int_mean - vth_mean)
let q_peak_v = q_peak
print reset_offset_mv q_peak_v
.endc
.end
