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

* one kit clock gate clocks the comparator and, through clk_out, the
* decimator. en low stops clk_out; its latch lets en through only while clk
* is low, so clk_out's first edge after en rises is a whole one. The gate's
* own clock inverters still switch in power-down (design notes, standby);
* an AND of clk and en ahead of it would stop them, but its output rises
* with en while clk is high and the latch could pass that as a short pulse
xclock clk_out clk en vdd vss sg13g2_lgcp_1

* power-down: en low turns the bias, the converters and the followers off
xen enb en vdd vss sg13g2_inv_1

* reset gate driver: rstb low closes the gate, rst high drives its NMOS
xrst rst rstb vdd vss sg13g2_inv_1

* decision to the decimator: q high when the reference current left int
xq q qsb vdd vss sg13g2_inv_1
.ends
