Design notes
============

Each note is a failure met while designing, with its cause and the fix. Figures
come from ngspice runs of the block named, at the corners named. Most are
`signoff sim` runs of the project's benches on 2026-12-23 and 2026-12-24. Those
marked one-off came from short decks written for the question (DC sweeps,
operating points and a step on vi_core with the real bias), which are not
kept in the project.

Converter loop phase margin
---------------------------

With a 0.6 pF Miller capacitor the converter loop crossed over at 3.4 MHz and
showed 45 to 53 degrees of phase margin at 0.29 V input (ff_hot worst), below
the 55 degree limit. The crossover was too close to the poles of the follower
and the resistor top. The Miller capacitor was raised to 2.4 pF (40 um square)
with a 16 kOhm nulling resistor, which puts the crossover near 1 MHz and gives
80 to 90 degrees at both input ends and every corner.

Low clamp that could not clamp at ff_hot
----------------------------------------

The first clamp sat on an OTA whose second stage (W/L = 1 at 4 uA) could pull
the follower gate no lower than 86 mV at ff_hot with the input at -0.05 V. With
the input pair near 0 V, the first-stage output can rise only to about 0.35 V,
which is all the gate drive the second stage gets. The follower then still
carried 52 nA. A second stage four times stronger (W = 16 um, L = 4 um) fixed
the clamp, but see the next note.

Systematic offset from the second stage
---------------------------------------

With the stronger second stage, the current densities of M6 and the first-stage
load no longer matched, and the input converter's offset rose to 1.9 mV at tt
and 6.2 mV at ff_hot (transfer bench, no mismatch). A common offset moves the
code by about 0.43 code per mV, so this blocked the code rows. The mismatch
offset was also 1.65 mV sigma over 30 samples at tt, above the specification's
1.5 mV, mostly from the load pair (W = 4 um, L = 4 um in moderate inversion).
The load pair is now W = 3 um, L = 12 um (lower gm/I, larger area) and M6 is
W = 12 um, L = 12 um, exactly four load devices wide. The offset is 0.28 mV at
tt and 0.14 mV at ff_hot, and 1.04 mV sigma over 30 samples. The price is the
weaker pull-down at ff_hot (next notes), which the offset row outranks.

Longer follower leaked more
---------------------------

Lengthening the follower to 0.2 um or 0.3 um to cut drain-induced barrier
lowering raised its leakage at ff_hot, because the long-channel NMOS threshold
falls to near 0 V at 105 C in this kit. The follower stays at the minimum
length (0.13 um) and was narrowed to 1 um, which halves its current at a given
gate voltage and keeps the OTA output at 0.92 V or less at ss_cold and 0.29 V
input.

Output floor at 0 V input, ff_hot
---------------------------------

With the density-matched second stage, the follower gate stops near 0.1 V at
ff_hot with 0 V input, and the input converter delivers about 43 nA there
(transfer bench), where the half-LSB case asks for 10 nA. Even with the strong
second stage, which held the gate near 20 mV, about 20 nA remained, of which
about 6 nA was the follower's subthreshold current and the rest junction
leakage of the large PMOS mirror and its cascode at 105 C. The row is open and
listed with its figure (input_zero_current). tt and ss_cold are under 1 nA.
With the wider second stage of the next note the floor is 86 mV and the
current 26 nA at ff_hot, 22 nA of it in the follower and the rest mostly
junction leakage (one-off operating point). tt reads 2.2 nA and ss_cold
0.4 nA.

Second stage in triode at ff_hot with the real bias
---------------------------------------------------

The converters were first tuned with a fixed 1 uA bias. The beta multiplier
gives 1.76 uA at ff_hot, so the second stage ran at 6.5 uA, and with W/L = 1
its NMOS was in strong inversion and needed about 0.3 V of drain voltage
(one-off estimate from the operating point). At
0.01 V input the OTA output sits at 0.2 V there, the second stage left
saturation, and the input converter missed the linearity row with 0.34 % at
ff_hot (transfer bench). The first-stage load and the second stage were made
four times wider at the same length (W = 12 um and 48 um, L = 12 um), which
keeps their current densities matched and moves both into weak inversion.
Linearity became 0.016 % at ff_hot, and the offset sigma fell to 0.66 mV
(30 samples at tt, signoff run of 2026-12-24).

Systematic offset from the limiter
----------------------------------

With the wider second stage, the drop across the 12/1 limiter in its source
gave an offset of -0.96 mV at ff_hot. The limiter was widened to 48/1, which
brings the offset to -0.12, -0.21 and -0.26 mV at tt, ss_cold and ff_hot.
Moving the limiter to the drain side was tried and did no better (one-off). The wider
limiter lets the second stage sink up to 48 bias currents below range, so for
a negative input the clamp no longer holds the OTA output near the follower's
threshold (35 mV at tt for -0.05 V input, one-off).

Bias current over the corners
-----------------------------

The beta multiplier's current follows T^1.5 and 1/R^2: 0.72, 1.13 and 1.76 uA
at ss_cold, tt and ff_hot. The start-up bench holds the reference operating
point to within 25 % of a designed current of 1.1 uA times (T / 300 K)^1.5,
which it meets at 0.95, 1.03 and 1.13 of that value. A fixed 1 uA would have
put ff_hot outside the window.

Bias core that started without its start-up device
--------------------------------------------------

With the start-up device disconnected, the core still started at tt and ff_hot
during the 10 us ramp: the PMOS gates lagged vdd and turned on. Two 600 fF
cap_cmim decoupling capacitors, pg to vdd and ng to vss, hold the core off at
tt and ss_cold, and also filter clock coupling into the bias lines. At ff_hot
the core still starts from its own leakage within the 60 us run, so the
planted fault fails the startup row at tt and ss_cold but not at ff_hot.

Slow recovery from zero input current
-------------------------------------

After an input step from -0.05 V to 0.15 V, the input converter delivered 5.7
to 7 pC less charge than the reference converter over the next 3 us (vi_core
alone, tt, ss_cold and ff_hot, one-off), about 12 to 14 codes. The recorded
conversion of the same step reads 113 in place of 128 (README). The delay is not in the
OTA. The PMOS mirror's gates (about 20 pF for 1,400 um2 a device) sit at vdd
while the follower carries no current, and the follower current must pull
them down by a gate-source voltage first. The narrower first version of the
OTA lost 3.6 to 6.2 pC in the same run. No fix is made yet, since any standing
current in the mirror would add to the input current at 0 V.

Output mirror cascode short of headroom at ff_hot
-------------------------------------------------

The vcp replica (W/L = 0.5/4) carries the bias current, which rises to 1.76 uA
at ff_hot, so vcp fell with it. At full scale the input mirror's output then
dropped 0.48 V and left its cascode 0.14 V with int at vth (one-off operating
points at 0.29 V input), close to its saturation limit at 105 C. No row failed,
but the integrator window had almost no margin at its upper edge. A replica
of W/L = 1/4 gave the cascode 0.27 V, but left the mirror 0.17 V at ss_cold and
raised the linearity error there from 0.065 % to 0.110 % (transfer bench). The
replica is now W/L = 0.7/4: the mirror drops 0.20 to 0.42 V and the cascode
has 0.20 V or more over the corners (one-off), and linearity is 0.080 % at
ss_cold (transfer bench).

Swapped source and drain in the follower schematic
--------------------------------------------------

The first bias schematic labelled the PMOS halves of the vth and dump followers
with vss at the source pin, which the kit's symbol draws at the top. Reading
the netlist back before any simulation showed the swap, and the labels were
corrected. The symmetric device model would have hidden it in simulation.

Reversal mirror that gave more than it took at ff_hot
-----------------------------------------------------

The reversal mirror's low-voltage cascodes took their gate, vcn, from a 0.5/4
diode at the bias current, 0.45 V at ff_hot. The long stack's threshold falls
to about 50 mV at 105 C in this kit, so the mirror's gate, and with it the
input cascode's drain, sat at 0.17 V at 2.7 uA. The input cascode ran in
triode with 7 mV across it, the input stack's drain sat at 0.16 V against the
output stack's 0.31 V, and the mirror gave 126 to 151 nA more than it took
over the whole sweep (one-off operating point and transfer sweep at ff_hot).
The static full-scale error, 256 Iin(0.29 V)/Irev(0.3 V) less 247.47, was
-5.83 codes at ff_hot and -0.89 codes at tt (transfer sweep to 0.3 V, one-off).

No fixed vcn can serve here. At ff_hot the diode's gate lies below the drain
voltage that the stack needs, at every current. The input side is now two
diodes in series, cascode over stack, and the output cascode takes its gate
from the input node, so both stacks sit at the same drain voltage at every
current and corner. vcn and its replica are gone from the bias cell. The input
node rose to 0.65 V at ss_cold in the first runs. With the later changes it
is 0.716 V at 4.56 uA, and the reference converter's cascode keeps 0.224 V
across it (0.178 V at 5.58 uA at the ss_bcs crossing), from a DC sweep of the
reference input in the architecture review (architecture review, AR3). The static full-scale error became +0.03, +0.11
and -0.43 codes at tt, ss_cold and ff_hot (`signoff sim` of the transfer bench
at each corner, before the matching change of the next note). Below about
1 uA the mirror still gives up to 100 nA too much at ff_hot, where the diode
has too little voltage to saturate. It never runs there, since it carries the
reference current alone, but the mirror_error_pct that the transfer bench
fits over the whole sweep reads -0.6 % at ff_hot for this reason.

Gain ratio: where the sigma came from
-------------------------------------

The gain ratio's sigma was 0.215 % over 30 samples at tt, above the 0.2 %
stretch row. The transfer deck was run for 60 fixed-seed mismatch samples at
tt with the follower currents saved, and the slope ratio split into four
factors, each a ratio of fitted slopes: converter A's PMOS mirror (iin over
its follower current), the resistor pair (follower A over follower B),
converter B's PMOS mirror, and the reversal mirror (iref over irev). The
samples are one-off runs of the project's deck, not kept.

.. list-table::
   :header-rows: 1

   * - Factor
     - Before, sigma (%)
     - After, sigma (%)
     - Change
   * - PMOS mirror, input converter
     - 0.115
     - 0.056
     - 100/14 um to 100/28 um (four 100/7 devices)
   * - Resistor pair
     - 0.071
     - 0.047
     - units 2 by 57.6 um to 3 by 86.4 um
   * - PMOS mirror, reference converter
     - 0.121
     - 0.060
     - as the input converter
   * - Reversal mirror
     - 0.125
     - 0.113
     - 62/42 um to 44/59 um (seven 44/8.4 devices)
   * - Slope ratio
     - 0.239
     - 0.141
     -

The mirrors were the dominant contributors, each near gm/I of 16 /V (PMOS) at
tt. Doubling the PMOS length halves W/L and doubles the area, which lowers
gm/I to about 12 /V as well. The PMOS mirror now drops 0.57 V at ss_cold and
its output stack still has 0.37 V, and both converters' linearity stays under
0.09 % (transfer bench at each corner). The wider resistor units cost 0.2 deg
of phase margin (stability bench, one-off with these cells).

The reversal mirror could not simply grow. Its stack gates draw about
2.9 pA/um2 at 105 C (PSP gate current in the operating point, 1.5 nA per
520 um2 device), and the input side supplies the gate current of both sides.
At 5,200 um2 a side the mirror gave 0.44 % too little at ff_hot, a static
full-scale error of +1.09 codes. A beta helper, a source follower from the
input node driving the stack gates, removed that error but oscillated, with
170 pF of gate on the follower's output and the input node as a second high
impedance in the loop (364 nA of ripple in irev after a reference step at
ff_hot, one-off transient). The mirror keeps its 2,600 um2 a side and gains
only from the lower W/L, which costs a higher gate voltage and more leakage:
the static full-scale error is +0.14, +0.17 and +0.53 codes at tt, ss_cold and
ff_hot, and the gain ratio's sigma is 0.134 % over the 30 samples of
`signoff sim signoff/iglootelemetry.toml transfer --corner tt --samples 30`
(2026-12-24). The kit's mismatch model has no gradients, so these figures say
nothing about the layout, which must keep both mirrors and the resistor
array common-centroid.

Comparator kick on vth
----------------------

When the clock rises, the comparator's input pair turns on and its channels
draw charge from both inputs, about 16 fC each at tt (0.8 mV on the 20 pF of
int). vth had only its follower, the wire and a few junctions to absorb it,
so it dipped by 78 mV within 0.3 ns of the edge and recovered over about
10 ns. The comparator decided during the dip, so its real threshold lay far
below vth. In a conversion at 0.125 V the loop held int 43 to 66 mV below vth
at the edges, while dump stayed within about 12 mV of vth. Each time q rose,
the irev node moved down by the difference between dump and int, and the
charge its capacitance gave up reached int in place of reference charge. The
code read 108 against 106.67.

The kick is common to both inputs, so the fix gives vth a capacitance of the
same order as int's. Two 60 um cap_cmim squares, 5.4 pF to vdd and 5.4 pF to
vss, hold vth, and with the split it still follows vdd/2 when vdd steps. A
smaller input pair would have cut the kick only in proportion to its area and
raised the comparator's offset. The comparator itself is unchanged.

The comparator bench drives int through 1 kOhm from vth plus or minus 1 mV and
prints the peak excursion of each input within a clock period after a rising
edge, and the decision time. The figures below come from `signoff sim
signoff/iglootelemetry.toml comparator --corner C --samples 0` on 2026-12-24,
before and after the fix.

.. list-table::
   :header-rows: 1

   * - Corner
     - vth kick before (mV)
     - vth kick after (mV)
     - int kick after (mV)
     - Decision time after (ns)
   * - tt
     - 117
     - 1.7
     - 1.3
     - 0.72
   * - ss_cold
     - 89
     - 1.1
     - 0.8
     - 0.95
   * - ff_hot
     - 145
     - 2.5
     - 1.9
     - 0.64

Before the fix every decision at 1 mV came out high in both polarities, so no
decision time was printed. The largest excursion then came after the falling
edge, when the channel charge returned. The dip at the rising edge was 78, 59
and 97 mV.

`signoff sim signoff/iglootelemetry.toml conversion --corner tt --samples 0
--at vin=0.125 --at supply_step=0` read 108 before the fix and 106 after it
and the next note's change, against 106.67. One-off copies of that deck that
also saved vth, dump and the irev node showed the cause. Just before each
rising q, int stood 28 mV below dump on average before the fix, 25 mV above
it with only the decoupling (code 106, see the next note), and 6 mV above it
with both changes. Two codes for 53 mV gives about 0.04 code per mV of
difference between int and dump at these changes, a rough figure because
codes are whole numbers. It agrees with the 0 to 1.6 codes that the review
found for 43 mV. The project row comparator_kick therefore holds the vth kick
to 5 mV, which costs at most 0.2 code, and decision_time holds the decision at
1 mV within 10 ns, a fifth of the 50 ns half period, which leaves the rest for
smaller overdrives.

The 6 mV that remains comes from the loop itself. When q rises, int has just
crossed vth and lies up to one step above it, and the irev node still swings
by up to 117 mV at each change (CR3).

dump below vth while it sources the reference current
-----------------------------------------------------

dump sources the reference current, 5 uA at tt, while q is low. Its follower
was a copy of vth's, so to source the load its NMOS pull-up needed more
gate-source voltage while its PMOS pull-down turned off. dump fell 20 mV below
vth at tt with a 5 uA load, 25 mV at ss_cold and 17 mV at ff_hot (one-off DC
sweep of the bias cell). Once vth was decoupled, this became the larger error,
with int 25 mV above dump at each rising q.

The dump pull-up is now 8 units of Mdn, twice Mon1. With dump at vth it
sources one follower current more than the pull-down sinks, about 4.5 uA at
tt, which is close to the reference current. With the same 5 uA load, dump
now sits 1.4 mV below vth at tt, 8.9 mV below at ss_cold and 6.0 mV above at
ff_hot. It rises 13 mV above vth while it carries nothing, which does not
matter because no charge from dump reaches int. The follower draws 1.7 uA
more at tt (same sweep). At tt the conversion at 0.125 V drew 54.1 uA against
52.5 uA before both changes, and `signoff sim signoff/iglootelemetry.toml
conversion --corner tt --samples 0 --at vin=0.3 --at supply_step=0` drew
57.5 uA at full scale (2026-12-24).

Loop gain against a Tian probe
------------------------------

The stability bench estimates each converter's loop gain from the closed
loop, as v(src)/(v(inp) - v(src)), so it needs no break in the loop and runs
unchanged on an extracted netlist. It was checked once against a Tian probe at
the gate of M2 in converter A. `make tian` builds a copy of vi_core with that
gate on a port of its own (fb), and benches/tian.sp places a 0 V probe source
between src and fb, injects a voltage and then a current there, and combines
the two by Middlebrook's formula (tools/measure.py). The same deck also
computes the closed-loop estimate at the same operating point. The figures
below are from `make tian` on 2026-12-24, which runs `signoff sim
signoff/iglootelemetry.toml tian --corner C --samples 0 --at vin=0.01,0.29` at
tt, ss_cold and ff_hot, on the converter as the next two notes leave it.

.. list-table::
   :header-rows: 1

   * - Corner, input
     - Phase margin, probe (deg)
     - Phase margin, estimate (deg)
     - Crossover, probe (MHz)
     - Crossover, estimate (MHz)
     - Gain margin, probe (dB)
     - Gain margin, estimate (dB)
   * - tt, 0.01 V
     - 85.72
     - 85.92
     - 0.2478
     - 0.2470
     - 31.4
     - 28.5
   * - tt, 0.29 V
     - 76.79
     - 76.93
     - 0.8918
     - 0.8908
     - 21.0
     - 20.0
   * - ss_cold, 0.01 V
     - 86.53
     - 86.71
     - 0.2438
     - 0.2431
     - 30.9
     - 29.4
   * - ss_cold, 0.29 V
     - 80.97
     - 81.08
     - 0.7030
     - 0.7025
     - 22.9
     - 21.9
   * - ff_hot, 0.01 V
     - 84.70
     - 84.91
     - 0.2582
     - 0.2574
     - 31.5
     - 27.1
   * - ff_hot, 0.29 V
     - 70.38
     - 70.53
     - 1.0498
     - 1.0484
     - 20.2
     - 19.0

On the converter as it was before these notes, the same command gave the
same agreement, for example 60.63 against 60.72 degrees and 18.5 against
17.0 dB at ff_hot and 0.29 V. The phase margins agree within 0.22 degrees and
the crossovers within 0.4 %, so the stability bench's phase margin stands as
it is.

The gain margins do not agree. The estimate reads 1.0 to 4.7 dB low, because
it takes the OTA as a pure difference amplifier. The gain from inp to src
and the gain around the loop from M2's gate were separated from the same
runs (ff_hot, 0.29 V, before the changes below). They agree within 0.2 % up to
1 MHz but differ by 19 % and 20 degrees at 10 MHz, just above the frequency
where the phase crosses -180 degrees. The probe measures the return ratio at
a real break in the loop, so its figure is the right one. The stability bench
therefore no longer prints a gain margin, and you take gain margins from
`make tian`.

Phase margin room at full-scale input
-------------------------------------

At 0.29 V input the follower passes the OTA's gain on almost whole, and the
loop crossed over at 1.03 MHz at ff_hot with 60.7 degrees of phase margin
(stability bench). Two poles sat close to that crossover. The Miller pair's
output pole lies near gm of M6 over the capacitance at x1, which M6's own gate
makes 3.3 pF, so with about 83 uS it sits near 3.7 MHz. The load mirror puts
M3 and M4's 1.8 pF against 21 uS at x2, a pole near 1.9 MHz with its zero at
twice that (operating point at ff_hot, 0.29 V, one-off, so the pole figures
are estimates). The 16 kOhm
nulling resistor was only just above 1/gm of M6, which is 12.8 kOhm at
ff_hot, so its zero lay near 55 MHz and gave no lead.

Rz is now 0.5 um by 60 um, about 31 kOhm. Its zero lies near 4 MHz at ff_hot
and 2.7 MHz at ss_cold (estimates), above the crossover at every corner, and
the crossover itself is unchanged. With the old follower, Rz of 45 um and
80 um gave 65.9 and 77.2 degrees at ff_hot and 0.29 V, the longer one with
1.7 dB less gain margin than 60 um by the closed-loop estimate. Adding
100 fF at the OTA output and 100 fF at the resistor top, as a stand-in for the
drawn core's wiring (a one-off copy of the netlist), leaves 69.0 degrees at
ff_hot and ff_low. The project row phase_margin_room holds the input
converter's phase margin to 60 degrees at both inputs and every corner.

The figures below come from `signoff sim signoff/iglootelemetry.toml stability
--corner C --samples 0 --at vin=0.01,0.29` on 2026-12-24, before and after
this note and the next. The crossings ff_low, ss_bcs and ff_wcs come from the
same command on crossings/crossings.toml.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, 0.01 V (deg)
     - Before, 0.29 V (deg)
     - After, 0.01 V (deg)
     - After, 0.29 V (deg)
     - After, crossover at 0.29 V (MHz)
   * - tt
     - 82.6
     - 66.7
     - 85.9
     - 76.9
     - 0.89
   * - ss_cold
     - 82.7
     - 70.9
     - 86.7
     - 81.1
     - 0.70
   * - ff_hot
     - 82.4
     - 60.7
     - 84.9
     - 70.5
     - 1.05
   * - ff_low
     - 82.4
     - 61.1
     - 84.9
     - 70.4
     - 0.98
   * - ss_bcs
     - 80.4
     - 65.7
     - 84.4
     - 75.5
     - 0.88
   * - ff_wcs
     - 84.5
     - 66.9
     - 87.1
     - 77.6
     - 0.76

Current at 0 V input, ff_hot
----------------------------

The input converter delivered 25.0 nA at 0 V input at ff_hot and 23.8 nA at
ff_low (transfer bench), where the project's row allows 10 nA. Two causes
added up, as an operating point at 0 V and ff_hot showed (one-off).

The larger part was the loop running out of gain. The follower's
transconductance falls with its current, and at 22 nA it passes only about
3 % of its gate swing to the 56 kOhm resistor. The second stage was in triode
with the OTA output at 86 mV and gave a gain of about 1.3, and the first stage
about 29. The loop settles where its gain falls to one, which left src 1.2 mV
above the input and the follower at 22 nA. This is a floor of the loop, not of
the OTA's swing: a DC sweep of the input showed the OTA output at 35 mV for
-10 mV of input (one-off). The current that remains is roughly n Vt/(R A1 A2),
where A1 and A2 are the two stages' gains at that point.

The rest, 3.4 to 3.8 nA, was P+ to n-well junction leakage at 105 C into the
output path: the drain of Mpo1 (1.70 nA) and the source and drain of Mpc (0.85
and 0.88 nA), from the model's junction currents. These sit 0.6 V below vdd.
The diode side has no cascode, and at zero current pd sits within 0.1 V of
vdd, so its own leakage is far smaller and cancels little of it.

Attempts that did not reach 10 nA (transfer bench at ff_hot, one-off netlist
edits):

- A narrower follower, 0.5 and 0.3 um wide, gave 18.1 and 15.0 nA, with the
  OTA output at 0.986 and 1.034 V at ss_cold and 0.29 V.
- A second stage at half the current and half the width gave 25.1 nA, because
  its triode drop at the floor stays the same.
- The whole OTA at half its bias, with two stacked followers, gave 11.6 nA
  but moved the offset to 0.45 mV at ff_hot.
- A wider input pair (20 and 40 um, two stacked followers) gave 12.8 and
  12.1 nA and cost 5 to 9 degrees of phase margin.
- A load and second stage at four times the W/L (24/6 and 96/6 um, two stacked
  followers) gave 13.0 nA with an offset of 1.05 mV and linearity of 0.12 %
  at ff_hot.
- Stacked followers alone, two and three 1 um devices, gave 13.7 and 11.3 nA.

The follower is now three 0.13 um devices in series with their gates tied
(Mf1, Mf2 and Mf3, 1, 1 and 2 um wide). At 0 V input and ff_hot the top
device's source rises to 113 mV, within 18 mV of its gate, so the stack passes
far less than one device would at the same gate voltage. The OTA output then
settles at 131 mV, where the second stage still has a gain of about 5, and the
follower carries 7.6 nA (one-off operating point). The top device is 2 um wide
so that the OTA output stays below 1 V at ss_cold and full scale.

Mlk cancels the junction leakage. It is an off PMOS (gate at its well) with
source and drain at vss, in an n-well of its own tied to out. Its 41 um2 of P+
diffusion (100 um in 10 fingers) equals the drain of Mpo1 plus both sides of
Mpc, at the same reverse bias, so it sinks from out what those junctions give.
An NMOS of the same size with its drain at out sank only 0.2 nA, since N+ to
substrate leakage is far lower in this kit. Both converters carry the same
devices, so the gain ratio sees a constant only. The n-well island's own
junction to the substrate is not in the model and adds to the sink, so the
layout should keep the island no larger than the device needs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, 0 V (nA)
     - After, 0 V (nA)
     - Before, OTA output at 0.29 V (V)
     - After, OTA output at 0.29 V (V)
     - After, linearity (%)
     - After, offset (mV)
   * - tt
     - 2.11
     - 0.87
     - 0.831
     - 0.912
     - 0.032
     - -0.04
   * - ss_cold
     - 0.41
     - 0.08
     - 0.927
     - 0.991
     - 0.086
     - -0.19
   * - ff_hot
     - 24.98
     - 7.64
     - 0.716
     - 0.818
     - 0.014
     - 0.13
   * - ff_low
     - 23.77
     - 7.58
     - 0.726
     - 0.820
     - 0.020
     - 0.12
   * - ss_bcs
     - 0.58
     - 0.14
     - 0.940
     - 1.007
     - 0.076
     - -0.16
   * - ff_wcs
     - 22.10
     - 6.54
     - 0.699
     - 0.800
     - 0.022
     - 0.23

These are `signoff sim signoff/iglootelemetry.toml transfer --corner C
--samples 0` on 2026-12-24 (the crossings on crossings/crossings.toml). The
price is headroom at ss: the OTA output now comes
within 0.15 V of vdd at full scale at ss_cold and within 0.13 V at ss_bcs,
and the loop's gain at 100 Hz at ss_cold and 0.29 V falls from 2,480 to 840
(stability bench). Linearity there stays at 0.086 % and 0.076 %.

Mismatch was checked with `signoff sim signoff/iglootelemetry.toml transfer
--corner tt --samples 30` on 2026-12-24. The gain ratio's sigma reads 0.145 %
(0.134 % before) and the offset's sigma 0.762 mV (0.763 mV before). The new
instances reorder the mismatch draws, so `--seed 2` and `--seed 3` were run on
both versions as well: the gain ratio read 0.120 and 0.175 % before and 0.162
and 0.126 % after, and the offset 0.826 and 0.814 mV before and 0.830 and
0.813 mV after. The difference is sampling, as expected, since the follower
and Mlk do not enter either slope.

The recorded negative step at tt (`signoff sim signoff/iglootelemetry.toml
conversion --corner tt --at vin=0.15 --at vlow=-0.05 --at rearm=0 --at
tstep=32.5u --at supply_step=0`, 2026-12-24) reads 0 then 102 with these
changes and 0 then 104 without them, so the slow recovery from zero current
is a little slower still. A conversion at 0.15 V at tt reads 129 with and
without them, and one at 0.29 V at ss_cold reads 247.

Note that with mismatch the current at 0 V follows each converter's offset
(0.01 to 30.6 nA over the 30 samples at tt), so the row holds only the
systematic floor. The clamp replica Mra still copies one follower device,
and the stack carries less than one device at the clamp level, which the
clamp's purpose allows.

Channel change at low input
---------------------------

The conversion at 0.01 V read 12 at tt, 3.47 codes high, where the conversion
bench changes the input from 0.075 V to 0.01 V 2.4 us before the conversion
starts (`signoff sim` of the conversion bench at tt, 2026-12-24, with the
stacked follower). The converter's own loop settles in well under a
microsecond, but the PMOS mirror's gate node does not. Its gates, 2,800 um2 a
side since the matching change, are charged by the diode alone, and at 0.01 V
the diode carries 166 nA. A step of the input from 0.075 V to 0.01 V in a
one-off transient of both converters (build/scratch, not kept) left these
errors in the input converter's current:

.. list-table::
   :header-rows: 1

   * - After the step
     - tt (nA)
     - ss_cold (nA)
     - ff_hot (nA)
   * - 2.4 us
     - 417
     - 360
     - 480
   * - 9.9 us
     - 42
     - 30
     - 56
   * - 14.9 us
     - 12.5
     - 8.0
     - 18.8
   * - 19.9 us
     - 4.0
     - 2.2
     - 6.7

The time constant is about 3.5 us at 0.01 V and falls as the current rises,
so a step up settles much faster (0 V then 0.15 V read 129). The charge that
the late current carries into a conversion that starts 2.4 us after the step
is 1.3 pC at tt, 2.6 codes, as the conversion showed. Halving the mirror's
area would halve the time constant and raise the gain ratio's sigma back to
about 0.2 %, and by estimate it would still leave about a code at 2.4 us. A helper
that drives the gates would set the time constant by its own bias, but the
same helper on the reversal mirror oscillated (see the note on the reversal
mirror). The mirror therefore stays, and a channel change must be made under
a reset of 15 us or more. The residual then moves the code at 0.01 V by about
0.1 at ff_hot. The conversion bench follows the same rule: it changes its
input 75 ns into a second reset of 15 us (its rearm_low), so every code row
reads a settled input, and the datasheet will give the rule. With a second
reset of 0.5 us, the code at 0.15 V read 127 and the code at 0.29 V read 246
at tt (the CI run of commit 1b8440e, 2026-12-24), a code low in each, because
a step up is still settling 2.4 us after it.

A step down at higher currents settles faster but still counts. The overload
record steps the input from 0.36 V to 0.15 V during the repeated reset, 1.45
us before the next conversion. It read 131, where it read 129 before the PMOS
mirrors' area doubled. A one-off transient of both converters at tt with that step
shows a time constant of about 1 us and 0.95 pC, 1.9 codes, still to come
after 1.45 us. A copy of the record's deck that saved int and vth showed them
within 0.2 mV of each other as the repeated reset ended, so the reset itself
recovers the integrator.

Charge that each steering change took from int
----------------------------------------------

The steering pair's common node, irev, sits one switch drop below int while q
is high and one drop below dump while q is low. Each rise of q recharges the
node from dump's level to int's from int, and each fall returns it to dump's
level from dump. The node therefore carries C (V_int - V_dump) from int to dump
once per run of ones, as a switched capacitor would (review case CR3). The 4/2
pair made most of that capacitance with its own channels in triode. With the
stronger dump pull-up and the vth decoupling in place, int still lost 0.43 to
1.25 fC at each change, so the 256 changes of a conversion at 0.15 V cost up to
0.6 LSB.

The integrator bench measures the charge from two spans of equal high time with
18 and 64 changes, and takes the capacitance at int from a known probe charge.
The pair is now 1/0.5 um, a sixteenth of the old channel area, at a length
whose threshold still suits ss_cold. At -40 C on the ss models, with its source
at 0.53 V and its gate at 1.14 V, a 1/0.5 device drops 47 mV at 5 uA, while a
0.6/0.3 device does not reach 5 uA within 0.3 V (one-off DC sweep). In the
bench the pair drops 43 to 59 mV at ss_cold and leaves the reversal mirror's
cascode at least 158 mV. The figures below come from `signoff sim
signoff/iglootelemetry.toml integrator --corner CORNER --samples 0` on
2026-12-24, before and after the change.

.. list-table::
   :header-rows: 1

   * - Corner
     - Charge per change, 4/2 pair (fC)
     - Charge per change, 1/0.5 pair (fC)
     - irev swing, 4/2 pair (mV)
     - irev swing, 1/0.5 pair (mV)
   * - tt
     - -0.76
     - -0.26
     - 111
     - 31
   * - ss_cold
     - -1.25
     - -0.54
     - 68
     - 30
   * - ff_hot
     - -0.43
     - -0.07
     - 172
     - 37

The project row charge_per_change allows 0.2 fC either way, so that 256 changes
move a code by a tenth of an LSB (0.05 pC). It is met at ff_hot and missed at
tt and ss_cold. Two parts remain, both outside the pair.

The switched node still holds about 54 fF (one-off runs with dump offset by
plus and minus 10 mV from an ideal source), of which 40 fF is the estimated
wire on irev, 20 fF in the reversal mirror and 20 fF in the integrator. A rise
of q only ever follows a decision that found int above vth, so int sits above
dump at every rise, by 13 mV at tt and 22 mV at ss_cold in the bench (int 12
and 15 mV above vth, dump 1 and 7 mV below it). With dump's switch fed from an
ideal copy of int, the bench reads -0.072 fC at tt and -0.162 fC at ss_cold
(one-off). With ideal switches as well it reads -0.054 and -0.134 fC. That last
part is the comparator's timing. At tt, q and qb cross 624 ps after the clock
edge when q rises and 643 ps after it when q falls, so int feeds the reference
current 19 ps longer in every run of ones. Local gate buffers in the integrator
gained only 0.04 fC (one-off) and were left out.

The wire can leave the switched node in two ways. If the pair is placed at the
reversal mirror's output when the core is drawn, the long route carries int and
dump, which do not jump. A cascode between the mirror and the pair would do the
same in the schematic, but it does not fit at ss_cold, where int sits at
0.586 V and the output stack's drain at 0.374 V. The 0.21 V between them must
hold the mirror's own cascode and a second one, each near 80 mV in weak
inversion at -40 C (estimate), the switch and int's ripple. Its gate would also
need a bias that tracks the stack's threshold, and the integrator has no port
for one.

The row stays on the pending list with its best figures, -0.26 fC at tt and
-0.54 fC at ss_cold. Three attempts are on record above: the 1/0.5 pair (built,
the figures of the table), local gate buffers in the integrator (one-off run,
0.04 fC gained, left out), and a cascode between the mirror and the pair
(worked through by its headroom at ss_cold only, not simulated, since 0.21 V
cannot hold it). The one-off run with dump's switch fed from an ideal copy of
int met the row at every corner it was run at (tt and ss_cold), so the next
attempt is a dump driver that follows int rather than vth. That changes what
drives dump and needs its own review. Placing the pair at the mirror's output
in the drawn core takes the estimated wire off the switched node as well.

With vi_core drawn, the reversal mirror's estimated 20 fF on irev is gone and
its extraction stands in; the integrator, where the pair sits, is still a
schematic with its own estimated wire. The CI runs of 9659245 and ed5d7ad read
-0.30 fC at tt, -0.58 fC at ss_cold and -0.10 fC at ff_hot, a little further
from the limit than on the schematic. The row stays open.

Supply step through the integrating capacitor
---------------------------------------------

vth is vdd/2 from a divider, while all four units of C_int returned to vss. A
supply step within a conversion moved vth by half the step and left int where
it was, so the loop had to move C_int by half the step with reference charge,
about one code for every 50 mV (review case CR4). Two of the four units (C3 and
C4) now return to vdd and two to vss, so int follows vdd/2 through the
capacitors alone and no charge is needed for the divider's share. A vth that
lags the step only delays decisions until it settles. vth is not exactly
vdd/2, though. The follower's offset grows as vdd falls, by 6.8 mV at ss_cold
for 1.26 to 1.14 V, and the loop must move int by that much with reference
charge, about 0.3 of a code (architecture review, AR1).

The conversion bench steps vdd from 1.26 V to 1.14 V in 200 ns halfway through
a third conversion at 0.15 V and prints the code change against the second,
`signoff sim signoff/iglootelemetry.toml conversion --corner tt --samples 0
--at vin=0.15 --at supply_step=1` (2026-12-24, with vth decoupled to both
rails).

.. list-table::
   :header-rows: 1

   * - Integrator
     - Second code (1.26 V)
     - step_change_code
   * - 4/2 pair, C_int to vss
     - 127
     - 4
   * - 1/0.5 pair, C_int to vss (netlist edited for the run, before the
       converter's stacked follower)
     - 127
     - 3
   * - 1/0.5 pair, C_int split between vdd and vss
     - 127
     - 1

The split removes two codes, close to the 2.4 that a 60 mV move of vth
predicts, and the row (at most one code) is met with nothing to spare. Both
codes are whole counts, so the difference carries up to one code of
quantization. No cause of the remaining code was looked for.

The split does not move int's level in steady state, which the loop holds at
vth. At ff models, 105 C and 1.14 V, the integrator bench with both changes
shows irev at least 200 mV above the output stack's drain (0.317 V), and the
pair drops 33 to 41 mV (one-off run with vdd set to 1.14 V).

Drawing vi_core
---------------

The notes below were met while drawing the core (layout/vi_core.tcl) on
2026-12-24. Each block was drawn alone first and checked with the kit's
KLayout DRC deck and a flat Magic extraction matched by netgen against a
hand-written netlist of that block (one-off checks, not kept); the whole core
is then checked by signoff/vi_core.toml.

Miller capacitor over the kit cell's size
    The kit's cap_cmim generator draws at most 30 um a side, and Cc was one
    40 um square. Cc is now four 20 um units (Cc1 to Cc4) in the schematic
    and the layout, the same 1600 um2. The input pairs were split the same way
    (M1a, M1b, M2a, M2b, 5/2 um each) so that the layout's common-centroid
    order M1a M2a M2b M1b is device for device the schematic.

Tie strips failed Cnt.c at their ends
    Magic places a tie's contacts on a fixed 0.34 um grid with no border, so
    a strip ending off that grid had a contact 0.04 um from the end of its
    Activ (Cnt.c asks 0.07 um). Every tie strip now has its diffusion drawn
    0.1 um round the contact strip.

Two nets shorted by a tie's riser
    The first extraction of the amplifier shorted the follower gate (gate) to
    vss and the cascode gate (vcp) to vdd. Each tie strip took its connection
    up at its right end, 0.1 um from the riser of the row's last gate contact.
    The strips now run 1.5 um past the last device, so their risers have a
    column of their own.

Port irev off its track
    The first top cell put the irev label at the reversal mirror's right
    edge, which is the riser of another net (the joins of the next note), and
    the one-off match named the output net xrev.out with no port. Both rev
    ports are now labelled at the block's left edge, where the in and out
    tracks end.

Stack nodes split between bands
    The PMOS mirror and the reversal mirror have two bands of tracks each, and
    a stack node such as pd2 or sa4 runs in both. The first extraction left
    each band's piece a net of its own. Such nets now leave both bands at the
    block's edge and meet on a metal4 riser (proc joins).

Resistors missing from the extraction
    Magic writes rppd without the EXTBlock marker, and reading its own GDS
    back it then sees plain poly: LVS found no rppd. layout/extblock.py adds
    EXTBlock over each rppd cell's SalBlock before anything reads the GDS.

Leak device given every tie's area
    Magic gives a node's whole p-type diffusion, the substrate ties included,
    to the first PMOS terminal on that node. The only PMOS with a terminal at
    vss is the leak device Mlk, so one finger of converter A's Mlk came out
    with as = 817 um2 and ps = 6.5 mm at iin, some twenty times the
    junction it stands for (`signoff extract` of the drawn core, 2026-12-24,
    15:03 UTC; make pex prints the same line). layout/pex.py sets any source or drain area that
    passes what the device's own stripes could hold (its width times 2 um) to
    0, which the kit's MOS wrapper replaces with its own value from w, l and
    ng; in vi_core this changes Mlk of converter A only (make pex prints it).
    The sign-off simulates this netlist through the configuration's extracted
    key, and signoff checks that it matches the schematic and keeps Magic's
    capacitance.

Conversions slower on the extraction
    Magic writes every finger as a device of its own: 352 MOS instances in
    vi_core against 72 in the schematic, 16 of them shorted dummies. One
    conversion at tt (`signoff sim ... conversion --corner tt --samples 0
    --at vin=0.15 --at supply_step=0`) on that netlist had not finished after
    25 minutes and was stopped. layout/pex.py now merges each device's
    fingers (same gate, bulk, length and source-drain pair) into one device
    of the summed width with ng fingers and their junctions summed, as the
    schematic writes it, and drops the shorted dummies, as LVS does; the
    capacitors stay as Magic extracted them. The same conversion then took
    10.2 min, against 9.1 min for the schematic's (`--schematic`), each run
    with three to five other ngspice runs on the 8 cores, on 2026-12-24
    between 15:35 and 15:57 UTC. Mismatch is drawn once for a merged device,
    from its whole area, as for the schematic's. Lumping the 349 coupling
    capacitors under 1 fF to vss as well gained nothing (9.3 min beside the
    schematic's 9.1 min) and was left out.

Linearity of the core alone at ss_cold
    signoff/vi_core.toml first fed the core from ideal sources at the bias
    cell's typical outputs (1 uA, cascode gate at 0.5 V) at every corner, and
    the input converter's linearity read 0.277 % at ss_cold, over the 0.2 %
    limit (`signoff run signoff/vi_core.toml`, 2026-12-24, 15:09 UTC). At ss_cold the bias cell gives 0.72 uA and 0.466 V (one-off
    operating point of the transfer bench): a 0.5 V cascode gate there starves
    the mirror's output at the top of the range. Ideal sources between the
    IP's blocks are what the specification rules out in any case, so the
    bench (benches/core_transfer.sp) now includes the bias cell's and the
    integrator's schematics and feeds and loads the core as the transfer bench
    does. It reads 0.086 % at ss_cold, as the transfer bench does (CI runs of
    9659245 and ed5d7ad, README).

The model and its bench
-----------------------

Probes of the extracted core in the model bench
    tools/model.py composes each block bench into a deck of its own around
    signoff's header and cells. Its first transfer run stopped at
    ``no such vector xcore.xa.gate`` (`signoff sim ... model --corner tt`,
    2026-12-24, 18:12 UTC): on the extraction the core is flat, and signoff
    rewrites such probes for the decks that it runs itself but not for a
    command's. The bench now rewrites ``xcore.xa.NET`` as ``xcore.xa_NET``
    whenever the cells it is given hold no vi_conv, which is how signoff names
    them.

Comparator offset from a sweep that flips back
    The offset is taken from a 4 mV sweep of int across vth at 0.1 mV an edge
    (benches/comparator.sp with sweep 1). At tt the decisions went high at
    -0.35 mV, low once more at -0.25 mV and high from -0.15 mV on
    (2026-12-24, 18:21 UTC), because the kick of one decision is still on the
    inputs at the next edge. The first version wanted exactly one change and
    failed. The offset is now the mean of the differences at the first high
    and the last low decision, and the sweep fails only when they lie more
    than four edges apart: -0.30 mV at tt.

Fine ramp that did not reach code 255
    With the planted fault reversal_output_short the model's gain falls by
    4.6 %, and a ramp that stopped at 0.3 V ended at code 244, so the
    transition levels could not be taken and the whole bench failed instead
    of its row (`signoff sim` of a patched copy, 2026-12-24, 18:53 UTC). The
    fine ramp now runs on to 0.33 V at the same step, 4506 points.

Code 1 at 0 V at the extreme corners
    At ss_cold and ff_hot the model's fine ramp starts at code 1, because
    INPUT_ZERO_CURRENT (0.09 and 7.7 nA) and the converters' offsets leave a
    small current at 0 V, and the first version of the transition levels
    wanted the ramp to start at code 0 (`signoff sim ... model --corner
    ss_cold` and `--corner ff_hot`, 2026-12-24, 18:52 UTC). Levels below the
    ramp's first code lie outside it, so they are now left out, and the
    first code is printed (first_code).

Coarser time step for the conversion
    To shorten CI, one single conversion at tt (the model bench's deck from
    its 18:25 UTC run) was run with tran steps of 2, 5 and 10 ns side by side
    on 2026-12-24 at 19:01 UTC. They took 264, 253 and 241 s and all read 128.
    The clock edges set the step, not the print step, so the 2 ns step was
    kept. This is the one attempt recorded here at the CI time
    (signoff/pending, ci_wall_time).

Flow placement slow on a busy machine
    With eight threads, global placement of the decimator's 153 cells took
    33 s a call while seven ngspice runs held the cores, and flow/run.sh took
    144 s against 70 s on an idle machine (runs of flow/run.sh made while the
    flow was written, 2026-12-24, before 18:50 UTC). flow/config.mk sets NUM_CORES to 4, which gave 67 s
    under the same load.

Icarus crash in the decimator's testbench
    vvp (Icarus 13) stopped with a segmentation fault when elements of a
    local array in an automatic task were passed as outputs to a task that
    waits. tb/decimator_tb.sv passes separate variables instead.


Counting from the release
-------------------------

The first code after reset used to follow 4 free clocks, so the residue in
C_int at the start of the count depended on vin and the first code carried a
start error of up to one code either way. The decimator now opens the reset
gate on the falling edge after the 16th reset clock and counts the decisions
of the next 256 rising edges. The comparator's clock is gated off while
int_reset is high and its latch holds q low, so no decision taken with int
tied to vth steers charge. Half a period of input current is integrated
before the first counted edge, which makes an ideal loop a true quantiser,
code = ceil(255.5 vin/vref).

vth moved when the gate opened
    The first conversions with the new start read 129 at 0.15 V at tt and
    249 at 0.29 V at ff_hot, 1.53 codes above 256 vin/vref (`signoff sim
    ... conversion --corner tt`, and a copy of its deck at the other
    corners, 2026-12-24, 23:35 to 23:50 UTC). Probe runs of the same deck
    to 9 us that saved int, vth and dump (reltol 1e-3, 23:55 UTC) showed
    why. While the gate is closed, vth's follower sinks the input current,
    and its output resistance of about 4 kOhm lifts vth by 20.5 mV at
    0.29 V at tt (24.4 mV at ss_cold, 17.9 mV at ff_hot). When the gate
    opens, vth falls back within about 100 ns, but int starts from the
    lifted level. The start residue above the ideal half period was 0.89,
    1.29 and 0.64 steps at 0.29 V (tt, ss_cold, ff_hot). It is linear in
    vin, so it is a gain term, but with the quantiser's own half code it put
    0.29 V one code high. Tying int to dump during reset instead (a probe
    variant of the integrator) left 0.58, 0.53 and 0.65 steps, because dump
    moves with its own load. The vth follower now has three times the
    devices (12 units of Mdn and Mdp, 13.5 uA idle, 9 uA more supply
    current), which leaves 0.32, 0.49 and 0.24 steps at 0.29 V. The codes
    at 0.075, 0.15 and 0.29 V then read 65, 128 and 248 at every corner
    (reltol 1e-4, 2026-12-25, 00:00 to 00:10 UTC).

A decision in flight crossed the reset in the model
    rtl/adc_model.sv cleared q when rstb fell, but a decision taken less
    than the comparator's delay before that still landed afterwards and
    left q high through the whole reset. The transistor comparator cannot
    do this, because rstb forces its latch low. The model now forces q low
    while rstb is low, and schedules a low decision after the one in
    flight. The decimator's testbench asserts rst_n 0.5 ns after an edge
    that decided high (reset_pending_decision): the old model held q high
    at all 400 samples of the reset, the new one at none (make logic-bench,
    2026-12-25, 01:00 UTC).

Solver settings for the conversion
    One conversion of the modulator cost 296 s of CPU at 0.15 V at tt with
    the sign-off's reltol of 1e-4 and gear integration, most of it in the
    256 counted clocks. Copies of the conversion deck at tt, ss_cold and
    ff_hot, each at 0.075, 0.15 and 0.29 V, were run with other settings on
    2026-12-25 between 00:00 and 00:15 UTC. reltol 1e-3 took 55 % of the
    CPU time but moved the code at 0.15 V at ff_hot from 128 to 129, with
    trtol 1 as well. reltol 5e-4 with KLU took 50 to 60 % and gave the code
    of reltol 1e-4 at all nine points, but the supply step run at tt then
    stopped with "timestep too small" at 25.45 us, at a rising clock edge,
    and a run at 0.29 V at tt stopped the same way at 23.45 us. Copies of
    the failing deck run to 27 us failed again at reltol 5e-4 with gear's
    order held at 2, at reltol 3e-4 and with trtol 3, and finished at
    reltol 2e-4 (187 s) and with trapezoidal integration at reltol 5e-4
    (110 s). The conversion deck now sets trapezoidal integration at
    reltol 5e-4 for itself alone, without KLU. With it the whole
    conversion bench at the three corners (15 runs, `signoff sim ...
    conversion --corner`, 01:00 to 01:07 UTC) gave 65, 128 and 248 at
    0.075, 0.15 and 0.29 V as reltol 1e-4 did, 255 at 0.3 V, and no code
    change from the supply step, at every corner. The model bench's five
    channel changes at tt then read 9, 60, 107, 180 and 248 (`signoff sim
    ... model --corner tt`, 01:14 to 01:32 UTC), the codes that reltol 1e-4
    gave before the vth follower was strengthened. One conversion at
    0.15 V at tt took 161 s against 296 s with the sign-off's settings,
    the two run side by side on the same deck on an otherwise idle machine
    at 01:08 UTC. Every other bench keeps the sign-off's settings.


dump driven from int
--------------------

The steering node recharges at each rise of q from dump's level to int's, and
a rise only follows a decision that found int above vth, so with dump held at
vth the node took charge from int at every change (charge per change above).
dump now comes from a driver in the integrator that follows int. A class-AB
follower (Mfn, Mfp, the old dump devices of the bias cell) drives dump from a
level shift around a node dref, and a five-transistor amplifier (Md1 to Md4)
moves dref, held by Cdr, until dump stands at int's level. The follower takes
the fast steps of dump's load when q changes, and the amplifier only has to
track int's slow ramps. The bias cell gives one core current on a new port,
ib_d, and no longer drives dump.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, extracted core (fC)
     - Driver, schematics (fC)
     - Driver, drawn integrator (fC)
     - Driver, drawn integrator and comparator (fC)
   * - tt
     - -0.11
     - +0.041
     - +0.075
     - +0.34
   * - ss_cold
     - -0.38
     - -0.097
     - -0.092
     - -0.15
   * - ff_hot
     - +0.06
     - +0.070
     - +0.121
     - +0.54

The first column is the CI run of 030b6cb. The second is `signoff sim
signoff/iglootelemetry.toml integrator --corner C --samples 0` with the drawn
core and the other blocks' schematics (2026-12-25, about 05:20 UTC), the third
`signoff run signoff/integrator.toml` on the drawn integrator and bias cell
with the comparator's schematic, and the last the same sign-off with the
drawn comparator, on a clean clone at about 05:45 UTC. The row
charge_per_change (at most 0.2 fC either way) was met with the comparator's
schematic and is missed with the drawn comparator, so this fourth attempt
leaves it on the pending list. The row now lives in the integrator's
sign-off, whose bench is the same deck on the same extractions, so the
models configuration no longer runs it a second time. Supply current rose by about 6 uA at tt (five core currents in
the driver's bias, tail and level shift): 73.3 uA at 0.15 V on the drawn
macro.

q and qb overlap longer on the drawn comparator
    The drawn comparator decides later and its drivers' slow edges are
    slower still, so q and qb stay high together for 1.0 ns at a rise of q
    and 0.7 ns at a fall at ff_hot, against 0.24 and 0.18 ns with its
    schematic (copies of the integrator bench that saved q, qb, the clock
    and dump, taking the crossings of vdd/2 after each clock edge). While
    both switches conduct, int and dump are joined through them. dump is
    within about 1 mV of int before a rise, but before a fall it has just
    lost its load and stands 11.5 mV above int on average, so each fall
    feeds int. Three changes were tried on copies of the drawn comparator's
    and integrator's extractions in that bench. Pull-downs of q and qb
    (M22, M26) two and three times as wide moved ff_hot only from +0.54 to
    +0.49 and +0.46 fC. Pull-ups of q_n and qb_n three times as wide made
    q fall before qb rose and read +2.6 fC at ff_hot. A sink that takes
    about the reference current from dump while q is high, so that dump's
    load never steps, read -1.27 fC at ff_hot and -1.05 fC at tt. None was
    kept. The next step is a driver that holds dump at int's level through
    the loss of its load, or drivers whose overlap stays near 0.2 ns on
    the drawn comparator.

Plain amplifier around an NMOS follower
    The first driver was a five-transistor amplifier around an NMOS source
    follower with a 1 uA sink. Its load diode sat near 0.65 V and its
    output, the follower's gate, near 0.86 V, so the amplifier carried a
    systematic offset of 9 mV: int stood 9 mV above dump at every rise of q
    whatever int's level. dump also dropped 55 mV each time q fell and rose
    50 mV each time it rose, because a follower with 1 uA had to take the
    5 uA of its load through its own gate swing, and recovered over 20 to
    40 ns. The row read -0.30 fC at tt and -0.36 fC at ss_cold (the bench
    above with the schematic, and a copy of its deck that saved dump, int
    and the follower's gate).

Two-stage amplifier
    A Miller-compensated amplifier with a PMOS output stage and a 30 kOhm
    zero resistor removed the offset but could not hold dump against the
    step of its load. At ss_cold dump swung between 0.39 and 0.75 V within
    each period, and the row read -2.73 fC at ss_cold and -2.44 fC at
    ff_hot (+0.087 fC at tt).

Follower-type level shift
    The review below (DD1) found the driver's loop gain only 10 to 21 dB,
    because the level shift's current sources run near triode and load
    dref. Source followers in place of the level shift's diodes take that
    load off dref. In one-off AC runs of the reviewer's loop-break deck the
    loop gain rose to 24.6 dB at tt and 27 dB at ss_cold but fell to 1.7 dB
    at ff_hot, where dref settled at 0.517 V with the pair's tail at
    0.457 V, so Md2 ran in triode. The diodes were kept. The driver's own
    bench (benches/dump_driver.sp, in the integrator's sign-off) prints its
    offset, the share of int's movement that dump follows and the loop gain
    that share implies, and the row dump_offset_mismatch holds the offset's
    sigma over 30 mismatch samples to 1.1 mV. It reads 1.79 mV
    (`signoff sim signoff/integrator.toml dump_driver --corner tt --samples
    30`), and the row stays on the pending list.

Drawing the leaves
------------------

The integrator, the comparator and the bias cell are drawn as leaves by
layout/integrator.tcl, layout/comparator.tcl and layout/bias.tcl in the style
of vi_core, each with a sign-off of its own (signoff/integrator.toml,
comparator.toml, bias.toml: DRC, LVS, extraction and one row). C_int's four
57.7 um units and vth's two 60 um decoupling capacitors were first split into
units that the kit's cap_cmim generator draws (30 um a side at most): sixteen
28.85 um units for C_int and four 30 um units on each side of vth, in the
schematics as in the layouts. The estimated wire loads left the leaf
schematics, since LVS refuses ideal elements.

The notes below were met while drawing the bias cell (layout/bias.tcl) on
2026-12-25 before 05:20 UTC. DRC
figures come from `signoff run signoff/bias.toml --only drc`, LVS from
`signoff extract signoff/bias.toml bias` and bench figures from
`signoff sim signoff/bias.toml startup --corner tt --out build/signoff/bias_tt`.

MIM array plates left apart
    The kit's cap_cmim generator with `nx 4` draws four units but joins
    neither their Metal5 bottom plates nor their TopMetal1 top plates, and
    the first match found 27 nets in the layout against 15 in the schematic,
    with ten capacitors where the schematic has four groups. Each row's plate
    tabs now run across the whole row, on Metal5 for the bottom plates and on
    TopMetal1 for the top plates, which joins the units and takes them to
    their metal4 risers.

TopVia1 pads too close to the end of their TopMetal1 tab
    The TopVia1 pad at each top-plate tab sat 0.2 um from the end of the
    TopMetal1 tab, and DRC reported six TV1.d errors (0.42 um enclosure).
    The tabs now run 0.5 um past the pad.

Start-up pull-up too narrow for the generator's gate contacts
    Msp1 and Msp2 are 0.15 um wide. With its gate contact bar on, the MOS
    generator puts that bar's Metal1 0.145 um from the stripe contacts, and
    the row's poly exit crossed the stripes' dog-bone diffusion, so DRC
    reported M1.b, Gat.d and Cnt.f errors at the pair. Both devices are now
    drawn alone without the bar (proc narrow), each gate leaving in poly
    away from the band to a contact of its own.

Start-up probe lost on the extraction
    The startup bench saved `@n.xbias.xmsu.nsg13_lv_nmos[ids]`, and on the
    extracted cell ngspice stopped with "no such vector", because Magic
    numbers the devices of a flat extraction (Msu became X83). The bench now
    measures a copy of Msu placed on the cell's su and pg nets through
    voltage followers, with an ammeter in its drain. Net names survive the
    extraction, so the same deck runs on the schematic and on the layout,
    and the .nodeset on xbias.ng and xbias.pg still reaches its nets.

The notes below were met while drawing the integrator (layout/integrator.tcl)
on 2026-12-25 before 05:35 UTC. DRC and LVS figures come from `signoff run signoff/integrator.toml --only
drc,lvs`, coupling capacitances from build/layout/integrator_pex.spice as
`make build/layout/integrator_pex.spice` writes it, and bench figures from
`signoff sim signoff/integrator.toml integrator --corner tt --out
build/signoff/integrator_tt`.

TopVia1 pad too close to the end of int's TopMetal1 run
    int leaves the MIM array on TopMetal1 and drops to metal4 through a
    TopVia1 pad beside the NMOS row. The TopMetal1 run stopped 0.2 um past
    the pad, and DRC reported six TV1.d errors (0.42 um enclosure). The run
    is now 3 um tall and ends 0.7 um past the pad, as the bias cell's plate
    tabs do.

EXTBlock step refused a block without resistors
    `make build/layout/integrator.gds` (and the comparator's) exited 1 after
    Magic had written the GDS, because layout/extblock.py stopped with "has
    no rppd cell" when it found nothing to mark. It now passes a layout with
    no SalBlock at all and still fails one with SalBlock outside an rppd
    cell.

int coupled to qb through the steering switch's drain
    In the first floorplan Ms2 sat left of Ms1 and the band held int below
    qb and q. Ms1's int drop then crossed the qb track, and the extraction
    gave 0.22 fF from int to qb (0.26 fC for a 1.2 V edge of qb). Ms1 is now
    left of Ms2, and irev and int are the top two tracks of the band, right
    under the pair's stripes, so that no q or qb drop crosses int. The same
    extraction gives 0.009 fF from int to qb and 0.15 fF from int to q, and
    the row's bench gives 0.075 fC a change at tt (0.041 fC on the
    schematic).

The notes below were met while drawing the comparator (layout/comparator.tcl)
on 2026-12-25 before 05:35 UTC. The offsets were read with a deck of the extracted comparator alone, fed from
ideal sources with inn at 0.61 V and inp ramped 4 mV over 80 clock periods,
taking the input difference at the first rise and the last fall of q (a
one-off check, not kept). The decision figures are those of
`signoff sim signoff/comparator.toml comparator --corner CORNER`.

Offset of 17 mV from the track band
    The first layout placed the StrongARM in one NMOS and one PMOS row on a
    shared band of metal3 tracks, with the matched devices centred on one
    axis. The rows matched the schematic in DRC and LVS, but the comparator
    bench made 12 wrong decisions at tt with q always high, while the
    schematic made none. The offset deck read -17.5 mV. The extraction showed
    1.88 fF from clk_g to outp against 0.70 fF to outn (their tracks were
    neighbours), and 8.7 fF from outn to vdd against 5.4 fF from outp.
    Removing the clk_g capacitors alone moved the offset to +7.6 mV, so every
    imbalance of a few tenths of a femtofarad on outp and outn costs
    millivolts. Track order alone cannot balance a band in which the devices
    are repeated rather than mirrored.

    The StrongARM and the input side of the SR latch (M11 to M14, M28) are
    now one half cell, placed twice with the second copy flipped, so that
    every device and wire of outp, outn, dp and dn has its mirror image. The
    input pair is then interdigitated (M1a M2a M1b M2b), and the tail device
    is split into Mta and Mtb, one in each half. The nets that change sides
    (inp and inn, dp and dn, outp and outn, latch_q and latch_qb) are
    exchanged between two neighbouring tracks at the axis (proc twist). M28
    moved into the half so that hold_mid stays local. Its copy in the left
    half has every terminal at vss and is dropped as a dummy.

Latch kick through neighbouring tracks
    With the latch nodes on the tracks next to outp and outn in the half
    cell, the offset deck showed 0.75 mV of hysteresis at ff_hot (first rise
    of q at -0.62 mV, last fall at +0.13 mV), and the comparator bench made
    3 wrong decisions at ff_hot. A vdd track now lies between the output
    tracks and the latch tracks, and the hysteresis fell below 0.1 mV.

Twist layers set the offset
    Each twist takes one net over on metal4 and the other on metal2 along
    the same path. On outp and outn this difference alone moved the offset
    deck from -0.35 mV to +0.63 mV at tt, whereas the twists of the inputs and
    the latch nodes moved it by under 0.01 mV. With the output twist's lower
    net on metal4 the comparator bench left q high at -0.93 mV at ff_hot (7
    wrong decisions). With it on metal2 the bench decides every edge at all
    three corners. The offset deck then reads +0.65 mV at tt and +1.03 mV at
    ff_hot against +0.1 mV for the schematic. That is the remaining weak
    point of this layout, because the bench passes only where the kicks of
    int and vth shift the threshold back. A twist that puts the same layers
    on both nets would remove it.

Slower decisions from the wiring
    outp and outn carry about 16 fF of wiring each in the extraction. The
    decision time at 1 mV is 2.1 ns at tt and 3.0 ns at ss_cold, against
    0.77 ns for the schematic at tt. It is still under the 10 ns limit.

Drawing the macro
-----------------

layout/adc_analog.tcl reads the four leaves' layouts and the kit's cells and
places them: vi_core on top, and under it the integrator, the comparator and
the bias cell in one row, with the clock buffer (a clock gate since the
power-down, below) and the two inverters under the comparator. The integrator sits so that its irev port lies straight under
the reversal mirror's output, and the steering node's route is a single
metal4 run of 54 um. vi_core's channel ports are taken up to metal5 and down
their own lanes over the core to a channel of metal3 tracks under it, which
feeds the leaves' top edges. int and vth meet the comparator in the gap
beside the integrator, clk reaches the comparator from the kit row under it,
and q and qb cross the same gap once, away from int's and vth's drops. vin
and vref leave on TopMetal1 at the top edge, the clock, reset and decision
pins on metal4 at the bottom edge, vdd on a metal5 strap along the bottom
edge and vss on a TopMetal1 strap above it. The macro was 505.8 by 601.7 um,
and is 508.5 by 603.5 um with the power-down's en pin and clock gate.

Port positions read as the cell's corner
    The first GDS put vin and vref on the same point, because Magic's
    findlabel needs a box in the window and, without one, the script read
    the cell's bounding box for every port. Each lookup now selects the top
    cell first.

TopVia1 drawn too small
    The first match found vss joined to nothing but its own strap: every vss
    connection ran through TopVia1, which was drawn as a 0.6 um square, and
    Magic writes no cut from that. TopVia1 is now a 1.6 um square as in
    vi_core, inside a TopMetal1 pad 2.8 um wide for the 0.42 um enclosure
    (TV1.d), and the via3 and via4 stacks on metal3 ports got metal4 pads of
    the minimum area (M4.d).

Routes between the leaves
    Benches that instantiate leaves (transfer, stability, noise, startup,
    comparator, integrator and the driver's bench) include each leaf's own
    extraction and keep estimated loads for the routes between leaves; the
    conversion and the model's conversions instantiate the macro and
    simulate its extraction, routes included. The estimates are kept at or
    above what the macro's extraction gives the routes. The route's share is
    the net's capacitance in build/layout/adc_analog_pex.spice less the
    leaves' shares in their own extractions (make pex at 46b7100's layouts,
    summed by a one-off script, 2026-12-25).

    .. list-table::
       :header-rows: 1

       * - Net
         - Estimate in the bench (fF)
         - Drawn route (fF)
       * - int
         - 50
         - 42
       * - irev
         - 20
         - 4
       * - qs
         - 5
         - 1.3
       * - qsb (also to the decision inverter)
         - 12 (5 before)
         - 11.3

    The transfer, stability, noise and startup benches hold int and the
    reversal output with sources or load only vth, which carries 10.8 pF
    of its own, so their route loads were left out.

Conversions slower on the macro
    One conversion at 0.15 V at tt on the macro's extraction read 128 and
    took 241 s of CPU (`signoff sim signoff/iglootelemetry.toml conversion
    --corner tt --samples 0 --at vin=0.15 --at supply_step=0`, 2026-12-25,
    05:35 UTC), against 161 s with vi_core alone drawn (solver settings,
    above). The extractions of the comparator, the integrator and the bias
    cell add their wiring's nodes and capacitors to every time step. Every
    bench moved to the macro after that run.

Beta multiplier drawn with narrower fingers
    The bias cell's layout interleaves Mn1 with its five copies as one row
    of 1 um fingers, and Mp1 with Mp2 as 1 um fingers, while Mn2 keeps
    2 um fingers. LVS compares total widths, so it matched, but the narrow
    fingers' thresholds move Mn1 against Mn2, and the core current at
    ss_cold read 0.824 uA on the extraction against 0.719 uA on the
    schematic (`signoff sim signoff/bias.toml startup --corner ss_cold`,
    with and without `--schematic`). The schematic now gives the drawn
    finger counts (ng=2 for Mn1 and its copies, ng=4 for Mp1 and Mp2), and
    its run reads 0.824 uA as the extraction does. The stronger bias is
    what moved the converters' linearity (next note).

Rows that moved on the macro
    Compared with the CI run of 030b6cb, where only vi_core was drawn, these
    rows of signoff/iglootelemetry.toml moved when every bench took the
    drawn leaves and every conversion the drawn macro (the table of the
    README). The rest read as before to the printed digits.

    .. list-table::
       :header-rows: 1

       * - Row
         - Before
         - On the macro
         - Cause
       * - linearity_input, linearity_reference (ss_cold)
         - 0.086, 0.089 %
         - 0.060, 0.062 %
         - the drawn bias cell's 15 % more current at ss_cold (previous
           note)
       * - power (tt, 0.3 V)
         - 66.6 uA
         - 75.7 uA
         - the dump driver's five core currents
       * - decision_time (ss_cold)
         - 1.03 ns
         - 3.08 ns
         - the drawn comparator's wiring on outp and outn
       * - code_range (tt)
         - 0.8
         - 1.33, missed
         - 61 at 0.07 V and 108 at 0.125 V against 60 and 107
       * - model_agreement_range (tt)
         - 0
         - -1
         - the model sees the leaves but not the macro's routes
       * - model_inl, model_dnl
         - 0.18, 0.16 LSB
         - 0.20, 0.19 LSB
         - the charge per change that the model takes from the integrator
           bench, now +0.34 fC at tt
       * - fullscale_static (ff_hot)
         - 0.48
         - 0.51
         - the drawn bias cell

    code_range is the one row of the table that the macro took out of its
    limit. The first code is ceil(255.5 vin/vref) plus the start residue,
    and 0.07 and 0.125 V sit 0.38 and 0.54 of a step below a code boundary,
    so a few tenths of a step more residue carry them over (design review,
    SR1). At 0.125 V, a copy of the model's conversion deck whose dump was
    an ideal copy of int read 107 again, so there the dump driver's charge
    per change is the cause. At 0.07 V the same copy still read 61, and the
    conversion bench at 0.07 V read 60 on the schematic and 61 on the macro
    with the same start: int stood within 0.2 mV of vth 5 ns after the gate
    opened in both (copies of the deck that saved int and vth, 2026-12-25,
    about 06:45 UTC). The cause at 0.07 V was not found, and the row is on
    the pending list.

Power-down and waking
---------------------

en low turns the modulator off: in the bias cell Mpu holds pg at vdd, Mng
and Mss hold ng and su at vss, and Mdv opens the vth divider; in each
converter Mhold holds the output stage's gate at vss; in the integrator
Mholdn and Mholdp turn the dump follower off. The decimator takes en as a
reset of its own and, after en rises, holds the integrator for a wake-up
wait before the usual 16 clocks (BR4). The rows standby_current,
wake_code and wake_time read the conversion bench's wake-up run (wake 1)
at 0.15 V, which starts with en low, and standby_current_low,
wake_code_low and wake_time_low the one at 0.01 V. Until ad5039f the
default run was the wake-up run at 0.15 V; since then it is one conversion
and the power-down rows run in signoff/long_runs.toml, outside CI (CI past
its 120 minutes, below).

The first transistor runs of the power-down (`signoff sim
signoff/iglootelemetry.toml conversion -j 6 --out build/signoff/conv_all`
on the sources of ac2e0cd, 2026-12-25, 11:40 to 11:59 UTC) missed three
rows:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - standby_current (uA)
     - 0.87
     - 0.63
     - 2.01
   * - wake_code_low (code)
     - -2
     - -6
     - -1
   * - wake_code (code)
     - 0
     - 0
     - 0

The notes below found the causes with one-off copies of the conversion
deck on the macro's extraction (not kept in the project), run on
2026-12-25 from 11:40 to 12:10 UTC on ac2e0cd's extraction and then on the
working tree's as each fix below went in: 3.5 us with en
low and the clock running or held low, with the current averaged from 1.5
to 3.5 us and each device's current printed from ngspice's ``show``, and
runs with en rising at 1 us, the integrator held in reset and vin at
0.01 V, which integrated the input converter's output current.

Clock buffer that switched in power-down
    The kit buffer that clocks the comparator and clk_out switched at 10 MHz
    with en low: 0.62 to 0.67 uA of supply current at every corner, most of
    it the clk_out and comparator clock routes. It is now the kit's clock
    gate sg13g2_lgcp_1 with en on GATE, so clk_out stays low in
    power-down and its first edge after en rises is a whole one. The gate's
    own clock inverters still switch: 0.15 uA at tt (0.166 uA with the clock
    running against 0.021 uA with it held). An AND of clk and en ahead of
    the gate would stop them, but its output rises with en while clk is
    high, and the gate's latch, still open then, could pass that as a short
    first pulse to the decimator at the release of its reset, so the gate
    has no AND ahead of it.

Divider switch at the bottom
    Mdv sat between the divider's lower end and vss, so with en low the
    divider and mid rose to vdd, the follower gate hn with them, and Mon1
    drove vth to about 1.18 V. vth and int then moved through the reset
    gate, and at tt the first 4 us with en low drew 0.28 uA more than the
    clock, from Mon1 charging them. Mdv is now a PMOS between vdd and the
    divider's upper end (4/0.5 um, about 3 kOhm, 0.8 % of the upper half),
    so the divider, mid, hn and lp fall to vss, Mon1 is off and Mop1
    pulls vth down.

Bias lines left floating
    With the bias core off, ib_a, ib_b and ib_d floated about 0.19 V under
    vdd at ff_hot, where the leakage of the bias cell's sinks balanced
    their diodes, and every mirror of them leaked: M7 in each converter
    (63 nA, into the gate node that Mhold holds down) and the dump driver's
    tail through nb. Mpua, Mpub and Mpud (0.5/0.5 um PMOS, gate en) now
    hold all three at vdd. At ff_hot the supply current with en low and the
    clock running went from 1.20 to 0.84 uA (0.67 uA with the clock held).
    The divider switch's on-resistance now sits in the upper half, so vth
    stands about 2 mV lower than with the switch at the bottom, and the
    integrator bench at tt read charge_per_change +0.428 fC against
    +0.391 fC on the sources of ac2e0cd (`signoff sim
    signoff/integrator.toml integrator --corner tt` on each, 2026-12-25,
    about 12:40 UTC); the row was missed before and is still pending.

Leakage that stays at ff_hot
    At ff_hot an sg13_lv NMOS of 0.5 um length with its gate at its source
    and vdd across it leaks about 30 nA a micron. The largest shares left
    are the converters' clamps Mc (4/0.5 um, 124 nA each, from vdd into
    the gate node that Mhold holds at vss), the bias core's Mn2 under Mpu
    (66 nA), the reversal mirror's output stack (48 nA) and the dump
    follower Mfn (45 nA). A series switch in each converter's clamp would
    take the largest share, at the price of a device in the matched core.

Waking from zero current
    With en low each converter's mirror gate pd rises to vdd. After en rises
    the bias core starts within 2 us and the source node settles within
    8 us, but pd then slews down on the input current alone: at 0.01 V,
    0.17 uA into about 17 pF of gate, 10 mV a microsecond at tt, and the
    output current only starts to flow about 20 us after en at tt and 35 us
    after en at ss_cold. The review had allowed 15 us for this (BR4). The
    charge of a 25.6 us window at ss_cold and 0.01 V, with the integrator
    held and the window starting a given time after en, against 3.95 pC
    with en high throughout:

    .. list-table::
       :header-rows: 1

       * - Start after en (us)
         - Charge (pC)
         - Short by (LSB)
       * - 21.6 (200 clocks)
         - 1.26
         - 5.8
       * - 36.6
         - 3.40
         - 1.2
       * - 41.6
         - 3.72
         - 0.50
       * - 46.6
         - 3.84
         - 0.24
       * - 51.6 (500 clocks)
         - 3.87
         - 0.17
       * - 56.6
         - 3.89
         - 0.14

    One LSB is Irev times 100 ns, 0.46 pC. The wait is now 500 clocks
    (rtl/decimator.sv), so the first code is done 77.2 us after en at
    8 bits, and the rows wake_time and wake_time_low hold it at most 78 us
    (48 us before, for the 200 clocks). The shorter wait gave a first code
    wrong by 6 at ss_cold; the longer one costs 30 us of every wake-up run.
    A pull-down of pd for the first microseconds after en would make the
    wait short again, at the price of a device and a port in the matched
    core.

Decimator that missed its power-on reset
    With the clock gate in place, every wake-up run of `signoff sim
    signoff/iglootelemetry.toml conversion -j 6 --out
    build/signoff/conv_new` (2026-12-25, 12:10 to 12:33 UTC) found three or
    four codes where the deck expects two: the first conversion came 32 us
    after en, with no wake-up wait. The decimator's flops take en as an
    asynchronous reset, which silicon applies from the level, but its
    event-driven model applies only on an edge, and en is low from the
    run's start. Before, the kit buffer clocked the decimator while en was
    low and each clock edge applied the reset; the gate gives it no edge.
    The conversion deck now feeds the decimator an en that is high for the
    first 10 ns (en_dec), so the model sees the falling edge that the
    level stands for. The seven wake-up runs were then run again from the
    same folders, with their run.sp files given that source by a one-off
    script and ngspice and tools/measure.py called directly, not through
    signoff (12:33 to 12:58 UTC).

With all of the above, those runs read:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - standby_current, standby_current_low (uA)
     - 0.158
     - 0.139
     - 0.835
   * - wake_code, wake_code_low (code)
     - 0, 0
     - 0, 0
     - 0, 0
   * - wake_time, wake_time_low (us)
     - 77.2
     - 77.2
     - 77.2

The same folders held the other conversion rows at every corner, unchanged
from the runs of ac2e0cd: 65 at 0.075 V, 248 at 0.29 V, no code change
from the supply step, and 512 for the 10-bit conversion at tt. The CI run of
a988ddc read the same figures for every power-down row (README, results).

Model bench that found no level near 0 V at 10 bits
    The model bench at ff_hot stopped with "no level within 2 LSB of 0 V
    at 10 bits" (`signoff sim signoff/iglootelemetry.toml model --corner
    ss_cold,ff_hot`, 2026-12-25, about 13:00 UTC, on the sources of
    5bc5f54). The input converter gives 7.9 nA at 0 V at ff_hot
    (input_zero_current), 1.7 LSB of charge a conversion at 10 bits, so the
    model's code at 0 V is above zero and its transfer is flat there: the
    first level above 0 V lay further than the 2 LSB that each ramp point
    looks. At 8 and 9 bits the same 2 LSB are 2.3 and 1.2 mV and reach it.
    The point at 0 V now looks up to 12 LSB above it, through inputs 1 LSB
    apart, since no level lies below 0 V; every other point keeps its
    2 LSB, and a point inside the range with no level that near still
    fails the bench (tests/test_model.py).

CI past its 120 minutes
-----------------------

The clean-clone CI run of 80aa2c4 (.ci/run pinned to two cores with an
empty HOME, 2026-12-26, 00:27 to 04:53 UTC) took 255 min 42 s of wall
time and 477 CPU-minutes, and the same sources, submitted, ran past CI's
7200 s: there the wake-up run at 0.15 V at ss_cold was stopped by the
bench's 40-minute limit. The run of a988ddc had taken 101 min 26 s and
191.2 CPU-minutes on the same circuits and benches but for the
decimator's testbench. On this machine each transistor conversion costs about 2.5 times the CPU
it did then: a 124 us wake-up run took 21 to 29 minutes of one core
against 8.4 to 12.3. The models configuration held 17 transistor
conversions, seven of them wake-up runs, and four model bench runs, and
took 441 of the 477 CPU-minutes.

A conversion's cost is in its devices, not in a setting. A plain
conversion at 0.075 V at tt (`signoff sim signoff/iglootelemetry.toml
conversion --corner tt --samples 0 --at vin=0.075 --at wake=0`, its
run.sp copied and run by ngspice alone with `rusage all`, 2026-12-26,
06:57 to 07:11 UTC, beside up to six other ngspice runs) took 59,018 time
points, 187,492 iterations and 763 s of CPU, of which the matrix solve
took 26 s. `perf record` on a 9 us copy of that deck put 41 % of the
samples in psp103's model code, 12 % in libm and 41 % in ngspice itself,
whose symbols the binary does not carry. A transient step of 10 ns instead
of 2 ns, which also lets ngspice's steps grow to 10 ns, cut the time points
to 48,394 and the CPU to 678 s, 11 %, with the same code and supply current; the solver settings
were tried before (solver settings for the conversion). Neither brings 477
CPU-minutes under 240, and the deck keeps its 2 ns.

A first cut (420e7bd) kept the project's conversion rows in CI at tt
alone, but for the wake-up runs at 0.15 V, the 10-bit conversion and the
range. Its clean-clone CI run, pinned to two cores, was stopped at 08:02 UTC
when the models configuration began: the leaves and the macro had taken
30 min, and the integrator's runs 8.3 to 10.6 min each against 5.3 to
6.5 min in the next run (ad5039f, 08:05 to 08:16 UTC). This machine's pace
varied by 1.6 times within an hour. At the slower pace the locked rows alone
(four conversions and three model bench runs) and the leaves fill most of
CI's 120 minutes, so the project's conversion rows could not stay.

So CI now holds no transistor conversion beyond the locked rows':

- The conversion bench's default run is one conversion at 0.15 V with en
  high throughout (wake 0, 32.4 us simulated). code_typical, code_corners,
  code_midscale_error and the power row at 0.3 V read such runs instead of
  124 us wake-up runs.
- signoff/long_runs.toml (`make long-runs`, outside CI) holds every other
  conversion row of the project: code_quarter, code_fullscale_error,
  code_fullscale, supply_step and the power-down rows at 0.15 and 0.01 V
  (standby_current, wake_code, wake_time and their _low twins) at every
  corner, and code_10bit, code_range and model_agreement_range at tt.
  signoff/pending names them (rows_outside_ci).
- The model bench moves to signoff/blocks.toml, which both configurations
  include.
- CI keeps a check of the reset and decision polarity, which code_quarter
  made: the project row code_top reads the code of the power row's run at
  0.3 V at tt (255; design review, C1).
- The planted fault reversal_output_short is caught by fullscale_static in
  the transfer bench, at every corner, instead of by model_code_typical,
  which took a whole model bench run at tt. With the patch, `signoff sim
  signoff/iglootelemetry.toml transfer --samples 0` on a patched copy read
  -11.5 codes at tt, -6.9 at ss_cold and -13.9 at ff_hot (at most 1 either
  way; 2026-12-26, ended 07:24 UTC).
- The conversion bench's time limit is 60 minutes, twice the longest
  wake-up run of the run of 80aa2c4.

The clean-clone CI run of ad5039f, pinned to two cores with an empty HOME
(2026-12-26, 08:02 to 09:33 UTC), took 91 min 6 s of wall time and 153.8
CPU-minutes, against 255 min 42 s for 80aa2c4. Every configuration gave the
figures of the run of a988ddc, and the power row read 75.724 uA from the
plain conversion against 75.725 uA from the wake-up run (README, results).
Its three model bench runs took 22.7 to 25.6 min each and its four
conversions 8.4 to 10.2; its last 22 minutes ran beside the long runs on five
other cores. At the slower pace of 420e7bd's run the same CI would take
about 145 minutes (est., 1.6 times 91), so it fits CI's limit only at the
faster pace, and ci_wall_time stays open. The long runs (`make long-runs`
on a5538ed, five cores, 09:11 to 10:35 UTC) took 84 min 17 s and 376.3
CPU-minutes and met every row but code_range, with the figures of the run
of a988ddc.
