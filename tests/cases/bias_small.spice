* small bias-like netlist for the loop bench's cut
.subckt other A B
XMD  A A B B sg13_lv_nmos w=1u l=1u
.ends other
.subckt bias IREF VBN VDDA
+ VSS
XM0  nm vbm VSS VSS sg13_lv_nmos w=10u l=4u
XMD  IREF IREF vbm VSS sg13_lv_nmos w=5u
+ l=0.3u
XRF  vbm VBN VSS rppd w=1u l=19u b=0
.ends bias
