v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nwr_amp   cascoded common-source pulse amplifier} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=vbpc}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=vbnc}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=snspd}
C {devices/ipin.sym} -400 -420 0 0 {name=p7 lab=vservo}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=vset_amp}
C {devices/opin.sym} -400 -360 0 0 {name=p9 lab=vamp}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cc model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=snspd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=gate}
T {1 pF coupling, 25 times Cgs of M1 so the gate keeps 95% of the pulse} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=Rhi w=0.5e-6 l=77.15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=vservo}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=gate}
T {250 kohm: gate pole near 640 kHz with Cc; 500 kohm let the drawn servo's parasitics on vservo lift the local loop's Q above 1} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1 l=0.25u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 lab=nd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=gate}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {wide for gm at 18 uA; slope at the crossing 0.11 V/ns at ff and 85 C} 540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l9 lab=vamp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 lab=vbnc}
C {devices/lab_pin.sym} 920 30 0 0 {name=l11 lab=nd}
C {devices/lab_pin.sym} 920 0 0 0 {name=l12 lab=vss}
T {cascode kept narrow: its drain is part of the 40 fF at vamp} 840 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3 l=2u w=30u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=pd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {15 bias units, 15 uA; 25 uA gave no less jitter and 8 uW more} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M4 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l17 lab=vamp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=vbpc}
C {devices/lab_pin.sym} 20 370 0 0 {name=l19 lab=pd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l20 lab=vdd}
T {cascode kept narrow for vamp capacitance} -60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 400 0 0 {name=Ro w=0.5e-6 l=10.15e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l21 lab=vamp}
C {devices/lab_pin.sym} 300 430 0 0 {name=l22 lab=vset_amp}
T {33 kohm: gain near 20 dB, pole above 100 MHz, local Q below 0.8; 66 kohm carried too much node noise to vamp at ss} 240 460 0 0 0.2 0.2 {}
T {Drawn cell: its wiring comes from the extracted layout; the top level adds only the routing between cells} -400 -300 0 0 0.25 0.25 {}
