v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rev_mirror: cascoded 1:1 NMOS mirror} 0 -900 0 0 0.5 0.5 {}
T {Reverses the reference current. Each mirror device is W = 44 um, L = 59 um (WL 2600 um2, 0.11 % pair sigma), drawn as a series stack of seven L = 8.4 um devices.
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

T {input stack, 1 of 7: W = 44 um, L = 59 um, WL 2600 um2; W/L 0.75 lowers gm/I to cut the sigma, and the area is held to keep gate leakage under 0.3 % at ff_hot} 60 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=Mi7 l=8.4u w=44u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l100 lab=a5}
C {lab_pin.sym} -20 -400 0 0 {name=l101 lab=a5}
C {lab_pin.sym} 20 -370 0 0 {name=l102 lab=sa6}
C {lab_pin.sym} 20 -400 0 0 {name=l103 lab=vss}

T {input stack, 2 of 7} 60 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Mi6 l=8.4u w=44u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l104 lab=sa6}
C {lab_pin.sym} -20 -200 0 0 {name=l105 lab=a5}
C {lab_pin.sym} 20 -170 0 0 {name=l106 lab=sa5}
C {lab_pin.sym} 20 -200 0 0 {name=l107 lab=vss}

T {input stack, 3 of 7} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mi5 l=8.4u w=44u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l108 lab=sa5}
C {lab_pin.sym} -20 0 0 0 {name=l109 lab=a5}
C {lab_pin.sym} 20 30 0 0 {name=l110 lab=sa4}
C {lab_pin.sym} 20 0 0 0 {name=l111 lab=vss}

T {input stack, 4 of 7} 60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mi4 l=8.4u w=44u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l112 lab=sa4}
C {lab_pin.sym} -20 200 0 0 {name=l113 lab=a5}
C {lab_pin.sym} 20 230 0 0 {name=l114 lab=sa3}
C {lab_pin.sym} 20 200 0 0 {name=l115 lab=vss}

T {input stack, 5 of 7} 60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mi3 l=8.4u w=44u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l116 lab=sa3}
C {lab_pin.sym} -20 400 0 0 {name=l117 lab=a5}
C {lab_pin.sym} 20 430 0 0 {name=l118 lab=sa2}
C {lab_pin.sym} 20 400 0 0 {name=l119 lab=vss}

T {input stack, 6 of 7} 60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mi2 l=8.4u w=44u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l120 lab=sa2}
C {lab_pin.sym} -20 600 0 0 {name=l121 lab=a5}
C {lab_pin.sym} 20 630 0 0 {name=l122 lab=sa1}
C {lab_pin.sym} 20 600 0 0 {name=l123 lab=vss}

T {input stack, 7 of 7} 60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mi1 l=8.4u w=44u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l124 lab=sa1}
C {lab_pin.sym} -20 800 0 0 {name=l125 lab=a5}
C {lab_pin.sym} 20 830 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l127 lab=vss}

T {output cascode, same as Mic} 460 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -600 0 0 {name=Moc l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l25 lab=out}
C {lab_pin.sym} 380 -600 0 0 {name=l26 lab=in}
C {lab_pin.sym} 420 -570 0 0 {name=l27 lab=b5}
C {lab_pin.sym} 420 -600 0 0 {name=l28 lab=vss}

T {output stack, 1 of 7, same as the input stack} 460 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=Mo7 l=8.4u w=44u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l128 lab=b5}
C {lab_pin.sym} 380 -400 0 0 {name=l129 lab=a5}
C {lab_pin.sym} 420 -370 0 0 {name=l130 lab=sb6}
C {lab_pin.sym} 420 -400 0 0 {name=l131 lab=vss}

T {output stack, 2 of 7} 460 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=Mo6 l=8.4u w=44u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l132 lab=sb6}
C {lab_pin.sym} 380 -200 0 0 {name=l133 lab=a5}
C {lab_pin.sym} 420 -170 0 0 {name=l134 lab=sb5}
C {lab_pin.sym} 420 -200 0 0 {name=l135 lab=vss}

T {output stack, 3 of 7} 460 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mo5 l=8.4u w=44u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l136 lab=sb5}
C {lab_pin.sym} 380 0 0 0 {name=l137 lab=a5}
C {lab_pin.sym} 420 30 0 0 {name=l138 lab=sb4}
C {lab_pin.sym} 420 0 0 0 {name=l139 lab=vss}

T {output stack, 4 of 7} 460 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Mo4 l=8.4u w=44u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l140 lab=sb4}
C {lab_pin.sym} 380 200 0 0 {name=l141 lab=a5}
C {lab_pin.sym} 420 230 0 0 {name=l142 lab=sb3}
C {lab_pin.sym} 420 200 0 0 {name=l143 lab=vss}

T {output stack, 5 of 7} 460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Mo3 l=8.4u w=44u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l144 lab=sb3}
C {lab_pin.sym} 380 400 0 0 {name=l145 lab=a5}
C {lab_pin.sym} 420 430 0 0 {name=l146 lab=sb2}
C {lab_pin.sym} 420 400 0 0 {name=l147 lab=vss}

T {output stack, 6 of 7} 460 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=Mo2 l=8.4u w=44u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l148 lab=sb2}
C {lab_pin.sym} 380 600 0 0 {name=l149 lab=a5}
C {lab_pin.sym} 420 630 0 0 {name=l150 lab=sb1}
C {lab_pin.sym} 420 600 0 0 {name=l151 lab=vss}

T {output stack, 7 of 7} 460 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=Mo1 l=8.4u w=44u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l152 lab=sb1}
C {lab_pin.sym} 380 800 0 0 {name=l153 lab=a5}
C {lab_pin.sym} 420 830 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l155 lab=vss}

