v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 160 100 160 {}
L 4 -100 -20 -100 160 {}
L 4 100 -20 100 160 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=iref dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=enable dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=vcm dir=out}
B 5 117.5 17.5 122.5 22.5 {name=vbn dir=out}
B 5 117.5 37.5 122.5 42.5 {name=vbnc dir=out}
B 5 117.5 57.5 122.5 62.5 {name=vbp dir=out}
B 5 117.5 77.5 122.5 82.5 {name=vbpc dir=out}
B 5 117.5 137.5 122.5 142.5 {name=vbbc dir=out}
B 5 117.5 97.5 122.5 102.5 {name=vdd dir=inout}
B 5 117.5 117.5 122.5 122.5 {name=vss dir=inout}
L 4 -120 0 -100 0 {}
T {iref} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {enable} -95 14 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
T {vcm} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {vbn} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
T {vbnc} 95 34 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
T {vbp} 95 54 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
T {vbpc} 95 74 0 1 0.2 0.2 {}
L 4 100 100 120 100 {}
T {vdd} 95 94 0 1 0.2 0.2 {}
L 4 100 120 120 120 {}
T {vss} 95 114 0 1 0.2 0.2 {}
L 4 100 140 120 140 {}
T {vbbc} 95 134 0 1 0.2 0.2 {}
T {@symname} 0 -45 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -45 0 0 0.25 0.25 {}
