v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 240 {}
L 4 60 240 -60 240 {}
L 4 -60 240 -60 -20 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
T {vdd} -55 -6 0 0 0.15 0.15 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
T {vss} -55 14 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vbn dir=in}
T {vbn} -55 34 0 0 0.15 0.15 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=q dir=in}
T {q} -55 54 0 0 0.15 0.15 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=rdy dir=in}
T {rdy} -55 74 0 0 0.15 0.15 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=holdoff2 dir=in}
T {holdoff2} -55 94 0 0 0.15 0.15 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=holdoff1 dir=in}
T {holdoff1} -55 114 0 0 0.15 0.15 {}
L 7 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=holdoff0 dir=in}
T {holdoff0} -55 134 0 0 0.15 0.15 {}
L 7 80 160 60 160 {}
B 5 77.5 157.5 82.5 162.5 {name=rst dir=out}
T {rst} 15 154 0 0 0.15 0.15 {}
L 7 80 180 60 180 {}
B 5 77.5 177.5 82.5 182.5 {name=steer dir=out}
T {steer} 15 174 0 0 0.15 0.15 {}
L 7 80 200 60 200 {}
B 5 77.5 197.5 82.5 202.5 {name=blank dir=out}
T {blank} 15 194 0 0 0.15 0.15 {}
T {@symname} -40 -45 0 0 0.2 0.2 {}
T {@name} -40 -70 0 0 0.2 0.2 {}
