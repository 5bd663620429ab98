v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 260 {}
T {ctle} -20 -40 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=inp dir=inout}
L 4 -100 40 -80 40 {}
T {inp} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=inn dir=inout}
L 4 -100 60 -80 60 {}
T {inn} -75 54 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=outp dir=inout}
L 4 80 0 100 0 {}
T {outp} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=inout}
L 4 80 20 100 20 {}
T {outn} 75 14 0 1 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=iref dir=inout}
L 4 -100 80 -80 80 {}
T {iref} -75 74 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=pk0 dir=inout}
L 4 80 40 100 40 {}
T {pk0} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=pk1 dir=inout}
L 4 80 60 100 60 {}
T {pk1} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=pk2 dir=inout}
L 4 80 80 100 80 {}
T {pk2} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=g0 dir=inout}
L 4 80 100 100 100 {}
T {g0} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=g1 dir=inout}
L 4 80 120 100 120 {}
T {g1} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=g2 dir=inout}
L 4 80 140 100 140 {}
T {g2} 75 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=os0 dir=inout}
L 4 80 160 100 160 {}
T {os0} 75 154 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=os1 dir=inout}
L 4 80 180 100 180 {}
T {os1} 75 174 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=os2 dir=inout}
L 4 80 200 100 200 {}
T {os2} 75 194 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=os3 dir=inout}
L 4 80 220 100 220 {}
T {os3} 75 214 0 1 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=os4 dir=inout}
L 4 80 240 100 240 {}
T {os4} 75 234 0 1 0.15 0.15 {}
