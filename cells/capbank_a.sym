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
L 4 -100 180 100 180 {}
L 4 -100 -20 -100 180 {}
L 4 100 -20 100 180 {}
B 5 117.5 -2.5 122.5 2.5 {name=xp dir=inout}
L 4 100 0 120 0 {}
T {xp} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=xn dir=inout}
L 4 100 20 120 20 {}
T {xn} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=yp dir=inout}
L 4 100 40 120 40 {}
T {yp} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=yn dir=inout}
L 4 100 60 120 60 {}
T {yn} 95 54 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=range dir=in}
L 4 -120 0 -100 0 {}
T {range} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=trim6 dir=in}
L 4 -120 20 -100 20 {}
T {trim6} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=trim5 dir=in}
L 4 -120 40 -100 40 {}
T {trim5} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=trim4 dir=in}
L 4 -120 60 -100 60 {}
T {trim4} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=trim3 dir=in}
L 4 -120 80 -100 80 {}
T {trim3} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=trim2 dir=in}
L 4 -120 100 -100 100 {}
T {trim2} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=trim1 dir=in}
L 4 -120 120 -100 120 {}
T {trim1} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=trim0 dir=in}
L 4 -120 140 -100 140 {}
T {trim0} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=vbn dir=in}
L 4 -120 160 -100 160 {}
T {vbn} -95 154 0 0 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=vdd dir=inout}
L 4 100 80 120 80 {}
T {vdd} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=vss dir=inout}
L 4 100 100 120 100 {}
T {vss} 95 94 0 1 0.2 0.2 {}
T {@symname} 0 -45 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -45 0 0 0.25 0.25 {}
