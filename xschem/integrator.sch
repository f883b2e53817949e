v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {integrator: C_int, steering pair, reset gate and dump driver} 0 -900 0 0 0.5 0.5 {}
T {irev sinks the reversed reference current. With q high it is taken from int, with qb high from dump.
dump follows int through its own driver, so the steering node stands within a few millivolts of int's level when q rises.
rst and rstb tie int to vth through a transmission gate.} 0 -840 0 0 0.25 0.25 {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -670 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -640 0 0 {name=p3 lab=int}
C {iopin.sym} -300 -610 0 0 {name=p4 lab=irev}
C {iopin.sym} -300 -550 0 0 {name=p6 lab=q}
C {iopin.sym} -300 -520 0 0 {name=p7 lab=qb}
C {iopin.sym} -300 -490 0 0 {name=p8 lab=rst}
C {iopin.sym} -300 -460 0 0 {name=p9 lab=rstb}
C {iopin.sym} -300 -430 0 0 {name=p10 lab=vth}
C {iopin.sym} -300 -400 0 0 {name=p11 lab=ib_d}
C {iopin.sym} -300 -370 0 0 {name=p12 lab=en}
C {iopin.sym} -300 -340 0 0 {name=p13 lab=enb}

T {steering switch from int, 1/0.5: its channel is a sixteenth of the former 4/2 one, which irev recharged at each change; drops under 60 mV at 5 uA at ss_cold} 60 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=Ms1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=int}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=q}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=irev}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vss}

T {steering switch from dump, same as Ms1} 460 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=Ms2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l5 lab=dump}
C {lab_pin.sym} 380 -600 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 420 -570 0 0 {name=l7 lab=irev}
C {lab_pin.sym} 420 -600 0 0 {name=l8 lab=vss}

T {reset gate NMOS, under 1 kOhm at ss_cold so 5 uA moves int by under 5 mV} 60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Mrn l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l9 lab=int}
C {lab_pin.sym} -20 -300 0 0 {name=l10 lab=rst}
C {lab_pin.sym} 20 -270 0 0 {name=l11 lab=vth}
C {lab_pin.sym} 20 -300 0 0 {name=l12 lab=vss}

T {reset gate PMOS, helps at ff_hot} 460 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=Mrp l=1u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l13 lab=vth}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=rstb}
C {lab_pin.sym} 420 -270 0 0 {name=l15 lab=int}
C {lab_pin.sym} 420 -300 0 0 {name=l16 lab=vdd}

T {C_int = 20 pF in sixteen 1.25 pF units of 28.85 um, under the 30 um that the kit's cap_cmim generator draws: one step is 25 mV at full scale. Units C3 and C4 (a to d) return to vdd, so int follows vdd/2 with vth when the supply moves} 0 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1a model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l17 lab=int}
C {lab_pin.sym} 0 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1b model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l19 lab=int}
C {lab_pin.sym} 200 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1c model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l21 lab=int}
C {lab_pin.sym} 400 30 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1d model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l23 lab=int}
C {lab_pin.sym} 600 30 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C2a model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l25 lab=int}
C {lab_pin.sym} 800 30 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C2b model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l27 lab=int}
C {lab_pin.sym} 1000 30 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C2c model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l29 lab=int}
C {lab_pin.sym} 1200 30 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C2d model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l31 lab=int}
C {lab_pin.sym} 1400 30 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C3a model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l33 lab=int}
C {lab_pin.sym} 1600 30 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C3b model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l35 lab=int}
C {lab_pin.sym} 1800 30 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C3c model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l37 lab=int}
C {lab_pin.sym} 2000 30 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=C3d model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l39 lab=int}
C {lab_pin.sym} 2200 30 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C4a model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l41 lab=int}
C {lab_pin.sym} 2400 30 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=C4b model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l43 lab=int}
C {lab_pin.sym} 2600 30 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=C4c model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l45 lab=int}
C {lab_pin.sym} 2800 30 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=C4d model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l47 lab=int}
C {lab_pin.sym} 3000 30 0 0 {name=l48 lab=vdd}

T {dump driver: a class-AB follower of dref for the fast steps of its load, and an amplifier that moves dref until dump stands at int's level. The follower's own offset and its level under load are then taken out, and the amplifier only tracks int's slow ramps} 0 260 0 0 0.25 0.25 {}
T {bias diode, takes ib_d from the bias cell} 60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=Mdb l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} -20 360 0 0 {name=l201 lab=ib_d}
C {lab_pin.sym} 20 390 0 0 {name=l202 lab=ib_d}
C {lab_pin.sym} 20 360 0 0 {name=l203 lab=vdd}
T {copy of Mdb into the NMOS diode} 460 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 360 0 0 {name=Mdm l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 380 360 0 0 {name=l205 lab=ib_d}
C {lab_pin.sym} 420 390 0 0 {name=l206 lab=nb}
C {lab_pin.sym} 420 360 0 0 {name=l207 lab=vdd}
T {NMOS bias diode, unit of the tail and the level shift sink} 860 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=Mdn l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l208 lab=nb}
C {lab_pin.sym} 780 360 0 0 {name=l209 lab=nb}
C {lab_pin.sym} 820 390 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 820 360 0 0 {name=l211 lab=vss}
T {amplifier tail, two units of Mdn} 60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=Mdt1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l212 lab=dtail}
C {lab_pin.sym} -20 560 0 0 {name=l213 lab=nb}
C {lab_pin.sym} 20 590 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l215 lab=vss}
T {amplifier tail, second unit} 460 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 560 0 0 {name=Mdt2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l216 lab=dtail}
C {lab_pin.sym} 380 560 0 0 {name=l217 lab=nb}
C {lab_pin.sym} 420 590 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 420 560 0 0 {name=l219 lab=vss}
T {input from int, 8/2: long for a low threshold, so the tail keeps 0.15 V at ss_cold with int at 0.57 V} 60 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=Md1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l220 lab=dx}
C {lab_pin.sym} -20 760 0 0 {name=l221 lab=int}
C {lab_pin.sym} 20 790 0 0 {name=l222 lab=dtail}
C {lab_pin.sym} 20 760 0 0 {name=l223 lab=vss}
T {feedback from dump, as Md1} 460 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 760 0 0 {name=Md2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 730 0 0 {name=l224 lab=dref}
C {lab_pin.sym} 380 760 0 0 {name=l225 lab=dump}
C {lab_pin.sym} 420 790 0 0 {name=l226 lab=dtail}
C {lab_pin.sym} 420 760 0 0 {name=l227 lab=vss}
T {load diode, long for gain} 860 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 760 0 0 {name=Md3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 730 0 0 {name=l228 lab=vdd}
C {lab_pin.sym} 780 760 0 0 {name=l229 lab=dx}
C {lab_pin.sym} 820 790 0 0 {name=l230 lab=dx}
C {lab_pin.sym} 820 760 0 0 {name=l231 lab=vdd}
T {load mirror, as Md3: dref sits near dx, so the systematic offset is small} 1260 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 760 0 0 {name=Md4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 730 0 0 {name=l232 lab=vdd}
C {lab_pin.sym} 1180 760 0 0 {name=l233 lab=dx}
C {lab_pin.sym} 1220 790 0 0 {name=l234 lab=dref}
C {lab_pin.sym} 1220 760 0 0 {name=l235 lab=vdd}
T {level shift source, copy of Mdb} 60 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=Mlu l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l236 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l237 lab=ib_d}
C {lab_pin.sym} 20 990 0 0 {name=l238 lab=hn}
C {lab_pin.sym} 20 960 0 0 {name=l239 lab=vdd}
T {NMOS level shift, one unit of Mfn} 460 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=Mln l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l240 lab=hn}
C {lab_pin.sym} 380 960 0 0 {name=l241 lab=hn}
C {lab_pin.sym} 420 990 0 0 {name=l242 lab=dref}
C {lab_pin.sym} 420 960 0 0 {name=l243 lab=vss}
T {PMOS level shift, one unit of Mfp} 860 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 960 0 0 {name=Mlp l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l244 lab=dref}
C {lab_pin.sym} 780 960 0 0 {name=l245 lab=lp}
C {lab_pin.sym} 820 990 0 0 {name=l246 lab=lp}
C {lab_pin.sym} 820 960 0 0 {name=l247 lab=vdd}
T {level shift sink, copy of Mdn} 1260 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=Mld l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l248 lab=lp}
C {lab_pin.sym} 1180 960 0 0 {name=l249 lab=nb}
C {lab_pin.sym} 1220 990 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 1220 960 0 0 {name=l251 lab=vss}
T {dump pull-up, 8 units of Mln, twice Mfp: it sources about one follower current into dump's load, close to the reference current} 60 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1160 0 0 {name=Mfn l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l252 lab=vdd}
C {lab_pin.sym} -20 1160 0 0 {name=l253 lab=hn}
C {lab_pin.sym} 20 1190 0 0 {name=l254 lab=dump}
C {lab_pin.sym} 20 1160 0 0 {name=l255 lab=vss}
T {dump pull-down, 4 units of Mlp} 460 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1160 0 0 {name=Mfp l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1130 0 0 {name=l256 lab=dump}
C {lab_pin.sym} 380 1160 0 0 {name=l257 lab=lp}
C {lab_pin.sym} 420 1190 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 420 1160 0 0 {name=l259 lab=vdd}
T {power-down hold of hn, on while enb is high, keeps Mfn off with ib_d gone. Minimum L has the highest threshold hot, so it leaks 3 nA at ff_hot against 1.8 uA in Mlu} 1260 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1160 0 0 {name=Mholdn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1130 0 0 {name=l262 lab=hn}
C {lab_pin.sym} 1180 1160 0 0 {name=l263 lab=enb}
C {lab_pin.sym} 1220 1190 0 0 {name=l264 lab=vss}
C {lab_pin.sym} 1220 1160 0 0 {name=l265 lab=vss}
T {power-down hold of lp, on while en is low, keeps Mfp off. The PMOS leaks least at long L, 0.7 nA at ff_hot (7 nA at 0.13 um)} 1660 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1160 0 0 {name=Mholdp l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1130 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} 1580 1160 0 0 {name=l267 lab=en}
C {lab_pin.sym} 1620 1190 0 0 {name=l268 lab=lp}
C {lab_pin.sym} 1620 1160 0 0 {name=l269 lab=vdd}
T {dref hold, 14 um square (0.3 pF): the loop's dominant pole, 1 to 4 MHz, for a crossover of 7 to 12 MHz with 68 degrees of phase margin or more at every corner} 860 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1160 0 0 {name=Cdr model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1130 0 0 {name=l260 lab=dref}
C {lab_pin.sym} 800 1190 0 0 {name=l261 lab=vss}
