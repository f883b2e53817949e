* core_transfer: vi_core alone, both converters and the reversal mirror swept together

* supplies, and the bias cell's outputs as ideal sources at the values of
* each corner (the corner's params): the current out of each converter's bias
* diode and the cascode gate
Vdd vdd 0 {vdd}
Iba ibias_a 0 {ibias}
Ibb ibias_b 0 {ibias}
Vcp vcp 0 {vcp}

* both inputs through 1 kOhm from one sweep
Vin source 0 0.15
Rin source vin 1k
Rref source vref 1k

* the outputs held at the integrator's levels, through ammeters: int at
* vhold, the steered reference current at vsteer
xcore vdd 0 vin vref iin iref irev_in irev ibias_a ibias_b vcp vi_core
Viin iin hold 0
Vhold hold 0 {vhold}
Viref iref irev_in 0
Virev steer irev 0
Vsteer steer 0 {vsteer}

.control
dc Vin 0 0.3 0.01
wrdata transfer.txt i(Viin) i(Viref) i(Virev) v(xcore.xa.gate) v(xcore.xb.gate)
.endc
.end
