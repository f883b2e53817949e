Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases
through it. The table keeps each finding, what was done about it, and the test
or run that covers it in this project. Status is one of met (the test runs and
passes) or open (it runs and is on the pending list). Every part that carries
a test is now built.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR1
     - Overdrives sized at ss_cold close the integrator window at ff_hot and at
       the ff, 105 C, 1.14 V crossing.
     - Blocks
     - Overdrives sized at 105 C, long-channel switches and reset gate.
     - code_corners at ff_hot in CI, and code_fullscale at 0.29 V at every
       corner in signoff/long_runs.toml, outside CI since ad5039f (met in
       its run of a5538ed). The crossing runs, with ff at 1.14 V and 105 C,
       are in doc/crossings.rst (`make crossings`, outside CI).
   * - DR2
     - The reversal mirror's input cascode drops out hot.
     - Margin
     - The vcn replica could not serve at ff_hot (CR1). The input side is now
       two diodes in series and the output cascode takes its gate from the
       input node, so no bias is needed.
     - Project rows fullscale_static (transfer, in CI) and code_fullscale
       (conversion at 0.29 V, in signoff/long_runs.toml) at every corner,
       met in the CI run of ad5039f and the long runs of a5538ed. transfer
       prints mirror_error_pct.
   * - DR3
     - dump tied to vdd makes the steering node jump, and the charge it dumps
       bows the transfer by up to a code.
     - Blocks
     - dump held at int's level by a driver in the integrator (it was held
       at vth by its own follower before), steering gates that make before
       they break.
     - The integrator bench prints the charge per change at every corner.
       Project row charge_per_change in the integrator's sign-off, at most
       0.2 fC either way: met with the comparator's schematic, missed on
       the drawn comparator (+0.54 fC at ff_hot), whose q and qb overlap
       longer (open, listed with its figures and four attempts, CR3 and
       DD1 to DD9).
   * - DR4
     - A long-channel follower puts the OTA output near 0.08 V at ff_hot, and
       the second stage leaves saturation.
     - Margin
     - Minimum-length follower. Its threshold also gives the least leakage hot.
       The second stage was widened so that it stays saturated with the OTA
       output at 0.2 V at ff_hot (design notes).
     - linearity_input and stability_input at ff_hot; transfer prints
       gate_low_v and gate_high_v. The follower is now three stacked
       0.13 um devices (CR6), which lifts the OTA output at 0.29 V to 0.82 V
       at ff_hot and leaves it 0.15 V below vdd at ss_cold.
   * - DR5
     - The first code after reset has no bounded start.
     - Blocks
     - int_reset from rst_n low through the falling edge after the 16th
       clock after it, the comparator's clock gated off and q held low until
       then, and the count from the next rising edge (LR1, BR1); vth's
       follower three times its former size, 13.5 uA idle.
     - code_typical, code_midscale_error and code_fullscale_error, codes
       after reset, met in the CI run of 030b6cb (128 at 0.15 V and 248 at
       0.29 V at every corner). The decimator's testbench checks int_reset,
       the held q and the first counted edge on the model (54 checks, 0
       failures in that run). The model bench compares the model's first
       code after reset with the transistors' at every corner and at the
       five range inputs at tt: 0 to 1 code apart (met, datasheet). The
       recorded run of the first against the second code (129 then 128,
       README, records) was made before the count from the release and not
       run again. Since ad5039f code_fullscale_error runs in
       signoff/long_runs.toml, outside CI (0.53 at 0.29 V in its run of
       a5538ed, met); code_typical and code_midscale_error stay in CI.
   * - DR6
     - The start-up figure passes a bias that never starts.
     - Blocks
     - Reference operating point with .nodeset and optran off, figure printed
       only near the designed current, start-up branch current printed.
     - The planted fault startup_disconnected, now applied to the drawn
       bias cell's layout and schematic alike, fails spec:startup at tt and
       ss_cold (CI run of 87c75f9). At ff_hot the core starts from its own leakage without the
       start-up device, so the fault does not show there (design notes,
       pending key startup_fault_ff_hot). The project row startup_share holds
       the start-up device's current under 1 % of the bias current (met). It
       does not count the start-up pull-up, which draws about 0.3 uA at all
       times and passes nothing into the core.
   * - DR7
     - Overload and a stopped clock leave int outside its band.
     - Margin
     - The control repeats the reset after a 256-count conversion; a stopped
       clock needs rst_n.
     - Recorded run of 0.36 V then 0.15 V at tt: 255 then 131 (README,
       records). The repeated reset restores int to vth. The three codes come
       from the input's step 1.45 us before the conversion, without the 15 us
       reset that a channel change needs. The decimator's testbench runs an
       overload at 0.36 V (255, the repeated reset, then 128) and a clock
       stopped for 20 us followed by rst_n on the model (met, decimator_bench).
   * - DR8
     - A negative input opens the converter loop and the next code reads low.
     - Margin
     - Low clamp on the OTA output, placed where the follower carries under
       10 nA (second review, case 3).
     - Recorded run of -0.05 V then 0.15 V at tt, the step 0.5 us before a
       conversion starts (README, records; open, listed as
       records_negative_step). The PMOS mirror's gates recover slowly from
       zero current, and more slowly since their area doubled (design notes,
       channel change at low input).
   * - DR9
     - The CI time budget left out faults and the drawn core.
     - Margin
     - Faults aimed at short rows; conversion time measured.
     - Conversion run time and CI wall time in the README. With the model
       bench, the logic benches, the flow and the circuit fault that reruns
       the model bench, the clean-clone runs of 4a23973 and df88f3a took
       47 min 4 s and 51 min 34 s on 8 cores. After LR3 the run of 030b6cb
       took 46 min 47 s pinned to two cores (85.4 CPU-minutes), and with
       the whole macro drawn the run of 87c75f9 took 66 min 23 s
       (118.3 CPU-minutes), still over the 30 minutes that the
       specification aims at (open, listed as ci_wall_time).
   * - DR10
     - Thirty samples cannot show 0.2 % at a 0.2 % design.
     - Stretch
     - Matching budget of 0.2 % now and 0.15 % when mismatch is closed. The
       mirrors were the largest contributors. PMOS mirrors of four 100/7
       devices, reversal mirror stacks of seven 44/8.4 devices and 3 um
       resistor units brought the sigma from 0.215 % to 0.134 % (design notes,
       gain ratio).
     - gain_ratio and gain_ratio_stretch (met on the schematic, README
       results).
   * - DR11
     - Minimum-length switches have a 0.6 V threshold at ss_cold.
     - Minor
     - Long-channel devices.
     - Covered by the code rows.
   * - DR12
     - An unknown at the d_cosim boundary counts the previous bit, and a runt
       clock can reach one side only.
     - Minor
     - q reaches the bridge through a kit inverter, thresholds at vdd/2, one
       kit cell clocks both (the buffer, and since the power-down the
       clock gate).
     - conversion bench: every conversion row met in the CI run of
       a988ddc, with the clock gate clocking both (met).
   * - DR13
     - The integrator reset could end before the bias has started.
     - Minor
     - rst_n held low 5 us with vdd steady; the datasheet gives the time
       after a supply ramp.
     - conversion bench; datasheet, Using it (met).
   * - DR14
     - A common OTA offset moves the code by about 0.43 code per mV.
     - Minor
     - Code budget line of 0.5 mV.
     - transfer prints offset_mv and offset_reference_mv.
   * - DR15
     - Mirror lengths exceed the measured 10 um.
     - Minor
     - Series stacks of separate devices.
     - rev_mirror and vi_conv schematics, and the drawn core: every stack
       level is a device of its own (7 um and 8.4 um long), matched device
       by device by the lvs check of signoff/vi_core.toml in the CI run of
       the README (met).
   * - DR16
     - Saturation at 255 breaks exact averaging of successive codes.
     - Minor
     - Claim removed.
     - None needed.
   * - DR17
     - An amplifier as vth driver would need its own stability row.
     - Minor
     - Open-loop push-pull followers.
     - bias schematic.
   * - DR18
     - At ss_cold full scale the follower nears triode.
     - Minor
     - Lower PMOS overdrive leaves about 0.25 V.
     - The 0.29 V stability point at the ss_bcs crossing, outside CI:
       74.8 deg on the extracted core, linearity 0.076 % (`make -j2
       crossings`, 2026-12-24 16:36 UTC, doc/crossings.rst; met).
   * - DR19
     - The reference converter's offset is a gain error that no row holds.
     - Minor
     - transfer prints offset_reference_mv; the model carries it.
     - transfer; the model carries it as REFERENCE_OFFSET, and the datasheet
       gives it with the mirror error (met).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - C1
     - With one inverter too many or too few on rst or q, the 0.15 V code is
       still 128, so the code rows pass on a broken loop.
     - Blocks
     - Polarity of rstb and q is stated at each inverter (adc_analog and the
       conversion bench). Project rows that read codes away from mid-scale.
     - Project row code_quarter at every corner, in signoff/long_runs.toml
       since ad5039f (65 in its run of a5538ed, met), and in CI the project
       row code_top, the code of the power row's run at 0.3 V at tt (255,
       at least 253; `signoff sim signoff/iglootelemetry.toml conversion
       --corner tt --at vin=0.3` on the sources after a13b9e0, 2026-12-26,
       ended 10:48 UTC, met; added after the CI run of ad5039f).
   * - C2
     - Rows that the specification wants after extraction are judged on the
       schematic, so a layout that costs phase margin would ship.
     - Blocks
     - The drawn core's configuration must run transfer (three corners and 30
       mismatch samples) and stability (both inputs, three corners) on the
       extracted netlist, holding gain ratio, both linearities and both phase
       margins.
     - The core is drawn (layout/vi_core.tcl). signoff/iglootelemetry.toml
       simulates its extraction in transfer (three corners and 30 mismatch
       samples) and stability (both inputs, three corners), holding
       gain_ratio, linearity_input, linearity_reference, stability_input and
       stability_reference; signoff/vi_core.toml runs DRC, LVS, the
       extraction and linearity_input on the core alone at three corners.
       Both in the CI run of the README (met).
   * - C3
     - A clamp a little below the follower's gate at 0.01 V leaves about 78 nA
       (4 LSB) flowing at 0 V input.
     - Margin
     - The clamp replica sits where the follower carries under 10 nA, and the
       second stage can pull the gate that low (0.09 V at ff_hot).
     - transfer prints iin_zero_na; project row input_zero_current at every
       corner (met, CR6) and at the crossings (doc/crossings.rst).

Findings of the review of the first circuit
-------------------------------------------

The first transistor circuit was reviewed on a clean clone with the
project's own benches and netlists. Each finding below was shown by a run,
except where its figure is marked as an estimate.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - CR1
     - The reversal mirror sinks 126 to 151 nA more than it receives at
       ff_hot, a gain error of about -2.4 %. A conversion at 0.29 V reads 243
       against 247.47.
     - Blocks
     - The vcn diode left the input cascode in triode at ff_hot. The input
       side is two diodes in series and the output cascode takes its gate
       from the input node (design notes, reversal mirror).
     - Project rows fullscale_static (in CI) and code_fullscale (in
       signoff/long_runs.toml since ad5039f) at every corner, met in the CI
       run of ad5039f and the long runs of a5538ed.
   * - CR2
     - The comparator kicks vth by 54 to 87 mV at each clock edge, so int is
       held below vth and codes read up to 1.6 high.
     - Blocks
     - 5.4 pF of MIM from vth to each rail, and a dump pull-up of twice the
       width (design notes, comparator kick); dump is now driven from int
       (design notes, dump driven from int).
     - The comparator bench prints the kick on each input and the decision
       time at 1 mV overdrive at every corner. Project rows comparator_kick
       (at most 5 mV) and decision_time (at most 10 ns), now in the drawn
       comparator's sign-off: 2.27 mV and 3.08 ns at their worst in the CI
       run of 87c75f9, 2.25 mV and 3.08 ns in the run of a988ddc (met).
       code_range at five inputs at tt: 1.33 on the drawn macro in the CI
       runs of 46b7100, 87c75f9 and a988ddc and in the long runs of a5538ed
       (missed, pending; design notes, rows that moved on the macro).
   * - CR3
     - Every steering change swings irev by up to 212 mV, and its
       capacitance is recharged from int or dump.
     - Margin
     - Steering pair of 1/0.5 um in place of 4/2 um (design notes, charge
       per steering change).
     - The integrator bench prints charge_per_change_fc and irev_swing_mv at
       every corner. Project row charge_per_change, in the integrator's
       sign-off: +0.34, -0.15 and +0.54 fC at tt, ss_cold and ff_hot on the
       drawn integrator and comparator in the CI runs of 46b7100 and
       87c75f9 (-0.38 fC at ss_cold in the run of 030b6cb before), and
       +0.43, -0.08 and +0.62 fC in the run of a988ddc, after the
       power-down's holds and divider switch (design notes, power-down and
       waking). Open, listed with four attempts (design notes, dump driven
       from int).
   * - CR4
     - vth follows vdd/2 while C_int returns to vss, so a supply step costs
       about one code for 50 mV (estimate).
     - Blocks
     - Two of the four C_int units return to vdd and two to vss (design
       notes, supply step).
     - Project row supply_step, a 1.26 to 1.14 V step within a conversion at
       every corner, at most one code (met, AR1; in signoff/long_runs.toml
       since ad5039f, 0 codes at every corner in its run of a5538ed).
   * - CR5
     - The phase margin at 0.29 V is 60.9 deg at ff_hot, little room for
       extraction.
     - Margin
     - Nulling resistor doubled, which puts its zero near the second-stage
       pole (design notes, phase margin room). The loop-gain method agrees
       with a Tian probe within 0.22 deg (`make tian`, design notes).
     - Project row phase_margin_room, at least 60 deg at both inputs and
       every corner, 69.4 deg worst on the extracted core in the CI run of
       a988ddc (met), and the stability bench at the crossings
       (doc/crossings.rst).
   * - CR6
     - input_zero_current is 26 nA at ff_hot (at most 10).
     - Margin
     - Three stacked 0.13 um follower devices, and an off PMOS that sinks
       the output's junction leakage (design notes, current at 0 V input).
     - Project row input_zero_current at every corner (met), and the
       transfer bench at the crossings (doc/crossings.rst).

Review of the architecture changes
----------------------------------

The changes that closed CR1 to CR4 alter where the mirror's cascodes get
their bias, how vth is held, where C_int returns and the steering pair. They
were reviewed in the same way as the plan, given the specification, the plan
and the changed schematics. The review ran the project's benches and its own
one-off decks, among them a free-running loop without the decimator that
counts ones over 100 clocks and corrects for int's start and end, so that
charge errors of a hundredth of a count show.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - AR1
     - vth is vdd/2 plus the follower's offset, which grows as vdd falls (by
       6.8 mV at ss_cold, 3.5 mV at tt, 2.2 mV at ff_hot for 1.26 to
       1.14 V). A 200 ns step then costs 0.31 of a count at ss_cold in the
       loop deck, and a conversion with the step at ss_cold reads a change of
       exactly one code.
     - Margin
     - None yet. A follower offset that does not depend on vdd, or a vth
       that takes int's split, would remove it.
     - Project row supply_step, now at every corner: 0 codes at each in
       the CI run of 030b6cb, with the strengthened vth follower, and in
       the long runs of a5538ed, outside CI (met; the cause itself is not
       removed).
   * - AR2
     - The pending entry for the charge per change said the bench was not
       built, while the bench runs and the row misses at tt and ss_cold.
     - Minor
     - Entry rewritten with the measured figures.
     - signoff/pending.
   * - AR3
     - The design notes gave the reversal mirror's input node at ss_cold as
       0.65 V with 0.29 V to spare. It is 0.716 V, with 0.224 V across the
       reference converter's cascode (0.178 V at ss_bcs).
     - Minor
     - Notes corrected. The circuit still complies (mirror error -0.044 %
       at ss_cold, -0.049 % at ss_bcs).
     - Review DC sweep of the reference input; transfer bench's
       fullscale_static at every corner.

Cases the review worked through without a fault: the reversal mirror from 0
to 5.5 uA at every corner and crossing (error at most -0.24 % at rated
current), start-up of bias, converters, mirror and integrator from a 10 us
ramp at ss_cold, tt and ff_hot (every current within 0.3 % by 15 us), vth
through the ramp, the reset after int was forced to 1.1 V or 0.05 V (at most
0.05 of a count), 10 mV of 1 MHz supply ripple at tt (0.001 of a count at
0.15 V and 0.03 V), dump against vth through a supply step, the steering
pair's drop (58 mV at 5.58 uA at ss_bcs) and the leakage dummy at cold
(0.085 nA at 0 V input at ss_cold). It ran no mismatch samples, no ripple at
ss_cold or at other frequencies, no supply step conversion at ff_hot or the
crossings, and did not estimate the leakage of the dummy's own n-well at
105 C.

Findings of the review of the landed design
-------------------------------------------

The design signed off on the drawn core was run from a clean clone, with
probe conversions and the model's INL and DNL plot, and the plan's next steps
were read by one reviewer with no part in them. LR and BR rows are theirs.
Figures marked est. are hand estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - LR1
     - The loop ran free for 4 clocks before counting, so the first code
       after reset carried a start error that depended on vin: a sawtooth
       of 0.5 LSB in the model's INL with DNL spikes of 0.75 LSB.
     - Margin, blocks the stretch row
     - The count starts at the first rising edge after the reset gate
       opens. The gate opens on a falling edge, and the comparator's clock
       is gated off and q held low until then (design notes, counting from
       the release).
     - Model rows model_inl (stretch) and model_dnl at every corner, and
       code_range on transistors. In the CI run of 030b6cb: model_inl
       0.18 LSB at ss_cold (at most 0.5), model_dnl 0.16 LSB at ff_hot (at
       most 0.2), code_range 0.8 at tt (at most 1). Met.
   * - LR2
     - model_inl measured the raw codes of a ramp whose points sit on code
       transitions, so an ideal quantiser read anything from 0 to 0.5 LSB.
     - Margin
     - inl_lsb is now taken from the transition level nearest each of the
       64 ramp points, found by bisection on the model, against the
       best-fit line through those levels. The raw figure is printed as
       raw_inl_lsb, and dnl_lsb from every transition level.
     - model bench, rows model_inl and model_dnl, met in the CI run of
       030b6cb (0.09 to 0.18 LSB and 0.11 to 0.16 LSB over the corners).
   * - LR3
     - .ci/run took 256 CPU-minutes, over two hours on a 2-core machine.
     - Blocks landing
     - One conversion a run, the channel change only in code_range's runs,
       the five range inputs in one model run, the fault aimed at a row
       of the typical corner, and trapezoidal integration at reltol 5e-4
       for the conversion deck alone.
     - The README's CPU table and the clean-clone CI run of 030b6cb pinned
       to two cores: 85.4 CPU-minutes and 46 min 47 s of wall time (under
       120 and 90 minutes). With the whole macro drawn, the run of 46b7100
       took 133.7 CPU-minutes and 73 min 20 s (under 140 and 100). With the
       power-down's wake-up runs, the run of a988ddc took 191.2 CPU-minutes
       and 101 min 26 s: under the 110 minutes and CI's 120, over the 160
       CPU-minutes that the power-down's issue set. On this machine the
       same sources took 255 min 42 s (80aa2c4); with the project's
       conversion rows moved to signoff/long_runs.toml, outside CI, the
       run of ad5039f took 153.8 CPU-minutes and 91 min 6 s (design
       notes, CI past its 120 minutes). Open, with the specification's aim
       of 30 minutes (ci_wall_time).
   * - LR4
     - `make convert` judged the conversion bench's rows at the user's
       input and stopped with an error after printing the code.
     - Margin
     - tools/convert.py prints the code, 256 vin/vref and the supply
       current and exits 0 when the simulation ran. A bad VIN is refused
       before anything is built.
     - tests/test_convert.py (met), and `make convert VIN=0.2` run once.
   * - BR1
     - A decision taken at the release edge, while int and vth are still
       tied, is set by offset and kick. One that came out high would remove
       a whole step before the count.
     - Blocks a limit
     - adc_analog gates the comparator's clock with rstb, and a third input
       of the latch's NAND holds q low while rstb is low. The model does the
       same.
     - logic_bench checks the held q and the first counted edge (met).
       code_range, code_midscale_error and code_fullscale_error on
       transistors, met in the CI run of 030b6cb: 0.8, 0 and 0.53 at
       their worst.
   * - BR2
     - Even with one conversion a run, the sign-off costs about 135
       CPU-minutes (est.).
     - Schedule
     - As LR3. The solver settings were measured on one conversion at
       three corners and inputs and kept only where no code moved (design
       notes, solver settings).
     - The README's CPU table: 85.4 CPU-minutes in the CI run of 030b6cb,
       133.7 in the run of 46b7100 with the macro drawn and the leaves
       signed off alone, 191.2 in the run of a988ddc with seven wake-up
       runs of 124 us (68.7 CPU-minutes of them), 153.8 on this slower
       machine in the run of ad5039f with no project conversion row.
       Open (ci_wall_time).
   * - BR3
     - Listing the drawn macro would make the benches simulate Magic's raw
       flat extraction, which on vi_core alone did not finish a conversion
       in 25 minutes, and benches that instantiate leaves directly never see
       the routes between them, so charge_per_change would lose its
       estimated wire and read better than the silicon.
     - Blocks limits by time-out
     - The macro is listed in the models configuration with `extracted =`
       on layout/pex.py's netlist of its extraction (fingers merged,
       shorted dummies dropped, junctions bounded). The leaves are listed
       only in their own sign-offs. Benches that instantiate leaves include
       each leaf's extraction and keep estimated route loads at or above
       the drawn routes (design notes, routes between the leaves).
     - One conversion on the macro's extraction was timed first: code 128
       at tt, 241 s of CPU. The conversion and model rows then ran on the
       macro (README, results). charge_per_change runs on the drawn
       integrator and comparator with a 20 fF route on irev against 4 fF
       drawn, so it does not read better than the silicon: +0.54 fC at
       ff_hot, missed and pending (design notes, dump driven from int).
       Closed; the row itself is open.
   * - BR4
     - A power-down that held int could not: with the followers off nothing
       drives vth or dump. After en the PMOS mirrors recover from zero
       current, the bias may take 20 us to start, and the vth divider
       (about 3.5 uA) was left on.
     - Blocks the wake-up row
     - en low acts as rst_n in the decimator and powers the bias core, its
       start-up, both converters, both followers and the vth divider down;
       the bias cell holds pg, ng, su and its three bias lines at their
       rails, the divider's switch sits at its top so that the followers'
       gates fall with it, and a kit clock gate stops clk_out. After en
       the decimator holds the integrator for 500 clocks, then the usual
       16: the mirrors' gates slew from vdd on the input current alone,
       which took about 45 us at ss_cold and 0.01 V, against the 15 us
       that the finding allowed (design notes, power-down and waking).
     - Rows standby_current, wake_code and wake_time at 0.15 V and their
       _low twins at 0.01 V, at every corner, on the macro's extraction:
       0.84 uA at ff_hot (at most 1), a first code equal to the code after
       a channel change at every corner and input (within one), and
       77.2 us from en to its done (at most 78), in the runs that the
       design notes name and again in the CI run of a988ddc (0.84 uA at
       ff_hot, 0.14 uA at ss_cold). Since ad5039f these rows run in
       signoff/long_runs.toml, outside CI; its run of a5538ed read the same
       figures. The decimator's testbench checks the 516-clock wait after
       en (wake_up_length, power_down_pulse, power_down_in_reset), in CI.
       Met.
   * - BR5
     - The model's input current was a straight line, but the converters'
       bow is 0.22 LSB at ss_cold.
     - Margin
     - The model takes each converter's residual from its best-fit line at
       the same corner as a polynomial (tools/model.py).
     - model_inl and model_dnl at every corner, and model_bow_fit (the
       line and bow that the model takes, at most 0.02 % from either
       converter's current): 0.006 % at ff_hot in the CI run of 030b6cb.
       Met.
   * - CC1
     - A full-scale to 0 V step under the 15 us reset reads high; no bench
       steps below 0.01 V.
     - Documents
     - Datasheet and README narrowed.
     - Macro extraction runs at tt and ss, 1.14 V, 105 C, outside CI.
       Closed.

Minor findings of the same review, with their runs: C_int's units
(57.7 um) and vth's decoupling capacitors (60 um) were larger than the kit's
30 um cap_cmim generator, so they were split into sixteen 28.85 um units and
four 30 um units on each side of vth, in the schematics and the layouts;
C_int reads 20.3 to 22.3 pF in the integrator bench, as before (closed).
Dropping the first conversion would have left code_quarter without its
figure, so a conversion at 0.075 V stays at every corner (conversion bench,
closed).

Findings of the review of the count from the release
----------------------------------------------------

One reviewer with no part in the change read the decimator, the model and
its bench, the comparator's gating, the wiring and the conversion deck, ran
the decimator's testbench, its reset test and the model at the landed
parameters, and ran no transistor simulation. SR1 was then run on
transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - SR1
     - The first code is ceil(255.5 vin/vref) plus the start residue and
       the converters' static error, so just below a code boundary near
       full scale it reads more than one code over 256 vin/vref. The rows
       hold 0.15 and 0.29 V and five range inputs, which sit away from
       such a boundary.
     - Margin at inputs no row holds
     - Centre the first code: let the reference current into int for the
       half period from the gate's opening to the first counted edge, or
       reset int half a step below vth. Either changes what this issue set
       (q low until the first counted edge) and is left to a later change.
     - `signoff sim ... conversion --at vin=0.2905` read 249, 1.11 over
       256 vin/vref, at ff_hot and at ss_cold (2026-12-25, 01:26 to
       01:28 UTC). Open, listed in signoff/pending (first_code_centring).
   * - SR2
     - The model holds the comparator's peak kick as hysteresis at the
       next edge, so its first code falls back by one over spans of a few
       microvolts between about 0.13 and 0.17 V (46 fallbacks at tt on a
       16.5 uV grid). Bisection then picks one of two candidate levels,
       and its DNL of 0.11 to 0.16 LSB mostly measures the kick, against
       0.04 LSB by code density.
     - Margin
     - Take COMPARATOR_KICK from the comparator bench as what is left of
       the kick at the next rising edge, and scan each level locally after
       the bisection.
     - The reviewer's scans of the model with the datasheet's tt, ss_cold
       and ff_hot parameters from the CI run of df88f3a, bows, offsets and
       mirror error set to zero, and a kick sweep at tt. Open.
   * - SR3
     - The model starts int at vth, but the transistors start from vth's
       lift while the gate sinks the input current, a gain term of 0.1 to
       0.2 % in the first code alone.
     - Margin
     - Add a start term to the model from a short reset run at 0.01 and
       0.29 V at each corner.
     - model_agreement (in CI) and model_agreement_range (in
       signoff/long_runs.toml since ad5039f) stay within their two codes:
       1 and -1 in the CI run of ad5039f and the long runs of a5538ed
       (README, results). Open.
   * - SR4
     - The half period before the first counted edge is the clock's low
       phase less int_reset's delay, which the flow times only against
       the next rising edge, and no bench varies the clock's duty cycle.
       Each of these is a gain term of the first code alone.
     - Minor
     - Constrain the path from the falling edge to int_reset to a few
       nanoseconds, and state the duty cycle that the first code assumes.
     - None yet. Open.
   * - SR5
     - The comparator's clock-gate label said that en changes only while
       clk is low, but rst_n clears it at any time, which can leave a runt
       pulse on clk_g. en then also holds q low, so the pulse is harmless.
     - Minor
     - The label now names the asynchronous case.
     - xschem/comparator.sch. Closed.

Findings of the review of the dump driver
-----------------------------------------

The dump driver changes what drives the steering pair's second side, so one
reviewer with no part in it read the schematic and its draft history and
simulated it on its own: DC and AC decks of the driver with the loop broken
at Md2's gate at six corners (the three signed-off and three crossings), 60
mismatch samples at tt and ss_cold, overload, reset and start-up transients,
and the integrator bench at the three crossings (`signoff sim
crossings/crossings.toml integrator --corner C --samples 0`), about 12
CPU-minutes in all. The figures below are the reviewer's, on the schematic of
47904dc with the drawn core, unless a run says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DD1
     - The loop gain is only 9.5 to 21 dB. The level shift's sink Mld runs
       in triode (lp at 68 to 133 mV) and its source Mlu nearly so at
       ss_cold, and both load dref. dump sits 2.3 to 4.8 mV above int with
       its load and follows 74 to 93 % of int's movement. The row is met
       partly because this offset cancels the comparator's timing share.
     - Margin
     - Give Mld and Mlu room or take their currents off dref, towards
       40 dB. Longer level-shift devices made it worse, and source followers
       in place of the level shift's diodes put Md2 in triode at ff_hot
       (design notes, follower-type level shift).
     - benches/dump_driver.sp in the integrator's sign-off prints the
       offset, the tracking and the loop gain they imply: 4.6 mV, 0.88 and
       17.2 dB at tt on the drawn integrator (`signoff sim
       signoff/integrator.toml dump_driver --corner tt --samples 0`). Open.
   * - DD2
     - Mismatch is not held by charge_per_change, which has no samples.
       dump minus int has a sigma of 1.80 mV at tt and 1.54 mV at ss_cold.
       At 0.024 fC a millivolt the row's sigma is about 0.04 fC, and
       ss_cold reaches -0.21 fC at three sigma.
     - Blocks a limit under mismatch
     - A larger input pair (16/4), larger loads and level-shift mirrors,
       towards a sigma under 0.6 mV.
     - Row dump_offset_mismatch (sigma over 30 samples at most 1.1 mV, the
       0.08 fC left at three sigma): 1.79 mV on the drawn integrator.
       Open, listed in signoff/pending.
   * - DD3
     - At the crossings outside CI the row reads -0.174 fC at ss_bcs,
       +0.003 fC at ff_low and +0.131 fC at ff_wcs.
     - Margin
     - DD1 and DD2.
     - `make crossings` prints the figure. Open.
   * - DD4
     - The error at a rise of q depends on the input: dump minus int at the
       rise differs by up to 3.5 mV (about 0.08 fC) between a full-scale
       and a half-scale pattern, about 2.5 mV of it lag behind int's ramp
       at tt. The row measures one input (32/65).
     - Margin
     - DD1, and more loop bandwidth or a budget for the lag.
     - The conversion rows at 0.29 V hold the sum in codes (README,
       results). Open.
   * - DD5
     - At ss_cold dump stays within 10 mV of its value at vth only for int
       between about 0.55 and 0.64 V. During an overload each rise of q
       then takes charge from int towards vth. Nothing locks, and dump
       recovers within 140 ns of the reset.
     - Minor
     - None.
     - The reviewer's overload and reset runs. Closed.
   * - DD6
     - Start-up from a supply ramp with ib_d at zero has no second
       operating point: dump follows int once the core runs and settles by
       12 to 14 us.
     - Minor
     - None.
     - startup row and the reviewer's ramp runs. Closed.
   * - DD7
     - Phase margin is 68 to 91 degrees with crossover at 6.6 to 12 MHz at
       all six corners, with and without load. The schematic's texts
       overstated the bandwidth and the tracking.
     - Minor
     - Texts corrected in xschem/integrator.sch.
     - The reviewer's AC runs. Closed.
   * - DD8
     - The driver adds five core currents, about 5.8 uA at tt and 9.2 uA at
       ff_hot.
     - Minor
     - None.
     - power row (at most 120 uA, README). Closed.
   * - DD9
     - Md1 loads int with about 0.21 pF and dref is a high-impedance node,
       so 1 fF from q, qb or the clock would move it by about 4 mV.
     - Minor
     - q, qb and the clock kept off dref and int in the drawn integrator
       and macro.
     - The macro's extraction (build/layout/adc_analog_pex.spice): dref
       has no capacitance to q, qb or either clock and 0.02 fF to rstb;
       int has 0.19 fF to q, 0.10 fF to qb and 0.07 fF to the gated clock.
       charge_per_change on the integrator's extraction. Closed.
