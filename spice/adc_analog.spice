* adc_analog: modulator without its decimator

* Ports
*   clk   comparator clock, from the kit buffer that also clocks the decimator
*   rstb  integrator reset, active low, from a kit inverter after the bridge
*   q     decision, high when the reference current was steered from int
.subckt adc_analog vdd vss vin vref clk rstb q
xbias vdd vss ibias_a ibias_b vcp vcn vth dump bias
xcore vdd vss vin vref int iref iref irev ibias_a ibias_b vcp vcn vi_core
xint vdd vss int irev dump qs qsb rst rstb vth integrator
xcmp vdd vss clk int vth qs qsb comparator

* reset gate driver, active high
xrst rst rstb vdd vss sg13g2_inv_1

* decision to the decimator bridge
xq q qsb vdd vss sg13g2_inv_1
.ends
