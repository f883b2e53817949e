* conversion: whole modulator and decimator, conversions after reset

.include ../spice/adc_analog.spice
.param vin=0.15
.param vlow=0.075
.param vref=0.3
.param rearm=1
.param tstep=33.1u
.param supply_step=0
.param rearm_low=15u
.param shift={rearm_low - 0.5u}
.param single=0

* run length: a third conversion at vin follows when the supply steps, and
* single stops after the first (the model bench sets vlow to vin)
.csparam tstop={single ? 33.2u : 61.4u + shift + supply_step*25.6u}
.csparam vin_value={vin}
.csparam vref_value={vref}
.csparam step_value={supply_step}

* supply: the corner's vdd, or with supply_step 1, 1.26 V falling to 1.14 V in
* 200 ns halfway through the third conversion
Vdd vdd 0 pwl(0 {vdd + supply_step*(1.26 - vdd)} {73.9u + shift} {vdd + supply_step*(1.26 - vdd)} {74.1u + shift} {vdd + supply_step*(1.14 - vdd)})

* clock through a kit buffer, shared by comparator and decimator
Vclock clock_source 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
Rclock clock_source clock_in 1k
xclock clk clock_in vdd 0 sg13g2_buf_1

* rst_n low for 5 us, then for rearm_low between the two conversions unless
* rearm is 0. The input changes 75 ns into that second reset, which must last
* 15 us for a channel change.
Vrst rst_source 0 pwl(0 0 5.025u 0 5.0251u {vdd} 33.025u {vdd} 33.0251u {vdd*(1-rearm)} {33.025u + rearm_low} {vdd*(1-rearm)} {33.0251u + rearm_low} {vdd})
Rrst rst_source rst_n 1k

* input at vlow for the first conversion, vin for the second, and the reference
Vin vin_source 0 pwl(0 {vlow} {tstep} {vlow} {tstep+100n} {vin})
Rin vin_source vin 1k
Vref vref_source 0 {vref}
Rref vref_source vref 1k

* modulator
xadc vdd 0 vin vref clk rstb q adc_analog

* decimator
abridge_in [q rst_n clk] [bit_d rst_n_d clk_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
adecimator [bit_d rst_n_d clk_d] [int_reset_d done_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] decimator
.model decimator d_cosim(simulation="$ROOT/build/logic/decimator_cosim.so" delay=100p)
abridge_out [int_reset_d done_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] [int_reset done c7 c6 c5 c4 c3 c2 c1 c0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

* reset driver: int_reset is active high, rstb active low
xreset rstb int_reset vdd 0 sg13g2_inv_1

.control
save done c0 c1 c2 c3 c4 c5 c6 c7 i(Vdd) xadc.int rstb q
tran 2n $&tstop
wrdata conversion.txt done c0 c1 c2 c3 c4 c5 c6 c7 i(Vdd)

* inputs of this run, for the code error
setplot new
let vin = vin_value
let vref = vref_value
let supply_step = step_value
wrdata conversion_inputs.txt vin vref supply_step
.endc
.end
