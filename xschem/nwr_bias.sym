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
L 4 80 -20 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -20 {}
L 7 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
L 7 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
L 7 -100 40 -80 40 {}
T {iref} -75 34 0 0 0.15 0.15 {}
L 7 80 0 100 0 {}
T {vbp} 75 -6 0 1 0.15 0.15 {}
L 7 80 20 100 20 {}
T {vbpc} 75 14 0 1 0.15 0.15 {}
L 7 80 40 100 40 {}
T {vbn} 75 34 0 1 0.15 0.15 {}
L 7 80 60 100 60 {}
T {vbnc} 75 54 0 1 0.15 0.15 {}
L 7 80 80 100 80 {}
T {vset} 75 74 0 1 0.15 0.15 {}
L 7 80 100 100 100 {}
T {vset_amp} 75 94 0 1 0.15 0.15 {}
L 7 80 120 100 120 {}
T {vthr} 75 114 0 1 0.15 0.15 {}
L 7 80 140 100 140 {}
T {rdy} 75 134 0 1 0.15 0.15 {}
L 7 80 160 100 160 {}
T {vbpd} 75 154 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=iref dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vbp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vbpc dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vbn dir=out}
B 5 97.5 57.5 102.5 62.5 {name=vbnc dir=out}
B 5 97.5 77.5 102.5 82.5 {name=vset dir=out}
B 5 97.5 97.5 102.5 102.5 {name=vset_amp dir=out}
B 5 97.5 117.5 102.5 122.5 {name=vthr dir=out}
B 5 97.5 137.5 102.5 142.5 {name=rdy dir=out}
B 5 97.5 157.5 102.5 162.5 {name=vbpd dir=inout}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
