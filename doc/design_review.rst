Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases
through it. The table keeps each finding, what was done about it, and the test
or run that covers it in this project. Status is one of met (the test runs and
passes), open (it runs and is on the pending list), or to come (the part that
carries the test is not built yet, and the pending list names it).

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
     - code_corners at ff_hot in CI. The crossing runs come with the corner
       closure (to come).
   * - DR2
     - The reversal mirror's input cascode drops out hot.
     - Margin
     - Cascode overdrive at most 0.1 V at 105 C, vcn from a replica in bias.
     - transfer prints mirror_error_pct at every corner; gain_ratio and the
       code rows.
   * - DR3
     - dump tied to vdd makes the steering node jump, and the charge it dumps
       bows the transfer by up to a code.
     - Blocks
     - dump held at vth by its own follower, steering gates that make before
       they break.
     - code_typical and code_corners. The integrator bench that prints the
       charge per change comes with the model (to come, pending key
       charge_per_change).
   * - DR4
     - A long-channel follower puts the OTA output near 0.08 V at ff_hot, and
       the second stage leaves saturation.
     - Margin
     - Minimum-length follower. Its threshold also gives the least leakage hot.
       The second stage was widened so that it stays saturated with the OTA
       output at 0.2 V at ff_hot (design notes).
     - linearity_input and stability_input at ff_hot; transfer prints
       gate_low_v and gate_high_v.
   * - DR5
     - The first code after reset has no bounded start.
     - Blocks
     - int_reset from rst_n low through 16 clocks after it, 4 free clocks,
       conversions from a rising edge, vth and dump followers of 6 uA.
     - code_typical, which is itself a code after reset (met), and the
       recorded run of the first against the second code at 0.15 V: 129 then
       128 (README, records). The logic bench on the model comes later (to
       come).
   * - DR6
     - The start-up figure passes a bias that never starts.
     - Blocks
     - Reference operating point with .nodeset and optran off, figure printed
       only near the designed current, start-up branch current printed.
     - The planted fault startup_disconnected fails spec:startup at tt and
       ss_cold. At ff_hot the core starts from its own leakage without the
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
     - Recorded run of 0.36 V then 0.15 V at tt: 255 then 129 (met). The
       logic bench case comes with the model (to come).
   * - DR8
     - A negative input opens the converter loop and the next code reads low.
     - Margin
     - Low clamp on the OTA output, placed where the follower carries under
       10 nA (second review, case 3).
     - Recorded run of -0.05 V then 0.15 V at tt, the step 0.5 us before a
       conversion starts: 0 then 113, 15 codes low (open, listed as
       records_negative_step). The PMOS mirror's gates recover slowly from
       zero current (design notes).
   * - DR9
     - The CI time budget left out faults and the drawn core.
     - Margin
     - Faults aimed at short rows; conversion time measured.
     - Conversion run time and CI wall time in the README.
   * - DR10
     - Thirty samples cannot show 0.2 % at a 0.2 % design.
     - Stretch
     - Matching budget of 0.2 % now and 0.15 % when mismatch is closed.
     - gain_ratio and gain_ratio_stretch.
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
       kit buffer clocks both.
     - conversion bench.
   * - DR13
     - The integrator reset could end before the bias has started.
     - Minor
     - rst_n held low 5 us with vdd steady; the datasheet will give the time
       after a supply ramp.
     - conversion bench; datasheet (to come).
   * - DR14
     - A common OTA offset moves the code by about 0.43 code per mV.
     - Minor
     - Code budget line of 0.5 mV.
     - transfer prints offset_mv and offset_reference_mv.
   * - DR15
     - Mirror lengths exceed the measured 10 um.
     - Minor
     - Series stacks of separate devices.
     - rev_mirror and vi_conv schematics.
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
     - The 0.29 V stability point at the crossing, outside CI (to come).
   * - DR19
     - The reference converter's offset is a gain error that no row holds.
     - Minor
     - transfer prints offset_reference_mv; the model carries it.
     - transfer; model and datasheet (to come).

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
       conversion bench). The conversion bench converts 0.075 V first and
       prints no code unless that one is 64 plus or minus 3.
     - Project row code_quarter at every corner, and the code rows.
   * - C2
     - Rows that the specification wants after extraction are judged on the
       schematic, so a layout that costs phase margin would ship.
     - Blocks
     - The drawn core's configuration must run transfer (three corners and 30
       mismatch samples) and stability (both inputs, three corners) on the
       extracted netlist, holding gain ratio, both linearities and both phase
       margins.
     - Pending key vi_core_layout until the core is drawn (to come).
   * - C3
     - A clamp a little below the follower's gate at 0.01 V leaves about 78 nA
       (4 LSB) flowing at 0 V input.
     - Margin
     - The clamp replica sits where the follower carries under 10 nA, and the
       second stage can pull the gate that low (0.09 V at ff_hot).
     - transfer prints iin_zero_na; project row input_zero_current: 2.2 and
       0.4 nA at tt and ss_cold, 26 nA at ff_hot in the signoff run of the README
       (open, listed). The follower carries 22 nA of it with the OTA output
       at its 86 mV floor (one-off operating point).
