v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 120 -80 120 -80 -20 {}
T {@symname} -40 125 0 0 0.25 0.25 {}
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
B 5 -102.5 57.5 -97.5 62.5 {name=INP dir=inout}
L 7 -100 60 -80 60 {}
T {INP} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=INN dir=inout}
L 7 -100 80 -80 80 {}
T {INN} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=OUT dir=inout}
L 7 -100 100 -80 100 {}
T {OUT} -75 94 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=TRIMP dir=inout}
L 7 80 0 100 0 {}
T {TRIMP} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=TRIMN dir=inout}
L 7 80 20 100 20 {}
T {TRIMN} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=CMP dir=inout}
L 7 80 40 100 40 {}
T {CMP} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=CMPB dir=inout}
L 7 80 60 100 60 {}
T {CMPB} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=EQ dir=inout}
L 7 80 80 100 80 {}
T {EQ} 75 74 0 1 0.2 0.2 {}
