* Cut-down extraction: core_sc with its capacitor units, then a schematic
* subcircuit whose units must not be counted
.subckt core_sc vssa s_p s_n sum_p sum_n
X1 t1_p s_p cap_cmim l=10u w=10u m=1
X2 t1_p s_p cap_cmim l=10u w=10u
X3 s_p t1_p cap_cmim l=10u w=10u
X4 t1_p s_p cap_cmim l=10u w=10u
X5 t1_p s_p cap_cmim l=10u w=10u
X6 t1_p s_p cap_cmim l=10u w=10u
X7 t1_p s_p cap_cmim l=10u w=10u
X8 t1_p s_p cap_cmim l=10u w=10u
X9 t1_p s_p cap_cmim l=10u w=10u
X10 t1_p s_p cap_cmim l=10u w=10u
X11 t1_p s_p cap_cmim l=10u w=10u
X12 t1_p bkb_p cap_cmim l=10u w=10u
X13 t1_p y1_p cap_cmim l=20u w=20u
X14 cs2_p t2_p cap_cmim l=10u w=20u
X15 t2_p y2_p cap_cmim l=20u w=20u
X16 sum_n ff1_p cap_cmim l=10u w=10u
X17 sum_n ff2_p cap_cmim l=10u w=20u
X21 t1_n s_n cap_cmim l=10u w=110u
X22 bkb_n t1_n cap_cmim l=10u w=10u
X23 t1_n y1_n cap_cmim l=40u w=10u
X24 cs2_n t2_n cap_cmim l=20u w=10u
X25 t2_n y2_n cap_cmim l=40u w=10u
X26 sum_p ff1_n cap_cmim l=10u w=10u
X27 sum_p ff2_n cap_cmim l=20u w=10u
X28 vssa vssa cap_cmim l=10u w=10u
Cw1 bkb_p t1_p 1e-15
.ends core_sc

.subckt cap_array t1_p bkb_p
XC12 t1_p bkb_p cap_cmim w=10e-6 l=10e-6 m=1
.ends cap_array
