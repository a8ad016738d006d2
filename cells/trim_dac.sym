v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 140 -80 140 -80 -20 {}
T {@symname} -40 145 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDDA dir=inout}
L 7 -100 0 -80 0 {}
T {VDDA} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSSA dir=inout}
L 7 -100 20 -80 20 {}
T {VSSA} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PG dir=inout}
L 7 -100 40 -80 40 {}
T {PG} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=D0 dir=inout}
L 7 -100 60 -80 60 {}
T {D0} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=D1 dir=inout}
L 7 -100 80 -80 80 {}
T {D1} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=D2 dir=inout}
L 7 -100 100 -80 100 {}
T {D2} -75 94 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=D3 dir=inout}
L 7 80 0 100 0 {}
T {D3} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=D4 dir=inout}
L 7 80 20 100 20 {}
T {D4} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=D5 dir=inout}
L 7 80 40 100 40 {}
T {D5} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=OUTP dir=inout}
L 7 80 60 100 60 {}
T {OUTP} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=OUTN dir=inout}
L 7 80 80 100 80 {}
T {OUTN} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=CMP dir=inout}
L 7 80 100 100 100 {}
T {CMP} 75 94 0 1 0.2 0.2 {}
