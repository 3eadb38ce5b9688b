v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
T {@symname} -70 -10 0 0 0.2 0.2 {}
T {@name} -70 -110 0 0 0.25 0.25 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=A[31:0] dir=in}
L 7 -100 -40 -80 -40 {}
T {A[31:0]} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=X[31:0] dir=out}
L 7 80 0 100 0 {}
T {X[31:0]} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VDDL dir=inout}
L 7 -100 40 -80 40 {}
T {VDDL} -75 34 0 0 0.2 0.2 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VPWR dir=inout}
L 7 -20 -100 -20 -80 {}
T {VPWR} -30 -75 0 0 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=VGND dir=inout}
L 7 -20 80 -20 100 {}
T {VGND} -30 65 0 0 0.2 0.2 {}
