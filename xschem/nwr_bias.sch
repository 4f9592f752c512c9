v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nwr_bias   reference, bias lines, ladder, power-on hold} -400 -520 0 0 0.4 0.4 {}
T {Reference diode is a 2x2 composite of W=2u L=2u units (W/L of one unit, four times its area).} -400 -440 0 0 0.25 0.25 {}
T {Its cascode sits at vbpc exactly as in the DAC units, so the drain voltages match.} -400 -400 0 0 0.25 0.25 {}
T {Wire loads assumed: none of the sensitive nets (vamp, amplifier gate, snspd, q) is in this cell.} -400 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MR1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l1 lab=rmid}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 70 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=vdd}
T {reference unit, composite for matching} 60 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MR2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l5 lab=rdrain}
C {devices/lab_pin.sym} 380 100 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 420 70 0 0 {name=l7 lab=rmid}
C {devices/lab_pin.sym} 420 100 0 0 {name=l8 lab=vdd}
T {reference unit, composite for matching} 460 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MR3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 0 {name=l9 lab=rmid}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 820 70 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 100 0 0 {name=l12 lab=vdd}
T {reference unit, composite for matching} 860 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MR4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l13 lab=rdrain}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l15 lab=rmid}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l16 lab=vdd}
T {reference unit, composite for matching} 1260 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=MRC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l17 lab=iref}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l18 lab=vbpc}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l19 lab=rdrain}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l20 lab=vdd}
T {cascode of the bias convention} 1660 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MCL l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l23 lab=iref}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l24 lab=vss}
T {grounded gate, holds iref above about -0.4 V while vdd ramps} 2060 30 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RREF w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l25 lab=iref}
C {devices/lab_pin.sym} 0 430 0 0 {name=l26 lab=vbp}
T {about 2k, names vbp apart from iref} 60 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPN l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l27 lab=vbn}
C {devices/lab_pin.sym} 380 400 0 0 {name=l28 lab=vbp}
C {devices/lab_pin.sym} 420 370 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 420 400 0 0 {name=l30 lab=vdd}
T {0.5 uA feed} 460 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MND l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l31 lab=vbn}
C {devices/lab_pin.sym} 780 400 0 0 {name=l32 lab=vbn}
C {devices/lab_pin.sym} 820 430 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 820 400 0 0 {name=l34 lab=vss}
T {half current at double L, same density as a unit} 860 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNPC l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l35 lab=vbpc}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l36 lab=vbn}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l38 lab=vss}
T {0.25 uA feed} 1260 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MPC1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l39 lab=pcmid}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l40 lab=pcmid}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l42 lab=vdd}
T {unit density at 0.25 uA} 1660 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MPC2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l43 lab=vbpc}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l44 lab=vbpc}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l45 lab=pcmid}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l46 lab=vdd}
T {cascode density at 0.25 uA} 2060 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPNC l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 0 {name=l47 lab=vbnc}
C {devices/lab_pin.sym} -20 700 0 0 {name=l48 lab=vbp}
C {devices/lab_pin.sym} 20 670 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 700 0 0 {name=l50 lab=vdd}
T {0.25 uA feed} 60 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MNC2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l51 lab=vbnc}
C {devices/lab_pin.sym} 380 700 0 0 {name=l52 lab=vbnc}
C {devices/lab_pin.sym} 420 730 0 0 {name=l53 lab=ncmid}
C {devices/lab_pin.sym} 420 700 0 0 {name=l54 lab=vss}
T {cascode density at 0.25 uA} 460 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MNC1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l55 lab=ncmid}
C {devices/lab_pin.sym} 780 700 0 0 {name=l56 lab=ncmid}
C {devices/lab_pin.sym} 820 730 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 820 700 0 0 {name=l58 lab=vss}
T {unit density at 0.25 uA} 860 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=ML1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l59 lab=lsrc}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l60 lab=vbp}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l62 lab=vdd}
T {1 uA unit} 1260 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=ML2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l63 lab=lsrc}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l64 lab=vbp}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l66 lab=vdd}
T {1 uA unit} 1660 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 700 0 0 {name=MLC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l67 lab=vset}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l68 lab=vbpc}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l69 lab=lsrc}
C {devices/lab_pin.sym} 2020 700 0 0 {name=l70 lab=vdd}
T {cascode for 2 uA} 2060 630 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RL1 w=0.5e-6 l=68.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l71 lab=vset}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l72 lab=vthr}
T {70 mV step at 2 uA} 60 930 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RL2 w=0.5e-6 l=68.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 970 0 0 {name=l73 lab=vthr}
C {devices/lab_pin.sym} 400 1030 0 0 {name=l74 lab=l2}
T {35k segment} 460 930 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=RL3 w=0.5e-6 l=68.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 970 0 0 {name=l75 lab=l2}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l76 lab=l3}
T {35k segment} 860 930 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=RL4 w=0.5e-6 l=68.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l77 lab=l3}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l78 lab=l4}
T {35k segment} 1260 930 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1000 0 0 {name=RL5 w=0.5e-6 l=68.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 970 0 0 {name=l79 lab=l4}
C {devices/lab_pin.sym} 1600 1030 0 0 {name=l80 lab=vss}
T {35k segment} 1660 930 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 1000 0 0 {name=RA w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 970 0 0 {name=l81 lab=vset}
C {devices/lab_pin.sym} 2000 1030 0 0 {name=l82 lab=vset_amp}
T {about 5k, isolates vset from the amplifier} 2060 930 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CA model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l83 lab=vset_amp}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l84 lab=vss}
T {5.4 pF decoupling} 60 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=MT l=16u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l85 lab=tcap}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l86 lab=vbp}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l88 lab=vdd}
T {about 38 nA, a 1/26 copy of iref} 460 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1300 0 0 {name=CT model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1270 0 0 {name=l89 lab=tcap}
C {devices/lab_pin.sym} 800 1330 0 0 {name=l90 lab=vss}
T {timer capacitor} 860 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MT1P l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l91 lab=tb}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l92 lab=tcap}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l94 lab=vdd}
T {strong pull-up puts the trip point near 0.6 vdd} 1260 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MT1N l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 0 {name=l95 lab=tb}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l96 lab=tcap}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1620 1300 0 0 {name=l98 lab=vss}
T {long L limits crowbar on the slow ramp} 1660 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1300 0 0 {name=MTF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1330 0 0 {name=l99 lab=tcap}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l100 lab=tb}
C {devices/lab_pin.sym} 2020 1270 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2020 1300 0 0 {name=l102 lab=vdd}
T {positive feedback, snaps tcap to vdd} 2060 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MT2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l103 lab=rdy}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l104 lab=tb}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l106 lab=vdd}
T {drives 20 fF} 60 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MT2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l107 lab=rdy}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l108 lab=tb}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l110 lab=vss}
T {drives 20 fF} 460 1530 0 0 0.15 0.15 {}
C {devices/iopin.sym} -600 100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 140 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 180 0 0 {name=p3 lab=iref}
C {devices/opin.sym} -600 220 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -600 260 0 0 {name=p5 lab=vbpc}
C {devices/opin.sym} -600 300 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} -600 340 0 0 {name=p7 lab=vbnc}
C {devices/opin.sym} -600 380 0 0 {name=p8 lab=vset}
C {devices/opin.sym} -600 420 0 0 {name=p9 lab=vset_amp}
C {devices/opin.sym} -600 460 0 0 {name=p10 lab=vthr}
C {devices/opin.sym} -600 500 0 0 {name=p11 lab=rdy}
