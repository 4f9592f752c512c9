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
L 4 60 -20 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -20 {}
L 7 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.15 0.15 {}
L 7 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
T {vbp} -55 34 0 0 0.15 0.15 {}
L 7 -80 60 -60 60 {}
T {vbpc} -55 54 0 0 0.15 0.15 {}
L 7 -80 80 -60 80 {}
T {vbnc} -55 74 0 0 0.15 0.15 {}
L 7 60 0 80 0 {}
T {snspd} 55 -6 0 1 0.15 0.15 {}
L 7 60 20 80 20 {}
T {vservo} 55 14 0 1 0.15 0.15 {}
L 7 60 40 80 40 {}
T {vset_amp} 55 34 0 1 0.15 0.15 {}
L 7 60 60 80 60 {}
T {vamp} 55 54 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vbp dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=vbpc dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=vbnc dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=snspd dir=in}
B 5 77.5 17.5 82.5 22.5 {name=vservo dir=in}
B 5 77.5 37.5 82.5 42.5 {name=vset_amp dir=in}
B 5 77.5 57.5 82.5 62.5 {name=vamp dir=out}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
