v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with NAND SR latch} -300 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
T {clocked tail, small, evaluation lasts about 1 ns} 60 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=dp}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 200 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 230 0 0 {name=l8 lab=tail}
T {input pair, L=1u keeps the threshold low enough for 0.55 V at ss_cold, 4 um2 for offset} 60 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=dn}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 400 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 430 0 0 {name=l12 lab=tail}
T {matches M1} 60 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=outn}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 20 600 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 630 0 0 {name=l16 lab=dp}
T {latch NMOS, L=0.3u for offset, speed to spare} 60 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l17 lab=outp}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 20 800 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 830 0 0 {name=l20 lab=dn}
T {matches M3} 60 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 20 1000 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l24 lab=outn}
T {latch PMOS, L=0.3u for offset} 60 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 20 1200 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l28 lab=outp}
T {matches M5} 60 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1020 0 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l32 lab=outn}
T {precharge, small, the low phase is 50 ns} 1060 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 1020 200 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1020 230 0 0 {name=l36 lab=outp}
T {matches M7} 1060 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1020 400 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1020 430 0 0 {name=l40 lab=dp}
T {precharge dp, small, removes the charge of the last decision} 1060 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1020 600 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 630 0 0 {name=l44 lab=dn}
T {matches M9} 1060 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=M11 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 980 800 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 1020 800 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1020 830 0 0 {name=l48 lab=latch_q}
T {NAND, narrow, its load on outn follows the latch state} 1060 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=M12 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 980 1000 0 0 {name=l50 lab=latch_qb}
C {lab_pin.sym} 1020 1000 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1020 1030 0 0 {name=l52 lab=latch_q}
T {NAND feedback, narrow} 1060 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l53 lab=latch_q}
C {lab_pin.sym} 980 1200 0 0 {name=l54 lab=latch_qb}
C {lab_pin.sym} 1020 1200 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 1230 0 0 {name=l56 lab=set_mid}
T {NAND feedback, narrow} 1060 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l57 lab=set_mid}
C {lab_pin.sym} 1980 0 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 2020 0 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2020 30 0 0 {name=l60 lab=vss}
T {outn at the stack bottom, so its gate load does not follow the latch state} 2060 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=M15 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 2020 200 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2020 230 0 0 {name=l64 lab=latch_qb}
T {matches M11} 2060 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=M16 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l66 lab=latch_q}
C {lab_pin.sym} 2020 400 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2020 430 0 0 {name=l68 lab=latch_qb}
T {matches M12} 2060 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l69 lab=latch_qb}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=latch_q}
C {lab_pin.sym} 2020 600 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2020 630 0 0 {name=l72 lab=reset_mid}
T {matches M13} 2060 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l73 lab=reset_mid}
C {lab_pin.sym} 1980 800 0 0 {name=l74 lab=outp}
C {lab_pin.sym} 2020 800 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2020 830 0 0 {name=l76 lab=vss}
T {matches M14} 2060 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1980 1000 0 0 {name=l78 lab=latch_q}
C {lab_pin.sym} 2020 1000 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 2020 1030 0 0 {name=l80 lab=q_n}
T {weak pull-up, delays the falling edge of q} 2060 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l81 lab=q_n}
C {lab_pin.sym} 1980 1200 0 0 {name=l82 lab=latch_q}
C {lab_pin.sym} 2020 1200 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2020 1230 0 0 {name=l84 lab=vss}
T {strong pull-down, speeds the rising edge of q} 2060 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l86 lab=q_n}
C {lab_pin.sym} 3020 0 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 3020 30 0 0 {name=l88 lab=q}
T {strong pull-up, fast rise into the 4u/2u steering gate} 3060 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=M22 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l89 lab=q}
C {lab_pin.sym} 2980 200 0 0 {name=l90 lab=q_n}
C {lab_pin.sym} 3020 200 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 3020 230 0 0 {name=l92 lab=vss}
T {weak long pull-down, slow fall, so q and qb overlap high} 3060 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2980 400 0 0 {name=l94 lab=latch_qb}
C {lab_pin.sym} 3020 400 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 3020 430 0 0 {name=l96 lab=qb_n}
T {matches M19} 3060 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l97 lab=qb_n}
C {lab_pin.sym} 2980 600 0 0 {name=l98 lab=latch_qb}
C {lab_pin.sym} 3020 600 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 3020 630 0 0 {name=l100 lab=vss}
T {matches M20} 3060 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 800 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 770 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 2980 800 0 0 {name=l102 lab=qb_n}
C {lab_pin.sym} 3020 800 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 3020 830 0 0 {name=l104 lab=qb}
T {matches M21} 3060 790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1000 0 0 {name=M26 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 970 0 0 {name=l105 lab=qb}
C {lab_pin.sym} 2980 1000 0 0 {name=l106 lab=qb_n}
C {lab_pin.sym} 3020 1000 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 3020 1030 0 0 {name=l108 lab=vss}
T {matches M22} 3060 990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1400 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 1370 0 0 {name=l109 lab=q}
C {lab_pin.sym} 3000 1430 0 0 {name=l110 lab=vss}
T {estimated route to the integrator, 5 fF} 3060 1390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4000 1400 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4000 1370 0 0 {name=l111 lab=qb}
C {lab_pin.sym} 4000 1430 0 0 {name=l112 lab=vss}
T {estimated route to the integrator, 5 fF} 4060 1390 0 0 0.15 0.15 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=clk}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=inp}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=inn}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=q}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=qb}
