* cells: a schematic core, with its converters
.subckt vi_conv vdd vss inp out ibias vcp
R1 inp out 1k
.ends
.subckt vi_core vdd vss vin vref iin iref irev_in irev ibias_a ibias_b vcp
xa vdd vss vin iin ibias_a vcp vi_conv
.ends
