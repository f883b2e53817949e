# iglootelemetry

iglootelemetry is an 8-bit housekeeping ADC for a power-management chip on
IHP SG13G2, built from sg13_lv devices for 1.14 to 1.26 V and -40 to 105 C. It
converts 0 to 0.3 V against a 0.3 V reference into a code every 256 clocks of
a 10 MHz clock (39 kS/s). The modulator is a continuous-time, first-order,
charge-balancing sigma-delta loop. Its gain is the ratio of two identical
voltage-to-current converters, so absolute resistor and capacitor values
cancel and the design rests on matching.

```
             +---------+ iin                               int
 vin  --R--->| vi_conv |--------------------------------+------+---> comparator inp
             +---------+                                |      |
                                                      C_int    +--[reset gate]-- vth
             +---------+ iref  +------------+ irev      |
 vref --R--->| vi_conv |------>| rev_mirror |------>[steering pair]------------ dump
             +---------+       +------------+           ^ q, qb
                                                        |
 clk ------> comparator (StrongARM, NAND SR latch) -----+--- q ---> decimator ---> code[9:0], done
             inn = vth                                                  |
                                   reset gate <--- rstb <--- int_reset -+
```

The input converter forces vin across its rppd resistor and sources vin/R into
the integrator node `int`. The reference converter does the same with vref, and
the cascoded NMOS mirror reverses its current. When the comparator decides
that `int` is above vth, q goes high for one clock period and the steering pair
takes the reference current from `int`; otherwise it takes it from `dump`,
which a driver in the integrator holds at int's level, so that the node
between the switches does not carry charge out of `int` at each change. The
decimator counts the ones over 256 clocks, so the code is 256 vin/vref. A bias
cell (beta multiplier with start-up) feeds both converters, their cascodes,
the vth follower and the dump driver.

The datasheet, doc/datasheet.rst, is the user guide: pins, operating
conditions, the electrical characteristics of the CI run of a988ddc, noise, timing,
how to use the IP, the real-number model rtl/adc_model.sv for chip-level
simulation, and what changed from the original design.

## Layout

![adc_analog layout](doc/adc_analog_layout.png)

The whole modulator is drawn as one macro, adc_analog, by
layout/adc_analog.tcl. It reads the four leaves' layouts and places vi_core
on top and the integrator, the comparator and the bias cell in a row under
it, with the kit's clock gate and three inverters under the comparator. The
integrator's steering pair sits straight under the reversal mirror's output,
so the switched node's route is one metal4 run of 54 um. vi_core's ports
are taken up to metal5 and down lanes over the core to a channel of metal3
tracks that feeds the leaves; int and vth meet the comparator beside the
integrator, away from the clock, which reaches the comparator from the kit
row under it. The macro measures 508.5 by 603.5 um (0.307 mm2, as `make
layout-png` printed it for the GDS of a988ddc), and every pin is on metal at
its edge:

| Pin | Edge | Layer | Direction |
|---|---|---|---|
| vin, vref | top, over vi_core's channels | TopMetal1 | in |
| vdd | bottom, strap along the whole edge | Metal5 | supply |
| vss | left, strap along the bottom | TopMetal1 | supply |
| clk, clk_out, rstb, q, en | bottom, under the comparator | Metal4 | in, out, in, out, in |

Each leaf is drawn by its own Magic script with the kit's device generators
in the style of vi_core, and signed off alone: DRC, LVS against its
schematic, the extraction with capacitance, and one row on that block
(signoff/vi_core.toml, bias.toml, integrator.toml, comparator.toml).
signoff/adc_analog.toml does the same for the macro, with a short reset run
on its extraction. The extraction that the benches simulate is Magic's with
each device's fingers merged, its shorted dummies dropped and overstated
junction areas bounded (make pex; design notes, drawing vi_core).

The leaves' sizes are the bounding boxes of their GDS at a988ddc (`make
layout`, read back with KLayout).

| Leaf | Size (um) | Matching |
|---|---|---|
| vi_core | 468.7 by 321.0 | resistor units of both converters in one common-centroid row with end dummies and one guard ring; mirror stacks in crossed places; input pairs M1a M2a M2b M1b; reversal mirror levels side by side with row dummies |
| integrator | 207.9 by 257.9 | C_int's sixteen units in a 4 by 4 checkerboard of vdd and vss returns inside a ring of 20 dummies; the steering pair at the top corner under the irev port |
| comparator | 60.5 by 45.5 | StrongARM and latch inputs as one half cell placed twice, mirrored; input pair interdigitated, dummies at the row ends |
| bias | 172.1 by 130.4 | beta multiplier's mirrors interdigitated, its resistor units and the divider's each in one row with end dummies |

signoff/vi_core.toml also runs the project's rule script
(tools/layout_rules.py) for the kit's latch-up rule LU.b and the
specification's wide-metal spacing on the core. signoff/iglootelemetry.toml
lists the macro, with `extracted =` on its extraction, so every conversion
simulates the drawn macro with its routes. Benches that instantiate a leaf
include that leaf's own extraction and keep estimated loads, at or above the
drawn ones, for the routes between leaves (design notes, drawing the macro).
`make layout-png` writes the pictures doc/NAME_layout.png of the macro and
each leaf.

## Results

The datasheet (doc/datasheet.rst) gives the figures as a user needs them.
The tables below are spec/table.md from the `signoff run` of each
configuration that .ci/run made on a clean clone of commit ad5039f with an
empty HOME, pinned to two cores (`taskset -c 0,1`), on 2026-12-26 from
08:02 to 09:33 UTC. Every conversion, including the model's, simulates the
extraction of the drawn macro adc_analog, routes included (make pex). Every
other bench includes each drawn leaf's own extraction, with estimated loads
at or above the drawn ones for the routes between leaves. signoff's Status
column reads "met on the schematic" where a bench also holds a kit cell
(the conversion's decimator inverter, the comparator bench's buffer), whose
schematic it takes from the kit. The model rows compare rtl/adc_model.sv,
built with the parameters of the block benches at each corner, with the first
transistor code after reset. The decimator's rows come from RTL and from the
OpenROAD flow. The rows after the flow's are the project's own.

signoff/iglootelemetry.toml ended in SIGNOFF PASS: every row was met. The
project row code_top, the code of the power row's run at 0.3 V at tt, was
added after this run, in place of code_quarter's check of the reset and
decision polarity in CI (design review, C1). It reads that same run, and
`signoff sim signoff/iglootelemetry.toml conversion --corner tt --at vin=0.3`
on the sources after a13b9e0 (2026-12-26, ended 10:48 UTC) read 255 (at
least 253) and 75.724 uA, as the CI run did; the table below does not have
it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain ratio: sigma of input over reference slope, through the reversal mirror | at most 0.003 | 0.0013377 |  | tt, sigma/mean of 30 samples | 0.0013377 | 0.0013377 | met |
| Gain ratio, stretch goal | at most 0.002 | 0.0013377 |  | tt, sigma/mean of 30 samples | 0.0013377 | 0.0013377 | met (stretch) |
| Input converter offset sigma | at most 1.5 | 0.93211 | mV | tt, sigma of 30 samples | 0.93211 | 0.93211 | met |
| Code of a 256-clock conversion at 0.15 V, typical | at least 127, at most 129 | 128 |  | tt | 128 | 128 | met on the schematic |
| Code of a 256-clock conversion at 0.15 V, every corner | at least 125, at most 131 | 128 |  | tt | 128 | 128 | met on the schematic |
| Input converter current from its best-fit line | at most 0.2 | 0.060225 | % | ss_cold | 0.013063 | 0.060225 | met |
| Reference converter current from its best-fit line | at most 0.2 | 0.061641 | % | ss_cold | 0.023097 | 0.061641 | met |
| Input converter phase margin | at least 55 | 69.41 | deg | ff_hot vin=0.29 | 69.41 | 86.892 | met |
| Reference converter phase margin | at least 55 | 69.4 | deg | ff_hot vin=0.29 | 69.4 | 86.881 | met |
| Supply current at full-scale input, typical | at most 120 | 75.724 | uA | tt vin=0.3 | 75.724 | 75.724 | met on the schematic |
| Bias current 20 us after a 10 us supply ramp, over its operating-point value | at least 0.95, at most 1.05 | 1 |  | tt | 1 | 1 | met |
| Model code minus transistor code at 0.15 V, same corner | at least -2, at most 2 | 1 |  | tt | 0 | 1 | met on the schematic |
| Model INL over a 64-point ramp | at most 0.5 | 0.22585 | LSB | tt | 0.1666 | 0.22585 | met on the schematic (stretch) |
| Decimator self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations of the decimator | at most 0 | 0 |  | tt | 0 | 0 | met |
| Decimator setup slack, slow and fast corners | at least 0 | 28.819 | ns | tt | 28.819 | 28.819 | met |
| Decimator hold slack, slow and fast corners | at least 0 | 0.118 | ns | tt | 0.118 | 0.118 | met |
| Code minus 256 vin/vref at 0.15 V, every corner | at least -1, at most 1 | 0 |  | tt | 0 | 0 | met on the schematic |
| Static code error at 0.29 V, 256 Iin(0.29 V) over Irev(0.3 V), less 247.47 | at least -1, at most 1 | 0.50977 |  | ff_hot | 0.1537 | 0.50977 | met |
| Input converter phase margin, 5 degrees over the specification's 55 kept for the drawn core's wiring | at least 60 | 69.41 | deg | ff_hot vin=0.29 | 69.41 | 86.892 | met |
| Input converter current at 0 V input, under half an LSB | at most 10 | 7.8667 | nA | ff_hot | 0.11762 | 7.8667 | met |
| Start-up device current 20 us after the supply ramp, in percent of the bias current | at most 1 | 0.052984 | % | ff_hot | 5.8345e-07 | 0.052984 | met |
| Model DNL from every code transition level found by bisection | at most 0.2 | 0.19834 | LSB | ff_hot | 0.13278 | 0.19834 | met on the schematic |
| Model INL at 9 bits, from the transition levels nearest a 64-point ramp and the next code's, found by bisection, every corner | at most 0.7 | 0.40819 | LSB | tt | 0.29679 | 0.40819 | met on the schematic |
| Model INL at 10 bits, from the transition levels nearest a 64-point ramp and the next code's, found by bisection, every corner | at most 1.4 | 0.77333 | LSB | tt | 0.62885 | 0.77333 | met on the schematic |
| Model DNL at 9 bits of the codes whose levels lie nearest a 64-point ramp, found by bisection, every corner | at most 0.4 | 0.17804 | LSB | ff_hot | 0.12381 | 0.17804 | met on the schematic |
| Model DNL at 10 bits of the codes whose levels lie nearest a 64-point ramp, found by bisection, every corner | at most 0.8 | 0.17483 | LSB | ff_hot | 0.13411 | 0.17483 | met on the schematic |
| Largest distance of either converter's current from its line plus the quartic bow that the model takes, percent of full scale (0.05 LSB) | at most 0.02 | 0.0060843 | % | ff_hot | 0.0009352 | 0.0060843 | met on the schematic |
| Code noise of one conversion at 0.15 V, estimated from .noise of both converters and the reversal mirror; under the 0.29 LSB of quantisation | at most 0.25 | 0.032408 | LSB | ff_hot | 0.027784 | 0.032408 | met |
| Model code at 0.15 V from the parameters of the block benches, every corner, the tolerance of code_corners | at least 125, at most 131 | 129 |  | tt | 128 | 129 | met on the schematic |
| Model code at 0.15 V from the parameters of the block benches, typical, the tolerance of code_typical | at least 127, at most 129 | 129 |  | tt | 129 | 129 | met on the schematic |

CI holds no transistor conversion beyond the specification's rows (one at
0.15 V at each corner, one at 0.3 V at tt) and the model bench's, so that it
ends within its 120 minutes on two cores (design notes, CI past its 120
minutes). The conversion bench's default run is one conversion at 0.15 V
with en high throughout. The project's other conversion rows are in
signoff/long_runs.toml, and signoff/pending names them (rows_outside_ci). Its run
by `make long-runs` on the sources of a5538ed, on five cores of the same
machine (`taskset -c 3-7`), 2026-12-26 from 09:11 to 10:35 UTC, ended in
SIGNOFF OPEN: every row was met but code_range, which stands on the pending
list with its figures. It took 84 min 17 s of wall time and 376.3 min of
CPU time (bash's time around make), with the range's model bench run 62.1 min
and the wake-up runs 23.3 to 36.8 min each, beside each other and, for its
first 22 minutes, beside CI. Its spec/table.md:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistor code minus 256 vin/vref at 0.01, 0.07, 0.125, 0.21 and 0.29 V, typical, each after a channel change under a 15 us reset; the largest | at least -1, at most 1 | 1.3333 |  | tt range=1 | 1.3333 | 1.3333 | missed on the schematic |
| Model code minus transistor code at the five inputs of code_range, typical; the largest | at least -2, at most 2 | -1 |  | tt range=1 | -1 | -1 | met on the schematic |
| Supply current with en low and the clock running, at 0.15 V, every corner | at most 1 | 0.83525 | uA | ff_hot wake=1 | 0.13934 | 0.83525 | met on the schematic |
| Supply current with en low and the clock running, at 0.01 V, every corner | at most 1 | 0.83526 | uA | ff_hot vin=0.01 wake=1 | 0.13934 | 0.83526 | met on the schematic |
| First code after en rises less the code after a channel-change reset, at 0.15 V, every corner | at least -1, at most 1 | 0 |  | tt wake=1 | 0 | 0 | met on the schematic |
| First code after en rises less the code after a channel-change reset, at 0.01 V, every corner | at least -1, at most 1 | 0 |  | tt vin=0.01 wake=1 | 0 | 0 | met on the schematic |
| Time from en rising to the done of the first code at 0.15 V: 500 clocks of wake-up, 16 of reset, 256 counted | at most 78 | 77.225 | us | ss_cold wake=1 | 77.225 | 77.225 | met on the schematic |
| Time from en rising to the done of the first code at 0.01 V, every corner | at most 78 | 77.225 | us | ss_cold vin=0.01 wake=1 | 77.225 | 77.225 | met on the schematic |
| Code of a 1024-clock conversion at 0.15 V, typical, within 4 codes of 512 | at least 508, at most 516 | 512 |  | tt resolution=2 | 512 | 512 | met on the schematic |
| Code of the first conversion after reset at 0.075 V; catches an inverted reset gate or bit | at least 61, at most 67 | 65 |  | tt vin=0.075 | 65 | 65 | met on the schematic |
| Code minus 256 vin/vref at 0.29 V, every corner | at least -1, at most 1 | 0.53333 |  | tt vin=0.29 | 0.53333 | 0.53333 | met on the schematic |
| Code minus 247.47 at 0.29 V, every corner, the tolerance the corners have at 0.15 V | at least -3, at most 3 | 0.53333 |  | tt vin=0.29 | 0.53333 | 0.53333 | met on the schematic |
| Code change from a 1.26 to 1.14 V supply step halfway through a conversion at 0.15 V, every corner | at least -1, at most 1 | 0 |  | tt supply_step=1 | 0 | 0 | met on the schematic |

code_range reads 1.33 at 0.125 V and 1.27 at 0.07 V on the macro, against
0.8 when only vi_core was drawn (design notes, rows that moved on the macro).
The power-down rows (standby_current, wake_code, wake_time and their _low
twins at 0.01 V) read the conversion bench's wake-up runs (wake 1), which
start with en low (design notes, power-down and waking). The comparator's two
rows run in its own sign-off (below). The crossings, which CI does not run,
are in doc/crossings.rst and were not run again on the macro.

The three planted faults of the models configuration were caught:
decimator_early_load by decimator_bench (76 failed checks),
startup_disconnected by startup (at tt and ss_cold; at ff_hot the core starts
from its own leakage), and reversal_output_short by fullscale_static (-6.9 to
-13.9 codes over the corners, -13.9 at ff_hot, against at most 1 either way).

The leaves' and the macro's own sign-offs, in the same run:

| Configuration | Verdict | Rows |
|---|---|---|
| signoff/vi_core.toml | SIGNOFF PASS | linearity_input 0.060 % at ss_cold (at most 0.2), LU.b 17.6 um (at most 20), no wide-metal spacing violation; the planted layout fault resistor_unit_crossed caught by lvs |
| signoff/bias.toml | SIGNOFF PASS | startup 1.00 at every corner (0.95 to 1.05) |
| signoff/integrator.toml | SIGNOFF OPEN | charge_per_change +0.43, -0.08 and +0.62 fC at tt, ss_cold and ff_hot (at most 0.2 either way), missed; dump_offset_mismatch 1.62 mV sigma over 30 samples at tt (at most 1.1), missed; both pending |
| signoff/comparator.toml | SIGNOFF PASS | decision_time 3.08 ns at ss_cold (at most 10); comparator_kick 2.25 mV at ff_hot (at most 5) |
| signoff/adc_analog.toml | SIGNOFF PASS | reset_hold 1.18 mV at ss_cold (within 5), reset_q_low 5 mV at ff_hot (at most 0.1 V); its LEF from make views matches the GDS's pins and size |

Each of them had zero errors in the kit's KLayout DRC deck, LVS matched and
the extraction was written.

Only a last line of SIGNOFF PASS means signed off. A configuration ends in
SIGNOFF OPEN while rows stand in signoff/pending, which lists every row not
yet met.

Each configuration took, in that CI run (bash's time around `signoff run`,
user plus system time for CPU):

| Configuration | Wall time | CPU time |
|---|---|---|
| signoff/vi_core.toml | 38 s | 1.0 min |
| signoff/bias.toml | 58 s | 1.7 min |
| signoff/integrator.toml | 11 min 7 s | 18.6 min |
| signoff/comparator.toml | 4 min 55 s | 7.7 min |
| signoff/adc_analog.toml | 2 min 18 s | 3.9 min |
| signoff/iglootelemetry.toml | 70 min 6 s | 119.7 min |

CI as a whole took 91 min 6 s of wall time on two cores and 153.8 min of
CPU time (/usr/bin/time around .ci/run: 9148 s user, 81 s system), under
CI's limit of 120 minutes and over the 30 minutes that the specification
aims at; signoff/pending lists it (ci_wall_time). From 09:11 UTC, for its
last 22 minutes, the long runs ran beside it on five other cores of the
same machine (above). The models configuration's table took 67.7 min and
its planted faults 2.4 min. Its three model bench runs took 72.8
CPU-minutes and its four conversions 36.9. At the 1.6 times slower pace that
this machine showed an hour before, the same CI would take about 145 minutes
(est.; design notes, CI past its 120 minutes).

## Using it

You need the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), ngspice 45,
xschem, Verilator, Icarus Verilog, Magic, Netgen, the OpenROAD flow scripts
under $FLOW_HOME (default /opt/orfs/flow) with their Yosys and OpenROAD, GNU
make, Python 3 with pytest (and matplotlib for `make datasheet`), and
`signoff`, the project's sign-off command. These commands work from a fresh
clone:

| Command | What it does |
|---|---|
| `make convert` | Builds what a conversion needs, then simulates one transistor-level conversion at the typical corner and prints the code, 256 vin/vref and the supply current. Set the input with `make convert VIN=0.2` (default 0.15 V). |
| `make test` | Builds everything (netlists, decimator model, layouts and extractions), runs the measurement and layout-rule tests, then `signoff run` on the four leaves' sign-offs, the macro's and signoff/iglootelemetry.toml. This is what CI runs, through .ci/run. |
| `make layout` | Draws the four leaves and then the macro with Magic into build/layout/NAME.gds (a few seconds). `make pex` then writes the extractions that the benches simulate, and `make layout-png` the pictures. |
| `make views` | Writes what a chip needs to place the macro into build/views/: adc_analog.gds, adc_analog.lef (Magic's abstract of that GDS), adc_analog.cdl (the macro's netlist with its leaves and kit cells, from the schematics) and adc_model.sv (the real-number model). `make all` builds them, and the macro's sign-off checks the LEF against the GDS. |
| `make crossings` | Runs the shortest bench of each block at the crossings of doc/crossings.rst, outside CI (`make -j2 crossings` took 5 minutes on 2026-12-24). |
| `make tian` | Checks the stability bench's loop gain against a Tian probe at the three corners, outside CI (design notes). |
| `make long-runs` | Builds everything, then `signoff run signoff/long_runs.toml`: the project's transistor conversion rows, which CI leaves out. These are code_quarter, code_fullscale_error, code_fullscale, supply_step and the power-down rows at 0.15 and 0.01 V at every corner, and code_10bit, code_range and model_agreement_range at tt: 16 runs of the conversion bench, six of them wake-up runs of 124 us, and one run of the model bench with five channel changes. On five cores it took 84 min and 376 CPU-minutes (Results). |
| `make model` | Runs the model bench at the typical corner: the transfer, comparator and integrator benches, one transistor conversion at 0.15 V, and the real-number model (rtl/adc_model.sv) built with the parameters that they give. It prints the model's and the transistors' codes, the model's INL over 64 inputs, and offset, gain error, DNL and INL from its code transition levels. |
| `make logic-bench` | Runs the decimator's self-checking testbench (tb/decimator_tb.sv) around the model in Icarus and prints failures and the name of every failed check. |
| `make logic-reset` | Runs the Icarus reset test (tb/reset_tb.sv) and prints the number of output bits that were ever unknown after reset. |
| `make flow` | Takes the decimator through the stock OpenROAD flow on sg13g2_stdcell (flow/run.sh) and prints the routing violations, the setup slack at the slow corner and the hold slack at the fast corner, each with a 5 % derate. |
| `make datasheet` | Draws the datasheet's plots (doc/*.png) from the last `signoff run` of signoff/iglootelemetry.toml, through tools/datasheet.py. |

`make convert` reads the code, its error from 256 vin/vref and the supply
current from the run's folder under build/signoff/convert, and keeps signoff's
own output in build/signoff/convert.log. signoff judges its rows at whatever
input you give, so rows written for 0.15 V are reported there as missed. That
does not make the command fail. It fails only when the simulation did not run
or left no code, and then shows the end of signoff's log. A VIN that is not a
number from 0 to 0.3 is refused with a one-line error before anything is
built. make exits with status 2 on any failure, and its last line names the
script's own status (Error 2 for a refused VIN, Error 1 for a failed
simulation). `make convert VIN=0.2` printed code 171 (256 vin/vref 170.67)
and 64.6 uA on 2026-12-25 at 01:35 UTC, after 2 min 35 s of simulation on one
core of an otherwise idle machine. Bringing the build up to date after a
schematic change took 4 s more, and building from a clean clone about 20 s.

The CI run of the Results spent its CPU time as below. A run's time is read
from the times of its files in build/signoff: from its deck or command being
written to its last output. ngspice runs one thread, and signoff ran two
runs at a time on the two cores, so that is its CPU time. The flow runs up to
four threads, and its figure is wall time.

| Configuration and bench | Runs (corners, samples) | CPU time |
|---|---|---|
| iglootelemetry, model | 3 corners at 0.15 V | 72.8 min, 22.7 to 25.6 min a run |
| iglootelemetry, conversion | 4: 3 corners at 0.15 V, tt at 0.3 V | 36.9 min, 8.4 to 10.2 min a run |
| integrator, integrator | 3 | 17.2 min |
| comparator, comparator | 3 | 7.5 min |
| adc_analog, macro | 3 | 3.1 min |
| iglootelemetry, logic_flow | 1 | 2.9 min of wall time |
| iglootelemetry, transfer | 33, 30 of them mismatch samples | 1.8 min |
| bias, startup; iglootelemetry, startup, stability, noise | 3, 3, 6 and 3 | 2.5 min |
| integrator, dump_driver | 30 mismatch samples | under 1 min (40 s of wall time in all) |
| vi_core, transfer and layout_rules | 3 and 1 | 0.6 min |
| planted faults of the models configuration | reversal_output_short (make all, then the transfer bench at 3 corners), startup_disconnected (make all, then 3 corners), decimator_early_load | 2.4 min of wall time in all |

The third model bench run (ff_hot) ran beside the long runs (Results).
These figures are about 2.5 to 3 times those of the run of a988ddc for the same
runs, and this machine's pace varied by 1.6 times within the hour before
(design notes, CI past its 120 minutes).

A conversion on the macro's extraction costs about 1.5 times what it cost
with vi_core alone drawn (design notes, conversions slower on the macro).

## Interface

| Port | Block | Direction | Meaning |
|---|---|---|---|
| vdd, vss | adc_analog | supply | 1.14 to 1.26 V |
| vin | adc_analog | in | 0 to 0.3 V, from a source of about 1 kOhm or less |
| vref | adc_analog | in | 0.3 V reference |
| clk | adc_analog | in | 10 MHz |
| clk_out | adc_analog | out | clk through the macro's kit clock gate (sg13g2_lgcp_1), which also clocks the comparator; clocks the decimator; low while en is low, and its first edge after en rises is a whole one |
| en | adc_analog and decimator | in | high to run; low powers the bias, both converters, the followers and the vth divider down and acts as rst_n |
| rst_n | decimator | in | active low; hold low at least 5 us after vdd is steady, and at least 15 us after the input changes, which does not settle a step from full scale to below 0.01 V |
| resolution[1:0] | decimator | in | 0: 8 bits (256 clocks a conversion), 1: 9 bits (512), 2 or 3: 10 bits (1024); taken only while the integrator is held in reset |
| decision | decimator | in | q of adc_analog |
| code[9:0] | decimator | out | count of ones over a conversion, held at 255, 511 or 1023 for a full count; the 8-bit code is code[7:0] with the upper bits low |
| done | decimator | out | high for one clock when a new code is loaded |

Polarity at each inverter:

| Signal | High means |
|---|---|
| int_reset (decimator out) | integrator held at vth, comparator clock gated off, q held low: while rst_n or en is low, and until the falling clock edge after the 16th rising edge that follows (516th after en rises) |
| en (adc_analog and decimator in) | the modulator is powered; kit inverter inside adc_analog makes enb for the switches that hold the bias, the converters' outputs and the dump driver off |
| rstb (adc_analog in, kit inverter from int_reset) | reset gate open, comparator clocked, the loop runs |
| rst (inside adc_analog, kit inverter from rstb) | reset gate NMOS on |
| q (adc_analog out, kit inverter from the comparator's qb) | the reference current was taken from int this period; counted as a one |

Change the input (a new channel) only with rst_n low, and keep rst_n low for
at least 15 us after the change. The 15 us reset does not settle a step from
full scale to below 0.01 V: the first code after it can read high, and at 0 V
it does (design review, CC1). The PMOS mirrors settle slowly at low input:
a step from 0.075 V to 0.01 V leaves 417 nA of error 2.4 us later and 12.5 nA
after 15 us at tt (design notes, channel change at low input).

After rst_n rises, the integrator is held for 16 clocks and released on the
next falling edge. The decision of the first rising edge after that is the
first one counted, and conversions of 256 clocks follow back to back. The
first code after reset starts from int at vth, so it is a true quantiser
(ideally ceil(255.5 vin/vref), plus a small gain term from vth's step when the
gate opens). Each later code carries the residue that the one before it left
in C_int, so it is within one code of 256 Iin/Irev, the converters' own
ratio, and the codes are exact in their sum. A conversion that counts 256
ones repeats the reset sequence before the next one. A stopped clock needs
rst_n again.

Power-down. Take en low to turn the modulator off between readings. The bias
core and its start-up, both converters, the vth and dump followers and the
vth divider carry no current then, the bias cell holds every bias line at
its rail, and the macro's clock gate stops clk_out, so only the gate's own
clock inverters switch. The clock may keep running. After en rises, the
decimator holds the integrator for 500 clocks (50 us: the bias starts, and
the converters' PMOS mirror gates slew down from vdd on the input current
alone, which takes about 45 us at 0.01 V at ss_cold: design notes, power-down
and waking), then for the usual 16, and the first code is done 77.2 us after
en at 8 bits (wake_time, in the CI run of the Results). Below 0.01 V the
mirrors take longer still, so the first code after en may read low. A clock edge with rst_n low ends that wait,
so after en rises keep rst_n high until the first done, or hold it low for
at least 50 us with the clock running. en and rst_n are asynchronous resets,
and the clock should run while rst_n is low.

Resolution. resolution selects 256, 512 or 1024 clocks a conversion. The
decimator takes it at every clock of the 16-clock reset, so a change while
counting waits for the next reset (rst_n, en or an overload). The code is
2^N vin/vref for N bits.

## Records

These transistor runs at the typical corner are kept outside CI. Each ran
`signoff sim signoff/iglootelemetry.toml conversion --corner tt --samples 0
--at vin=0.15 --at rearm_low=5e-7 --at supply_step=0` with the parameters
shown (one `--at` each), on 2026-12-24 from 07:59 to 08:05 UTC, on the
sources of commit 1b8440e. None of them has the 15 us reset that a channel
change needs: the input steps during the repeated reset or without one.
They were recorded before the count started at the release of the reset
gate and were not run again since, with the decimator, comparator gating
and bias cell of today.

| Run | Parameters | First code | Second code | Expected |
|---|---|---|---|---|
| First against second code after reset | vlow=0.15 rearm=0 | 128 | 128 | 128 |
| Overload, then the repeated reset | vlow=0.36 rearm=0 | 255 | 131 | 255, then 128 |
| Negative input, then a step 0.5 us before the second conversion | vlow=-0.05 rearm=0 tstep=32.5u | 0 | 102 | 0, then 128 |

After the overload, the repeated reset brings int back to vth: at the end of
it int and vth were within 0.2 mV (a copy of the run's deck that also saved
int and vth, to 40 us). The three extra codes come from the input, which
steps from 0.36 V to 0.15 V 1.45 us before the second conversion starts. The
input converter's current then settles with a time constant of about 1 us
and carries 0.95 pC, 1.9 codes, into that conversion (a one-off transient of
both converters at tt). Before the PMOS mirrors' area doubled, this run read
129. The negative step misses by 26 codes and is listed in signoff/pending.
The design notes give both causes.

The kit's MOS wrappers compute junction areas from w, l and ng when a
schematic gives none. A one-off ngspice deck of two devices through the
wrappers at tt (not kept in the project) printed as = ad = 3.4 pm2 for a 10/2 um
PMOS (w times 0.34 um), and as = 12.7 pm2, ad = 9.1 pm2 for the four-finger
48/12 um device, as the wrappers' formulas give.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: vi_conv, rev_mirror, integrator (with the dump driver), comparator, bias |
| spice/ | vi_core (the matched core) and adc_analog (the macro), which join the leaf cells |
| rtl/ | decimator, its d_cosim wrapper, and adc_model, the real-number model of adc_analog |
| tb/ | the decimator's testbench and reset test, and model_tb, which runs the model for the model bench |
| flow/ | the OpenROAD flow's design configuration, constraints and run script for the decimator |
| benches/ | ngspice decks: transfer, stability, startup, comparator, integrator, dump_driver, conversion, noise, core_transfer (vi_core alone), macro (the macro alone) and tian (outside CI) |
| layout/ | the Magic scripts that draw vi_core, bias, integrator, comparator and the macro adc_analog, with their shared helpers (draw.tcl); extblock.py (EXTBlock on rppd), pex.py (the extraction that the benches simulate) and render.py (the pictures) |
| tools/measure.py | the figures that the benches' post scripts print |
| tools/model.py | the model bench |
| tools/datasheet.py | the datasheet's plots |
| tools/layout_rules.py | LU.b and wide-metal spacing measured on the drawn core |
| tests/ | tests of the measurements and of the layout rules (their GDS cases are written by tests/cases/layout_rules/make_cases.py), and the planted faults |
| signoff/ | the locked limits, the sign-off configuration, the cells and benches that it shares with the crossings (blocks.toml), a sign-off for each drawn leaf (vi_core, bias, integrator, comparator) and for the macro (adc_analog), and the pending list |
| crossings/ | corners beyond the signed-off three, for `make crossings` |
| mk/ | make fragments: the decimator's d_cosim library, its Icarus benches and the crossings |
| doc/ | datasheet and its plots, design review table, design notes and the crossing runs |
