* vi_core: matched current path

.include ../build/netlist/vi_conv.spice
.include ../build/netlist/rev_mirror.spice

* Converter A sources vin/R into the integrator at iin. Converter B sources
* vref/R into iref, which the level above joins to irev_in, and rev_mirror
* sinks the same current at irev.
.subckt vi_core vdd vss vin vref iin iref irev_in irev ibias_a ibias_b vcp enb
xa vdd vss vin iin ibias_a vcp enb vi_conv
xb vdd vss vref iref ibias_b vcp enb vi_conv
xm vss irev_in irev rev_mirror
.ends
