iglootelemetry datasheet
========================

iglootelemetry is an 8-bit housekeeping ADC for a power-management chip on
IHP SG13G2. It converts 0 to 0.3 V against a 0.3 V reference into a code
every 256 clocks of a 10 MHz clock, or 39 kS/s, from a 1.14 to 1.26 V supply
over -40 to 105 C. The modulator is a continuous-time, first-order,
charge-balancing sigma-delta loop whose gain is the ratio of two identical
voltage-to-current converters. Absolute resistor and capacitor values cancel,
so the accuracy rests on matching: the resistors of both converters lie in one
common-centroid array, and their mirrors are drawn as matched pairs.

Block diagram
-------------

::

               +---------+ iin                          int
   vin  --R--->| vi_conv |-------------------------+------+---> comparator inp
               +---------+                         |      |
                                                 C_int    +--[reset gate]-- vth
               +---------+ iref +------------+ irev|
   vref --R--->| vi_conv |----->| rev_mirror |--->[steering pair]--------- dump
               +---------+      +------------+     ^ q, qb
                                                   |
   clk ------> comparator (StrongARM, NAND SR latch)+--- q ---> decimator ---> code[9:0], done
               inn = vth                                         |
                                  reset gate <--- rstb <--- int_reset

The input converter forces vin across its rppd resistor and sources vin/R
into the integrator node int. The reference converter does the same with
vref, and a cascoded NMOS mirror reverses its current. At each rising clock
edge the comparator decides whether int is above vth. If it is, q is high for
that clock period and the steering pair takes the reference current from
int, otherwise from dump, which a driver in the integrator holds at int's
level. The decimator counts the ones over 256 clocks, so the code is 256
vin/vref within one code. A beta-multiplier bias cell with start-up feeds
both converters and the dump driver and drives vth.

Pins
----

The IP is delivered as the analog macro adc_analog and the decimator, which
the chip's logic instantiates beside it.

.. list-table::
   :header-rows: 1

   * - Pin
     - Block
     - Direction
     - Description
   * - vdd, vss
     - adc_analog
     - supply
     - 1.14 to 1.26 V
   * - vin
     - adc_analog
     - analog in
     - 0 to 0.3 V input
   * - vref
     - adc_analog
     - analog in
     - 0.3 V reference
   * - clk
     - adc_analog
     - in
     - 10 MHz clock, into the macro's kit clock gate (sg13g2_lgcp_1)
   * - clk_out
     - adc_analog
     - out
     - clk through that gate, which also clocks the comparator. Low while
       en is low; its first edge after en rises is a whole one. Clock the
       decimator from it, so that both see the same edge.
   * - rstb
     - adc_analog
     - in
     - integrator reset, active low. Drive it from int_reset through an
       inverter (sg13g2_inv_1).
   * - q
     - adc_analog
     - out
     - decision, high when the reference current was taken from int in
       that period. Connect it to the decimator's decision input.
   * - en
     - adc_analog and decimator
     - in
     - power-down, active low. Low turns the bias, both converters, the
       followers and the vth divider off and resets the decimator. After it
       rises the integrator is held 500 clocks longer than after rst_n.
       Connect the same net to both blocks.
   * - rst_n
     - decimator
     - in
     - reset, active low
   * - resolution[1:0]
     - decimator
     - in
     - 0 for 8 bits (256 clocks a conversion), 1 for 9 bits (512), 2 or 3
       for 10 bits (1024). Taken only during the 16-clock reset.
   * - decision
     - decimator
     - in
     - q of adc_analog
   * - code[9:0]
     - decimator
     - out
     - count of ones over the last conversion, held at 255, 511 or 1023
       for a full count. At 8 bits the code is code[7:0] and the upper bits
       are low.
   * - done
     - decimator
     - out
     - high for one clock when a new code is loaded
   * - int_reset
     - decimator
     - out
     - high while rst_n or en is low, and after either rises until the
       falling edge that follows the 16th rising edge (the 516th after en)

Macro
-----

.. image:: adc_analog_layout.png

adc_analog is one drawn macro of 508.5 by 603.5 um (0.307 mm2, its GDS from
`make layout` at the commit of the Electrical characteristics' run; the pin
places below are its labels, read back with KLayout): vi_core on top, and
under it the integrator, the comparator and the bias cell, with the clock
gate and the three inverters under the comparator. Every pin is on metal at
the macro's edge. `make views` writes the macro's GDS, its LEF from Magic,
a CDL netlist and the real-number model into build/views/.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Place (um from the macro's lower left corner)
   * - vin, vref
     - top
     - TopMetal1, 1.8 um wide
     - x 231.4 and 316.9
   * - vdd
     - bottom
     - Metal5 strap, 2.15 um high, the whole width
     - y 0 to 2.15
   * - vss
     - left
     - TopMetal1 strap, 2 um high, the whole width
     - y 3.65 to 5.65
   * - clk, clk_out, rstb, q, en
     - bottom
     - Metal4, 0.3 um wide
     - x 247.4, 248.4, 249.4, 250.4, 251.4

Place the macro so that no other signal runs over it: its metal5 lanes run
over vi_core, and int and vth are routed on Metal3 and Metal4 beside the
integrator.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.14
     - 1.2
     - 1.26
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - Clock frequency
     -
     - 10
     -
     - MHz
   * - Input vin
     - 0
     -
     - 0.3
     - V
   * - Reference vref
     -
     - 0.3
     -
     - V
   * - Source resistance of vin and vref
     -
     - 1
     -
     - kOhm

Every figure below was simulated with a 1 kOhm source on vin and vref, the
clock with 100 ps edges through 1 kOhm into the macro's clock gate (a kit
buffer in the block benches), and the decimator's outputs through kit
inverters.

Electrical characteristics
--------------------------

The figures below come from the CI run of commit a988ddc (.ci/run on a clean
clone with an empty HOME, pinned to two cores, 2026-12-25, 13:16 to
14:58 UTC). The source column says what was simulated. Extracted means the
drawn macro's extraction (capacitance only, make pex) for every conversion,
and each drawn leaf's own extraction, with estimated loads at or above the
drawn ones for the routes between leaves, for the block benches.
Model means rtl/adc_model.sv with the parameters of the block benches at the
same corner, and RTL and flow mean the decimator's testbenches and its
OpenROAD run. Each figure is the worst of tt, ss_cold (1.14 V, -40 C, slow
process, worst-case passives) and ff_hot (1.26 V, 105 C, fast process,
best-case passives) unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 34 18 12 8 14

   * - Parameter
     - Condition
     - Value
     - Unit
     - Source
   * - Resolution
     - resolution input
     - 8, 9 or 10
     - bit
     -
   * - Conversion time
     - 256, 512 or 1024 clocks of 10 MHz
     - 25.6, 51.2 or 102.4
     - us
     -
   * - Code at 0.15 V
     - tt
     - 128
     -
     - extracted
   * - Code at 0.15 V
     - every corner
     - 128
     -
     - extracted
   * - Code at 0.075 V
     - every corner
     - 65
     -
     - extracted
   * - Code minus 256 vin/vref
     - 0.01, 0.07, 0.125, 0.21 and 0.29 V, tt
     - 0.47 to 1.33
     - code
     - extracted
   * - Code minus 256 vin/vref
     - 0.15 and 0.29 V, every corner
     - 0 to 0.53
     - code
     - extracted
   * - Gain ratio sigma/mean
     - tt, 30 mismatch samples
     - 0.134
     - %
     - extracted
   * - Input converter offset sigma
     - tt, 30 mismatch samples
     - 0.93
     - mV
     - extracted
   * - Input converter linearity
     - 0.01 to 0.29 V
     - 0.060
     - % FS
     - extracted
   * - Reference converter linearity
     - 0.01 to 0.29 V
     - 0.062
     - % FS
     - extracted
   * - Reference converter offset (a gain error)
     - no mismatch
     - -0.14 to -0.04
     - mV
     - extracted
   * - Reversal mirror error
     - no mismatch
     - -0.63 (ff_hot) to -0.05
     - %
     - extracted
   * - Input converter current at 0 V
     - ff_hot
     - 7.9
     - nA
     - extracted
   * - Phase margin of either converter loop
     - 0.01 and 0.29 V
     - 69.4
     - deg
     - extracted
   * - Supply current
     - vin = 0.3 V, tt
     - 75.7
     - uA
     - extracted
   * - Code change from a 1.26 to 1.14 V supply step
     - mid-conversion, 0.15 V
     - 0
     - code
     - extracted
   * - Supply current with en low
     - clock running, 0.01 and 0.15 V, ff_hot (tt, ss_cold)
     - 0.84 (0.16, 0.14)
     - uA
     - extracted
   * - First code after en rises less the code after a channel change
     - 0.01 and 0.15 V
     - 0
     - code
     - extracted
   * - Time from en rising to that code's done
     - 500 + 16 + 256 clocks
     - 77.2
     - us
     - extracted
   * - Code of a 10-bit conversion at 0.15 V
     - tt
     - 512
     -
     - extracted
   * - Bias current 20 us after a 10 us supply ramp
     - over its final value
     - 1.00
     -
     - extracted
   * - Comparator decision time
     - 1 mV overdrive
     - 3.08
     - ns
     - extracted
   * - Comparator kick on vth
     -
     - 2.2
     - mV
     - extracted
   * - Charge per steering change into int
     - ff_hot (tt, ss_cold)
     - +0.62 (+0.43, -0.08)
     - fC
     - extracted
   * - Code noise, one conversion
     - 0.15 V, estimate
     - 0.032
     - LSB rms
     - extracted, .noise
   * - Model code minus transistor code
     - 0.15 V, every corner
     - 0 to 1
     - code
     - model
   * - Model code minus transistor code
     - 0.01, 0.07, 0.125, 0.21 and 0.29 V, tt
     - -1 to 0
     - code
     - model
   * - INL, transition levels nearest 64 inputs, from their best-fit line
     - first codes after reset
     - 0.17 to 0.23
     - LSB
     - model
   * - Raw codes of those 64 inputs from their best-fit line
     - first codes after reset
     - 0.54 to 0.86
     - LSB
     - model
   * - INL from every transition level (IEEE 1241)
     - first codes after reset
     - 0.18 to 0.23
     - LSB
     - model
   * - DNL from every transition level (IEEE 1241)
     - first codes after reset
     - 0.13 to 0.20
     - LSB
     - model
   * - INL at 9 and 10 bits, levels nearest 64 inputs, from their best-fit line
     - first codes after reset
     - 0.30 to 0.41 and 0.63 to 0.77
     - LSB of that mode
     - model
   * - DNL at 9 and 10 bits, codes of those levels
     - first codes after reset
     - 0.12 to 0.18 and 0.13 to 0.17
     - LSB of that mode
     - model
   * - Offset
     - IEEE 1241, independently based
     - -1.03 to -0.91
     - LSB
     - model
   * - Gain error
     - IEEE 1241, independently based
     - -0.04 to 0.56
     - %
     - model
   * - Missing codes
     -
     - 0
     -
     - model
   * - Decimator testbench failures
     - 111 checks
     - 0
     -
     - RTL
   * - Outputs unknown after reset
     - Icarus
     - 0
     - bits
     - RTL
   * - Routing violations, setup and hold slack
     - slow and fast corners, 5 % derate
     - 0, 28.8, 0.118
     - , ns, ns
     - flow

The charge per steering change is outside the project's own limit of 0.2 fC
at tt and ff_hot. At ff_hot the changes of a conversion at 0.15 V move the
code by about +0.3 of an LSB, which the code rows above include. The code
minus 256 vin/vref reaches 1.27 and 1.33 at 0.07 and 0.125 V at tt, over
the project's limit of one code, because the first code sits close to a
code boundary there (design notes, rows that moved on the macro). The count starts at
the release of the reset gate, from int at vth, so the first code after
reset is a true quantiser, ideally ceil(255.5 vin/vref) (Timing). Its INL
from the transition levels nearest the 64 ramp inputs, 0.17 to 0.23 LSB, is
within the specification's stretch goal of 0.5 LSB. The raw codes of those
inputs read 0.54 to 0.86 LSB from their line only because the inputs sit on
code transitions. The offset is the intercept of the line through the
levels at code 0, and the gain error its slope against one LSB, where an
ideal ceil(255.5 vin/vref) reads -1.00 LSB and -0.2 %. The transistor code
agrees with the model within one code at every input that was compared
(model_codes.png).

Noise
-----

The code noise is an estimate from a small-signal ``.noise`` analysis,
because ngspice has no periodic noise analysis and its devices make no noise
in a transient. The noise bench (benches/noise.sp) holds int at vth through
the closed reset gate, sets vin to 0.15 V through 1 kOhm, and takes the
current noise densities S_in of the input converter and S_rev of the reversal
mirror's output from 1 Hz to 100 MHz. The charge that one conversion of
T = 25.6 us collects has the variance

::

   sigma_Q^2 = integral from 1 Hz of [S_in(f) + d S_rev(f)] |T sinc(fT)|^2 df

where d = vin/vref is the share of time that the reference current flows into
int. Weighting by d is exact for white noise and overstates slower noise. The
code noise is sigma_Q over the charge of one LSB, Irev times 100 ns, with
Irev taken from the operating point. The two converters are treated as
uncorrelated, although they share the bias cell. Noise slower than 1 Hz is
left out and counts as drift of the offset between conversions.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Code noise, one conversion
     - 0.030
     - 0.028
     - 0.032
     - LSB rms
   * - from the input converter
     - 0.024
     - 0.022
     - 0.026
     - LSB rms
   * - from the reference path, weighted by d
     - 0.018
     - 0.017
     - 0.020
     - LSB rms
   * - Input converter current noise at 100 kHz
     - 1.44
     - 1.32
     - 1.58
     - pA/sqrt(Hz)
   * - Thermal noise of 60 kOhm, sqrt(4kT/R)
     - 0.53
     - 0.44
     - 0.62
     - pA/sqrt(Hz)
   * - Share of the rppd resistors in S_in at 100 kHz (ngspice's own device listing)
     - 0.088
     - 0.079
     - 0.095
     -

The bench fails unless the rppd resistors of the core show a noise
contribution of their own in ngspice's device listing. A copy of the noise
deck of the CI run of df88f3a at tt with the listing taken at 1 kHz and 10 kHz instead (run on
2026-12-24 at 20:58 UTC, not kept) gave 2.75e-25 and 2.73e-25 A2/Hz from the
core's rppd devices in the input converter's output, against 4kT/R of
2.76e-25 A2/Hz for 60 kOhm at 27 C. Flicker noise
of the OTA's input pair dominates below 1/T, so the code noise of about
0.03 LSB is a tenth of the 0.29 LSB of quantisation noise. The figures of
the table come from the same CI run as the electrical characteristics
(extracted core).

Typical curves
--------------

.. figure:: converters.png

   Converter currents at tt, and each converter's distance from its
   best-fit line at every corner (transfer bench, extracted core).

.. figure:: model_codes.png

   The model's first code after reset against its transition levels at tt,
   INL from those levels at every corner and DNL at tt, each from the model
   with the parameters of that corner's block benches (CI run of a988ddc,
   drawn by `make datasheet` from that run's folder).
   The spikes between codes 117 and 139 (DNL over 0.03 LSB at some
   corner) lie where the model's comparator kick, held at its peak as
   hysteresis, makes the first code fall back by one over spans of a few
   microvolts, as a kick sweep of the model showed (design review, SR2).

.. figure:: loop_gain.png

   Loop gain and phase of the input converter at 0.01 and 0.29 V input, every
   corner (stability bench, extracted core).

.. figure:: vi_core_layout.png

   The drawn core, vi_core: 463.2 by 321.0 um.

`make datasheet` draws the first three plots (tools/datasheet.py) from the
spec folder of the last `signoff run` of signoff/iglootelemetry.toml and the
model's ramp that it keeps there. The plots above were drawn from the CI run
of the table.

Timing
------

.. list-table::
   :header-rows: 1

   * - Event
     - Clocks after rst_n rises
     - Time at 10 MHz
   * - int_reset falls on a falling edge, the reset gate opens
     - 16.5
     - 1.65 us
   * - first counted decision, at the next rising edge
     - 17
     - 1.7 us
   * - first code loaded, done high for one clock
     - 273
     - 27.3 us
   * - each later code
     - every 256
     - 25.6 us
   * - each later code at 9 and 10 bits
     - every 512 and 1024
     - 51.2 and 102.4 us
   * - after en rises: int_reset falls, the reset gate opens
     - 516.5 after en
     - 51.65 us
   * - after en rises: first code loaded
     - 772 after en
     - 77.2 us

While int_reset is high the comparator's clock is gated off and q is held
low, so no decision taken with int tied to vth steers charge. The gate opens
half a period before the first counted edge, and int starts from vth plus
the input charge of that half period, so the first code after reset is a
true quantiser, ideally ceil(255.5 vin/vref). The decimator samples q on the
falling clock edge, halfway through the period in which that decision steers
the reference current. Conversions follow each other without a reset. Each
later code carries the residue that the one before it left in C_int, so it
lies within one code of 256 Iin/Irev, and any run of codes is exact in its
sum. code holds its value between loads, and reads 0 while rst_n is low.

Using it
--------

Source impedance
   Drive vin and vref from sources of about 1 kOhm or less. The converter's
   input draws only the OTA's gate current, but a higher impedance slows the
   settling after a change.

Start-up
   Hold rst_n low for at least 5 us after vdd is steady, so that the bias cell
   has started before the integrator is released. After a 10 us supply ramp
   the bias current is within 5 % of its final value 20 us after the ramp
   starts.

Changing the input
   Change vin (a new channel) only while rst_n is low, and keep rst_n low for
   at least 15 us after the change. The 15 us reset does not settle a step
   from full scale to below 0.01 V: the first code after it can read high,
   and at 0 V it does (design review, CC1). The PMOS mirrors settle slowly
   at low input. A step from 0.075 V to 0.01 V leaves 417 nA of error 2.4 us
   later and 12.5 nA after 15 us at tt (design notes, channel change at low
   input). Every code row of the table was simulated with this reset.

Power-down
   Take en low to turn the modulator off between readings; the clock may
   keep running. With en low the supply current is 0.16 uA at tt,
   0.14 uA at ss_cold and 0.84 uA at ff_hot, at 0.01 V and at 0.15 V
   (standby_current rows, in the CI run of the table). After en rises the
   decimator holds the integrator for 500 clocks, while the bias starts and the converters'
   PMOS mirror gates slew down from vdd on the input current, then for the
   usual 16, and the first code is done 77.2 us after en at 8 bits. That
   code equalled the code after a channel change at the same input at 0.01
   and 0.15 V at every corner (wake_code rows). Below 0.01 V the mirrors
   take longer, so the first code after en may read low. Keep rst_n high
   from en until that done, or hold it low for at least 50 us with the
   clock running: a clock edge with rst_n low ends the wait.

Resolution
   resolution[1:0] selects 256, 512 or 1024 clocks a conversion (8, 9 or
   10 bits), taken during the 16-clock reset, so a change waits for the
   next reset. The code is 2^N vin/vref for N bits, and at 8 bits it is
   code[7:0] as before. One 10-bit transistor conversion at 0.15 V read 512
   at tt (code_10bit). At 10 bits the converters' bow and the charge per
   steering change give the model an INL of 0.63 to 0.77 LSB over the
   corners, from the transition levels nearest 64 inputs (model_inl_10bit),
   and the gain ratio's sigma of 0.134 % over 30 mismatch samples at tt is
   a gain error of 1.4 LSB at one sigma, which INL does not show.

Overload
   An input above vref counts 256 ones and reads 255. The decimator then
   repeats the 16-clock reset and the release before the next conversion, so
   the next code starts from the trip level. Inputs within about one LSB of vref can
   count 256 as well and take the same path.

Stopped clock
   With the clock stopped, int runs to the edge of its window. Assert rst_n
   after the clock restarts. The decimator's testbench stops the clock for
   20 us at 0.15 V and reads the next two codes right after rst_n.

Supply step
   A step of the supply from 1.26 to 1.14 V in 200 ns halfway through a
   conversion at 0.15 V left that code unchanged at all three corners
   (conversion bench with supply_step 1, in the CI run of the table).

Negative input
   The OTA output has a low clamp, so a negative input does not open the
   converter loop. The input converter's current then falls to its leakage.
   The PMOS mirror still recovers slowly from zero current, so after a
   negative input treat the next conversion as a channel change and hold
   rst_n low for 15 us. A step from -0.05 V to 0.15 V 0.5 us before a
   conversion, without that reset, read 102 instead of 128 (README, Records;
   recorded before the count started at the release, not run again).

Real-number model
-----------------

rtl/adc_model.sv is a model of adc_analog for chip-level simulation. It has
adc_analog's signal pins (real vin and vref, clk, rstb, q), leaves out the
supplies, and runs around the same rtl/decimator.sv. Each clock period the
integrator gains the input converter's charge and loses the reversed
reference charge while q is high. Each converter's current is its
least-squares line plus its bow, a quartic in (v - 0.15 V) fitted to the
transfer bench's residual from that line at the same corner. The comparator
decides against its offset, with its kick held at its peak as hysteresis, and
its decision steers the current after its delay. Each change of q adds the
charge that the integrator bench measures, and int is clamped at the edges of
its window. While rstb is low, int is held at the trip level and q is low,
and integration starts again when rstb rises.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Taken from
   * - REFERENCE_SLOPE, REFERENCE_OFFSET
     - reference converter, A/V and V
     - transfer bench, least-squares line from 0.01 to 0.29 V
   * - MIRROR_ERROR
     - reversal mirror's slope over the reference converter's, less 1
     - transfer bench
   * - SLOPE_RATIO, INPUT_OFFSET
     - input converter's slope over the reversed slope, and its offset
     - transfer bench
   * - INPUT_ZERO_CURRENT
     - input converter's current at 0 V, the floor of its current
     - transfer bench
   * - INPUT_BOW_0 to _4, REFERENCE_BOW_0 to _4
     - each converter's residual from its line, A/V^n
     - transfer bench, least-squares quartic from 0.01 to 0.29 V
   * - CAPACITANCE, CHARGE_PER_CHANGE
     - capacitance at int, charge that one steering change puts into int
     - integrator bench
   * - COMPARATOR_DELAY, COMPARATOR_OFFSET, COMPARATOR_KICK
     - decision time at 1 mV (ns), offset, larger kick on int or vth
     - comparator bench, and its 4 mV sweep for the offset
   * - WINDOW_LOW, WINDOW_HIGH
     - edges of int's window from the trip level, -0.25 and +0.27 V
     - the integrator window of the plan (not measured)

The model bench (tools/model.py, signoff bench model) runs the transfer,
comparator, integrator and conversion decks through signoff's header and
cells at one corner, builds the model with the parameters that they give,
and prints the model's code minus the transistors' first code after reset.
It also reports the model's linearity from its code transition levels T[k],
the lowest input that reads k or more. The model converts a grid of inputs
4 LSB apart from 0 to 0.328 V, brackets every level between two grid points
and halves all brackets together 16 times, to 6e-5 LSB. The bench stops if
any two inputs converted so far read out of order. A code that falls back
over a span narrower than the converted points is not seen (design review,
SR2).

* model.inl_lsb takes the level nearest each of 64 inputs, 0.3 i/64 V for
  i = 0 to 63, and gives the largest distance of those levels from their own
  least-squares line, in LSB.
* model.raw_inl_lsb is the largest distance of the raw codes at those 64
  inputs from their least-squares line. The inputs sit on code transitions,
  so it reads about one code even for an ideal quantiser.
* Offset, gain error, DNL (model.dnl_lsb) and INL over every level follow
  from the least-squares line through T[k], the independently based terms of
  IEEE Std 1241. Levels below the grid's first code (code 1 at 0 V) are left
  out.

With range 1 the bench converts 0.01, 0.07, 0.125, 0.21 and 0.29 V on
transistors instead, each after a channel change from 0.075 V under a 15 us
reset, and compares the model's codes with them.

In the CI run of the Electrical characteristics (commit a988ddc), the
model bench gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Transistor code at 0.15 V, first after reset
     - 128
     - 128
     - 128
   * - Model code at 0.15 V
     - 129
     - 128
     - 129
   * - model.inl_lsb (LSB)
     - 0.226
     - 0.167
     - 0.196
   * - model.raw_inl_lsb (LSB)
     - 0.54
     - 0.86
     - 0.66
   * - model.dnl_lsb (LSB)
     - 0.156
     - 0.133
     - 0.198
   * - INL from every level (LSB)
     - 0.230
     - 0.177
     - 0.210
   * - Offset (LSB), gain error (%)
     - -1.03, -0.02
     - -0.98, -0.04
     - -0.91, 0.56
   * - Line and bow from either converter's current (% FS)
     - 0.0013
     - 0.0009
     - 0.0061
   * - SLOPE_RATIO
     - 1.00062
     - 1.00051
     - 1.00684
   * - REFERENCE_SLOPE (uA/V)
     - 16.63
     - 15.23
     - 18.16
   * - COMPARATOR_OFFSET (mV)
     - 0.31
     - 0.19
     - 0.53
   * - COMPARATOR_DELAY (ns)
     - 2.18
     - 3.08
     - 1.74
   * - COMPARATOR_KICK (mV)
     - 1.48
     - 1.02
     - 2.25
   * - CHARGE_PER_CHANGE (fC)
     - +0.43
     - -0.14
     - +0.62
   * - CAPACITANCE (pF)
     - 20.4
     - 22.4
     - 18.4

At tt the model reads 9, 60, 107, 180 and 248 at the five range inputs,
0.01, 0.07, 0.125, 0.21 and 0.29 V, and the drawn macro 9, 61, 108, 180 and
248, one code higher at 0.07 and 0.125 V (design notes, rows that moved on
the macro). The gain error of 0.56 % at ff_hot is SLOPE_RATIO there,
0.68 % high and most of that the reversal mirror's error of -0.63 %
(transfer bench), less the ceiling's 0.2 %. The kit's mismatch model has
no gradients, so the common-centroid placement of the core improves silicon
and not these simulated figures.

Decimator
---------

flow/run.sh takes rtl/decimator.sv through the stock OpenROAD flow scripts on
sg13g2_stdcell to a routed, filled layout in build/flow. In the CI run of
the Electrical characteristics it took 77 s. Synthesis gives 232 cells, 39
of them flip-flops. After clock tree and timing repair the block has 268
cells of 4,117 um2 in a core of 12,313 um2 on a die of 21,870 um2 (the
flow's own reports in that run).
Detailed routing ends with 0 violations. Timed
on the routed extraction one corner at a time, with a 100 ns clock, 5 %
early and late derates, 20 ns port budgets and 0.2 and 0.05 ns of clock
uncertainty, the worst setup slack at the slow corner (1.08 V, 125 C) is
28.8 ns. The flow's finish report puts half-period paths there: rst_n's
recovery at the falling-edge register that samples the decision, and
int_reset's output from the falling-edge register that releases the gate. The worst hold slack at the fast corner (1.32 V,
-40 C) is 0.118 ns after the flow's hold repair.

Changes from the original design
--------------------------------

The original design is the master's thesis Design of a Continuous-Time
Sigma-Delta Modulator in CMOS Technology (in French), Mohamed Boudiaf
University of M'Sila, 2018. Its architecture is kept: two identical
voltage-to-current converters, a charge-balancing integrator, a dynamic
comparator with an RS latch and a counter that gives 8 bits in 256 clocks of
10 MHz. The changes and their reasons follow.

Process and supply (chapter III, section III.2.1, and chapter IV, section IV.5)
   The thesis used a 130 nm process at 1.8 V and 27 C. This design is on IHP
   SG13G2's 1.2 V devices and holds its figures from 1.14 to 1.26 V and -40 to
   105 C, at three process corners with mismatch, which the thesis lists
   as future work.

Full scale (chapter IV, sections IV.2 and IV.5)
   The thesis converts up to 1 V with a 0.5 V reference in its simulations. At
   1.2 V the converters' stacks leave room for 0.3 V across the resistor, so
   vin and vref span 0 to 0.3 V and the full-scale current is 5 uA through
   60 kOhm of rppd.

The converters' OTA, clamp and cascodes (chapter III, sections III.2.7 and III.2.9)
   The thesis's converter is an OTA with a simple current mirror. Here each
   converter is a two-stage Miller OTA with a nulling resistor, an NMOS
   follower and a cascoded PMOS mirror, sized for overdrive at 105 C so that
   the stacks fit at 1.14 V. A low clamp on the OTA output keeps the loop
   closed for a negative input. Both loops are held above 55 degrees of phase
   margin at both ends of the range and every corner.

The reversal mirror (chapter IV, section IV.1)
   In the thesis the reference current discharges the capacitor through a
   switch. Here the reference converter's current is reversed by a cascoded
   NMOS mirror and steered between int and dump by a make-before-break pair,
   with dump held at int's level by its own driver, so that the steering node
   carries almost no charge out of int at each change (design review, DR3
   and DD1 to DD9).

The comparator (chapter III, sections III.2.6 and III.2.8)
   The dynamic comparator and NAND RS latch are kept as a StrongARM with a
   NAND SR latch and inverters that drive the steering pair. Its input pair
   is long enough for its threshold to suit a common mode near 0.6 V at
   ss_cold, and it decides within 10 ns at 1 mV.

The bias (not in the thesis)
   A beta multiplier with a start-up device replaces ideal bias sources, and
   its follower holds vth.

The decimator (chapter IV, section IV.3)
   The thesis counts the comparator's output. The decimator here also resets
   the integrator to vth for 16 clocks with the comparator's clock gated
   off, opens the gate on a falling edge and counts from the next rising
   edge, repeats that reset after an overload, and holds the code
   at 255 for a count of 256, so that the first code after reset is bounded
   (design review, DR5 and DR7). It goes through the kit's stock OpenROAD
   flow.
