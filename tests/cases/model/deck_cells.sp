* deck_cells: a bench that includes its own copies of two cells

.include copies.spice

xcore vdd 0 vin vref iin iref irev_in irev ibias_a ibias_b vcp vi_core
xother a b other

.control
wrdata out.txt v(a)
.endc
.end
