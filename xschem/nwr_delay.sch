v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nwr_delay.sch   hold-off, steering and blanking timers} -400 -560 0 0 0.4 0.4 {}
T {Timers discharge their capacitor with bias units to about half supply, so the delay scales as C vdd / I} -400 -500 0 0 0.25 0.25 {}
T {Estimated wire loads, added at the top level: q 20 fF, steer 20 fF, blank 5 fF} -400 -470 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=q}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=rdy}
C {devices/ipin.sym} -600 -200 0 0 {name=p6 lab=holdoff2}
C {devices/ipin.sym} -600 -160 0 0 {name=p7 lab=holdoff1}
C {devices/ipin.sym} -600 -120 0 0 {name=p8 lab=holdoff0}
C {devices/opin.sym} -600 -80 0 0 {name=p9 lab=rst}
C {devices/opin.sym} -600 -40 0 0 {name=p10 lab=steer}
C {devices/opin.sym} -600 0 0 0 {name=p11 lab=blank}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {local inverse of q} -60 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=qb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=q}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {local inverse of q} 240 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=qb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=q}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge within 1 ns} 540 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=q}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start switch} 840 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=q}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=hm}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 bias unit, always on} 1140 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=hm}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 bias unit, holdoff0} 1440 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=h1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN5 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 bias units, holdoff1} -60 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=h2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN6 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 bias units, holdoff2} 240 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 270 0 0 {name=l29 lab=h4}
C {devices/lab_pin.sym} 280 300 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 320 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code switch} 540 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l33 lab=hm}
C {devices/lab_pin.sym} 580 300 0 0 {name=l34 lab=holdoff0}
C {devices/lab_pin.sym} 620 330 0 0 {name=l35 lab=h1}
C {devices/lab_pin.sym} 620 300 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code switch} 840 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 270 0 0 {name=l37 lab=hm}
C {devices/lab_pin.sym} 880 300 0 0 {name=l38 lab=holdoff1}
C {devices/lab_pin.sym} 920 330 0 0 {name=l39 lab=h2}
C {devices/lab_pin.sym} 920 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {code switch} 1140 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l41 lab=hm}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l42 lab=holdoff2}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l43 lab=h4}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MCX l=2u w=4.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS gate capacitor in its own well at x, 20 ns at 3 units. Its oxide and threshold move against the trip point at sf and fs, where an NMOS capacitor moved with it.} 1440 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l45 lab=x}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l195 lab=x}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l196 lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN10 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long, threshold near half supply} -60 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l47 lab=x1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l48 lab=x}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP10 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long, threshold near half supply} 240 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 630 0 0 {name=l51 lab=x1}
C {devices/lab_pin.sym} 280 600 0 0 {name=l52 lab=x}
C {devices/lab_pin.sym} 320 570 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 320 600 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MN11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {edge restore} 540 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 570 0 0 {name=l55 lab=x2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l56 lab=x1}
C {devices/lab_pin.sym} 620 630 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MP11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {edge restore} 840 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 630 0 0 {name=l59 lab=x2}
C {devices/lab_pin.sym} 880 600 0 0 {name=l60 lab=x1}
C {devices/lab_pin.sym} 920 570 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 920 600 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives latch reset} 1140 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l63 lab=rst}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l64 lab=x2}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MP12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives latch reset} 1440 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l67 lab=rst}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l68 lab=x2}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge} -60 970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 930 0 0 {name=l71 lab=y}
C {devices/lab_pin.sym} -20 900 0 0 {name=l72 lab=q}
C {devices/lab_pin.sym} 20 870 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 20 900 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MN13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start switch} 240 970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 870 0 0 {name=l75 lab=y}
C {devices/lab_pin.sym} 280 900 0 0 {name=l76 lab=q}
C {devices/lab_pin.sym} 320 930 0 0 {name=l77 lab=sm}
C {devices/lab_pin.sym} 320 900 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MN14 l=2u w=10u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 bias units, 4 ns window} 540 970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 870 0 0 {name=l79 lab=sm}
C {devices/lab_pin.sym} 580 900 0 0 {name=l80 lab=vbn}
C {devices/lab_pin.sym} 620 930 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 620 900 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=CY model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
T {smallest cmim} 840 970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 870 0 0 {name=l83 lab=y}
C {devices/lab_pin.sym} 900 930 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MN15 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {threshold near half supply} 1140 970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l85 lab=y1}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l86 lab=y}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MP15 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {threshold near half supply} 1440 970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l89 lab=y1}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l90 lab=y}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {edge restore} -60 1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l93 lab=yh}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l94 lab=y1}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MP16 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {edge restore} 240 1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l97 lab=yh}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l98 lab=y1}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MN17 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nand of q and window} 540 1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l101 lab=n1}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l102 lab=q}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l103 lab=s3}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MN18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nand of q and window} 840 1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l105 lab=s3}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l106 lab=yh}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MP17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nand of q and window} 1140 1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l109 lab=n1}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l110 lab=q}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MP18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {nand of q and window} 1440 1270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l113 lab=n1}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l114 lab=yh}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steer driver} -60 1570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l117 lab=steer}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l118 lab=n1}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l119 lab=s4}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=MN20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steer driver} 240 1570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l121 lab=s4}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l122 lab=rdy}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MP19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer driver} 540 1570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l125 lab=steer}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l126 lab=n1}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=MP20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {high while not ready} 840 1570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l129 lab=steer}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l130 lab=rdy}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MP21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {charged while q is high} 1140 1570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l133 lab=z}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l134 lab=qb}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MN21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start switch} 1440 1570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l137 lab=z}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l138 lab=qb}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l139 lab=zm}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN22 l=2u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {6 bias units, 8 ns} -60 1870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l141 lab=zm}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l142 lab=vbn}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1800 0 0 {name=CZ model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
T {smallest cmim} 240 1870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 1770 0 0 {name=l145 lab=z}
C {devices/lab_pin.sym} 300 1830 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MN23 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {threshold near half supply} 540 1870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l147 lab=z1}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l148 lab=z}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=MP23 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {threshold near half supply} 840 1870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l151 lab=z1}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l152 lab=z}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MN24 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {edge restore} 1140 1870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l155 lab=z2}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l156 lab=z1}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=MP24 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {edge restore} 1440 1870 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=l159 lab=z2}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l160 lab=z1}
C {devices/lab_pin.sym} 1520 1770 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MN25 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {edge restore} -60 2170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l163 lab=zl}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l164 lab=z2}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2100 0 0 {name=MP25 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {edge restore} 240 2170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 2130 0 0 {name=l167 lab=zl}
C {devices/lab_pin.sym} 280 2100 0 0 {name=l168 lab=z2}
C {devices/lab_pin.sym} 320 2070 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 320 2100 0 0 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MN26 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nand3 blank driver} 540 2170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l171 lab=blank}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l172 lab=qb}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l173 lab=s5}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2100 0 0 {name=MN27 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nand3 blank driver} 840 2170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 2070 0 0 {name=l175 lab=s5}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l176 lab=zl}
C {devices/lab_pin.sym} 920 2130 0 0 {name=l177 lab=s6}
C {devices/lab_pin.sym} 920 2100 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MN28 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nand3 blank driver} 1140 2170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l179 lab=s6}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l180 lab=rdy}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2100 0 0 {name=MP26 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {high with q} 1440 2170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 2130 0 0 {name=l183 lab=blank}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l184 lab=qb}
C {devices/lab_pin.sym} 1520 2070 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1520 2100 0 0 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MP27 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {high during blanking} -60 2470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l187 lab=blank}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l188 lab=zl}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=MP28 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {high while not ready} 240 2470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 2430 0 0 {name=l191 lab=blank}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l192 lab=rdy}
C {devices/lab_pin.sym} 320 2370 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 320 2400 0 0 {name=l194 lab=vdd}
