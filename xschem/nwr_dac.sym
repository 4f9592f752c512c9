v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 300 {}
L 4 80 300 -80 300 {}
L 4 -80 300 -80 -20 {}
L 7 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
L 7 -100 20 -80 20 {}
T {vdd_bias} -75 14 0 0 0.15 0.15 {}
L 7 -100 40 -80 40 {}
T {vss} -75 34 0 0 0.15 0.15 {}
L 7 -100 60 -80 60 {}
T {vbp} -75 54 0 0 0.15 0.15 {}
L 7 -100 80 -80 80 {}
T {vbn} -75 74 0 0 0.15 0.15 {}
L 7 -100 100 -80 100 {}
T {vbpd} -75 94 0 0 0.15 0.15 {}
L 7 -100 120 -80 120 {}
T {bias5} -75 114 0 0 0.15 0.15 {}
L 7 -100 140 -80 140 {}
T {bias4} -75 134 0 0 0.15 0.15 {}
L 7 -100 160 -80 160 {}
T {bias3} -75 154 0 0 0.15 0.15 {}
L 7 -100 180 -80 180 {}
T {bias2} -75 174 0 0 0.15 0.15 {}
L 7 -100 200 -80 200 {}
T {bias1} -75 194 0 0 0.15 0.15 {}
L 7 -100 220 -80 220 {}
T {bias0} -75 214 0 0 0.15 0.15 {}
L 7 -100 240 -80 240 {}
T {steer} -75 234 0 0 0.15 0.15 {}
L 7 -100 260 -80 260 {}
T {snspd} -75 254 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vdd_bias dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=vbp dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=vbn dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=vbpd dir=inout}
B 5 -102.5 117.5 -97.5 122.5 {name=bias5 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=bias4 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=bias3 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=bias2 dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=bias1 dir=in}
B 5 -102.5 217.5 -97.5 222.5 {name=bias0 dir=in}
B 5 -102.5 237.5 -97.5 242.5 {name=steer dir=in}
B 5 -102.5 257.5 -97.5 262.5 {name=snspd dir=inout}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
