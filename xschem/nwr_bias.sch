v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
nwr_bias.sch   reference, bias lines, ladder and power-on hold
------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
T {Reference diode is a 2x2 composite of W=2u L=2u units (W/L of one unit, four times its area).} -400 -440 0 0 0.25 0.25 {}
T {Its cascode sits at vbpc exactly as in the DAC units, so the drain voltages match.} -400 -400 0 0 0.25 0.25 {}
T {The other lines use series stacks of the same units, so every stack sits at the density of one unit.} -400 -360 0 0 0.25 0.25 {}
T {The timer is held empty while iref sits below about 0.4 V, as it does while the supply is too low to carry the reference.} -400 -320 0 0 0.25 0.25 {}
T {A slow supply ramp therefore does not use up the hold time.} -400 -280 0 0 0.25 0.25 {}
T {Wire loads assumed: none of the sensitive nets (vamp, amplifier gate, snspd, q) is in this cell.} -400 -240 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPN1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l27 lab=pn1}
C {devices/lab_pin.sym} 380 400 0 0 {name=l28 lab=vbp}
C {devices/lab_pin.sym} 420 370 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 420 400 0 0 {name=l30 lab=vdd}
T {0.5 uA feed, two units in series} 460 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPN2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 0 {name=l31 lab=vbn}
C {devices/lab_pin.sym} 780 400 0 0 {name=l32 lab=vbp}
C {devices/lab_pin.sym} 820 370 0 0 {name=l33 lab=pn1}
C {devices/lab_pin.sym} 820 400 0 0 {name=l34 lab=vdd}
T {0.5 uA feed, no cascode, so vbn never waits for vbpc} 860 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MND1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l35 lab=nd1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l36 lab=vbn}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l38 lab=vss}
T {diode, two units in series at half current} 1260 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MND2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l39 lab=vbn}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l41 lab=nd1}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l42 lab=vss}
T {diode, two units in series at half current} 1660 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNP1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l43 lab=np1}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l44 lab=vbn}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l46 lab=vss}
T {0.25 uA feed, four units in series} 2060 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MNP2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l47 lab=np2}
C {devices/lab_pin.sym} -20 700 0 0 {name=l48 lab=vbn}
C {devices/lab_pin.sym} 20 730 0 0 {name=l49 lab=np1}
C {devices/lab_pin.sym} 20 700 0 0 {name=l50 lab=vss}
T {0.25 uA feed, four units in series} 60 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MNP3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l51 lab=np3}
C {devices/lab_pin.sym} 380 700 0 0 {name=l52 lab=vbn}
C {devices/lab_pin.sym} 420 730 0 0 {name=l53 lab=np2}
C {devices/lab_pin.sym} 420 700 0 0 {name=l54 lab=vss}
T {0.25 uA feed, four units in series} 460 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MNP4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l55 lab=vbpc}
C {devices/lab_pin.sym} 780 700 0 0 {name=l56 lab=vbn}
C {devices/lab_pin.sym} 820 730 0 0 {name=l57 lab=np3}
C {devices/lab_pin.sym} 820 700 0 0 {name=l58 lab=vss}
T {0.25 uA feed, four units in series} 860 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=MPU1 l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l59 lab=vbpc}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l60 lab=vbpc}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l62 lab=vdd}
T {vbpc diode, 0.25 uA at W/L 1/67, puts the amplifier load 140 mV and its cascode 240 mV above saturation at ss} 1260 630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MPB1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l91 lab=pb1}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l92 lab=vbp}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l94 lab=vdd}
T {0.25 uA feed, four units in series} 2060 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPB2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l95 lab=pb2}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l96 lab=vbp}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l97 lab=pb1}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l98 lab=vdd}
T {0.25 uA feed, four units in series} 60 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=MPB3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l99 lab=pb3}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l100 lab=vbp}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l101 lab=pb2}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l102 lab=vdd}
T {0.25 uA feed, four units in series} 460 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=MPB4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1330 0 0 {name=l103 lab=vbnc}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l104 lab=vbp}
C {devices/lab_pin.sym} 820 1270 0 0 {name=l105 lab=pb3}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l106 lab=vdd}
T {0.25 uA feed, four units in series} 860 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MNU1 l=12u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l107 lab=vbnc}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l108 lab=vbnc}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l109 lab=nus}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l110 lab=vss}
T {vbnc diode at the current density of the amplifier cascode, so vbnc sits one cascode VGS above nus} 1260 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=ML1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l139 lab=lsrc}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l140 lab=vbp}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l142 lab=vdd}
T {1 uA unit} 2060 1530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1900 0 0 {name=MLC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l147 lab=vset}
C {devices/lab_pin.sym} 380 1900 0 0 {name=l148 lab=vbpc}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l149 lab=lsrc}
C {devices/lab_pin.sym} 420 1900 0 0 {name=l150 lab=vdd}
T {cascode of the 1 uA unit} 460 1830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 1900 0 0 {name=RL1 w=0.5e-6 l=137.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1870 0 0 {name=l151 lab=vset}
C {devices/lab_pin.sym} 800 1930 0 0 {name=l152 lab=vthr}
T {70 mV step at 1 uA} 860 1830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 1900 0 0 {name=RL2 w=0.5e-6 l=137.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1870 0 0 {name=l153 lab=vthr}
C {devices/lab_pin.sym} 1200 1930 0 0 {name=l154 lab=l2}
T {71k segment} 1260 1830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1900 0 0 {name=RL3 w=0.5e-6 l=137.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 1870 0 0 {name=l155 lab=l2}
C {devices/lab_pin.sym} 1600 1930 0 0 {name=l156 lab=l3}
T {71k segment} 1660 1830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 1900 0 0 {name=RL4 w=0.5e-6 l=137.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 1870 0 0 {name=l157 lab=l3}
C {devices/lab_pin.sym} 2000 1930 0 0 {name=l158 lab=l4}
T {71k segment} 2060 1830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=RL5 w=0.5e-6 l=137.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l159 lab=l4}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l160 lab=vss}
T {71k segment} 60 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 2200 0 0 {name=CA model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2170 0 0 {name=l163 lab=vset_amp}
C {devices/lab_pin.sym} 800 2230 0 0 {name=l164 lab=vss}
T {5.4 pF decoupling} 860 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=MTS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2230 0 0 {name=l165 lab=tsrc}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l166 lab=treset}
C {devices/lab_pin.sym} 1220 2170 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l168 lab=vdd}
T {cuts the charging path during reset} 1260 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2200 0 0 {name=MT l=16u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2230 0 0 {name=l169 lab=tcap}
C {devices/lab_pin.sym} 1580 2200 0 0 {name=l170 lab=vbp}
C {devices/lab_pin.sym} 1620 2170 0 0 {name=l171 lab=tsrc}
C {devices/lab_pin.sym} 1620 2200 0 0 {name=l172 lab=vdd}
T {about 38 nA, a 1/26 copy of iref} 1660 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2200 0 0 {name=CT model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2170 0 0 {name=l173 lab=tcap}
C {devices/lab_pin.sym} 2000 2230 0 0 {name=l174 lab=vss}
T {timer capacitor} 2060 2130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=MRP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l175 lab=treset}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l176 lab=iref}
C {devices/lab_pin.sym} 20 2470 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 20 2500 0 0 {name=l178 lab=vdd}
T {weak pull-up, a few nA once iref is up} 60 2430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2500 0 0 {name=MRN l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2470 0 0 {name=l179 lab=treset}
C {devices/lab_pin.sym} 380 2500 0 0 {name=l180 lab=iref}
C {devices/lab_pin.sym} 420 2530 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 420 2500 0 0 {name=l182 lab=vss}
T {trips near iref = 0.4 V, 0.1 V under its lowest level} 460 2430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2500 0 0 {name=MRS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2470 0 0 {name=l183 lab=tcap}
C {devices/lab_pin.sym} 780 2500 0 0 {name=l184 lab=treset}
C {devices/lab_pin.sym} 820 2530 0 0 {name=l185 lab=vss}
C {devices/lab_pin.sym} 820 2500 0 0 {name=l186 lab=vss}
T {holds the timer empty while iref is pulled low} 860 2430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2500 0 0 {name=MT1P l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2530 0 0 {name=l187 lab=tb}
C {devices/lab_pin.sym} 1180 2500 0 0 {name=l188 lab=tcap}
C {devices/lab_pin.sym} 1220 2470 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1220 2500 0 0 {name=l190 lab=vdd}
T {strong pull-up puts the trip point near 0.6 vdd} 1260 2430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2500 0 0 {name=MT1N l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2470 0 0 {name=l191 lab=tb}
C {devices/lab_pin.sym} 1580 2500 0 0 {name=l192 lab=tcap}
C {devices/lab_pin.sym} 1620 2530 0 0 {name=l193 lab=vss}
C {devices/lab_pin.sym} 1620 2500 0 0 {name=l194 lab=vss}
T {long L limits crowbar on the slow ramp} 1660 2430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2500 0 0 {name=MTF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2530 0 0 {name=l195 lab=tcap}
C {devices/lab_pin.sym} 1980 2500 0 0 {name=l196 lab=tb}
C {devices/lab_pin.sym} 2020 2470 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 2020 2500 0 0 {name=l198 lab=vdd}
T {positive feedback, snaps tcap to vdd} 2060 2430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MT2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l199 lab=rdy}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l200 lab=tb}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l202 lab=vdd}
T {drives 20 fF} 60 2730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2800 0 0 {name=MT2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2770 0 0 {name=l203 lab=rdy}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l204 lab=tb}
C {devices/lab_pin.sym} 420 2830 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 420 2800 0 0 {name=l206 lab=vss}
T {drives 20 fF} 460 2730 0 0 0.15 0.15 {}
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
C {devices/iopin.sym} -600 540 0 0 {name=p12 lab=vbpd}
T {vset_amp has its own 1 uA branch into ten ladder segments, so it sits at vset by ratio. Tying it to vset let vamp drag vset up at power-up, where the servo pair lost its tail at ss.} 0 3200 0 0 0.2 0.2 {}
T {vset_amp branch} 0 3300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3500 0 0 {name=MLA l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3530 0 0 {name=l901 lab=lsa}
C {devices/lab_pin.sym} -20 3500 0 0 {name=l902 lab=vbp}
C {devices/lab_pin.sym} 20 3470 0 0 {name=l903 lab=vdd}
C {devices/lab_pin.sym} 20 3500 0 0 {name=l904 lab=vdd}
T {1 uA unit} 60 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3500 0 0 {name=MLAC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3530 0 0 {name=l905 lab=vset_amp}
C {devices/lab_pin.sym} 380 3500 0 0 {name=l906 lab=vbpc}
C {devices/lab_pin.sym} 420 3470 0 0 {name=l907 lab=lsa}
C {devices/lab_pin.sym} 420 3500 0 0 {name=l908 lab=vdd}
T {cascode of the 1 uA unit} 460 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 3500 0 0 {name=RA1 w=0.5e-6 l=68.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 3470 0 0 {name=l909 lab=vset_amp}
C {devices/lab_pin.sym} 800 3530 0 0 {name=l910 lab=la1}
T {35k segment, half a ladder segment at twice its current} 860 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 3500 0 0 {name=RA2 w=0.5e-6 l=68.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 3470 0 0 {name=l911 lab=la1}
C {devices/lab_pin.sym} 1200 3530 0 0 {name=l912 lab=la2}
T {35k segment} 1260 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 3500 0 0 {name=RA3 w=0.5e-6 l=68.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 3470 0 0 {name=l913 lab=la2}
C {devices/lab_pin.sym} 1600 3530 0 0 {name=l914 lab=la3}
T {35k segment} 1660 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 3500 0 0 {name=RA4 w=0.5e-6 l=68.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 3470 0 0 {name=l915 lab=la3}
C {devices/lab_pin.sym} 2000 3530 0 0 {name=l916 lab=la4}
T {35k segment} 2060 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 3500 0 0 {name=RA5 w=0.5e-6 l=68.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 3470 0 0 {name=l917 lab=la4}
C {devices/lab_pin.sym} 2400 3530 0 0 {name=l918 lab=la5}
T {35k segment} 2460 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 3800 0 0 {name=RA6 w=0.5e-6 l=68.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 3770 0 0 {name=l919 lab=la5}
C {devices/lab_pin.sym} 800 3830 0 0 {name=l920 lab=la6}
T {35k segment} 860 3730 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 3800 0 0 {name=RA7 w=0.5e-6 l=68.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 3770 0 0 {name=l921 lab=la6}
C {devices/lab_pin.sym} 1200 3830 0 0 {name=l922 lab=la7}
T {35k segment} 1260 3730 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 3800 0 0 {name=RA8 w=0.5e-6 l=68.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 3770 0 0 {name=l923 lab=la7}
C {devices/lab_pin.sym} 1600 3830 0 0 {name=l924 lab=la8}
T {35k segment} 1660 3730 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 3800 0 0 {name=RA9 w=0.5e-6 l=68.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 3770 0 0 {name=l925 lab=la8}
C {devices/lab_pin.sym} 2000 3830 0 0 {name=l926 lab=la9}
T {35k segment} 2060 3730 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 3800 0 0 {name=RA10 w=0.5e-6 l=68.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 3770 0 0 {name=l927 lab=la9}
C {devices/lab_pin.sym} 2400 3830 0 0 {name=l928 lab=vss}
T {35k segment} 2460 3730 0 0 0.15 0.15 {}
T {vbnc level shift and quiet lines} 0 4000 0 0 0.25 0.25 {}
T {nus is 0.25 uA into 700 kohm of rppd, about 0.17 V, which puts the amplifier's M1 and cascode each 70 mV to 90 mV above saturation at ss. rppd keeps the step within 10% over temperature, where rhigh would move it by half.} 0 4050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4200 0 0 {name=RNU1 w=0.5e-6 l=335e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 4170 0 0 {name=l1002 lab=nus}
C {devices/lab_pin.sym} 0 4230 0 0 {name=l1003 lab=nu1}
T {174k segment} 60 4130 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 4200 0 0 {name=RNU2 w=0.5e-6 l=335e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 4170 0 0 {name=l1004 lab=nu1}
C {devices/lab_pin.sym} 400 4230 0 0 {name=l1005 lab=nu2}
T {174k segment} 460 4130 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 4200 0 0 {name=RNU3 w=0.5e-6 l=335e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 4170 0 0 {name=l1006 lab=nu2}
C {devices/lab_pin.sym} 800 4230 0 0 {name=l1007 lab=nu3}
T {174k segment} 860 4130 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 4200 0 0 {name=RNU4 w=0.5e-6 l=335e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 4170 0 0 {name=l1008 lab=nu3}
C {devices/lab_pin.sym} 1200 4230 0 0 {name=l1009 lab=vss}
T {174k segment} 1260 4130 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 4200 0 0 {name=CNU model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 4170 0 0 {name=l1020 lab=vbnc}
C {devices/lab_pin.sym} 1600 4230 0 0 {name=l1021 lab=vss}
T {1.35 pF, shorts the diode and rppd noise that reached vamp through the cascode} 1660 4130 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 4200 0 0 {name=CTH model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 4170 0 0 {name=l1022 lab=vthr}
C {devices/lab_pin.sym} 2000 4230 0 0 {name=l1023 lab=vss}
T {1.35 pF on the threshold tap: ladder noise and comparator kickback} 2060 4130 0 0 0.15 0.15 {}
T {DAC reference line} 0 4400 0 0 0.25 0.25 {}
T {A 0.5 uA copy of iref is sunk out of vbpd, the DAC's own reference diode on vdd_bias. The PMOS feed copies the reference diode's composite, the NMOS diode and mirror are long 2x2 composites, and both sit under cascodes at vbnc, so their drains see the same voltage whatever vdd_bias does.} 0 4450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 4600 0 0 {name=MPDC l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 4630 0 0 {name=l_MPDC_d lab=vbnd}
C {devices/lab_pin.sym} 1580 4600 0 0 {name=l_MPDC_g lab=vbpc}
C {devices/lab_pin.sym} 1620 4570 0 0 {name=l_MPDC_s lab=dd}
C {devices/lab_pin.sym} 1620 4600 0 0 {name=l_MPDC_b lab=vdd}
T {cascode, as the reference diode has} 1660 4530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4900 0 0 {name=MND3 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4870 0 0 {name=l_MND3_d lab=ndc}
C {devices/lab_pin.sym} -20 4900 0 0 {name=l_MND3_g lab=vbnd}
C {devices/lab_pin.sym} 20 4930 0 0 {name=l_MND3_s lab=nm}
C {devices/lab_pin.sym} 20 4900 0 0 {name=l_MND3_b lab=vss}
T {diode, 2x2 composite of 2u/16u, strongly inverted, 128 um2 for matching} 60 4830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4900 0 0 {name=MND4 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 4870 0 0 {name=l_MND4_d lab=nm}
C {devices/lab_pin.sym} 380 4900 0 0 {name=l_MND4_g lab=vbnd}
C {devices/lab_pin.sym} 420 4930 0 0 {name=l_MND4_s lab=vss}
C {devices/lab_pin.sym} 420 4900 0 0 {name=l_MND4_b lab=vss}
T {diode, 2x2 composite of 2u/16u, strongly inverted, 128 um2 for matching} 460 4830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4900 0 0 {name=MND5 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 4870 0 0 {name=l_MND5_d lab=ndc}
C {devices/lab_pin.sym} 780 4900 0 0 {name=l_MND5_g lab=vbnd}
C {devices/lab_pin.sym} 820 4930 0 0 {name=l_MND5_s lab=nm}
C {devices/lab_pin.sym} 820 4900 0 0 {name=l_MND5_b lab=vss}
T {diode, 2x2 composite of 2u/16u, strongly inverted, 128 um2 for matching} 860 4830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4900 0 0 {name=MND6 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 4870 0 0 {name=l_MND6_d lab=nm}
C {devices/lab_pin.sym} 1180 4900 0 0 {name=l_MND6_g lab=vbnd}
C {devices/lab_pin.sym} 1220 4930 0 0 {name=l_MND6_s lab=vss}
C {devices/lab_pin.sym} 1220 4900 0 0 {name=l_MND6_b lab=vss}
T {diode, 2x2 composite of 2u/16u, strongly inverted, 128 um2 for matching} 1260 4830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5200 0 0 {name=MNDC l=6u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5170 0 0 {name=l_MNDC_d lab=vbnd}
C {devices/lab_pin.sym} -20 5200 0 0 {name=l_MNDC_g lab=vbnc}
C {devices/lab_pin.sym} 20 5230 0 0 {name=l_MNDC_s lab=ndc}
C {devices/lab_pin.sym} 20 5200 0 0 {name=l_MNDC_b lab=vss}
T {diode cascode, wide so that the composite below keeps 0.25 V} 60 5130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5200 0 0 {name=MNMC l=6u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 5170 0 0 {name=l_MNMC_d lab=vbpd}
C {devices/lab_pin.sym} 380 5200 0 0 {name=l_MNMC_g lab=vbnc}
C {devices/lab_pin.sym} 420 5230 0 0 {name=l_MNMC_s lab=nmc}
C {devices/lab_pin.sym} 420 5200 0 0 {name=l_MNMC_b lab=vss}
T {mirror cascode} 460 5130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 5200 0 0 {name=MNM1 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 5170 0 0 {name=l_MNM1_d lab=nmc}
C {devices/lab_pin.sym} 780 5200 0 0 {name=l_MNM1_g lab=vbnd}
C {devices/lab_pin.sym} 820 5230 0 0 {name=l_MNM1_s lab=mm}
C {devices/lab_pin.sym} 820 5200 0 0 {name=l_MNM1_b lab=vss}
T {0.5 uA mirror, same composite as the diode} 860 5130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5200 0 0 {name=MNM2 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 5170 0 0 {name=l_MNM2_d lab=mm}
C {devices/lab_pin.sym} 1180 5200 0 0 {name=l_MNM2_g lab=vbnd}
C {devices/lab_pin.sym} 1220 5230 0 0 {name=l_MNM2_s lab=vss}
C {devices/lab_pin.sym} 1220 5200 0 0 {name=l_MNM2_b lab=vss}
T {0.5 uA mirror, same composite as the diode} 1260 5130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 5200 0 0 {name=MNM3 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 5170 0 0 {name=l_MNM3_d lab=nmc}
C {devices/lab_pin.sym} 1580 5200 0 0 {name=l_MNM3_g lab=vbnd}
C {devices/lab_pin.sym} 1620 5230 0 0 {name=l_MNM3_s lab=mm}
C {devices/lab_pin.sym} 1620 5200 0 0 {name=l_MNM3_b lab=vss}
T {0.5 uA mirror, same composite as the diode} 1660 5130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 5200 0 0 {name=MNM4 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 5170 0 0 {name=l_MNM4_d lab=mm}
C {devices/lab_pin.sym} 1980 5200 0 0 {name=l_MNM4_g lab=vbnd}
C {devices/lab_pin.sym} 2020 5230 0 0 {name=l_MNM4_s lab=vss}
C {devices/lab_pin.sym} 2020 5200 0 0 {name=l_MNM4_b lab=vss}
T {0.5 uA mirror, same composite as the diode} 2060 5130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5500 0 0 {name=MPD1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5530 0 0 {name=l_MPD1_d lab=mpd1}
C {devices/lab_pin.sym} -20 5500 0 0 {name=l_MPD1_g lab=vbp}
C {devices/lab_pin.sym} 20 5470 0 0 {name=l_MPD1_s lab=vdd}
C {devices/lab_pin.sym} 20 5500 0 0 {name=l_MPD1_b lab=vdd}
T {copy of the reference unit, two stacks of four for 0.5 uA} 60 5430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 5500 0 0 {name=MPD2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 5530 0 0 {name=l_MPD2_d lab=mpd2}
C {devices/lab_pin.sym} 380 5500 0 0 {name=l_MPD2_g lab=vbp}
C {devices/lab_pin.sym} 420 5470 0 0 {name=l_MPD2_s lab=mpd1}
C {devices/lab_pin.sym} 420 5500 0 0 {name=l_MPD2_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 5500 0 0 {name=MPD3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 5530 0 0 {name=l_MPD3_d lab=mpd3}
C {devices/lab_pin.sym} 780 5500 0 0 {name=l_MPD3_g lab=vbp}
C {devices/lab_pin.sym} 820 5470 0 0 {name=l_MPD3_s lab=mpd2}
C {devices/lab_pin.sym} 820 5500 0 0 {name=l_MPD3_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 5500 0 0 {name=MPD4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 5530 0 0 {name=l_MPD4_d lab=dd}
C {devices/lab_pin.sym} 1180 5500 0 0 {name=l_MPD4_g lab=vbp}
C {devices/lab_pin.sym} 1220 5470 0 0 {name=l_MPD4_s lab=mpd3}
C {devices/lab_pin.sym} 1220 5500 0 0 {name=l_MPD4_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5800 0 0 {name=MPD5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5830 0 0 {name=l_MPD5_d lab=mpd1}
C {devices/lab_pin.sym} -20 5800 0 0 {name=l_MPD5_g lab=vbp}
C {devices/lab_pin.sym} 20 5770 0 0 {name=l_MPD5_s lab=vdd}
C {devices/lab_pin.sym} 20 5800 0 0 {name=l_MPD5_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 5800 0 0 {name=MPD6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 5830 0 0 {name=l_MPD6_d lab=mpd2}
C {devices/lab_pin.sym} 380 5800 0 0 {name=l_MPD6_g lab=vbp}
C {devices/lab_pin.sym} 420 5770 0 0 {name=l_MPD6_s lab=mpd1}
C {devices/lab_pin.sym} 420 5800 0 0 {name=l_MPD6_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 5800 0 0 {name=MPD7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 5830 0 0 {name=l_MPD7_d lab=mpd3}
C {devices/lab_pin.sym} 780 5800 0 0 {name=l_MPD7_g lab=vbp}
C {devices/lab_pin.sym} 820 5770 0 0 {name=l_MPD7_s lab=mpd2}
C {devices/lab_pin.sym} 820 5800 0 0 {name=l_MPD7_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 5800 0 0 {name=MPD8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 5830 0 0 {name=l_MPD8_d lab=dd}
C {devices/lab_pin.sym} 1180 5800 0 0 {name=l_MPD8_g lab=vbp}
C {devices/lab_pin.sym} 1220 5770 0 0 {name=l_MPD8_s lab=mpd3}
C {devices/lab_pin.sym} 1220 5800 0 0 {name=l_MPD8_b lab=vdd}
