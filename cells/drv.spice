*==============================================================================
* drv.spice  latched reduced-swing switch driver, binary bit
*==============================================================================
.subckt drv D CLK SWP SWN VSWH VSWL VDDA VSS

* local clock inverter
XMCP  clkb  CLK   VDDA  VDDA  sg13_lv_pmos w=1u   l=0.13u
XMCN  clkb  CLK   VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u

* clocked input inverter, open while CLK is low
* the latch is transparent with CLK low, so the DC benches can step codes
* through it and every node keeps a static path
XMI1  n1a   D     VDDA  VDDA  sg13_lv_pmos w=2u   l=0.13u
XMI2  n1    CLK   n1a   VDDA  sg13_lv_pmos w=2u   l=0.13u
XMI3  n1    clkb  n1b   VSS   sg13_lv_nmos w=1u   l=0.13u
XMI4  n1b   D     VSS   VSS   sg13_lv_nmos w=1u   l=0.13u

* forward inverter
XMQP  q     n1    VDDA  VDDA  sg13_lv_pmos w=3u   l=0.13u
XMQN  q     n1    VSS   VSS   sg13_lv_nmos w=1.5u l=0.13u

* output buffer
* the output stages take q and its inverse r, never the latch node n1, which
* the clocked devices kick at every latch edge
XMRP  r     q     VDDA  VDDA  sg13_lv_pmos w=3u   l=0.13u
XMRN  r     q     VSS   VSS   sg13_lv_nmos w=1.5u l=0.13u

* clocked keeper, closed while CLK is high
* minimum width, it only holds the node against leakage
XMF1  f1a   q     VDDA  VDDA  sg13_lv_pmos w=0.3u l=0.13u
XMF2  n1    clkb  f1a   VDDA  sg13_lv_pmos w=0.3u l=0.13u
XMF3  n1    CLK   f1b   VSS   sg13_lv_nmos w=0.3u l=0.13u
XMF4  f1b   q     VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u

* switch gates, VSWL to VSWH
* PMOS pull-downs with the gate driven to ground, since an NMOS with its
* source on VSWL has almost no overdrive at the ss supply; a strong rise and
* a weak fall put the crossing in the top quarter of the swing
XMPU  SWP   r     VSWH  VSWH  sg13_lv_pmos w=4u   l=0.13u ng=2
XMPD  SWP   q     VSWL  VSWH  sg13_lv_pmos w=2u   l=0.13u
XMNU  SWN   q     VSWH  VSWH  sg13_lv_pmos w=4u   l=0.13u ng=2
XMND  SWN   r     VSWL  VSWH  sg13_lv_pmos w=2u   l=0.13u
.ends drv
