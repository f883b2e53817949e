v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {integrator: C_int, steering pair and reset gate} 0 -900 0 0 0.5 0.5 {}
T {irev sinks the reversed reference current. With q high it is taken from int, with qb high from dump, which sits at vth.
rst and rstb tie int to vth through a transmission gate.} 0 -840 0 0 0.25 0.25 {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -670 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -640 0 0 {name=p3 lab=int}
C {iopin.sym} -300 -610 0 0 {name=p4 lab=irev}
C {iopin.sym} -300 -580 0 0 {name=p5 lab=dump}
C {iopin.sym} -300 -550 0 0 {name=p6 lab=q}
C {iopin.sym} -300 -520 0 0 {name=p7 lab=qb}
C {iopin.sym} -300 -490 0 0 {name=p8 lab=rst}
C {iopin.sym} -300 -460 0 0 {name=p9 lab=rstb}
C {iopin.sym} -300 -430 0 0 {name=p10 lab=vth}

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

T {C_int = 20 pF in four 5 pF units: one step is 25 mV at full scale. C3 and C4 return to vdd, so int follows vdd/2 with vth when the supply moves} 0 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l17 lab=int}
C {lab_pin.sym} 0 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l19 lab=int}
C {lab_pin.sym} 200 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l21 lab=int}
C {lab_pin.sym} 400 30 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C4 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l23 lab=int}
C {lab_pin.sym} 600 30 0 0 {name=l24 lab=vdd}

T {wire loads} 860 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=Cw1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l25 lab=int}
C {lab_pin.sym} 800 30 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l27 lab=irev}
C {lab_pin.sym} 1000 30 0 0 {name=l28 lab=vss}
