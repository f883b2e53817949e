* copies: one cell that the netlist lists and one that it does not
.subckt vi_core vdd vss vin vref iin iref irev_in irev ibias_a ibias_b vcp
R9 vin iin 9k
.ends
.subckt other a b
R2 a b 2k
.ends
