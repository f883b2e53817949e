v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {comparator: StrongARM, NAND SR latch, steering drivers} 0 -700 0 0 0.5 0.5 {}
T {q is high after a rising clk edge that found inp above inn, and holds for the whole period.
While en is low the clock is gated off and q is held low.
The drivers rise fast and fall slowly, so q and qb overlap high at each change.} 0 -640 0 0 0.25 0.25 {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -470 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -440 0 0 {name=p3 lab=clk}
C {iopin.sym} -300 -425 0 0 {name=p8 lab=en}
C {iopin.sym} -300 -410 0 0 {name=p4 lab=inp}
C {iopin.sym} -300 -380 0 0 {name=p5 lab=inn}
C {iopin.sym} -300 -350 0 0 {name=p6 lab=q}
C {iopin.sym} -300 -320 0 0 {name=p7 lab=qb}

T {clocked tail, minimum length: evaluation within 2 ns at ss_cold; as two 0.5 um halves, one in each mirrored half of the layout} 60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Mta l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=clk_g}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=Mtb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l153 lab=tail}
C {lab_pin.sym} 180 -300 0 0 {name=l154 lab=clk_g}
C {lab_pin.sym} 220 -270 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 220 -300 0 0 {name=l156 lab=vss}

T {input pair, L = 1 um for a low threshold at 0.6 V common mode and 4 um2 a side for offset, as two 2/1 halves a side, drawn interdigitated M1a M2a M1b M2b} 460 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=M1a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l5 lab=dp}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 420 -270 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 420 -300 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=M1b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l145 lab=dp}
C {lab_pin.sym} 580 -300 0 0 {name=l146 lab=inp}
C {lab_pin.sym} 620 -270 0 0 {name=l147 lab=tail}
C {lab_pin.sym} 620 -300 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=M2a l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 780 -300 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 820 -270 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 820 -300 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=M2b l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l149 lab=dn}
C {lab_pin.sym} 980 -300 0 0 {name=l150 lab=inn}
C {lab_pin.sym} 1020 -270 0 0 {name=l151 lab=tail}
C {lab_pin.sym} 1020 -300 0 0 {name=l152 lab=vss}

T {cross-coupled NMOS, L = 0.3 um against offset} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M3 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l13 lab=outn}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 20 -70 0 0 {name=l15 lab=dp}
C {lab_pin.sym} 20 -100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M4 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 380 -100 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 420 -70 0 0 {name=l19 lab=dn}
C {lab_pin.sym} 420 -100 0 0 {name=l20 lab=vss}

T {cross-coupled PMOS, as M3} 860 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M5 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 820 -70 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 820 -100 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M6 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1180 -100 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 1220 -70 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 1220 -100 0 0 {name=l28 lab=vdd}

T {precharge, small: the low clock phase lasts 50 ns} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l30 lab=clk_g}
C {lab_pin.sym} 20 130 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 20 100 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 380 100 0 0 {name=l34 lab=clk_g}
C {lab_pin.sym} 420 130 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 420 100 0 0 {name=l36 lab=vdd}

T {precharge of the pair drains, clears the last decision} 860 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 780 100 0 0 {name=l38 lab=clk_g}
C {lab_pin.sym} 820 130 0 0 {name=l39 lab=dp}
C {lab_pin.sym} 820 100 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 100 0 0 {name=l42 lab=clk_g}
C {lab_pin.sym} 1220 130 0 0 {name=l43 lab=dn}
C {lab_pin.sym} 1220 100 0 0 {name=l44 lab=vdd}

T {NAND for latch_q, narrow to load outn lightly} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M11 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 20 330 0 0 {name=l47 lab=latch_q}
C {lab_pin.sym} 20 300 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M12 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l50 lab=latch_qb}
C {lab_pin.sym} 420 330 0 0 {name=l51 lab=latch_q}
C {lab_pin.sym} 420 300 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l53 lab=latch_q}
C {lab_pin.sym} 780 300 0 0 {name=l54 lab=latch_qb}
C {lab_pin.sym} 820 330 0 0 {name=l55 lab=set_mid}
C {lab_pin.sym} 820 300 0 0 {name=l56 lab=vss}
T {outn at the bottom of the stack, so its load does not follow the latch state} 1260 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l57 lab=set_mid}
C {lab_pin.sym} 1180 300 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 1220 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l60 lab=vss}

T {NAND for latch_qb, as M11 to M14, with en as a third input: en low holds q low} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M15 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 20 530 0 0 {name=l63 lab=latch_qb}
C {lab_pin.sym} 20 500 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=M16 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l66 lab=latch_q}
C {lab_pin.sym} 420 530 0 0 {name=l67 lab=latch_qb}
C {lab_pin.sym} 420 500 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l69 lab=latch_qb}
C {lab_pin.sym} 780 500 0 0 {name=l70 lab=latch_q}
C {lab_pin.sym} 820 530 0 0 {name=l71 lab=reset_mid}
C {lab_pin.sym} 820 500 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l73 lab=reset_mid}
C {lab_pin.sym} 1180 500 0 0 {name=l74 lab=outp}
C {lab_pin.sym} 1220 530 0 0 {name=l75 lab=hold_mid}
C {lab_pin.sym} 1220 500 0 0 {name=l76 lab=vss}

T {q buffer: pull-down favoured, so q_n falls fast and q rises fast} 60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l78 lab=latch_q}
C {lab_pin.sym} 20 730 0 0 {name=l79 lab=q_n}
C {lab_pin.sym} 20 700 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l81 lab=q_n}
C {lab_pin.sym} 380 700 0 0 {name=l82 lab=latch_q}
C {lab_pin.sym} 420 730 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 420 700 0 0 {name=l84 lab=vss}

T {q driver: strong pull-up into the 4/2 steering gate, weak long pull-down for a slow fall} 860 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 780 700 0 0 {name=l86 lab=q_n}
C {lab_pin.sym} 820 730 0 0 {name=l87 lab=q}
C {lab_pin.sym} 820 700 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=M22 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l89 lab=q}
C {lab_pin.sym} 1180 700 0 0 {name=l90 lab=q_n}
C {lab_pin.sym} 1220 730 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l92 lab=vss}

T {qb buffer and driver, as M19 to M22} 60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l94 lab=latch_qb}
C {lab_pin.sym} 20 930 0 0 {name=l95 lab=qb_n}
C {lab_pin.sym} 20 900 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l97 lab=qb_n}
C {lab_pin.sym} 380 900 0 0 {name=l98 lab=latch_qb}
C {lab_pin.sym} 420 930 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 780 900 0 0 {name=l102 lab=qb_n}
C {lab_pin.sym} 820 930 0 0 {name=l103 lab=qb}
C {lab_pin.sym} 820 900 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M26 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l105 lab=qb}
C {lab_pin.sym} 1180 900 0 0 {name=l106 lab=qb_n}
C {lab_pin.sym} 1220 930 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l108 lab=vss}

T {en input of the latch_qb NAND, sized as M15 and M18 so that the NAND's edges and the latch's balance are unchanged} 1660 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=M27 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1580 500 0 0 {name=l114 lab=en}
C {lab_pin.sym} 1620 530 0 0 {name=l115 lab=latch_qb}
C {lab_pin.sym} 1620 500 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l117 lab=hold_mid}
C {lab_pin.sym} 1980 500 0 0 {name=l118 lab=en}
C {lab_pin.sym} 2020 530 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2020 500 0 0 {name=l120 lab=vss}

T {clock gate, NAND of clk and en, 1 um devices: its only load is the driver below, and the decision time at 1 mV stays near 1 ns at ss_cold through it. int_reset moves en at falling clock edges, but rst_n clears it at any time, and the runt pulse that this can leave on clk_g is harmless because en also holds q low} 60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=Mg1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=clk}
C {lab_pin.sym} 20 1330 0 0 {name=l123 lab=clk_gn}
C {lab_pin.sym} 20 1300 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=Mg2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 380 1300 0 0 {name=l126 lab=en}
C {lab_pin.sym} 420 1330 0 0 {name=l127 lab=clk_gn}
C {lab_pin.sym} 420 1300 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=Mg3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l129 lab=clk_gn}
C {lab_pin.sym} 780 1300 0 0 {name=l130 lab=clk}
C {lab_pin.sym} 820 1330 0 0 {name=l131 lab=gate_mid}
C {lab_pin.sym} 820 1300 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=Mg4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l133 lab=gate_mid}
C {lab_pin.sym} 1180 1300 0 0 {name=l134 lab=en}
C {lab_pin.sym} 1220 1330 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1300 0 0 {name=l136 lab=vss}

T {gated clock driver: it drives the tail and four precharge gates, about 3 um of gate; PMOS twice the NMOS for equal edges} 60 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=Mg5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l138 lab=clk_gn}
C {lab_pin.sym} 20 1530 0 0 {name=l139 lab=clk_g}
C {lab_pin.sym} 20 1500 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=Mg6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l141 lab=clk_g}
C {lab_pin.sym} 380 1500 0 0 {name=l142 lab=clk_gn}
C {lab_pin.sym} 420 1530 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=l144 lab=vss}
