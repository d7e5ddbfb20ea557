v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 -60 0 0 0.2 0.2 {}
T {a} -55 -15 0 0 0.15 0.15 {}
T {b} 45 -15 0 0 0.15 0.15 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=en_b dir=in}
B 5 -2.5 47.5 2.5 52.5 {name=vdda dir=inout}
T {en_b} 5 -45 0 0 0.15 0.15 {}
T {vdda} 5 35 0 0 0.15 0.15 {}
