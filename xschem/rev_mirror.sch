v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rev_mirror: cascoded 1:1 NMOS mirror} 0 -900 0 0 0.5 0.5 {}
T {Reverses the reference current. Each mirror device is W = 62 um, L = 42 um (WL 2600 um2 for 0.12 % sigma), drawn as a series stack of five L = 8.4 um devices.
The input side is two diodes, cascode over stack, and the output cascode shares its gate, so both stacks
sit at the same drain voltage at every current and corner. A low-voltage cascode cannot do this at ff_hot,
where the long stack's threshold is near 50 mV and its gate sits below the drain voltage it needs.} 0 -840 0 0 0.25 0.25 {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 -670 0 0 {name=p2 lab=in}
C {iopin.sym} -300 -640 0 0 {name=p3 lab=out}

T {input cascode diode, W/L 10: its gate is vdsat above the output stack drain} 60 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=Mic l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=in}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=a5}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vss}

T {input stack, 1 of 5} 60 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=Mi5 l=8.4u w=62u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l5 lab=a5}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=a5}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=a4}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=vss}

T {input stack, 2 of 5} 60 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Mi4 l=8.4u w=62u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=a4}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=a5}
C {lab_pin.sym} 20 -170 0 0 {name=l11 lab=a3}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=vss}

T {input stack, 3 of 5} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mi3 l=8.4u w=62u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=a3}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=a5}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=a2}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=vss}

T {input stack, 4 of 5} 60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mi2 l=8.4u w=62u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=a2}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=a5}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=a1}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}

T {input stack, 5 of 5} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mi1 l=8.4u w=62u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l21 lab=a1}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=a5}
C {lab_pin.sym} 20 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l24 lab=vss}

T {output cascode, same as Mic} 460 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=Moc l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l25 lab=out}
C {lab_pin.sym} 380 -600 0 0 {name=l26 lab=in}
C {lab_pin.sym} 420 -570 0 0 {name=l27 lab=b5}
C {lab_pin.sym} 420 -600 0 0 {name=l28 lab=vss}

T {output stack, 1 of 5} 460 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=Mo5 l=8.4u w=62u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l29 lab=b5}
C {lab_pin.sym} 380 -400 0 0 {name=l30 lab=a5}
C {lab_pin.sym} 420 -370 0 0 {name=l31 lab=b4}
C {lab_pin.sym} 420 -400 0 0 {name=l32 lab=vss}

T {output stack, 2 of 5} 460 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=Mo4 l=8.4u w=62u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l33 lab=b4}
C {lab_pin.sym} 380 -200 0 0 {name=l34 lab=a5}
C {lab_pin.sym} 420 -170 0 0 {name=l35 lab=b3}
C {lab_pin.sym} 420 -200 0 0 {name=l36 lab=vss}

T {output stack, 3 of 5} 460 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mo3 l=8.4u w=62u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l37 lab=b3}
C {lab_pin.sym} 380 0 0 0 {name=l38 lab=a5}
C {lab_pin.sym} 420 30 0 0 {name=l39 lab=b2}
C {lab_pin.sym} 420 0 0 0 {name=l40 lab=vss}

T {output stack, 4 of 5} 460 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Mo2 l=8.4u w=62u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=b2}
C {lab_pin.sym} 380 200 0 0 {name=l42 lab=a5}
C {lab_pin.sym} 420 230 0 0 {name=l43 lab=b1}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=vss}

T {output stack, 5 of 5} 460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Mo1 l=8.4u w=62u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l45 lab=b1}
C {lab_pin.sym} 380 400 0 0 {name=l46 lab=a5}
C {lab_pin.sym} 420 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l48 lab=vss}

T {wire load, out runs to the integrator} 860 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -600 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 -630 0 0 {name=l49 lab=out}
C {lab_pin.sym} 800 -570 0 0 {name=l50 lab=vss}
