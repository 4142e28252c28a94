v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} -100 -1000 0 0 0.4 0.4 {}
T {Buffers} 1000 -700 0 0 0.4 0.4 {}
T {NAND set-reset latch} 1900 -700 0 0 0.4 0.4 {}
T {14.5 um2: 1 mV pair sigma; 4 fingers share drains, light xp} -60 45 0 0 0.15 0.15 {}
T {same as M1} 340 45 0 0 0.15 0.15 {}
T {strong tail: pair source near vss at 0.54 V input} 140 245 0 0 0.15 0.15 {}
T {2.7 um2: latch share of offset under 1 mV} -60 -155 0 0 0.15 0.15 {}
T {same as M3} 340 -155 0 0 0.15 0.15 {}
T {L 0.25u: lower Vt speeds regeneration at ss_cold} -60 -355 0 0 0.15 0.15 {}
T {second half of M5: its own L draw averages the latch PMOS share} -60 -755 0 0 0.15 0.15 {}
T {same as M5b} 340 -755 0 0 0.15 0.15 {}
T {same as M5} 340 -355 0 0 0.15 0.15 {}
T {small: precharge has 5 ns, little clock kick} 140 -515 0 0 0.15 0.15 {}
T {same as M7} 540 -515 0 0 0.15 0.15 {}
T {small: resets xp, negligible offset share} -260 -155 0 0 0.15 0.15 {}
T {same as M9} 540 -155 0 0 0.15 0.15 {}
T {small fixed load on set_n, state independent} 940 45 0 0 0.15 0.15 {}
T {half of M11: threshold below the deeper common-mode sag at ff_hot} 940 -155 0 0 0.15 0.15 {}
T {same as M11} 1140 45 0 0 0.15 0.15 {}
T {same as M12} 1140 -155 0 0 0.15 0.15 {}
T {3x skew: fast fall into the NAND} 1340 45 0 0 0.15 0.15 {}
T {weak: rises only at reset} 1340 -155 0 0 0.15 0.15 {}
T {same as M15} 1540 45 0 0 0.15 0.15 {}
T {same as M16} 1540 -155 0 0 0.15 0.15 {}
T {decision edge: q up through 45 fF, light set_latch_n} 1840 -355 0 0 0.15 0.15 {}
T {hold only, light load on qb} 2040 -355 0 0 0.15 0.15 {}
T {stack of two: q falls behind qb, off the decision edge} 1840 -155 0 0 0.15 0.15 {}
T {same as M21} 1840 45 0 0 0.15 0.15 {}
T {same as M19} 2340 -355 0 0 0.15 0.15 {}
T {same as M20} 2540 -355 0 0 0.15 0.15 {}
T {same as M21} 2340 -155 0 0 0.15 0.15 {}
T {same as M21} 2340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.66u w=22u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=xp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.66u w=22u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=xn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M0 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 220 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M3 l=0.3u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l13 lab=set_n}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=reset_n}
C {lab_pin.sym} 20 -170 0 1 {name=l15 lab=xp}
C {lab_pin.sym} 20 -200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M4 l=0.3u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l17 lab=reset_n}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=set_n}
C {lab_pin.sym} 420 -170 0 1 {name=l19 lab=xn}
C {lab_pin.sym} 420 -200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M5 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l21 lab=set_n}
C {lab_pin.sym} -20 -400 0 0 {name=l22 lab=reset_n}
C {lab_pin.sym} 20 -430 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M6 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l25 lab=reset_n}
C {lab_pin.sym} 380 -400 0 0 {name=l26 lab=set_n}
C {lab_pin.sym} 420 -430 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l29 lab=set_n}
C {lab_pin.sym} 180 -560 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 220 -590 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 220 -560 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -560 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l33 lab=reset_n}
C {lab_pin.sym} 580 -560 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 620 -590 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 620 -560 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -170 0 1 {name=l37 lab=xp}
C {lab_pin.sym} -220 -200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} -180 -230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -180 -200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l41 lab=xn}
C {lab_pin.sym} 580 -200 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 620 -230 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l45 lab=set}
C {lab_pin.sym} 980 0 0 0 {name=l46 lab=set_n}
C {lab_pin.sym} 1020 30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l49 lab=set}
C {lab_pin.sym} 980 -200 0 0 {name=l50 lab=set_n}
C {lab_pin.sym} 1020 -230 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1020 -200 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l53 lab=reset}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=reset_n}
C {lab_pin.sym} 1220 30 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 1 {name=l57 lab=reset}
C {lab_pin.sym} 1180 -200 0 0 {name=l58 lab=reset_n}
C {lab_pin.sym} 1220 -230 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 -200 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l61 lab=set_latch_n}
C {lab_pin.sym} 1380 0 0 0 {name=l62 lab=set}
C {lab_pin.sym} 1420 30 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=M16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 1 {name=l65 lab=set_latch_n}
C {lab_pin.sym} 1380 -200 0 0 {name=l66 lab=set}
C {lab_pin.sym} 1420 -230 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1420 -200 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M17 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l69 lab=reset_latch_n}
C {lab_pin.sym} 1580 0 0 0 {name=l70 lab=reset}
C {lab_pin.sym} 1620 30 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 1 {name=l73 lab=reset_latch_n}
C {lab_pin.sym} 1580 -200 0 0 {name=l74 lab=reset}
C {lab_pin.sym} 1620 -230 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1620 -200 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -400 0 0 {name=M19 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -370 0 1 {name=l77 lab=q}
C {lab_pin.sym} 1880 -400 0 0 {name=l78 lab=set_latch_n}
C {lab_pin.sym} 1920 -430 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1920 -400 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -370 0 1 {name=l81 lab=q}
C {lab_pin.sym} 2080 -400 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 2120 -430 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2120 -400 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -200 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -230 0 1 {name=l85 lab=q}
C {lab_pin.sym} 1880 -200 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 1920 -170 0 1 {name=l87 lab=q_stack}
C {lab_pin.sym} 1920 -200 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l89 lab=q_stack}
C {lab_pin.sym} 1880 0 0 0 {name=l90 lab=set_latch_n}
C {lab_pin.sym} 1920 30 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1920 0 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=M23 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -370 0 1 {name=l93 lab=qb}
C {lab_pin.sym} 2380 -400 0 0 {name=l94 lab=reset_latch_n}
C {lab_pin.sym} 2420 -430 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2420 -400 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -400 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -370 0 1 {name=l97 lab=qb}
C {lab_pin.sym} 2580 -400 0 0 {name=l98 lab=q}
C {lab_pin.sym} 2620 -430 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2620 -400 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l101 lab=qb}
C {lab_pin.sym} 2380 -200 0 0 {name=l102 lab=q}
C {lab_pin.sym} 2420 -170 0 1 {name=l103 lab=qb_stack}
C {lab_pin.sym} 2420 -200 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l105 lab=qb_stack}
C {lab_pin.sym} 2380 0 0 0 {name=l106 lab=reset_latch_n}
C {lab_pin.sym} 2420 30 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=M5b l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -770 0 1 {name=l109 lab=set_n}
C {lab_pin.sym} -20 -800 0 0 {name=l110 lab=reset_n}
C {lab_pin.sym} 20 -830 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 20 -800 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=M6b l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -770 0 1 {name=l113 lab=reset_n}
C {lab_pin.sym} 380 -800 0 0 {name=l114 lab=set_n}
C {lab_pin.sym} 420 -830 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 420 -800 0 1 {name=l116 lab=vdd}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 -350 0 0 {name=p2 lab=inn}
C {ipin.sym} -500 -300 0 0 {name=p3 lab=clk}
C {opin.sym} -500 -250 0 0 {name=p4 lab=q}
C {opin.sym} -500 -200 0 0 {name=p5 lab=qb}
C {iopin.sym} -500 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -500 -100 0 0 {name=p7 lab=vss}
