Crossings
=========

The sign-off runs every bench at tt, ss_cold (ss, 1.14 V, -40 C, worst-case
passives) and ff_hot (ff, 1.26 V, 105 C, best-case passives). The ranges of
the specification also allow corners that mix these, and a block can fail at
one of them and at none of the three. The crossings below are run outside CI
with the shortest bench of each block.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - vdd (V)
     - Temperature (C)
     - Passives
   * - ss, 1.14 V, -40 C
     - ss
     - 1.14
     - -40
     - worst case (this is ss_cold, run in CI)
   * - ff_low
     - ff
     - 1.14
     - 105
     - best case
   * - ss_bcs
     - ss
     - 1.14
     - -40
     - best case
   * - ff_wcs
     - ff
     - 1.26
     - 105
     - worst case

crossings/crossings.toml holds these corners and takes its cells and benches
from signoff/blocks.toml, as the sign-off does. It holds no rows, so a run
prints figures and judges nothing. You run all of them with::

    make -j2 crossings

which writes one log a run to build/crossings/ and gathers the figure lines
into build/crossings/summary.txt. One run is, for example::

    signoff sim crossings/crossings.toml stability --corner ff_low --at vin=0.01,0.29

Results
-------

The figures below are from `make -j2 crossings` on 2026-12-24 from 16:36 to
16:41 UTC, on the sources of commit 3a6b8c3, which simulate the drawn core's
extraction (make pex) with the other blocks from their schematics, as the
sign-off does. In brackets stand the figures of the earlier run on vi_core's
schematic with its estimated wire loads (`make -j2 crossings` on 2026-12-24
from 07:59 to 08:03 UTC, on the sources of the commit that added this file;
the transfer and stability benches then held int at vth with an ideal source,
which moved their figures by under 0.01 of their units, see the history of
this file). The limit column gives the sign-off row that holds the same
figure at the three corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_low
     - ss_bcs
     - ff_wcs
   * - Static full-scale error (codes)
     - within 1
     - +0.58 (+0.58)
     - +0.21 (+0.21)
     - +0.32 (+0.31)
   * - Input converter current from its best-fit line (%)
     - at most 0.2
     - 0.020 (0.020)
     - 0.076 (0.076)
     - 0.020 (0.022)
   * - Reference converter current from its best-fit line (%)
     - at most 0.2
     - 0.021 (0.023)
     - 0.078 (0.078)
     - 0.033 (0.035)
   * - Input converter current at 0 V (nA)
     - at most 10
     - 7.7 (7.6)
     - 0.15 (0.14)
     - 6.6 (6.5)
   * - Phase margin at 0.01 V (deg)
     - at least 60
     - 84.6 (84.9)
     - 84.1 (84.4)
     - 86.9 (87.1)
   * - Phase margin at 0.29 V (deg)
     - at least 60
     - 69.6 (70.4)
     - 74.8 (75.5)
     - 76.9 (77.6)
   * - Bias current 20 us after the supply ramp, over its operating point
     - 0.95 to 1.05
     - 1.000 (1.000)
     - 1.000 (1.000)
     - 1.000 (1.000)
   * - Start-up device current, share of the bias current (%)
     - at most 1
     - 0.048 (0.048)
     - 0.000 (0.000)
     - 0.068 (0.068)
   * - Comparator kick on vth (mV)
     - at most 5
     - 1.97 (1.97)
     - 1.25 (1.24)
     - 1.85 (1.85)
   * - Comparator decision time at 1 mV overdrive (ns)
     - at most 10
     - 0.71 (0.71)
     - 0.92 (0.92)
     - 0.62 (0.62)
   * - Charge per steering change (fC)
     - within 0.2
     - -0.19 (-0.15)
     - -0.57 (-0.51)
     - -0.06 (-0.05)

Every figure is within its limit except the charge per steering change at
ss_bcs, -0.57 fC on the extraction, which misses as it does at ss_cold
(-0.58 fC in the CI run of df88f3a, on the bias cell that these crossings
simulated, and -0.38 fC with the stronger vth follower in the CI run of the
README) and is on the pending list with it. The crossings were not run again
on the stronger follower or the count from the release.
The extraction costs 0.7 to 0.8 degrees of phase margin at 0.29 V. The
reversal mirror's fitted error, mirror_error_pct, reads -0.64 % at ff_low and
-0.71 % at ff_wcs. It comes from the mirror's low currents, where it never
runs (see the design notes on the reversal mirror), and the static full-scale
error above is the figure that counts.

Conversions
-----------

Two transistor conversions at 0.29 V were run at crossings, with
`signoff sim crossings/crossings.toml conversion --corner CORNER --at vin=0.29`
on 2026-12-24, 08:04 to 08:10 UTC, on vi_core's schematic (they have not
been run on the extraction). Both are within three codes of 247.47, the tolerance
that the specification gives the corners at 0.15 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code at 0.075 V
     - Code at 0.29 V
     - Code error
   * - ff_low
     - 64
     - 247
     - -0.47
   * - ss_bcs
     - 65
     - 247
     - -0.47
