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
L 4 -20 -50 -20 -30 {}
L 4 20 -50 20 -30 {}
L 4 -20 30 -20 50 {}
L 4 20 30 20 50 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
B 5 -22.5 -52.5 -17.5 -47.5 {name=en dir=in}
B 5 17.5 -52.5 22.5 -47.5 {name=en_b dir=in}
B 5 -22.5 47.5 -17.5 52.5 {name=vdda dir=inout}
B 5 17.5 47.5 22.5 52.5 {name=vssa dir=inout}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 -60 0 0 0.2 0.2 {}
T {a} -55 -15 0 0 0.15 0.15 {}
T {b} 45 -15 0 0 0.15 0.15 {}
T {en} -30 -45 0 0 0.15 0.15 {}
T {en_b} 10 -45 0 0 0.15 0.15 {}
T {vdda} -35 35 0 0 0.15 0.15 {}
T {vssa} 10 35 0 0 0.15 0.15 {}
