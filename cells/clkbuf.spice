*==============================================================================
* clkbuf.spice  Clock buffer for the 36 switch driver latches
*==============================================================================

.subckt clkbuf CLKIN CLK VDDA VSS

*------------------------------------------------------------------------------
* Four inverters, fan-out near 3
*------------------------------------------------------------------------------
XM1N  n1   CLKIN  VSS   VSS   sg13_lv_nmos w=1.5u l=0.13u ng=1   $ light load on the kit buffer
XM1P  n1   CLKIN  VDDA  VDDA  sg13_lv_pmos w=3u   l=0.13u ng=1   $ matched to the NMOS
XM2N  n2   n1     VSS   VSS   sg13_lv_nmos w=4u   l=0.13u ng=1   $ fan-out 3 from stage 1
XM2P  n2   n1     VDDA  VDDA  sg13_lv_pmos w=8u   l=0.13u ng=2   $ matched to the NMOS
XM3N  n3   n2     VSS   VSS   sg13_lv_nmos w=12u  l=0.13u ng=6   $ fan-out 3 from stage 2
XM3P  n3   n2     VDDA  VDDA  sg13_lv_pmos w=24u  l=0.13u ng=12  $ matched to the NMOS
XM4N  CLK  n3     VSS   VSS   sg13_lv_nmos w=32u  l=0.13u ng=16  $ about 0.9 pF of latches and wire
XM4P  CLK  n3     VDDA  VDDA  sg13_lv_pmos w=64u  l=0.13u ng=32  $ matched to the NMOS

.ends clkbuf
