* integrator: charge per steering change

* the drawn blocks, each from its own extraction; a configuration that lists
* one of them puts its own netlist in place of the copy
.include $ROOT/build/layout/vi_core_pex.spice
.include $ROOT/build/layout/bias_pex.spice
.include $ROOT/build/layout/integrator_pex.spice
.include $ROOT/build/layout/comparator_pex.spice

.param low={vdd/2 - 0.05}
.param high={vdd/2 + 0.05}
.param probe=10u
.csparam first_sample={2140n}
.csparam middle_sample={8640n}
.csparam last_sample={15140n}
.csparam reference_sample={15340n}
.csparam probe_sample={15540n}
.csparam probe_charge={probe * 25n}

* supplies and bias
Vdd vdd 0 {vdd}
xbias vdd 0 ibias_a ibias_b vcp vth ib_d vdd 0 bias

* input at 32/65 of the reference, reference through the reversal mirror
Vin source 0 {0.3 * 32 / 65}
Rin source vin 1k
Vref refsource 0 0.3
Rref refsource vref 1k
xcore vdd 0 vin vref int iref iref irev ibias_a ibias_b vcp 0 vi_core

* integrator, reset released halfway through a high period
xint vdd 0 int irev q qb rst rstb vth ib_d vdd 0 integrator

* routes between the blocks, at or above what the drawn macro's extraction
* gives them (42 fF on int, 4 fF on irev)
Cwint int 0 50f
Cwirev irev 0 20f
Vrst rst_source 0 pwl(0 0 2000n 0 2001n {vdd})
Rrst rst_source rstb 1k
xrst rst rstb vdd 0 sg13g2_inv_1

* comparator clocked through a kit buffer, its clock gate enabled
Vclock clock_source 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
Rclock clock_source clock_in 1k
xclock clk clock_in vdd 0 sg13g2_buf_1
xcmp vdd 0 clk enable inp inn q qb comparator
Renable vdd enable 1k
xout decision qb vdd 0 sg13g2_inv_1

* Decisions, one per clock: high as the reset ends, one low period, then
* span A (11000011 eight times and a 0) and span B (10 16 times, 01 16 times
* and a 0). Both spans hold 32 ones in 65 periods, so the 32/65 input brings
* int back to its level, and only the number of changes differs: 18 in A, 64
* in B. The patterns are phased so that int has the same mean in both, since
* leakage and the mirror's output resistance depend on it. Two spans of 10
* follow, the second with a known charge into int, which gives the
* capacitance at int.
Vinn inn_source 0 {vdd/2}
Rinn inn_source inn 1k
Vinp inp_source 0 pwl(
+ 0n {low} 1910n {low} 1911n {high} 2010n {high} 2011n {low} 2110n {low}
+ 2111n {high} 2310n {high} 2311n {low} 2710n {low} 2711n {high} 3110n {high}
+ 3111n {low} 3510n {low} 3511n {high} 3910n {high} 3911n {low} 4310n {low}
+ 4311n {high} 4710n {high} 4711n {low} 5110n {low} 5111n {high} 5510n {high}
+ 5511n {low} 5910n {low} 5911n {high} 6310n {high} 6311n {low} 6710n {low}
+ 6711n {high} 7110n {high} 7111n {low} 7510n {low} 7511n {high} 7910n {high}
+ 7911n {low} 8310n {low} 8311n {high} 8510n {high} 8511n {low} 8610n {low}
+ 8611n {high} 8710n {high} 8711n {low} 8810n {low} 8811n {high} 8910n {high}
+ 8911n {low} 9010n {low} 9011n {high} 9110n {high} 9111n {low} 9210n {low}
+ 9211n {high} 9310n {high} 9311n {low} 9410n {low} 9411n {high} 9510n {high}
+ 9511n {low} 9610n {low} 9611n {high} 9710n {high} 9711n {low} 9810n {low}
+ 9811n {high} 9910n {high} 9911n {low} 10010n {low} 10011n {high}
+ 10110n {high} 10111n {low} 10210n {low} 10211n {high} 10310n {high}
+ 10311n {low} 10410n {low} 10411n {high} 10510n {high} 10511n {low}
+ 10610n {low} 10611n {high} 10710n {high} 10711n {low} 10810n {low}
+ 10811n {high} 10910n {high} 10911n {low} 11010n {low} 11011n {high}
+ 11110n {high} 11111n {low} 11210n {low} 11211n {high} 11310n {high}
+ 11311n {low} 11410n {low} 11411n {high} 11510n {high} 11511n {low}
+ 11610n {low} 11611n {high} 11710n {high} 11711n {low} 11910n {low}
+ 11911n {high} 12010n {high} 12011n {low} 12110n {low} 12111n {high}
+ 12210n {high} 12211n {low} 12310n {low} 12311n {high} 12410n {high}
+ 12411n {low} 12510n {low} 12511n {high} 12610n {high} 12611n {low}
+ 12710n {low} 12711n {high} 12810n {high} 12811n {low} 12910n {low}
+ 12911n {high} 13010n {high} 13011n {low} 13110n {low} 13111n {high}
+ 13210n {high} 13211n {low} 13310n {low} 13311n {high} 13410n {high}
+ 13411n {low} 13510n {low} 13511n {high} 13610n {high} 13611n {low}
+ 13710n {low} 13711n {high} 13810n {high} 13811n {low} 13910n {low}
+ 13911n {high} 14010n {high} 14011n {low} 14110n {low} 14111n {high}
+ 14210n {high} 14211n {low} 14310n {low} 14311n {high} 14410n {high}
+ 14411n {low} 14510n {low} 14511n {high} 14610n {high} 14611n {low}
+ 14710n {low} 14711n {high} 14810n {high} 14811n {low} 14910n {low}
+ 14911n {high} 15010n {high} 15011n {low} 15110n {low} 15111n {high}
+ 15210n {high} 15211n {low} 15310n {low} 15311n {high} 15410n {high}
+ 15411n {low})
Rinp inp_source inp 1k

* known charge into int in the last low period
Iprobe 0 int pwl(0 0 15480n 0 15481n {probe} 15505n {probe} 15506n 0)

.control
save v(int) v(irev) v(q)
tran 0.1n 15.55u 0 0.5n
wrdata integrator.txt v(int) v(irev) v(q)

* sample times and probe charge for the report
setplot new
let first = first_sample
let middle = middle_sample
let last = last_sample
let reference = reference_sample
let probe = probe_sample
let charge = probe_charge
wrdata integrator_inputs.txt first middle last reference probe charge
.endc
.end
