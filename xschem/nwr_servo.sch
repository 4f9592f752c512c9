v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nwr_servo   slow servo OTA with Miller bank} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=vamp}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=vset}
C {devices/ipin.sym} -400 -420 0 0 {name=p7 lab=miller1}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=miller0}
C {devices/opin.sym} -400 -360 0 0 {name=p9 lab=vservo}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=Rin0 w=0.5e-6 l=77.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vamp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=ri1}
T {input 1 Mohm in four segments, keeps rhigh capacitance off vamp} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=Rin1 w=0.5e-6 l=77.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=ri1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=ri2}
T {input 1 Mohm in four segments, keeps rhigh capacitance off vamp} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=Rin2 w=0.5e-6 l=77.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=ri2}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 lab=ri3}
T {input 1 Mohm in four segments, keeps rhigh capacitance off vamp} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=Rin3 w=0.5e-6 l=77.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l7 lab=ri3}
C {devices/lab_pin.sym} 900 30 0 0 {name=l8 lab=inp}
T {input 1 Mohm in four segments, keeps rhigh capacitance off vamp} 840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mtail l=20u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l12 lab=vdd}
T {long device on vbp: W/L of 1/50 of a unit, about 20 nA} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Ma l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l13 lab=da}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 20 370 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 20 400 0 0 {name=l16 lab=vdd}
T {pair in weak inversion, vamp side} -60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=Mb l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 0 {name=l17 lab=vservo}
C {devices/lab_pin.sym} 280 400 0 0 {name=l18 lab=vset}
C {devices/lab_pin.sym} 320 370 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 320 400 0 0 {name=l20 lab=vdd}
T {pair in weak inversion, vset side} 240 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Mc l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l21 lab=da}
C {devices/lab_pin.sym} 580 400 0 0 {name=l22 lab=da}
C {devices/lab_pin.sym} 620 430 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l24 lab=vss}
T {long mirror lifts da near vservo, small systematic offset} 540 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=Md l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l25 lab=vservo}
C {devices/lab_pin.sym} 880 400 0 0 {name=l26 lab=da}
C {devices/lab_pin.sym} 920 430 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 920 400 0 0 {name=l28 lab=vss}
T {mirror output} 840 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 400 0 0 {name=Rn0 w=0.5e-6 l=77.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l29 lab=vamp}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l30 lab=rn1}
T {nulling 1 Mohm in four segments: branch above 1 Mohm at 10 MHz} 1140 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 800 0 0 {name=Rn1 w=0.5e-6 l=77.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l31 lab=rn1}
C {devices/lab_pin.sym} 0 830 0 0 {name=l32 lab=rn2}
T {nulling 1 Mohm in four segments: branch above 1 Mohm at 10 MHz} -60 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 800 0 0 {name=Rn2 w=0.5e-6 l=77.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 770 0 0 {name=l33 lab=rn2}
C {devices/lab_pin.sym} 300 830 0 0 {name=l34 lab=rn3}
T {nulling 1 Mohm in four segments: branch above 1 Mohm at 10 MHz} 240 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 800 0 0 {name=Rn3 w=0.5e-6 l=77.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 770 0 0 {name=l35 lab=rn3}
C {devices/lab_pin.sym} 600 830 0 0 {name=l36 lab=mn}
T {nulling 1 Mohm in four segments: branch above 1 Mohm at 10 MHz} 540 860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 800 0 0 {name=C0 model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 0 {name=l37 lab=mn}
C {devices/lab_pin.sym} 900 830 0 0 {name=l38 lab=vservo}
T {0.5 pF unit, always on} 840 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=S1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l39 lab=mn}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l40 lab=miller0}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l41 lab=p0}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l42 lab=vss}
T {pass switch, far below 1 Mohm} 1140 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=T1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l43 lab=vservo}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l44 lab=n0}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l45 lab=p0}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l46 lab=vss}
T {ties an idle plate to vservo: no floating node, no charge} -60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=C1 model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l47 lab=p0}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l48 lab=vservo}
T {0.5 pF unit} 240 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=S2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l49 lab=mn}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l50 lab=miller1}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l51 lab=p1a}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l52 lab=vss}
T {pass switch, far below 1 Mohm} 540 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=T2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l53 lab=vservo}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l54 lab=n1}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l55 lab=p1a}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l56 lab=vss}
T {ties an idle plate to vservo: no floating node, no charge} 840 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C2 model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l57 lab=p1a}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l58 lab=vservo}
T {0.5 pF unit} 1140 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=S3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l59 lab=mn}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l60 lab=miller1}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l61 lab=p1b}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l62 lab=vss}
T {pass switch, far below 1 Mohm} -60 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=T3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l63 lab=vservo}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l64 lab=n1}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l65 lab=p1b}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l66 lab=vss}
T {ties an idle plate to vservo: no floating node, no charge} 240 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=C3 model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l67 lab=p1b}
C {devices/lab_pin.sym} 600 1630 0 0 {name=l68 lab=vservo}
T {0.5 pF unit} 540 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=Mp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l69 lab=n0}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l70 lab=miller0}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l72 lab=vdd}
T {code inverter} 840 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=Mn0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l73 lab=n0}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l74 lab=miller0}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l76 lab=vss}
T {code inverter} 1140 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=Mp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l77 lab=n1}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l78 lab=miller1}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l80 lab=vdd}
T {code inverter} -60 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2000 0 0 {name=Mn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1970 0 0 {name=l81 lab=n1}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l82 lab=miller1}
C {devices/lab_pin.sym} 320 2030 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l84 lab=vss}
T {code inverter} 240 2060 0 0 0.2 0.2 {}
T {Drawn cell: its wiring comes from the extracted layout; the top level adds only the routing between cells} -400 -300 0 0 0.25 0.25 {}
