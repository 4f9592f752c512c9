v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nwr_latch.sch   reset-dominant SR latch and buffers} -400 -560 0 0 0.4 0.4 {}
T {Estimated wire loads, added at the top level: q 20 fF, count 10 fF} -400 -500 0 0 0.25 0.25 {}
T {Set is det and not blank; reset is rst or not rdy and dominates} -400 -470 0 0 0.25 0.25 {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -320 0 0 {name=p3 lab=det}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=blank}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=rst}
C {devices/ipin.sym} -600 -200 0 0 {name=p6 lab=rdy}
C {devices/opin.sym} -600 -160 0 0 {name=p7 lab=q}
C {devices/opin.sym} -600 -120 0 0 {name=p8 lab=count}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input inverter} -60 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=blankb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=blank}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter} 240 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=blankb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=blank}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input inverter} 540 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=rdyb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=rdy}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input inverter} 840 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=rdyb}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=rdy}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set stack, 2x for series pair} 1140 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=qb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=det}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=s1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set stack, 2x for series pair} 1440 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=s1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=blankb}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold} -60 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=qb}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=qi}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {set side pull-up} 240 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 330 0 0 {name=l29 lab=s2}
C {devices/lab_pin.sym} 280 300 0 0 {name=l30 lab=det}
C {devices/lab_pin.sym} 320 270 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 320 300 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {set side pull-up} 540 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 330 0 0 {name=l33 lab=s2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l34 lab=blankb}
C {devices/lab_pin.sym} 620 270 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 620 300 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {set side pull-up} 840 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 330 0 0 {name=l37 lab=qb}
C {devices/lab_pin.sym} 880 300 0 0 {name=l38 lab=qi}
C {devices/lab_pin.sym} 920 270 0 0 {name=l39 lab=s2}
C {devices/lab_pin.sym} 920 300 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MN6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset, dominant} 1140 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l41 lab=qi}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l42 lab=rst}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset, dominant} 1440 370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l45 lab=qi}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l46 lab=rdyb}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {set path} -60 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 lab=qi}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=qb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3-stack pull-up} 240 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 630 0 0 {name=l53 lab=r1}
C {devices/lab_pin.sym} 280 600 0 0 {name=l54 lab=rst}
C {devices/lab_pin.sym} 320 570 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 320 600 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3-stack pull-up} 540 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 630 0 0 {name=l57 lab=r2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l58 lab=rdyb}
C {devices/lab_pin.sym} 620 570 0 0 {name=l59 lab=r1}
C {devices/lab_pin.sym} 620 600 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {set input next to output, fastest} 840 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 630 0 0 {name=l61 lab=qi}
C {devices/lab_pin.sym} 880 600 0 0 {name=l62 lab=qb}
C {devices/lab_pin.sym} 920 570 0 0 {name=l63 lab=r2}
C {devices/lab_pin.sym} 920 600 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {predriver} 1140 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l65 lab=qn}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l66 lab=qi}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MP9 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {predriver} 1440 670 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l69 lab=qn}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l70 lab=qi}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MN10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {100 fF quench driver load} -60 970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l73 lab=q}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 lab=qn}
C {devices/lab_pin.sym} 20 930 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MP10 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {rise under 0.3 ns into 100 fF} 240 970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 930 0 0 {name=l77 lab=q}
C {devices/lab_pin.sym} 280 900 0 0 {name=l78 lab=qn}
C {devices/lab_pin.sym} 320 870 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 320 900 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {50 fF count load} 540 970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 870 0 0 {name=l81 lab=count}
C {devices/lab_pin.sym} 580 900 0 0 {name=l82 lab=qn}
C {devices/lab_pin.sym} 620 930 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 620 900 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MP11 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {50 fF count load} 840 970 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 930 0 0 {name=l85 lab=count}
C {devices/lab_pin.sym} 880 900 0 0 {name=l86 lab=qn}
C {devices/lab_pin.sym} 920 870 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 920 900 0 0 {name=l88 lab=vdd}
