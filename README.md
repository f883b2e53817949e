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
 clk ------> comparator (StrongARM, NAND SR latch) -----+--- q ---> decimator ---> code[7:0], done
             inn = vth                                                  |
                                   reset gate <--- rstb <--- int_reset -+
```

The input converter forces vin across its rppd resistor and sources vin/R into
the integrator node `int`. The reference converter does the same with vref, and
the cascoded NMOS mirror reverses its current. When the comparator decides
that `int` is above vth, q goes high for one clock period and the steering pair
takes the reference current from `int`; otherwise it takes it from `dump`,
which the bias cell holds at the same voltage as vth. The decimator counts the
ones over 256 clocks, so the code is 256 vin/vref. A bias cell (beta
multiplier with start-up) feeds both converters, their cascodes and the vth and
dump followers.

## Results

Results of `signoff run signoff/iglootelemetry.toml` on this commit (schematic
netlists of every block, with estimated wire loads; nothing is drawn yet).

RESULTS_TABLE

Only a last line of SIGNOFF PASS means signed off. The run ends in SIGNOFF
OPEN while rows stand in signoff/pending, which lists every row not yet met and
every part of the specification not yet built.

## Using it

You need the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), ngspice 45,
xschem, Verilator, GNU make, Python 3 with pytest, and `signoff`, the
project's sign-off command. Two commands do everything from a fresh clone:

| Command | What it does |
|---|---|
| `make convert` | Builds the netlists and the decimator model, then runs one transistor-level conversion at the typical corner and prints the code. Set the input with `make convert VIN=0.2` (default 0.15 V). |
| `make test` | Builds everything, runs the measurement tests, then `signoff run` on signoff/iglootelemetry.toml. This is what CI runs, through .ci/run. |

`make convert` first converts 0.075 V after a reset, then VIN after a second
reset, and prints code_low and code for the two. It takes about RUN_TIME at the
typical corner on one core. A whole `make test` took CI_TIME of wall time on
CI_CORES cores.

## Interface

| Port | Block | Direction | Meaning |
|---|---|---|---|
| vdd, vss | adc_analog | supply | 1.14 to 1.26 V |
| vin | adc_analog | in | 0 to 0.3 V, from a source of about 1 kOhm or less |
| vref | adc_analog | in | 0.3 V reference |
| clk | adc_analog, decimator | in | 10 MHz, from one kit buffer to both |
| rst_n | decimator | in | active low; hold low at least 5 us after vdd is steady |
| code[7:0] | decimator | out | count of ones over 256 clocks, held at 255 for 256 |
| done | decimator | out | high for one clock when a new code is loaded |

Polarity at each inverter:

| Signal | High means |
|---|---|
| int_reset (decimator out) | integrator held at vth: while rst_n is low and for 16 clocks after |
| rstb (adc_analog in, kit inverter from int_reset) | reset gate open, the loop runs |
| rst (inside adc_analog, kit inverter from rstb) | reset gate NMOS on |
| q (adc_analog out, kit inverter from the comparator's qb) | the reference current was taken from int this period; counted as a one |

After rst_n rises, the loop runs free for 4 clocks and conversions of 256
clocks follow back to back. A conversion that counts 256 ones repeats the
reset sequence before the next one. A stopped clock needs rst_n again.

## Records

These transistor runs at the typical corner are kept outside CI. Each ran
`signoff sim signoff/iglootelemetry.toml conversion --corner tt` with the
parameters shown.

RECORDS_TABLE

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: vi_conv, rev_mirror, integrator, comparator, bias |
| spice/ | vi_core (the matched core) and adc_analog, which join the leaf cells |
| rtl/ | decimator and its d_cosim wrapper |
| benches/ | ngspice decks: transfer, stability, startup, conversion |
| tools/measure.py | the figures that the benches' post scripts print |
| tests/ | tests of the measurements, and the planted fault |
| signoff/ | the locked limits, the sign-off configuration and the pending list |
| doc/ | design review table and design notes |
