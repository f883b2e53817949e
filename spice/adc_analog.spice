* adc_analog: modulator without its decimator

.subckt adc_analog vdd vss vin vref clk rstb q
xbias vdd vss ibias_a ibias_b vcp vth ib_d bias
xcore vdd vss vin vref int iref iref irev ibias_a ibias_b vcp vi_core
xint vdd vss int irev qs qsb rst rstb vth ib_d integrator
xcmp vdd vss clk rstb int vth qs qsb comparator

* reset gate driver: rstb low closes the gate, rst high drives its NMOS
xrst rst rstb vdd vss sg13g2_inv_1

* decision to the decimator: q high when the reference current left int
xq q qsb vdd vss sg13g2_inv_1
.ends
