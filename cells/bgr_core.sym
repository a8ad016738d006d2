v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 60 -80 60 -80 -20 {}
T {@symname} -40 65 0 0 0.25 0.25 {}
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
B 5 97.5 -2.5 102.5 2.5 {name=VA dir=inout}
L 7 80 0 100 0 {}
T {VA} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VB dir=inout}
L 7 80 20 100 20 {}
T {VB} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VREF_CORE dir=inout}
L 7 80 40 100 40 {}
T {VREF_CORE} 75 34 0 1 0.2 0.2 {}
