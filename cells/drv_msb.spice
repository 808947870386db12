*==============================================================================
* drv_msb.spice  latched switch driver with crossed lin stage
*==============================================================================
.subckt drv_msb D CLK SWP SWN LP LN VSWH VSWL VLH VLL VDDA VSS

* local clock inverter
XMCP  clkb  CLK   VDDA  VDDA  sg13_lv_pmos w=1u   l=0.13u
XMCN  clkb  CLK   VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u

* input transmission gate, open while CLK is low
* the latch is transparent with CLK low, so the DC benches can step codes
* through it; a gate rather than a clocked inverter leaves no node between
* two series devices, and a driver alone then takes a third of the Newton
* iterations for a DC code step
XMTN  n1    clkb  D     VSS   sg13_lv_nmos w=1u   l=0.13u
XMTP  n1    CLK   D     VDDA  sg13_lv_pmos w=2u   l=0.13u

* forward inverter
XMRP  r     n1    VDDA  VDDA  sg13_lv_pmos w=3u   l=0.13u
XMRN  r     n1    VSS   VSS   sg13_lv_nmos w=1.5u l=0.13u

* output buffer
* the output stages take r and its inverse q, never the latch node n1, which
* the gates kick at every latch edge
XMQP  q     r     VDDA  VDDA  sg13_lv_pmos w=3u   l=0.13u
XMQN  q     r     VSS   VSS   sg13_lv_nmos w=1.5u l=0.13u

* keeper transmission gate, closed while CLK is high
* minimum width, it only holds the node against leakage
XMF1  n1    clkb  q     VDDA  sg13_lv_pmos w=0.3u l=0.13u
XMF2  n1    CLK   q     VSS   sg13_lv_nmos w=0.3u l=0.13u

* switch gates, VSWL to VSWH
* PMOS pull-downs with the gate driven to ground, since an NMOS with its
* source on VSWL has almost no overdrive at the ss supply; a strong rise and
* a weak fall put the crossing in the top quarter of the swing
XMPU  SWP   r     VSWH  VSWH  sg13_lv_pmos w=4u   l=0.13u ng=2
XMPD  SWP   q     VSWL  VSWH  sg13_lv_pmos w=2u   l=0.13u
XMNU  SWN   q     VSWH  VSWH  sg13_lv_pmos w=4u   l=0.13u ng=2
XMND  SWN   r     VSWL  VSWH  sg13_lv_pmos w=2u   l=0.13u

* lin switch gates, crossed, VLL to VLH
* LP falls when SWP rises, so the lin units steer against their MSB cell on
* the same latch edge. Each line gates a lin switch and a diversion switch
* (2.5u), and a lin source must never be left with both off, so the rise is
* strong and the fall weak, as on the switch gates; NMOS pull-downs reach
* the low VLL rail
XMLPU LP    q     VLH   VLH   sg13_lv_pmos w=4u   l=0.13u ng=2
XMLPD LP    q     VLL   VSS   sg13_lv_nmos w=0.5u l=0.13u
XMLNU LN    r     VLH   VLH   sg13_lv_pmos w=4u   l=0.13u ng=2
XMLND LN    r     VLL   VSS   sg13_lv_nmos w=0.5u l=0.13u
.ends drv_msb
