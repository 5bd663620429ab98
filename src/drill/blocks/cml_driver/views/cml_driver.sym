v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 140 {}
T {cml_driver} -40 -40 0 0 0.3 0.3 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=dp dir=inout}
L 4 -100 40 -80 40 {}
T {dp} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=dn dir=inout}
L 4 -100 60 -80 60 {}
T {dn} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=clkp dir=inout}
L 4 -100 80 -80 80 {}
T {clkp} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=clkn dir=inout}
L 4 -100 100 -80 100 {}
T {clkn} -75 94 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=outp dir=inout}
L 4 80 0 100 0 {}
T {outp} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=inout}
L 4 80 20 100 20 {}
T {outn} 75 14 0 1 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=iref dir=inout}
L 4 -100 120 -80 120 {}
T {iref} -75 114 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=de0 dir=inout}
L 4 80 40 100 40 {}
T {de0} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=de1 dir=inout}
L 4 80 60 100 60 {}
T {de1} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=de2 dir=inout}
L 4 80 80 100 80 {}
T {de2} 75 74 0 1 0.15 0.15 {}
