v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vi_conv: voltage-to-current converter} 0 -1300 0 0 0.5 0.5 {}
T {Two-stage Miller OTA drives a stacked NMOS follower into 8 rppd units (60 kOhm), so the follower current is inp/R.
The PMOS mirror returns that current at out through a low-voltage cascode biased by vcp.
The clamp (Mc, Mrb, Mra) holds the OTA output where the follower carries under 10 nA, and Mlim bounds the current it must fight.
Mlk sinks from out the junction leakage that the mirror's output side adds at 105 C.} 0 -1240 0 0 0.25 0.25 {}
C {iopin.sym} -300 -1100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -1070 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -1040 0 0 {name=p3 lab=inp}
C {iopin.sym} -300 -1010 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -980 0 0 {name=p5 lab=ibias}
C {iopin.sym} -300 -950 0 0 {name=p6 lab=vcp}
C {iopin.sym} -300 -920 0 0 {name=p7 lab=enb}

T {bias diode, 1 uA from the bias cell} 60 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -900 0 0 {name=Mb l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -870 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -900 0 0 {name=l4 lab=vdd}

T {tail, 2x Mb for 2 uA} 360 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -900 0 0 {name=Mt l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -930 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 -900 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 -870 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 -900 0 0 {name=l8 lab=vdd}

T {input pair, M1a and M1b: two 5/2 halves, drawn M1a M2a M2b M1b in common-centroid order; WL 20 um2 a side for 0.7 mV offset sigma} 660 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -900 0 0 {name=M1a l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -930 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 580 -900 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 620 -870 0 0 {name=l11 lab=x1}
C {lab_pin.sym} 620 -900 0 0 {name=l12 lab=vdd}

T {feedback input from the resistor top, M2a and M2b as M1a and M1b} 960 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -900 0 0 {name=M2a l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -930 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 880 -900 0 0 {name=l14 lab=src}
C {lab_pin.sym} 920 -870 0 0 {name=l15 lab=x2}
C {lab_pin.sym} 920 -900 0 0 {name=l16 lab=vdd}

T {load diode, WL 144 um2 (threshold sigma 0.33 mV); weak inversion, 0.17 to 0.26 V, so M6 has drive to spare} 60 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M3 l=12u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l17 lab=x2}
C {lab_pin.sym} -20 -600 0 0 {name=l18 lab=x2}
C {lab_pin.sym} 20 -570 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 -600 0 0 {name=l20 lab=vss}

T {load output, same as M3} 360 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=M4 l=12u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l21 lab=x1}
C {lab_pin.sym} 280 -600 0 0 {name=l22 lab=x2}
C {lab_pin.sym} 320 -570 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 -600 0 0 {name=l24 lab=vss}

T {second stage, four load units: 4 uA at the load current density, saturated with its drain at 0.2 V at ff_hot} 660 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=M6 l=12u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l25 lab=gate}
C {lab_pin.sym} 580 -600 0 0 {name=l26 lab=x1}
C {lab_pin.sym} 620 -570 0 0 {name=l27 lab=s6}
C {lab_pin.sym} 620 -600 0 0 {name=l28 lab=vss}

T {limiter, 48x Mnl: triode in normal use with under 5 mV of drop, bounds the clamp current below range} 960 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=Mlim l=1u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 0 {name=l29 lab=s6}
C {lab_pin.sym} 880 -600 0 0 {name=l30 lab=nl}
C {lab_pin.sym} 920 -570 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 -600 0 0 {name=l32 lab=vss}

T {second-stage load, 4x Mb for 4 uA} 1260 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -900 0 0 {name=M7 l=4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 -900 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 1220 -870 0 0 {name=l35 lab=gate}
C {lab_pin.sym} 1220 -900 0 0 {name=l36 lab=vdd}

T {limiter bias, 1 uA} 1560 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -900 0 0 {name=Mpl l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -930 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1480 -900 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} 1520 -870 0 0 {name=l39 lab=nl}
C {lab_pin.sym} 1520 -900 0 0 {name=l40 lab=vdd}

T {limiter diode, same L as Mlim} 1260 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=Mnl l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l41 lab=nl}
C {lab_pin.sym} 1180 -600 0 0 {name=l42 lab=nl}
C {lab_pin.sym} 1220 -570 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 -600 0 0 {name=l44 lab=vss}

T {Miller capacitor, 2.4 pF for about 1 MHz crossover, as four 20 um units Cc1 to Cc4 (the kit cell is 30 um a side at most)} 1560 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -600 0 0 {name=Cc1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -630 0 0 {name=l45 lab=x1}
C {lab_pin.sym} 1500 -570 0 0 {name=l46 lab=zc}

T {nulling resistor, about 31 kOhm: its zero sits near the second-stage pole (M6 gate, 3.3 pF)} 1860 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -600 0 0 {name=Rz w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -630 0 0 {name=l47 lab=zc}
C {lab_pin.sym} 1800 -570 0 0 {name=l48 lab=gate}

T {clamp replica current, 0.5 uA} 1860 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -900 0 0 {name=Mpr l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -930 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1780 -900 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} 1820 -870 0 0 {name=l51 lab=cg}
C {lab_pin.sym} 1820 -900 0 0 {name=l52 lab=vdd}

T {clamp level shift, 4x wider than Mc per uA to sit lower} 2160 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -900 0 0 {name=Mrb l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -930 0 0 {name=l53 lab=cg}
C {lab_pin.sym} 2080 -900 0 0 {name=l54 lab=cg}
C {lab_pin.sym} 2120 -870 0 0 {name=l55 lab=ra}
C {lab_pin.sym} 2120 -900 0 0 {name=l56 lab=vss}

T {replica of one follower device at 1/640 of its density, where the stack carries less} 2160 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=Mra l=0.13u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 0 {name=l57 lab=ra}
C {lab_pin.sym} 2080 -600 0 0 {name=l58 lab=ra}
C {lab_pin.sym} 2120 -570 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2120 -600 0 0 {name=l60 lab=vss}

T {low clamp on the OTA output} 2460 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -900 0 0 {name=Mc l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -930 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2380 -900 0 0 {name=l62 lab=cg}
C {lab_pin.sym} 2420 -870 0 0 {name=l63 lab=gate}
C {lab_pin.sym} 2420 -900 0 0 {name=l64 lab=vss}

T {power-down hold, on while enb is high, keeps the followers off with the bias gone. Minimum L has the highest threshold hot, so it leaks 3 nA at ff_hot (22 nA at 0.5 um) against 4 uA in M7} 2460 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -600 0 0 {name=Mhold l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 0 {name=l400 lab=gate}
C {lab_pin.sym} 2380 -600 0 0 {name=l401 lab=enb}
C {lab_pin.sym} 2420 -570 0 0 {name=l402 lab=vss}
C {lab_pin.sym} 2420 -600 0 0 {name=l403 lab=vss}

T {follower, 1 of 3 in series: minimum L for the highest threshold hot, 1 um for least current at 0 V} 60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Mf1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l65 lab=f1}
C {lab_pin.sym} -20 -300 0 0 {name=l66 lab=gate}
C {lab_pin.sym} 20 -270 0 0 {name=l67 lab=src}
C {lab_pin.sym} 20 -300 0 0 {name=l68 lab=vss}

T {follower, 2 of 3, as Mf1} 2160 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=Mf2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 0 {name=l300 lab=f2}
C {lab_pin.sym} 2080 -300 0 0 {name=l301 lab=gate}
C {lab_pin.sym} 2120 -270 0 0 {name=l302 lab=f1}
C {lab_pin.sym} 2120 -300 0 0 {name=l303 lab=vss}

T {follower, 3 of 3, 2 um: gate under 1 V at ss_cold} 1860 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=Mf3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 0 {name=l304 lab=pd}
C {lab_pin.sym} 1780 -300 0 0 {name=l305 lab=gate}
C {lab_pin.sym} 1820 -270 0 0 {name=l306 lab=f2}
C {lab_pin.sym} 1820 -300 0 0 {name=l307 lab=vss}

T {leakage dummy, off, own n-well at out: 41 um2 of P+, as Mpo1's drain and Mpc} 1860 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=Mlk l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l308 lab=vss}
C {lab_pin.sym} 1780 -100 0 0 {name=l309 lab=out}
C {lab_pin.sym} 1820 -70 0 0 {name=l310 lab=vss}
C {lab_pin.sym} 1820 -100 0 0 {name=l311 lab=out}

T {mirror diode, 1 of 4 in series: L = 28 um, WL 2800 um2 and gm/I near 12 /V for 0.06 % pair sigma} 360 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=Mpd4 l=7u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l201 lab=pd}
C {lab_pin.sym} 320 -270 0 0 {name=l202 lab=pd3}
C {lab_pin.sym} 320 -300 0 0 {name=l203 lab=vdd}

T {mirror diode, 2 of 4} 2760 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=Mpd3 l=7u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 0 {name=l204 lab=pd3}
C {lab_pin.sym} 2680 -300 0 0 {name=l205 lab=pd}
C {lab_pin.sym} 2720 -270 0 0 {name=l206 lab=pd2}
C {lab_pin.sym} 2720 -300 0 0 {name=l207 lab=vdd}

T {mirror diode, 3 of 4} 2760 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -100 0 0 {name=Mpd2 l=7u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -130 0 0 {name=l208 lab=pd2}
C {lab_pin.sym} 2680 -100 0 0 {name=l209 lab=pd}
C {lab_pin.sym} 2720 -70 0 0 {name=l210 lab=pd1}
C {lab_pin.sym} 2720 -100 0 0 {name=l211 lab=vdd}

T {mirror diode, 4 of 4} 360 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=Mpd1 l=7u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l212 lab=pd1}
C {lab_pin.sym} 280 -100 0 0 {name=l213 lab=pd}
C {lab_pin.sym} 320 -70 0 0 {name=l214 lab=pd}
C {lab_pin.sym} 320 -100 0 0 {name=l215 lab=vdd}

T {mirror output, 1 of 4, same as Mpd4} 660 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=Mpo4 l=7u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l217 lab=pd}
C {lab_pin.sym} 620 -270 0 0 {name=l218 lab=po3}
C {lab_pin.sym} 620 -300 0 0 {name=l219 lab=vdd}

T {mirror output, 2 of 4} 3060 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=Mpo3 l=7u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 0 {name=l220 lab=po3}
C {lab_pin.sym} 2980 -300 0 0 {name=l221 lab=pd}
C {lab_pin.sym} 3020 -270 0 0 {name=l222 lab=po2}
C {lab_pin.sym} 3020 -300 0 0 {name=l223 lab=vdd}

T {mirror output, 3 of 4} 3060 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -100 0 0 {name=Mpo2 l=7u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 0 {name=l224 lab=po2}
C {lab_pin.sym} 2980 -100 0 0 {name=l225 lab=pd}
C {lab_pin.sym} 3020 -70 0 0 {name=l226 lab=po1}
C {lab_pin.sym} 3020 -100 0 0 {name=l227 lab=vdd}

T {mirror output, 4 of 4} 660 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=Mpo1 l=7u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l228 lab=po1}
C {lab_pin.sym} 580 -100 0 0 {name=l229 lab=pd}
C {lab_pin.sym} 620 -70 0 0 {name=l230 lab=po}
C {lab_pin.sym} 620 -100 0 0 {name=l231 lab=vdd}

T {output cascode, 0.1 V overdrive at 5 uA and 105 C} 960 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=Mpc l=1u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l85 lab=po}
C {lab_pin.sym} 880 -100 0 0 {name=l86 lab=vcp}
C {lab_pin.sym} 920 -70 0 0 {name=l87 lab=out}
C {lab_pin.sym} 920 -100 0 0 {name=l88 lab=vdd}



T {R = 8 units of 7.5 kOhm, each 3 um by 86.4 um for 0.05 % pair sigma; separate units for a common-centroid array} 0 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R1 w=3e-6 l=86.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l93 lab=src}
C {lab_pin.sym} 0 280 0 0 {name=l94 lab=r1}
C {sg13g2_pr/rppd.sym} 150 250 0 0 {name=R2 w=3e-6 l=86.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 220 0 0 {name=l95 lab=r1}
C {lab_pin.sym} 150 280 0 0 {name=l96 lab=r2}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=R3 w=3e-6 l=86.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 220 0 0 {name=l97 lab=r2}
C {lab_pin.sym} 300 280 0 0 {name=l98 lab=r3}
C {sg13g2_pr/rppd.sym} 450 250 0 0 {name=R4 w=3e-6 l=86.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 220 0 0 {name=l99 lab=r3}
C {lab_pin.sym} 450 280 0 0 {name=l100 lab=r4}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=R5 w=3e-6 l=86.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 220 0 0 {name=l101 lab=r4}
C {lab_pin.sym} 600 280 0 0 {name=l102 lab=r5}
C {sg13g2_pr/rppd.sym} 750 250 0 0 {name=R6 w=3e-6 l=86.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 220 0 0 {name=l103 lab=r5}
C {lab_pin.sym} 750 280 0 0 {name=l104 lab=r6}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=R7 w=3e-6 l=86.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 220 0 0 {name=l105 lab=r6}
C {lab_pin.sym} 900 280 0 0 {name=l106 lab=r7}
C {sg13g2_pr/rppd.sym} 1050 250 0 0 {name=R8 w=3e-6 l=86.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 220 0 0 {name=l107 lab=r7}
C {lab_pin.sym} 1050 280 0 0 {name=l108 lab=vss}

T {input pair halves M1b and M2b, 5/2 as M1a and M2a so that the pair draws in common-centroid order} 3060 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -900 0 0 {name=M1b l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -930 0 0 {name=l201 lab=tail}
C {lab_pin.sym} 2980 -900 0 0 {name=l202 lab=inp}
C {lab_pin.sym} 3020 -870 0 0 {name=l203 lab=x1}
C {lab_pin.sym} 3020 -900 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -900 0 0 {name=M2b l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -930 0 0 {name=l205 lab=tail}
C {lab_pin.sym} 3280 -900 0 0 {name=l206 lab=src}
C {lab_pin.sym} 3320 -870 0 0 {name=l207 lab=x2}
C {lab_pin.sym} 3320 -900 0 0 {name=l208 lab=vdd}
T {Miller capacitor units 2 to 4, 20 um as Cc1: four units make the 40 um square, over the kit cell's 30 um} 3060 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -600 0 0 {name=Cc2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -630 0 0 {name=l214 lab=x1}
C {lab_pin.sym} 3000 -570 0 0 {name=l215 lab=zc}
C {sg13g2_pr/cap_cmim.sym} 3300 -600 0 0 {name=Cc3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -630 0 0 {name=l216 lab=x1}
C {lab_pin.sym} 3300 -570 0 0 {name=l217 lab=zc}
C {sg13g2_pr/cap_cmim.sym} 3600 -600 0 0 {name=Cc4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -630 0 0 {name=l218 lab=x1}
C {lab_pin.sym} 3600 -570 0 0 {name=l219 lab=zc}
