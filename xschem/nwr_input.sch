v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
nwr_input.sch   nanowire load and staged quench switch
------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
T {Bit 4 follows quench4 while q is high and is also the damper. It closes at every release through RCL4 and opens last, after the hold.} -400 -440 0 0 0.25 0.25 {}
T {The switch has no dummies. Its opening charge is drawn slowly from the wire and returns through the damper, which never pushes the wire above its bias.} -400 -400 0 0 0.25 0.25 {}
T {Wire loads assumed: snspd 20 fF (switch, load and routing), q 10 fF.} -400 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=RLOAD w=1e-6 l=13.45e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l1 lab=snspd}
C {devices/lab_pin.sym} 0 130 0 0 {name=l2 lab=vss}
T {20 kohm load} 60 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MHIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l3 lab=qb}
C {devices/lab_pin.sym} 380 100 0 0 {name=l4 lab=q}
C {devices/lab_pin.sym} 420 70 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 420 100 0 0 {name=l6 lab=vdd}
T {fast inverter} 460 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MHIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l7 lab=qb}
C {devices/lab_pin.sym} 780 100 0 0 {name=l8 lab=q}
C {devices/lab_pin.sym} 820 130 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 820 100 0 0 {name=l10 lab=vss}
T {fast inverter} 860 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MHSP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l11 lab=hy}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l12 lab=qb}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l14 lab=vdd}
T {fast reset of the hold} 1260 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MHSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l15 lab=hy}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l16 lab=qb}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l17 lab=hys}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l18 lab=vss}
T {switch of the starved fall} 1660 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MHSS l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l19 lab=hys}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l20 lab=vbn}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l22 lab=vss}
T {2 uA starving sets the hold time} 2060 30 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CH model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l23 lab=hy}
C {devices/lab_pin.sym} 0 430 0 0 {name=l24 lab=vss}
T {hold capacitor} 60 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MHBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l25 lab=hyb}
C {devices/lab_pin.sym} 380 400 0 0 {name=l26 lab=hy}
C {devices/lab_pin.sym} 420 370 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 420 400 0 0 {name=l28 lab=vdd}
T {squares the ramp} 460 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MHBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l29 lab=hyb}
C {devices/lab_pin.sym} 780 400 0 0 {name=l30 lab=hy}
C {devices/lab_pin.sym} 820 430 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l32 lab=vss}
T {squares the ramp} 860 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MHDP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l33 lab=hold}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l34 lab=hyb}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l36 lab=vdd}
T {buffer} 1260 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MHDN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l37 lab=hold}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l38 lab=hyb}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l40 lab=vss}
T {buffer} 1660 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MSLP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l41 lab=qs}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l42 lab=qb}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l44 lab=vdd}
T {closing edge passes at once} 2060 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MSLN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l45 lab=qs}
C {devices/lab_pin.sym} -20 700 0 0 {name=l46 lab=qb}
C {devices/lab_pin.sym} 20 730 0 0 {name=l47 lab=sls}
C {devices/lab_pin.sym} 20 700 0 0 {name=l48 lab=vss}
T {switch of the starved release} 60 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MSLS l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l49 lab=sls}
C {devices/lab_pin.sym} 380 700 0 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 420 730 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 420 700 0 0 {name=l52 lab=vss}
T {8 uA starving, holds the selected bits until the damper is in} 460 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MG6PA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 730 0 0 {name=l53 lab=n6}
C {devices/lab_pin.sym} 780 700 0 0 {name=l54 lab=qs}
C {devices/lab_pin.sym} 820 670 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 820 700 0 0 {name=l56 lab=vdd}
T {NAND} 860 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=MG6PB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l57 lab=n6}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l58 lab=quench6}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l60 lab=vdd}
T {NAND} 1260 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MG6NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l61 lab=n6}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l62 lab=qs}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l63 lab=a6}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l64 lab=vss}
T {NAND, qs at the output side} 1660 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=MG6NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l65 lab=a6}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l66 lab=quench6}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2020 700 0 0 {name=l68 lab=vss}
T {NAND} 2060 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MD6P l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l69 lab=g6}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l70 lab=n6}
C {devices/lab_pin.sym} 20 970 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l72 lab=vdd}
T {fast closing edge} 60 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MD6N l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l73 lab=g6}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l74 lab=n6}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l75 lab=s6}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l76 lab=vss}
T {switch of the starved opening edge} 460 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MD6S l=2u w=13u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l77 lab=s6}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l78 lab=vbn}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l80 lab=vss}
T {13 uA starving, about 2 ns opening edge} 860 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MQ6 l=0.22u w=9.6u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l81 lab=snspd}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l82 lab=g6}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l84 lab=vss}
T {64 units of W=0.15u L=0.22u, about 5 kohm each} 1260 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MG5PA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l85 lab=n5}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l86 lab=qs}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l88 lab=vdd}
T {NAND} 1660 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MG5PB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l89 lab=n5}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l90 lab=quench5}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l92 lab=vdd}
T {NAND} 2060 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MG5NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l93 lab=n5}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l94 lab=qs}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l95 lab=a5}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l96 lab=vss}
T {NAND, qs at the output side} 60 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MG5NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l97 lab=a5}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l98 lab=quench5}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l100 lab=vss}
T {NAND} 460 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=MD5P l=0.13u w=3.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l101 lab=g5}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l102 lab=n5}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l104 lab=vdd}
T {fast closing edge} 860 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MD5N l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l105 lab=g5}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l106 lab=n5}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l107 lab=s5}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l108 lab=vss}
T {switch of the starved opening edge} 1260 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MD5S l=2u w=7u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 0 {name=l109 lab=s5}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l110 lab=vbn}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1620 1300 0 0 {name=l112 lab=vss}
T {7 uA starving, about 2 ns opening edge} 1660 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=MQ5 l=0.22u w=4.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1270 0 0 {name=l113 lab=snspd}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l114 lab=g5}
C {devices/lab_pin.sym} 2020 1330 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2020 1300 0 0 {name=l116 lab=vss}
T {32 units of W=0.15u L=0.22u, about 5 kohm each} 2060 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MG4PA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l117 lab=n4}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l118 lab=qs}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l120 lab=vdd}
T {NAND} 60 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MG4PB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l121 lab=n4}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l122 lab=quench4}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l124 lab=vdd}
T {NAND} 460 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MG4NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l125 lab=n4}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l126 lab=qs}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l127 lab=a4}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l128 lab=vss}
T {NAND, qs at the output side} 860 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MG4NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l129 lab=a4}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l130 lab=quench4}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l132 lab=vss}
T {NAND} 1260 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MR4PA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l133 lab=m4}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l134 lab=hold}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l136 lab=vdd}
T {NAND, release window} 1660 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=MR4PB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l137 lab=m4}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l138 lab=qb}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l140 lab=vdd}
T {NAND, release window} 2060 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=MR4NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l141 lab=m4}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l142 lab=qb}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l143 lab=r4}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l144 lab=vss}
T {NAND, qb at the output side} 60 1830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1900 0 0 {name=MR4NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l145 lab=r4}
C {devices/lab_pin.sym} 380 1900 0 0 {name=l146 lab=hold}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 420 1900 0 0 {name=l148 lab=vss}
T {NAND} 460 1830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1900 0 0 {name=MD4P l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1930 0 0 {name=l149 lab=g4}
C {devices/lab_pin.sym} 780 1900 0 0 {name=l150 lab=n4}
C {devices/lab_pin.sym} 820 1870 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 820 1900 0 0 {name=l152 lab=vdd}
T {fast closing edge with q} 860 1830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1900 0 0 {name=MD4R l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l153 lab=c4}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l154 lab=m4}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l156 lab=vdd}
T {slow closing edge at release} 1260 1830 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1600 1900 0 0 {name=RCL4 w=0.5e-6 l=40e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 1870 0 0 {name=l157 lab=c4}
C {devices/lab_pin.sym} 1600 1930 0 0 {name=l158 lab=g4}
T {about 40 kohm, closes the damper in about 1 ns} 1660 1830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1900 0 0 {name=MD4N l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1870 0 0 {name=l159 lab=g4}
C {devices/lab_pin.sym} 1980 1900 0 0 {name=l160 lab=n4}
C {devices/lab_pin.sym} 2020 1930 0 0 {name=l161 lab=t4}
C {devices/lab_pin.sym} 2020 1900 0 0 {name=l162 lab=vss}
T {opening edge, after q} 2060 1830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MD4M l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l163 lab=t4}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l164 lab=m4}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l165 lab=s4}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l166 lab=vss}
T {opening edge, after the hold} 60 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MD4S l=2u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2170 0 0 {name=l167 lab=s4}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l168 lab=vbn}
C {devices/lab_pin.sym} 420 2230 0 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 420 2200 0 0 {name=l170 lab=vss}
T {5 uA starving, about 2 ns opening edge} 460 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2200 0 0 {name=MQ4 l=0.22u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2170 0 0 {name=l171 lab=snspd}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l172 lab=g4}
C {devices/lab_pin.sym} 820 2230 0 0 {name=l173 lab=vss}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l174 lab=vss}
T {16 units of W=0.15u L=0.22u, about 5 kohm each} 860 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=MG3PA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2230 0 0 {name=l175 lab=n3}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l176 lab=qs}
C {devices/lab_pin.sym} 1220 2170 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l178 lab=vdd}
T {NAND} 1260 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2200 0 0 {name=MG3PB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2230 0 0 {name=l179 lab=n3}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l180 lab=quench3}
C {devices/lab_pin.sym} 1620 2170 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1620 2200 0 0 {name=l182 lab=vdd}
T {NAND} 1660 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2200 0 0 {name=MG3NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2170 0 0 {name=l183 lab=n3}
C {devices/lab_pin.sym} 1980 2200 0 0 {name=l184 lab=qs}
C {devices/lab_pin.sym} 2020 2230 0 0 {name=l185 lab=a3}
C {devices/lab_pin.sym} 2020 2200 0 0 {name=l186 lab=vss}
T {NAND, qs at the output side} 2060 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=MG3NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l187 lab=a3}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l188 lab=quench3}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l189 lab=vss}
C {devices/lab_pin.sym} 20 2500 0 0 {name=l190 lab=vss}
T {NAND} 60 2430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2500 0 0 {name=MD3P l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2530 0 0 {name=l191 lab=g3}
C {devices/lab_pin.sym} 380 2500 0 0 {name=l192 lab=n3}
C {devices/lab_pin.sym} 420 2470 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 420 2500 0 0 {name=l194 lab=vdd}
T {fast closing edge} 460 2430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2500 0 0 {name=MD3N l=0.13u w=0.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2470 0 0 {name=l195 lab=g3}
C {devices/lab_pin.sym} 780 2500 0 0 {name=l196 lab=n3}
C {devices/lab_pin.sym} 820 2530 0 0 {name=l197 lab=s3}
C {devices/lab_pin.sym} 820 2500 0 0 {name=l198 lab=vss}
T {switch of the starved opening edge} 860 2430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2500 0 0 {name=MD3S l=2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2470 0 0 {name=l199 lab=s3}
C {devices/lab_pin.sym} 1180 2500 0 0 {name=l200 lab=vbn}
C {devices/lab_pin.sym} 1220 2530 0 0 {name=l201 lab=vss}
C {devices/lab_pin.sym} 1220 2500 0 0 {name=l202 lab=vss}
T {3 uA starving, about 2 ns opening edge} 1260 2430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2500 0 0 {name=MQ3 l=0.22u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2470 0 0 {name=l203 lab=snspd}
C {devices/lab_pin.sym} 1580 2500 0 0 {name=l204 lab=g3}
C {devices/lab_pin.sym} 1620 2530 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 1620 2500 0 0 {name=l206 lab=vss}
T {8 units of W=0.15u L=0.22u, about 5 kohm each} 1660 2430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2500 0 0 {name=MG2PA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2530 0 0 {name=l207 lab=n2}
C {devices/lab_pin.sym} 1980 2500 0 0 {name=l208 lab=qs}
C {devices/lab_pin.sym} 2020 2470 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 2020 2500 0 0 {name=l210 lab=vdd}
T {NAND} 2060 2430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MG2PB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l211 lab=n2}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l212 lab=quench2}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l214 lab=vdd}
T {NAND} 60 2730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2800 0 0 {name=MG2NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2770 0 0 {name=l215 lab=n2}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l216 lab=qs}
C {devices/lab_pin.sym} 420 2830 0 0 {name=l217 lab=a2}
C {devices/lab_pin.sym} 420 2800 0 0 {name=l218 lab=vss}
T {NAND, qs at the output side} 460 2730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2800 0 0 {name=MG2NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2770 0 0 {name=l219 lab=a2}
C {devices/lab_pin.sym} 780 2800 0 0 {name=l220 lab=quench2}
C {devices/lab_pin.sym} 820 2830 0 0 {name=l221 lab=vss}
C {devices/lab_pin.sym} 820 2800 0 0 {name=l222 lab=vss}
T {NAND} 860 2730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2800 0 0 {name=MD2P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2830 0 0 {name=l223 lab=g2}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l224 lab=n2}
C {devices/lab_pin.sym} 1220 2770 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 1220 2800 0 0 {name=l226 lab=vdd}
T {fast closing edge} 1260 2730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2800 0 0 {name=MD2N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2770 0 0 {name=l227 lab=g2}
C {devices/lab_pin.sym} 1580 2800 0 0 {name=l228 lab=n2}
C {devices/lab_pin.sym} 1620 2830 0 0 {name=l229 lab=s2}
C {devices/lab_pin.sym} 1620 2800 0 0 {name=l230 lab=vss}
T {switch of the starved opening edge} 1660 2730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2800 0 0 {name=MD2S l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2770 0 0 {name=l231 lab=s2}
C {devices/lab_pin.sym} 1980 2800 0 0 {name=l232 lab=vbn}
C {devices/lab_pin.sym} 2020 2830 0 0 {name=l233 lab=vss}
C {devices/lab_pin.sym} 2020 2800 0 0 {name=l234 lab=vss}
T {1 uA starving, about 2 ns opening edge} 2060 2730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3100 0 0 {name=MQ2 l=0.22u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3070 0 0 {name=l235 lab=snspd}
C {devices/lab_pin.sym} -20 3100 0 0 {name=l236 lab=g2}
C {devices/lab_pin.sym} 20 3130 0 0 {name=l237 lab=vss}
C {devices/lab_pin.sym} 20 3100 0 0 {name=l238 lab=vss}
T {4 units of W=0.15u L=0.22u, about 5 kohm each} 60 3030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3100 0 0 {name=MG1PA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3130 0 0 {name=l239 lab=n1}
C {devices/lab_pin.sym} 380 3100 0 0 {name=l240 lab=qs}
C {devices/lab_pin.sym} 420 3070 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 420 3100 0 0 {name=l242 lab=vdd}
T {NAND} 460 3030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3100 0 0 {name=MG1PB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3130 0 0 {name=l243 lab=n1}
C {devices/lab_pin.sym} 780 3100 0 0 {name=l244 lab=quench1}
C {devices/lab_pin.sym} 820 3070 0 0 {name=l245 lab=vdd}
C {devices/lab_pin.sym} 820 3100 0 0 {name=l246 lab=vdd}
T {NAND} 860 3030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3100 0 0 {name=MG1NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3070 0 0 {name=l247 lab=n1}
C {devices/lab_pin.sym} 1180 3100 0 0 {name=l248 lab=qs}
C {devices/lab_pin.sym} 1220 3130 0 0 {name=l249 lab=a1}
C {devices/lab_pin.sym} 1220 3100 0 0 {name=l250 lab=vss}
T {NAND, qs at the output side} 1260 3030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3100 0 0 {name=MG1NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3070 0 0 {name=l251 lab=a1}
C {devices/lab_pin.sym} 1580 3100 0 0 {name=l252 lab=quench1}
C {devices/lab_pin.sym} 1620 3130 0 0 {name=l253 lab=vss}
C {devices/lab_pin.sym} 1620 3100 0 0 {name=l254 lab=vss}
T {NAND} 1660 3030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3100 0 0 {name=MD1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3130 0 0 {name=l255 lab=g1}
C {devices/lab_pin.sym} 1980 3100 0 0 {name=l256 lab=n1}
C {devices/lab_pin.sym} 2020 3070 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 2020 3100 0 0 {name=l258 lab=vdd}
T {fast closing edge} 2060 3030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MD1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3370 0 0 {name=l259 lab=g1}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l260 lab=n1}
C {devices/lab_pin.sym} 20 3430 0 0 {name=l261 lab=s1}
C {devices/lab_pin.sym} 20 3400 0 0 {name=l262 lab=vss}
T {switch of the starved opening edge} 60 3330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3400 0 0 {name=MD1S l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3370 0 0 {name=l263 lab=s1}
C {devices/lab_pin.sym} 380 3400 0 0 {name=l264 lab=vbn}
C {devices/lab_pin.sym} 420 3430 0 0 {name=l265 lab=vss}
C {devices/lab_pin.sym} 420 3400 0 0 {name=l266 lab=vss}
T {1 uA starving, about 2 ns opening edge} 460 3330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3400 0 0 {name=MQ1 l=0.22u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3370 0 0 {name=l267 lab=snspd}
C {devices/lab_pin.sym} 780 3400 0 0 {name=l268 lab=g1}
C {devices/lab_pin.sym} 820 3430 0 0 {name=l269 lab=vss}
C {devices/lab_pin.sym} 820 3400 0 0 {name=l270 lab=vss}
T {2 units of W=0.15u L=0.22u, about 5 kohm each} 860 3330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3400 0 0 {name=MG0PA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3430 0 0 {name=l271 lab=n0}
C {devices/lab_pin.sym} 1180 3400 0 0 {name=l272 lab=qs}
C {devices/lab_pin.sym} 1220 3370 0 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 1220 3400 0 0 {name=l274 lab=vdd}
T {NAND} 1260 3330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3400 0 0 {name=MG0PB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3430 0 0 {name=l275 lab=n0}
C {devices/lab_pin.sym} 1580 3400 0 0 {name=l276 lab=quench0}
C {devices/lab_pin.sym} 1620 3370 0 0 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 1620 3400 0 0 {name=l278 lab=vdd}
T {NAND} 1660 3330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3400 0 0 {name=MG0NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 3370 0 0 {name=l279 lab=n0}
C {devices/lab_pin.sym} 1980 3400 0 0 {name=l280 lab=qs}
C {devices/lab_pin.sym} 2020 3430 0 0 {name=l281 lab=a0}
C {devices/lab_pin.sym} 2020 3400 0 0 {name=l282 lab=vss}
T {NAND, qs at the output side} 2060 3330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3700 0 0 {name=MG0NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3670 0 0 {name=l283 lab=a0}
C {devices/lab_pin.sym} -20 3700 0 0 {name=l284 lab=quench0}
C {devices/lab_pin.sym} 20 3730 0 0 {name=l285 lab=vss}
C {devices/lab_pin.sym} 20 3700 0 0 {name=l286 lab=vss}
T {NAND} 60 3630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3700 0 0 {name=MD0P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3730 0 0 {name=l287 lab=g0}
C {devices/lab_pin.sym} 380 3700 0 0 {name=l288 lab=n0}
C {devices/lab_pin.sym} 420 3670 0 0 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 420 3700 0 0 {name=l290 lab=vdd}
T {fast closing edge} 460 3630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3700 0 0 {name=MD0N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3670 0 0 {name=l291 lab=g0}
C {devices/lab_pin.sym} 780 3700 0 0 {name=l292 lab=n0}
C {devices/lab_pin.sym} 820 3730 0 0 {name=l293 lab=s0}
C {devices/lab_pin.sym} 820 3700 0 0 {name=l294 lab=vss}
T {switch of the starved opening edge} 860 3630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3700 0 0 {name=MD0S l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3670 0 0 {name=l295 lab=s0}
C {devices/lab_pin.sym} 1180 3700 0 0 {name=l296 lab=vbn}
C {devices/lab_pin.sym} 1220 3730 0 0 {name=l297 lab=vss}
C {devices/lab_pin.sym} 1220 3700 0 0 {name=l298 lab=vss}
T {1 uA starving, about 2 ns opening edge} 1260 3630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3700 0 0 {name=MQ0 l=0.22u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 3670 0 0 {name=l299 lab=snspd}
C {devices/lab_pin.sym} 1580 3700 0 0 {name=l300 lab=g0}
C {devices/lab_pin.sym} 1620 3730 0 0 {name=l301 lab=vss}
C {devices/lab_pin.sym} 1620 3700 0 0 {name=l302 lab=vss}
T {1 units of W=0.15u L=0.22u, about 5 kohm each} 1660 3630 0 0 0.15 0.15 {}
C {devices/iopin.sym} -600 100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 140 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 180 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -600 220 0 0 {name=p4 lab=q}
C {devices/ipin.sym} -600 260 0 0 {name=p5 lab=quench6}
C {devices/ipin.sym} -600 300 0 0 {name=p6 lab=quench5}
C {devices/ipin.sym} -600 340 0 0 {name=p7 lab=quench4}
C {devices/ipin.sym} -600 380 0 0 {name=p8 lab=quench3}
C {devices/ipin.sym} -600 420 0 0 {name=p9 lab=quench2}
C {devices/ipin.sym} -600 460 0 0 {name=p10 lab=quench1}
C {devices/ipin.sym} -600 500 0 0 {name=p11 lab=quench0}
C {devices/iopin.sym} -600 540 0 0 {name=p12 lab=snspd}
