v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock input buffer} -40 -110 0 0 0.3 0.3 {}
T {2x pull-up for equal edges} -40 45 0 0 0.15 0.15 {}
T {input load for the 50 Ohm line} 240 45 0 0 0.15 0.15 {}
T {same as MP1} 640 45 0 0 0.15 0.15 {}
T {same as MN1} 920 45 0 0 0.15 0.15 {}
T {same as MP1} 1320 45 0 0 0.15 0.15 {}
T {same as MN1} 1600 45 0 0 0.15 0.15 {}
T {divider flop 1, C2MOS master and slave} -40 290 0 0 0.3 0.3 {}
T {2x in series, small clock load} -40 445 0 0 0.15 0.15 {}
T {same stack as data pmos} 240 445 0 0 0.15 0.15 {}
T {small: drives one inverter} 520 445 0 0 0.15 0.15 {}
T {same stack as clock nmos} 800 445 0 0 0.15 0.15 {}
T {same as MP4} 1200 445 0 0 0.15 0.15 {}
T {same as MP5} 1480 445 0 0 0.15 0.15 {}
T {same as MN4} 1760 445 0 0 0.15 0.15 {}
T {same as MN5} 2040 445 0 0 0.15 0.15 {}
T {divider flop 2, C2MOS master and slave} -40 690 0 0 0.3 0.3 {}
T {same as MP4} -40 845 0 0 0.15 0.15 {}
T {same as MP5} 240 845 0 0 0.15 0.15 {}
T {same as MN4} 520 845 0 0 0.15 0.15 {}
T {same as MN5} 800 845 0 0 0.15 0.15 {}
T {same as MP4} 1200 845 0 0 0.15 0.15 {}
T {same as MP5} 1480 845 0 0 0.15 0.15 {}
T {same as MN4} 1760 845 0 0 0.15 0.15 {}
T {same as MN5} 2040 845 0 0 0.15 0.15 {}
T {tap chain of q1} -40 1090 0 0 0.3 0.3 {}
T {2x pull-up for equal edges} -40 1245 0 0 0.15 0.15 {}
T {one stage sets a third of the gap} 240 1245 0 0 0.15 0.15 {}
T {same as MP12} 640 1245 0 0 0.15 0.15 {}
T {same as MN12} 920 1245 0 0 0.15 0.15 {}
T {same as MP12} 1320 1245 0 0 0.15 0.15 {}
T {same as MN12} 1600 1245 0 0 0.15 0.15 {}
T {same as MP12} 2000 1245 0 0 0.15 0.15 {}
T {same as MN12} 2280 1245 0 0 0.15 0.15 {}
T {same as MP12} 2680 1245 0 0 0.15 0.15 {}
T {same as MN12} 2960 1245 0 0 0.15 0.15 {}
T {tap chain of q2} -40 1490 0 0 0.3 0.3 {}
T {same as MP12} -40 1645 0 0 0.15 0.15 {}
T {same as MN12} 240 1645 0 0 0.15 0.15 {}
T {same as MP12} 640 1645 0 0 0.15 0.15 {}
T {same as MN12} 920 1645 0 0 0.15 0.15 {}
T {same as MP12} 1320 1645 0 0 0.15 0.15 {}
T {same as MN12} 1600 1645 0 0 0.15 0.15 {}
T {same as MP12} 2000 1645 0 0 0.15 0.15 {}
T {same as MN12} 2280 1645 0 0 0.15 0.15 {}
T {same as MP12} 2680 1645 0 0 0.15 0.15 {}
T {same as MN12} 2960 1645 0 0 0.15 0.15 {}
T {master input replicas for equal tap loads} -40 1890 0 0 0.3 0.3 {}
T {copies the flop 2 data pmos load} -40 2045 0 0 0.15 0.15 {}
T {copies the flop 2 data nmos load} 240 2045 0 0 0.15 0.15 {}
T {same as MP22} 640 2045 0 0 0.15 0.15 {}
T {same as MN22} 920 2045 0 0 0.15 0.15 {}
T {The gap loads q1_t3 and q2_t2 like the flop inputs on q2_t3 and q1_t2 so both tap chains stay equal.} -40 2090 0 0 0.15 0.15 {}
T {phase gates, opening pin a and closing pin b} -40 2290 0 0 0.3 0.3 {}
T {2x for the series pull-up} -40 2445 0 0 0.15 0.15 {}
T {opening pin, next to the output} 240 2445 0 0 0.15 0.15 {}
T {small: drives the first buffer} 520 2445 0 0 0.15 0.15 {}
T {closing pin} 800 2445 0 0 0.15 0.15 {}
T {same as MP24} 1200 2445 0 0 0.15 0.15 {}
T {same as MP25} 1480 2445 0 0 0.15 0.15 {}
T {same as MN24} 1760 2445 0 0 0.15 0.15 {}
T {same as MN25} 2040 2445 0 0 0.15 0.15 {}
T {same as MP24} 2440 2445 0 0 0.15 0.15 {}
T {same as MP25} 2720 2445 0 0 0.15 0.15 {}
T {same as MN24} 3000 2445 0 0 0.15 0.15 {}
T {same as MN25} 3280 2445 0 0 0.15 0.15 {}
T {same as MP24} 3680 2445 0 0 0.15 0.15 {}
T {same as MP25} 3960 2445 0 0 0.15 0.15 {}
T {same as MN24} 4240 2445 0 0 0.15 0.15 {}
T {same as MN25} 4520 2445 0 0 0.15 0.15 {}
T {phase 1 drivers} -40 2690 0 0 0.3 0.3 {}
T {2x pull-up for equal edges} -40 2845 0 0 0.15 0.15 {}
T {small load on the gate} 240 2845 0 0 0.15 0.15 {}
T {2x pull-up for equal edges} 640 2845 0 0 0.15 0.15 {}
T {fanout 3 taper} 920 2845 0 0 0.15 0.15 {}
T {2x pull-up for equal edges} 1320 2845 0 0 0.15 0.15 {}
T {fanout 3 taper} 1600 2845 0 0 0.15 0.15 {}
T {2x pull-up for equal edges} 2000 2845 0 0 0.15 0.15 {}
T {180 fF switch gates in 80 ps} 2280 2845 0 0 0.15 0.15 {}
T {2x pull-up for equal edges} 2680 2845 0 0 0.15 0.15 {}
T {scaled copy, a little slower} 2960 2845 0 0 0.15 0.15 {}
T {2x pull-up for equal edges} 3360 2845 0 0 0.15 0.15 {}
T {85 fF logic load, lags p} 3640 2845 0 0 0.15 0.15 {}
T {phase 2 drivers} -40 3090 0 0 0.3 0.3 {}
T {same as MP32} -40 3245 0 0 0.15 0.15 {}
T {same as MN32} 240 3245 0 0 0.15 0.15 {}
T {same as MP33} 640 3245 0 0 0.15 0.15 {}
T {same as MN33} 920 3245 0 0 0.15 0.15 {}
T {same as MP34} 1320 3245 0 0 0.15 0.15 {}
T {same as MN34} 1600 3245 0 0 0.15 0.15 {}
T {same as MP35} 2000 3245 0 0 0.15 0.15 {}
T {same as MN35} 2280 3245 0 0 0.15 0.15 {}
T {same as MP36} 2680 3245 0 0 0.15 0.15 {}
T {same as MN36} 2960 3245 0 0 0.15 0.15 {}
T {same as MP37} 3360 3245 0 0 0.15 0.15 {}
T {same as MN37} 3640 3245 0 0 0.15 0.15 {}
T {phase 3 drivers} -40 3490 0 0 0.3 0.3 {}
T {same as MP32} -40 3645 0 0 0.15 0.15 {}
T {same as MN32} 240 3645 0 0 0.15 0.15 {}
T {same as MP33} 640 3645 0 0 0.15 0.15 {}
T {same as MN33} 920 3645 0 0 0.15 0.15 {}
T {same as MP34} 1320 3645 0 0 0.15 0.15 {}
T {same as MN34} 1600 3645 0 0 0.15 0.15 {}
T {same as MP35} 2000 3645 0 0 0.15 0.15 {}
T {same as MN35} 2280 3645 0 0 0.15 0.15 {}
T {same as MP36} 2680 3645 0 0 0.15 0.15 {}
T {same as MN36} 2960 3645 0 0 0.15 0.15 {}
T {same as MP37} 3360 3645 0 0 0.15 0.15 {}
T {same as MN37} 3640 3645 0 0 0.15 0.15 {}
T {phase 4 drivers} -40 3890 0 0 0.3 0.3 {}
T {same as MP32} -40 4045 0 0 0.15 0.15 {}
T {same as MN32} 240 4045 0 0 0.15 0.15 {}
T {same as MP33} 640 4045 0 0 0.15 0.15 {}
T {same as MN33} 920 4045 0 0 0.15 0.15 {}
T {same as MP34} 1320 4045 0 0 0.15 0.15 {}
T {same as MN34} 1600 4045 0 0 0.15 0.15 {}
T {same as MP35} 2000 4045 0 0 0.15 0.15 {}
T {same as MN35} 2280 4045 0 0 0.15 0.15 {}
T {same as MP36} 2680 4045 0 0 0.15 0.15 {}
T {same as MN36} 2960 4045 0 0 0.15 0.15 {}
T {same as MP37} 3360 4045 0 0 0.15 0.15 {}
T {same as MN37} 3640 4045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=clk_in_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=clk_in_b}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MP2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 30 0 1 {name=l9 lab=ck}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=clk_in_b}
C {lab_pin.sym} 700 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 700 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=clk_in_b}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MP3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 30 0 1 {name=l17 lab=ckb}
C {lab_pin.sym} 1340 0 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 1380 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1380 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 0 0 0 {name=MN3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -30 0 1 {name=l21 lab=ckb}
C {lab_pin.sym} 1620 0 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 1660 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1660 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l25 lab=f1_master_p}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=q2_t3}
C {lab_pin.sym} 20 370 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 400 0 0 {name=MP5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 430 0 1 {name=l29 lab=m1}
C {lab_pin.sym} 260 400 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 300 370 0 1 {name=l31 lab=f1_master_p}
C {lab_pin.sym} 300 400 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 370 0 1 {name=l33 lab=m1}
C {lab_pin.sym} 540 400 0 0 {name=l34 lab=ckb}
C {lab_pin.sym} 580 430 0 1 {name=l35 lab=f1_master_n}
C {lab_pin.sym} 580 400 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l37 lab=f1_master_n}
C {lab_pin.sym} 820 400 0 0 {name=l38 lab=q2_t3}
C {lab_pin.sym} 860 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 860 400 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 400 0 0 {name=MP6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 430 0 1 {name=l41 lab=f1_slave_p}
C {lab_pin.sym} 1220 400 0 0 {name=l42 lab=m1}
C {lab_pin.sym} 1260 370 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1260 400 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 400 0 0 {name=MP7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 430 0 1 {name=l45 lab=q1}
C {lab_pin.sym} 1500 400 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 1540 370 0 1 {name=l47 lab=f1_slave_p}
C {lab_pin.sym} 1540 400 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l49 lab=q1}
C {lab_pin.sym} 1780 400 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 1820 430 0 1 {name=l51 lab=f1_slave_n}
C {lab_pin.sym} 1820 400 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 400 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 370 0 1 {name=l53 lab=f1_slave_n}
C {lab_pin.sym} 2060 400 0 0 {name=l54 lab=m1}
C {lab_pin.sym} 2100 430 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2100 400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l57 lab=f2_master_p}
C {lab_pin.sym} -20 800 0 0 {name=l58 lab=q1_t2}
C {lab_pin.sym} 20 770 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 800 0 0 {name=MP9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 830 0 1 {name=l61 lab=m2}
C {lab_pin.sym} 260 800 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 300 770 0 1 {name=l63 lab=f2_master_p}
C {lab_pin.sym} 300 800 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 800 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 770 0 1 {name=l65 lab=m2}
C {lab_pin.sym} 540 800 0 0 {name=l66 lab=ckb}
C {lab_pin.sym} 580 830 0 1 {name=l67 lab=f2_master_n}
C {lab_pin.sym} 580 800 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l69 lab=f2_master_n}
C {lab_pin.sym} 820 800 0 0 {name=l70 lab=q1_t2}
C {lab_pin.sym} 860 830 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 860 800 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 800 0 0 {name=MP10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 830 0 1 {name=l73 lab=f2_slave_p}
C {lab_pin.sym} 1220 800 0 0 {name=l74 lab=m2}
C {lab_pin.sym} 1260 770 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1260 800 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 800 0 0 {name=MP11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 830 0 1 {name=l77 lab=q2}
C {lab_pin.sym} 1500 800 0 0 {name=l78 lab=ckb}
C {lab_pin.sym} 1540 770 0 1 {name=l79 lab=f2_slave_p}
C {lab_pin.sym} 1540 800 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l81 lab=q2}
C {lab_pin.sym} 1780 800 0 0 {name=l82 lab=ck}
C {lab_pin.sym} 1820 830 0 1 {name=l83 lab=f2_slave_n}
C {lab_pin.sym} 1820 800 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 800 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l85 lab=f2_slave_n}
C {lab_pin.sym} 2060 800 0 0 {name=l86 lab=m2}
C {lab_pin.sym} 2100 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2100 800 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l89 lab=q1_t1}
C {lab_pin.sym} -20 1200 0 0 {name=l90 lab=q1}
C {lab_pin.sym} 20 1170 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1200 0 0 {name=MN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1170 0 1 {name=l93 lab=q1_t1}
C {lab_pin.sym} 260 1200 0 0 {name=l94 lab=q1}
C {lab_pin.sym} 300 1230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 300 1200 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1200 0 0 {name=MP13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1230 0 1 {name=l97 lab=q1_t2}
C {lab_pin.sym} 660 1200 0 0 {name=l98 lab=q1_t1}
C {lab_pin.sym} 700 1170 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 700 1200 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=MN13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l101 lab=q1_t2}
C {lab_pin.sym} 940 1200 0 0 {name=l102 lab=q1_t1}
C {lab_pin.sym} 980 1230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 980 1200 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1200 0 0 {name=MP14 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1230 0 1 {name=l105 lab=q1_t3}
C {lab_pin.sym} 1340 1200 0 0 {name=l106 lab=q1_t2}
C {lab_pin.sym} 1380 1170 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1380 1200 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1200 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1170 0 1 {name=l109 lab=q1_t3}
C {lab_pin.sym} 1620 1200 0 0 {name=l110 lab=q1_t2}
C {lab_pin.sym} 1660 1230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1660 1200 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 1200 0 0 {name=MP15 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1230 0 1 {name=l113 lab=q1_t4}
C {lab_pin.sym} 2020 1200 0 0 {name=l114 lab=q1_t3}
C {lab_pin.sym} 2060 1170 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2060 1200 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 1200 0 0 {name=MN15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 1170 0 1 {name=l117 lab=q1_t4}
C {lab_pin.sym} 2300 1200 0 0 {name=l118 lab=q1_t3}
C {lab_pin.sym} 2340 1230 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2340 1200 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1200 0 0 {name=MP16 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 1230 0 1 {name=l121 lab=q1_t5}
C {lab_pin.sym} 2700 1200 0 0 {name=l122 lab=q1_t4}
C {lab_pin.sym} 2740 1170 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2740 1200 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1200 0 0 {name=MN16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 1 {name=l125 lab=q1_t5}
C {lab_pin.sym} 2980 1200 0 0 {name=l126 lab=q1_t4}
C {lab_pin.sym} 3020 1230 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3020 1200 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP17 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l129 lab=q2_t1}
C {lab_pin.sym} -20 1600 0 0 {name=l130 lab=q2}
C {lab_pin.sym} 20 1570 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1600 0 0 {name=MN17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1570 0 1 {name=l133 lab=q2_t1}
C {lab_pin.sym} 260 1600 0 0 {name=l134 lab=q2}
C {lab_pin.sym} 300 1630 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 300 1600 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1600 0 0 {name=MP18 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1630 0 1 {name=l137 lab=q2_t2}
C {lab_pin.sym} 660 1600 0 0 {name=l138 lab=q2_t1}
C {lab_pin.sym} 700 1570 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 700 1600 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1600 0 0 {name=MN18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1570 0 1 {name=l141 lab=q2_t2}
C {lab_pin.sym} 940 1600 0 0 {name=l142 lab=q2_t1}
C {lab_pin.sym} 980 1630 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 980 1600 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1600 0 0 {name=MP19 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1630 0 1 {name=l145 lab=q2_t3}
C {lab_pin.sym} 1340 1600 0 0 {name=l146 lab=q2_t2}
C {lab_pin.sym} 1380 1570 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1380 1600 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1600 0 0 {name=MN19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1570 0 1 {name=l149 lab=q2_t3}
C {lab_pin.sym} 1620 1600 0 0 {name=l150 lab=q2_t2}
C {lab_pin.sym} 1660 1630 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1660 1600 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 1600 0 0 {name=MP20 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1630 0 1 {name=l153 lab=q2_t4}
C {lab_pin.sym} 2020 1600 0 0 {name=l154 lab=q2_t3}
C {lab_pin.sym} 2060 1570 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2060 1600 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 1600 0 0 {name=MN20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 1570 0 1 {name=l157 lab=q2_t4}
C {lab_pin.sym} 2300 1600 0 0 {name=l158 lab=q2_t3}
C {lab_pin.sym} 2340 1630 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2340 1600 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1600 0 0 {name=MP21 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 1630 0 1 {name=l161 lab=q2_t5}
C {lab_pin.sym} 2700 1600 0 0 {name=l162 lab=q2_t4}
C {lab_pin.sym} 2740 1570 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 2740 1600 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1600 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 1 {name=l165 lab=q2_t5}
C {lab_pin.sym} 2980 1600 0 0 {name=l166 lab=q2_t4}
C {lab_pin.sym} 3020 1630 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3020 1600 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MP22 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l170 lab=q2_t2}
C {lab_pin.sym} 20 1970 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 2000 0 0 {name=MN22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1970 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 260 2000 0 0 {name=l174 lab=q2_t2}
C {lab_pin.sym} 300 2030 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 300 2000 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2000 0 0 {name=MP23 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2030 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 660 2000 0 0 {name=l178 lab=q1_t3}
C {lab_pin.sym} 700 1970 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 700 2000 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2000 0 0 {name=MN23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1970 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 940 2000 0 0 {name=l182 lab=q1_t3}
C {lab_pin.sym} 980 2030 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 980 2000 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MP24 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l185 lab=w1_stack}
C {lab_pin.sym} -20 2400 0 0 {name=l186 lab=q1_t2}
C {lab_pin.sym} 20 2370 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 2400 0 0 {name=MP25 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 2430 0 1 {name=l189 lab=w1}
C {lab_pin.sym} 260 2400 0 0 {name=l190 lab=q2_t4}
C {lab_pin.sym} 300 2370 0 1 {name=l191 lab=w1_stack}
C {lab_pin.sym} 300 2400 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2400 0 0 {name=MN24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2370 0 1 {name=l193 lab=w1}
C {lab_pin.sym} 540 2400 0 0 {name=l194 lab=q2_t4}
C {lab_pin.sym} 580 2430 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 580 2400 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2400 0 0 {name=MN25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2370 0 1 {name=l197 lab=w1}
C {lab_pin.sym} 820 2400 0 0 {name=l198 lab=q1_t2}
C {lab_pin.sym} 860 2430 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 860 2400 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 2400 0 0 {name=MP26 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2430 0 1 {name=l201 lab=w2_stack}
C {lab_pin.sym} 1220 2400 0 0 {name=l202 lab=q2_t2}
C {lab_pin.sym} 1260 2370 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1260 2400 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2400 0 0 {name=MP27 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 2430 0 1 {name=l205 lab=w2}
C {lab_pin.sym} 1500 2400 0 0 {name=l206 lab=q1_t5}
C {lab_pin.sym} 1540 2370 0 1 {name=l207 lab=w2_stack}
C {lab_pin.sym} 1540 2400 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=MN26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 1 {name=l209 lab=w2}
C {lab_pin.sym} 1780 2400 0 0 {name=l210 lab=q1_t5}
C {lab_pin.sym} 1820 2430 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1820 2400 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2400 0 0 {name=MN27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 1 {name=l213 lab=w2}
C {lab_pin.sym} 2060 2400 0 0 {name=l214 lab=q2_t2}
C {lab_pin.sym} 2100 2430 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2100 2400 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 2400 0 0 {name=MP28 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 2430 0 1 {name=l217 lab=w3_stack}
C {lab_pin.sym} 2460 2400 0 0 {name=l218 lab=q1_t1}
C {lab_pin.sym} 2500 2370 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 2500 2400 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 2400 0 0 {name=MP29 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 2430 0 1 {name=l221 lab=w3}
C {lab_pin.sym} 2740 2400 0 0 {name=l222 lab=q2_t5}
C {lab_pin.sym} 2780 2370 0 1 {name=l223 lab=w3_stack}
C {lab_pin.sym} 2780 2400 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 2400 0 0 {name=MN28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3060 2370 0 1 {name=l225 lab=w3}
C {lab_pin.sym} 3020 2400 0 0 {name=l226 lab=q2_t5}
C {lab_pin.sym} 3060 2430 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 3060 2400 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 2400 0 0 {name=MN29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 2370 0 1 {name=l229 lab=w3}
C {lab_pin.sym} 3300 2400 0 0 {name=l230 lab=q1_t1}
C {lab_pin.sym} 3340 2430 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 3340 2400 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 2400 0 0 {name=MP30 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 2430 0 1 {name=l233 lab=w4_stack}
C {lab_pin.sym} 3700 2400 0 0 {name=l234 lab=q2_t1}
C {lab_pin.sym} 3740 2370 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 3740 2400 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 2400 0 0 {name=MP31 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 2430 0 1 {name=l237 lab=w4}
C {lab_pin.sym} 3980 2400 0 0 {name=l238 lab=q1_t4}
C {lab_pin.sym} 4020 2370 0 1 {name=l239 lab=w4_stack}
C {lab_pin.sym} 4020 2400 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 2400 0 0 {name=MN30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4300 2370 0 1 {name=l241 lab=w4}
C {lab_pin.sym} 4260 2400 0 0 {name=l242 lab=q1_t4}
C {lab_pin.sym} 4300 2430 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 4300 2400 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 2400 0 0 {name=MN31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 2370 0 1 {name=l245 lab=w4}
C {lab_pin.sym} 4540 2400 0 0 {name=l246 lab=q2_t1}
C {lab_pin.sym} 4580 2430 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 4580 2400 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MP32 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l249 lab=w1_1}
C {lab_pin.sym} -20 2800 0 0 {name=l250 lab=w1}
C {lab_pin.sym} 20 2770 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 20 2800 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 2800 0 0 {name=MN32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 2770 0 1 {name=l253 lab=w1_1}
C {lab_pin.sym} 260 2800 0 0 {name=l254 lab=w1}
C {lab_pin.sym} 300 2830 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 300 2800 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 2800 0 0 {name=MP33 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2830 0 1 {name=l257 lab=w1_2}
C {lab_pin.sym} 660 2800 0 0 {name=l258 lab=w1_1}
C {lab_pin.sym} 700 2770 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 700 2800 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2800 0 0 {name=MN33 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2770 0 1 {name=l261 lab=w1_2}
C {lab_pin.sym} 940 2800 0 0 {name=l262 lab=w1_1}
C {lab_pin.sym} 980 2830 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 980 2800 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2800 0 0 {name=MP34 l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2830 0 1 {name=l265 lab=w1_3}
C {lab_pin.sym} 1340 2800 0 0 {name=l266 lab=w1_2}
C {lab_pin.sym} 1380 2770 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 1380 2800 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 2800 0 0 {name=MN34 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 2770 0 1 {name=l269 lab=w1_3}
C {lab_pin.sym} 1620 2800 0 0 {name=l270 lab=w1_2}
C {lab_pin.sym} 1660 2830 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 1660 2800 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 2800 0 0 {name=MP35 l=0.13u w=14.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 2830 0 1 {name=l273 lab=p1}
C {lab_pin.sym} 2020 2800 0 0 {name=l274 lab=w1_3}
C {lab_pin.sym} 2060 2770 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 2060 2800 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 2800 0 0 {name=MN35 l=0.13u w=7.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 2770 0 1 {name=l277 lab=p1}
C {lab_pin.sym} 2300 2800 0 0 {name=l278 lab=w1_3}
C {lab_pin.sym} 2340 2830 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 2340 2800 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 2800 0 0 {name=MP36 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 2830 0 1 {name=l281 lab=w1_h}
C {lab_pin.sym} 2700 2800 0 0 {name=l282 lab=w1_2}
C {lab_pin.sym} 2740 2770 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 2740 2800 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2800 0 0 {name=MN36 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2770 0 1 {name=l285 lab=w1_h}
C {lab_pin.sym} 2980 2800 0 0 {name=l286 lab=w1_2}
C {lab_pin.sym} 3020 2830 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 3020 2800 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 2800 0 0 {name=MP37 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 2830 0 1 {name=l289 lab=ph1}
C {lab_pin.sym} 3380 2800 0 0 {name=l290 lab=w1_h}
C {lab_pin.sym} 3420 2770 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 3420 2800 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 2800 0 0 {name=MN37 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 2770 0 1 {name=l293 lab=ph1}
C {lab_pin.sym} 3660 2800 0 0 {name=l294 lab=w1_h}
C {lab_pin.sym} 3700 2830 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 3700 2800 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MP38 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3230 0 1 {name=l297 lab=w2_1}
C {lab_pin.sym} -20 3200 0 0 {name=l298 lab=w2}
C {lab_pin.sym} 20 3170 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 20 3200 0 1 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 3200 0 0 {name=MN38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 3170 0 1 {name=l301 lab=w2_1}
C {lab_pin.sym} 260 3200 0 0 {name=l302 lab=w2}
C {lab_pin.sym} 300 3230 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 300 3200 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 3200 0 0 {name=MP39 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 3230 0 1 {name=l305 lab=w2_2}
C {lab_pin.sym} 660 3200 0 0 {name=l306 lab=w2_1}
C {lab_pin.sym} 700 3170 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 700 3200 0 1 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3200 0 0 {name=MN39 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3170 0 1 {name=l309 lab=w2_2}
C {lab_pin.sym} 940 3200 0 0 {name=l310 lab=w2_1}
C {lab_pin.sym} 980 3230 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 980 3200 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 3200 0 0 {name=MP40 l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 3230 0 1 {name=l313 lab=w2_3}
C {lab_pin.sym} 1340 3200 0 0 {name=l314 lab=w2_2}
C {lab_pin.sym} 1380 3170 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 1380 3200 0 1 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 3200 0 0 {name=MN40 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 3170 0 1 {name=l317 lab=w2_3}
C {lab_pin.sym} 1620 3200 0 0 {name=l318 lab=w2_2}
C {lab_pin.sym} 1660 3230 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1660 3200 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 3200 0 0 {name=MP41 l=0.13u w=14.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 3230 0 1 {name=l321 lab=p2}
C {lab_pin.sym} 2020 3200 0 0 {name=l322 lab=w2_3}
C {lab_pin.sym} 2060 3170 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 2060 3200 0 1 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 3200 0 0 {name=MN41 l=0.13u w=7.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 3170 0 1 {name=l325 lab=p2}
C {lab_pin.sym} 2300 3200 0 0 {name=l326 lab=w2_3}
C {lab_pin.sym} 2340 3230 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 2340 3200 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 3200 0 0 {name=MP42 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 3230 0 1 {name=l329 lab=w2_h}
C {lab_pin.sym} 2700 3200 0 0 {name=l330 lab=w2_2}
C {lab_pin.sym} 2740 3170 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 2740 3200 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3200 0 0 {name=MN42 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 3170 0 1 {name=l333 lab=w2_h}
C {lab_pin.sym} 2980 3200 0 0 {name=l334 lab=w2_2}
C {lab_pin.sym} 3020 3230 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 3020 3200 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 3200 0 0 {name=MP43 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 3230 0 1 {name=l337 lab=ph2}
C {lab_pin.sym} 3380 3200 0 0 {name=l338 lab=w2_h}
C {lab_pin.sym} 3420 3170 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 3420 3200 0 1 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 3200 0 0 {name=MN43 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 3170 0 1 {name=l341 lab=ph2}
C {lab_pin.sym} 3660 3200 0 0 {name=l342 lab=w2_h}
C {lab_pin.sym} 3700 3230 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 3700 3200 0 1 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MP44 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3630 0 1 {name=l345 lab=w3_1}
C {lab_pin.sym} -20 3600 0 0 {name=l346 lab=w3}
C {lab_pin.sym} 20 3570 0 1 {name=l347 lab=vdd}
C {lab_pin.sym} 20 3600 0 1 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 3600 0 0 {name=MN44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 3570 0 1 {name=l349 lab=w3_1}
C {lab_pin.sym} 260 3600 0 0 {name=l350 lab=w3}
C {lab_pin.sym} 300 3630 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 300 3600 0 1 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 3600 0 0 {name=MP45 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 3630 0 1 {name=l353 lab=w3_2}
C {lab_pin.sym} 660 3600 0 0 {name=l354 lab=w3_1}
C {lab_pin.sym} 700 3570 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 700 3600 0 1 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3600 0 0 {name=MN45 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3570 0 1 {name=l357 lab=w3_2}
C {lab_pin.sym} 940 3600 0 0 {name=l358 lab=w3_1}
C {lab_pin.sym} 980 3630 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 980 3600 0 1 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 3600 0 0 {name=MP46 l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 3630 0 1 {name=l361 lab=w3_3}
C {lab_pin.sym} 1340 3600 0 0 {name=l362 lab=w3_2}
C {lab_pin.sym} 1380 3570 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 1380 3600 0 1 {name=l364 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 3600 0 0 {name=MN46 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 3570 0 1 {name=l365 lab=w3_3}
C {lab_pin.sym} 1620 3600 0 0 {name=l366 lab=w3_2}
C {lab_pin.sym} 1660 3630 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 1660 3600 0 1 {name=l368 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 3600 0 0 {name=MP47 l=0.13u w=14.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 3630 0 1 {name=l369 lab=p3}
C {lab_pin.sym} 2020 3600 0 0 {name=l370 lab=w3_3}
C {lab_pin.sym} 2060 3570 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 2060 3600 0 1 {name=l372 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 3600 0 0 {name=MN47 l=0.13u w=7.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 3570 0 1 {name=l373 lab=p3}
C {lab_pin.sym} 2300 3600 0 0 {name=l374 lab=w3_3}
C {lab_pin.sym} 2340 3630 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 2340 3600 0 1 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 3600 0 0 {name=MP48 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 3630 0 1 {name=l377 lab=w3_h}
C {lab_pin.sym} 2700 3600 0 0 {name=l378 lab=w3_2}
C {lab_pin.sym} 2740 3570 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 2740 3600 0 1 {name=l380 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3600 0 0 {name=MN48 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 3570 0 1 {name=l381 lab=w3_h}
C {lab_pin.sym} 2980 3600 0 0 {name=l382 lab=w3_2}
C {lab_pin.sym} 3020 3630 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 3020 3600 0 1 {name=l384 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 3600 0 0 {name=MP49 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 3630 0 1 {name=l385 lab=ph3}
C {lab_pin.sym} 3380 3600 0 0 {name=l386 lab=w3_h}
C {lab_pin.sym} 3420 3570 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 3420 3600 0 1 {name=l388 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 3600 0 0 {name=MN49 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 3570 0 1 {name=l389 lab=ph3}
C {lab_pin.sym} 3660 3600 0 0 {name=l390 lab=w3_h}
C {lab_pin.sym} 3700 3630 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 3700 3600 0 1 {name=l392 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=MP50 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4030 0 1 {name=l393 lab=w4_1}
C {lab_pin.sym} -20 4000 0 0 {name=l394 lab=w4}
C {lab_pin.sym} 20 3970 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 20 4000 0 1 {name=l396 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 4000 0 0 {name=MN50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 3970 0 1 {name=l397 lab=w4_1}
C {lab_pin.sym} 260 4000 0 0 {name=l398 lab=w4}
C {lab_pin.sym} 300 4030 0 1 {name=l399 lab=vss}
C {lab_pin.sym} 300 4000 0 1 {name=l400 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 4000 0 0 {name=MP51 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 4030 0 1 {name=l401 lab=w4_2}
C {lab_pin.sym} 660 4000 0 0 {name=l402 lab=w4_1}
C {lab_pin.sym} 700 3970 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 700 4000 0 1 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4000 0 0 {name=MN51 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3970 0 1 {name=l405 lab=w4_2}
C {lab_pin.sym} 940 4000 0 0 {name=l406 lab=w4_1}
C {lab_pin.sym} 980 4030 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 980 4000 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 4000 0 0 {name=MP52 l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 4030 0 1 {name=l409 lab=w4_3}
C {lab_pin.sym} 1340 4000 0 0 {name=l410 lab=w4_2}
C {lab_pin.sym} 1380 3970 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 1380 4000 0 1 {name=l412 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 4000 0 0 {name=MN52 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 3970 0 1 {name=l413 lab=w4_3}
C {lab_pin.sym} 1620 4000 0 0 {name=l414 lab=w4_2}
C {lab_pin.sym} 1660 4030 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 1660 4000 0 1 {name=l416 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 4000 0 0 {name=MP53 l=0.13u w=14.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 4030 0 1 {name=l417 lab=p4}
C {lab_pin.sym} 2020 4000 0 0 {name=l418 lab=w4_3}
C {lab_pin.sym} 2060 3970 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} 2060 4000 0 1 {name=l420 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 4000 0 0 {name=MN53 l=0.13u w=7.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 3970 0 1 {name=l421 lab=p4}
C {lab_pin.sym} 2300 4000 0 0 {name=l422 lab=w4_3}
C {lab_pin.sym} 2340 4030 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 2340 4000 0 1 {name=l424 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 4000 0 0 {name=MP54 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 4030 0 1 {name=l425 lab=w4_h}
C {lab_pin.sym} 2700 4000 0 0 {name=l426 lab=w4_2}
C {lab_pin.sym} 2740 3970 0 1 {name=l427 lab=vdd}
C {lab_pin.sym} 2740 4000 0 1 {name=l428 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 4000 0 0 {name=MN54 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 3970 0 1 {name=l429 lab=w4_h}
C {lab_pin.sym} 2980 4000 0 0 {name=l430 lab=w4_2}
C {lab_pin.sym} 3020 4030 0 1 {name=l431 lab=vss}
C {lab_pin.sym} 3020 4000 0 1 {name=l432 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 4000 0 0 {name=MP55 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 4030 0 1 {name=l433 lab=ph4}
C {lab_pin.sym} 3380 4000 0 0 {name=l434 lab=w4_h}
C {lab_pin.sym} 3420 3970 0 1 {name=l435 lab=vdd}
C {lab_pin.sym} 3420 4000 0 1 {name=l436 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 4000 0 0 {name=MN55 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3700 3970 0 1 {name=l437 lab=ph4}
C {lab_pin.sym} 3660 4000 0 0 {name=l438 lab=w4_h}
C {lab_pin.sym} 3700 4030 0 1 {name=l439 lab=vss}
C {lab_pin.sym} 3700 4000 0 1 {name=l440 lab=vss}
C {ipin.sym} -500 0 0 0 {name=p1 lab=clk}
C {opin.sym} -500 50 0 0 {name=p2 lab=p1}
C {opin.sym} -500 100 0 0 {name=p3 lab=p2}
C {opin.sym} -500 150 0 0 {name=p4 lab=p3}
C {opin.sym} -500 200 0 0 {name=p5 lab=p4}
C {opin.sym} -500 250 0 0 {name=p6 lab=ph1}
C {opin.sym} -500 300 0 0 {name=p7 lab=ph2}
C {opin.sym} -500 350 0 0 {name=p8 lab=ph3}
C {opin.sym} -500 400 0 0 {name=p9 lab=ph4}
C {iopin.sym} -500 450 0 0 {name=p10 lab=vdd}
C {iopin.sym} -500 500 0 0 {name=p11 lab=vss}
