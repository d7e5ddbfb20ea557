** schematic of a small OTA for the margin tests
.subckt ota vdda vssa inp inn outp outn vbn
XMT1 tail vbn vssa vssa sg13_hv_nmos w=6u l=10u ng=6 m=1
XMI1 dn1 inp tail vssa sg13_hv_nmos w=10u l=1u ng=1 m=1
XMI2 dn2 inn tail vssa sg13_hv_nmos w=10u l=1u ng=1 m=1
XML1 dn1 cmg vdda vdda
+ sg13_hv_pmos w=6u l=20u ng=3 m=1
.ends
