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
L 4 80 -20 80 260 {}
L 4 80 260 -80 260 {}
L 4 -80 260 -80 -20 {}
L 7 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
L 7 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
L 7 -100 40 -80 40 {}
T {vbn} -75 34 0 0 0.15 0.15 {}
L 7 -100 60 -80 60 {}
T {q} -75 54 0 0 0.15 0.15 {}
L 7 -100 80 -80 80 {}
T {quench6} -75 74 0 0 0.15 0.15 {}
L 7 -100 100 -80 100 {}
T {quench5} -75 94 0 0 0.15 0.15 {}
L 7 -100 120 -80 120 {}
T {quench4} -75 114 0 0 0.15 0.15 {}
L 7 -100 140 -80 140 {}
T {quench3} -75 134 0 0 0.15 0.15 {}
L 7 -100 160 -80 160 {}
T {quench2} -75 154 0 0 0.15 0.15 {}
L 7 -100 180 -80 180 {}
T {quench1} -75 174 0 0 0.15 0.15 {}
L 7 -100 200 -80 200 {}
T {quench0} -75 194 0 0 0.15 0.15 {}
L 7 -100 220 -80 220 {}
T {snspd} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vbn dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=q dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=quench6 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=quench5 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=quench4 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=quench3 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=quench2 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=quench1 dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=quench0 dir=in}
B 5 -102.5 217.5 -97.5 222.5 {name=snspd dir=inout}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
