* conversion: whole modulator and decimator, the first conversion after reset

.include ../spice/adc_analog.spice

* Solver for this deck alone: trapezoidal integration at reltol 5e-4 (design
* notes, solver settings for the conversion)
.options method=trap reltol=5e-4

.param vin=0.15
.param vold=0.075
.param vref=0.3
.param change=0
.param supply_step=0
.param resolution=0
.param wake=0
.param reset_time={change ? 15u : 5u}

* With wake 0 (the default) en is high throughout, rst_n is low for its first
* 5 us and the run holds one conversion, two with the supply step.
* With wake 1 the run starts powered down (en low) and en rises at 4.025 us.
* The decimator holds the reset for 500 + 16 clocks, the first conversion
* follows, then rst_n is low for the 15 us of a channel change with the input
* unchanged, and a second conversion follows. A code is done 1.6 us and a
* conversion after rst_n rises, and 50 us later after en rises.
.param conversion_time={25.6u * (resolution == 0 ? 1 : resolution == 1 ? 2 : 4)}
.param en_time=4.025u
.param wake_done={en_time + 51.6u + conversion_time}
.param second_reset={wake_done + 0.5u}
.csparam tstop={wake ? second_reset + 15u + 1.6u + conversion_time + 0.2u
+                    : reset_time + 1.8u + conversion_time + supply_step*25.6u}
.csparam vin_value={vin}
.csparam vref_value={vref}
.csparam step_value={supply_step}
.csparam wake_value={wake}
.csparam en_value={en_time}
.csparam resolution_value={resolution}

* supply: the corner's vdd, or with supply_step 1, 1.26 V falling to 1.14 V in
* 200 ns halfway through the second conversion
Vdd vdd 0 pwl(0 {vdd + supply_step*(1.26 - vdd)} {reset_time + 39.925u} {vdd + supply_step*(1.26 - vdd)} {reset_time + 40.125u} {vdd + supply_step*(1.14 - vdd)})

* clock; the modulator's own buffer drives the comparator and, on clk, the
* decimator. It runs through the power-down as well.
Vclock clock_source 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
Rclock clock_source clock_in 1k

* rst_n low for 5 us with vdd steady. With change 1 the run starts from the
* operating point at vold, the input steps to vin 75 ns in, and rst_n stays
* low for the 15 us that a channel change needs. With wake 1 rst_n is high
* until the second reset.
Vrst rst_source 0 pwl(0 {wake ? vdd : 0} {wake ? second_reset : reset_time + 25n} {wake ? vdd : 0}
+ {wake ? second_reset + 0.1n : reset_time + 25.1n} {wake ? 0 : vdd}
+ {wake ? second_reset + 15u : reset_time + 30n} {wake ? 0 : vdd}
+ {wake ? second_reset + 15.0001u : reset_time + 30.1n} {vdd})
Rrst rst_source rst_n 1k

* en: low until en_time with wake 1, high throughout otherwise
Ven en_source 0 pwl(0 {wake ? 0 : vdd} {en_time} {wake ? 0 : vdd} {en_time + 0.1n} {vdd})
Ren en_source en 1k

* the decimator's en: the same, but high for the first 10 ns. An event-driven
* model applies an asynchronous reset only on its falling edge, which silicon
* applies from the level, and with en low the macro's clock gate gives the
* decimator no clock edge that would apply it either
Vendec en_dec 0 pwl(0 {vdd} 10n {vdd} 10.1n {wake ? 0 : vdd} {en_time} {wake ? 0 : vdd} {en_time + 0.1n} {vdd})

* resolution: 0, 1 or 2 for 8, 9 or 10 bits
Vres1 res1 0 {resolution >= 2 ? vdd : 0}
Vres0 res0 0 {resolution == 1 ? vdd : 0}

* input and reference
Vin vin_source 0 pwl(0 {change ? vold : vin} 75n {change ? vold : vin} 175n {vin})
Rin vin_source vin 1k
Vref vref_source 0 {vref}
Rref vref_source vref 1k

* modulator
xadc vdd 0 vin vref clock_in rstb q clk en adc_analog

* decimator: the first node of each bracket is the vector's top bit
abridge_in [res1 res0 en_dec q rst_n clk] [res1_d res0_d en_d bit_d rst_n_d clk_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
adecimator [res1_d res0_d en_d bit_d rst_n_d clk_d]
+ [int_reset_d done_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] decimator
.model decimator d_cosim(simulation="$ROOT/build/logic/decimator_cosim.so" delay=100p)
abridge_out [int_reset_d done_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [int_reset done c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

* reset driver: int_reset is active high, rstb active low
xreset rstb int_reset vdd 0 sg13g2_inv_1

.control
save done c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 i(Vdd) xadc.int rstb q en
tran 2n $&tstop
wrdata conversion.txt done c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 i(Vdd) en

* inputs of this run, for the code error
setplot new
let vin = vin_value
let vref = vref_value
let supply_step = step_value
let wake = wake_value
let en_time = en_value
let resolution = resolution_value
wrdata conversion_inputs.txt vin vref supply_step wake en_time resolution
.endc
.end
