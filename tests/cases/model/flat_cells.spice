* cells: an extracted core, flat
.subckt vi_core vdd vss vin vref iin iref irev_in irev ibias_a ibias_b vcp
R1 vin iin 1k
.ends
