v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nwr_comp.sch   hysteretic threshold comparator} -400 -560 0 0 0.4 0.4 {}
T {Drawn cell: its wiring comes from the extracted layout; the top level adds only the routing between cells} -400 -500 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=vamp}
C {devices/ipin.sym} -600 -200 0 0 {name=p6 lab=vthr}
C {devices/opin.sym} -600 -160 0 0 {name=p7 lab=det}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=2u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {6 bias units, 6 uA tail; no cascode, which had 25 mV across it at ss} -60 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CT model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {0.6 pF holds the tail during the edge, so M1 current grows past the tail current} 540 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M1 l=0.4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short and weakly inverted for speed, 1.6 um2 for offset, about 9 fF at vamp} 840 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 30 0 0 {name=l11 lab=o}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 lab=vamp}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 920 0 0 0 {name=l14 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M2 l=0.4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to M1} 1140 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 lab=vthr}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror diode, strong inversion; 2 um^2 so that its mismatch stays below the pair's} -60 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l19 lab=b}
C {devices/lab_pin.sym} -20 300 0 0 {name=l20 lab=b}
C {devices/lab_pin.sym} 20 330 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror output, same unit as the diode} 240 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 270 0 0 {name=l23 lab=o}
C {devices/lab_pin.sym} 280 300 0 0 {name=l24 lab=b}
C {devices/lab_pin.sym} 320 330 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MH l=2u w=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.17 of a unit, about 9 mV hysteresis} 540 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 330 0 0 {name=l27 lab=s}
C {devices/lab_pin.sym} 580 300 0 0 {name=l28 lab=vbp}
C {devices/lab_pin.sym} 620 270 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 620 300 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hysteresis current to o while detecting} 840 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 330 0 0 {name=l31 lab=o}
C {devices/lab_pin.sym} 880 300 0 0 {name=l32 lab=n1}
C {devices/lab_pin.sym} 920 270 0 0 {name=l33 lab=s}
C {devices/lab_pin.sym} 920 300 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {hysteresis current to b while idle} 1140 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l35 lab=b}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l36 lab=det}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l37 lab=s}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M7 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low trip point, small gate on o} -60 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l39 lab=n1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l40 lab=o}
C {devices/lab_pin.sym} 20 630 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 uA load, flows only while detecting} 240 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 630 0 0 {name=l43 lab=n1}
C {devices/lab_pin.sym} 280 600 0 0 {name=l44 lab=vbp}
C {devices/lab_pin.sym} 320 570 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 320 600 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives latch set input} 540 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 570 0 0 {name=l47 lab=det}
C {devices/lab_pin.sym} 580 600 0 0 {name=l48 lab=n1}
C {devices/lab_pin.sym} 620 630 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives latch set input} 840 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 630 0 0 {name=l51 lab=det}
C {devices/lab_pin.sym} 880 600 0 0 {name=l52 lab=n1}
C {devices/lab_pin.sym} 920 570 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 920 600 0 0 {name=l54 lab=vdd}
