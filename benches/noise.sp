* noise: current noise of both converters into int

* the drawn blocks, each from its own extraction; a configuration that lists
* one of them puts its own netlist in place of the copy
.include $ROOT/build/layout/vi_core_pex.spice
.include $ROOT/build/layout/bias_pex.spice
.include $ROOT/build/layout/integrator_pex.spice

* supplies and bias
Vdd vdd 0 {vdd}
xbias vdd 0 ibias_a ibias_b vcp vth ib_d vdd 0 bias

* half scale, both inputs through 1 kOhm
Vin source_a 0 dc 0.15 ac 1
Rin source_a vin 1k
Vref source_b 0 dc 0.3 ac 1
Rref source_b vref 1k

* converters into int, with ammeters
xcore vdd 0 vin vref iin iref iref irev ibias_a ibias_b vcp 0 vi_core
Viin iin hold 0
Virev steer irev 0
xint vdd 0 hold steer q qb rst rstb vth ib_d vdd 0 integrator

* steering from int, reset gate closed
Rq vdd q 1k
Rqb qb 0 1k
Rrst vdd rst 1k
Rrstb rstb 0 1k

* currents as noise outputs at 1 V/A
Hin in_noise 0 Viin 1
Hrev rev_noise 0 Virev 1

* temperature in kelvin, for the resistor's thermal noise
Btemp kelvin 0 v=temper+273.15

.control
set sqrnoise

* operating point
op
let input_v = v(vin)
let reference_v = v(vref)
let iin = i(Viin)
let irev = i(Virev)
let resistance = v(xcore.xa_src) / i(Viin)
let kelvin = v(kelvin)
wrdata noise_op.txt input_v reference_v iin irev resistance kelvin

* both spectra in A^2/Hz
* Each noise run leaves a spectrum plot and a totals plot, so the spectra
* are noise1 and noise3 and the device listing below is noise5.
noise v(in_noise) Vin dec 20 1 100meg
noise v(rev_noise) Vref dec 20 1 100meg
setplot noise1
let s_in = onoise_spectrum
let s_rev = noise3.onoise_spectrum
wrdata noise.txt s_in s_rev

* each device's share of the input converter's noise at 100 kHz
noise v(in_noise) Vin dec 1 100k 100k 1
setplot noise5
print all > noise_devices.txt
.endc
.end
