* adc_analog: modulator without its decimator

.include vi_core.spice
.include ../build/netlist/integrator.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/bias.spice

.subckt adc_analog vdd vss vin vref clk rstb q clk_out en
xbias vdd vss ibias_a ibias_b vcp vth ib_d en enb bias
xcore vdd vss vin vref int iref iref irev ibias_a ibias_b vcp enb vi_core
xint vdd vss int irev qs qsb rst rstb vth ib_d en enb integrator
xcmp vdd vss clk_out rstb int vth qs qsb comparator

* one kit buffer clocks the comparator and, through clk_out, the decimator
xclock clk_out clk vdd vss sg13g2_buf_1

* power-down: en low turns the bias, the converters and the followers off
xen enb en vdd vss sg13g2_inv_1

* reset gate driver: rstb low closes the gate, rst high drives its NMOS
xrst rst rstb vdd vss sg13g2_inv_1

* decision to the decimator: q high when the reference current left int
xq q qsb vdd vss sg13g2_inv_1
.ends
