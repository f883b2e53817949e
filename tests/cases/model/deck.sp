* deck: a bench with an include, two parameters and a probe into the core

.include inner.spice
.param vin=0.15
.param vlow=0.075

xcore vdd 0 vin vref iin iref irev_in irev ibias_a ibias_b vcp vi_core

.control
wrdata out.txt v(xcore.xa.gate)
.endc
.end
