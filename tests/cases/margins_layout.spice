* layout of the same OTA, renumbered, with MI1 split in two and a dummy
.subckt ota vdda vssa inp inn outp outn vbn
X0 vssa vbn tail vssa sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=6u l=10u
X1 dn1 inp tail vssa sg13_hv_nmos w=5u l=1u
X2 tail inp dn1 vssa sg13_hv_nmos w=5u l=1u
X3 dn2 inn tail vssa sg13_hv_nmos w=10u l=1u
X4 dn1 cmg vdda vdda sg13_hv_pmos w=6u l=20u
X5 vssa vssa vssa vssa sg13_hv_nmos w=1u l=1u
.ends
