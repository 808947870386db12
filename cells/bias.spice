*==============================================================================
* bias.spice  mirror, cascode bias and switch level rails
*==============================================================================
.subckt bias IREF RANGE_A LIN_EN VBN VBL VBC VSWL VLH VLL VDDA VSS

*------------------------------------------------------------------------------
* Mode inverters
*------------------------------------------------------------------------------
XIRP  range_b RANGE_A VDDA VDDA sg13_lv_pmos w=1u    l=0.13u
XIRN  range_b RANGE_A VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u
XILP  lin_b   LIN_EN  VDDA VDDA sg13_lv_pmos w=1u    l=0.13u
XILN  lin_b   LIN_EN  VSS  VSS  sg13_lv_nmos w=0.5u  l=0.13u

*------------------------------------------------------------------------------
* Master mirror and range switch
*------------------------------------------------------------------------------
* 12 units of source and cascode at the array's current density, so the
* source's drain sits where the array sources' drains sit
XM0   nm      vbm     VSS  VSS  sg13_lv_nmos w=10u   l=4u    m=12
XMC0  IREF    VBC     nm   VSS  sg13_lv_nmos w=1.25u l=0.3u  m=12
* range B doubles the master and halves every array and lin current, and
* the copy's cascode keeps the master's cascode density equal to the array's
XM0B  nmb     vbm     VSS  VSS  sg13_lv_nmos w=10u   l=4u    m=12
XMC0B xb      VBC     nmb  VSS  sg13_lv_nmos w=1.25u l=0.3u  m=12
* transmission gate, since IREF reaches 0.8 V at ss_cold. Its drop lands on
* the cascode's drain, so it doesn't move the ratio.
XSR   IREF    range_b xb   VSS  sg13_lv_nmos w=10u   l=0.13u
XSRP  IREF    RANGE_A xb   VDDA sg13_lv_pmos w=10u   l=0.13u

* gate level shift
* VBN lies below the array drains in range B (0.20 V against 0.27 V at
* ff_hot), so the gate can't sit on the cascode's drain. XMD drops IREF
* by one threshold to the gate, and the sinks below carry its 5.4 uA. Its
* width leaves the cascode 0.18 V at ff_hot in range B and holds IREF under
* 0.8 V at ss_cold. IREF is inside this loop, so its pin must stay light.
XMD   IREF    IREF    vbm  VSS  sg13_lv_nmos w=5u    l=0.3u
* 0.73 unit, which puts 1023 units at 8 mA. Its drain sits at VBN rather
* than at the array's drain, so it is kept small.
XMS   vbm     vbm     VSS  VSS  sg13_lv_nmos w=7.3u  l=4u
* 11 % wider than XMS, because in range B its drain sits about 0.1 V lower
* against the array's. This keeps the shift current equal in both ranges.
XMSB  nsb     vbm     VSS  VSS  sg13_lv_nmos w=8.1u  l=4u
XSS   vbm     range_b nsb  VSS  sg13_lv_nmos w=2u    l=0.13u

* filters the master's noise into the 300 pF of array gates. Above about
* 100 kHz those gates are a short, so the resistor also loads vbm and keeps
* the loop's unity gain off the IREF pin's pole; a longer one costs margin.
XRF   vbm     VBN     VSS       rppd         w=1u    l=19u   b=0

*------------------------------------------------------------------------------
* Lin enable
*------------------------------------------------------------------------------
XTN   VBN     LIN_EN  VBL  VSS  sg13_lv_nmos w=2u    l=0.13u
XTP   VBN     lin_b   VBL  VDDA sg13_lv_pmos w=2u    l=0.13u
XTD   VBL     lin_b   VSS  VSS  sg13_lv_nmos w=2u    l=0.13u

*------------------------------------------------------------------------------
* Replica reference current
*------------------------------------------------------------------------------
* 33 uA, doubled in range B, so the replicas keep it in both ranges. The
* 9.6u width, short of a unit, holds the rail levels at 7.82 uA a unit.
XNP   VBP     VBN     VSS  VSS  sg13_lv_nmos w=9.6u  l=4u    m=4
XNPB  npb     VBN     VSS  VSS  sg13_lv_nmos w=9.6u  l=4u    m=4
XSP   VBP     range_b npb  VSS  sg13_lv_nmos w=4u    l=0.13u
* wide, low overdrive, so the rail sources keep their current near the supply
XPD   VBP     VBP     VDDA VDDA sg13_lv_pmos w=40u   l=1u

*------------------------------------------------------------------------------
* Cascode bias
*------------------------------------------------------------------------------
XPC   VBC     VBP     VDDA VDDA sg13_lv_pmos w=40u   l=1u
* four MSB cascode units at the array's density
XNC   VBC     VBC     nsr  VSS  sg13_lv_nmos w=1.25u l=0.3u  m=4
* 0.22 V for the source drains: saturation of the 10u/4u unit plus margin
XRC   nsr     VSS     VSS       rppd         w=1u    l=26u   b=0

*------------------------------------------------------------------------------
* VSWL: PMOS diode under VDDA
*------------------------------------------------------------------------------
* The switch high level is VDDA itself, so the common-source node sits a
* switch gate-source voltage under the supply and follows the output swing.
* The off level hangs one PMOS threshold under it, 0.45 to 0.6 V of swing.
XPSL  VSWL    VSWL    VDDA VDDA sg13_lv_pmos w=100u  l=0.13u ng=10
* 0.6 mA holds the rail within 110 ohm; its sink sets the level
XNSL  VSWL    VBN     VSS  VSS  sg13_lv_nmos w=10u   l=4u    m=74

*------------------------------------------------------------------------------
* VLH: lin switch replica over a resistor
*------------------------------------------------------------------------------
XPV   vlh_x   VBP     VDDA VDDA sg13_lv_pmos w=40u   l=1u
XPVS  gv      gv      vlh_x vlh_x sg13_lv_pmos w=4u    l=0.5u
XNV   gv      vlh_x   csv  VSS  sg13_lv_nmos w=0.2u  l=0.13u m=3
* sets the lin source's drain low in triode, where the lin cell's
* conductance is about 1.3 times the MSB cell's over the swing at ss_cold
XRV   csv     VSS     VSS       rppd         w=1u    l=3u    b=0
* 0.62 mA, since the lin currents follow VLH: a weaker rail left a slow
* tail on every full-scale step
XPTV  VLH     VBP     VDDA VDDA sg13_lv_pmos w=40u   l=1u    m=20
XPFV  VSS     gv      VLH  VLH  sg13_lv_pmos w=4u    l=0.5u  m=20

*------------------------------------------------------------------------------
* VLL: NMOS follower with its spare current mirrored into a shunt
*------------------------------------------------------------------------------
* The lin pull-downs dump their gates' charge into VLL, which a plain
* follower cannot sink. Here the follower's drain current and a diode share
* a fixed 0.79 mA; charge on VLL starves the follower, the diode takes the
* difference and the shunt, three times its width, sinks a multiple of it.
* The loop gain is the mirror's (3 to 7 dB), so the 330 pF on VLL sets the
* one pole.
* one replica unit, 33 uA, into one follower finger over the resistor
XPW   gw      VBP     VDDA VDDA sg13_lv_pmos w=40u   l=1u
XNWS  gw      gw      vll_x VSS sg13_lv_nmos w=2u    l=0.5u
* vll_x near 0.2 V, so VLL sits at 0.21 V, the lin switches' off level
XRW   vll_x   VSS     VSS       rppd         w=1u    l=24.2u b=0
* 24 replica units, 0.79 mA, of which the follower takes three quarters
XPFW  fw      VBP     VDDA VDDA sg13_lv_pmos w=40u   l=1u    m=24
* 30 uA a finger, the replica's density, so VLL sits a few mV over vll_x
XNFW  fw      gw      VLL  VSS  sg13_lv_nmos w=2u    l=0.5u  m=20
* 1u length raises the diode's threshold and so fw, which keeps the
* follower's drain 49 mV or more above its saturation voltage (ff_hot)
XNDW  fw      fw      VSS  VSS  sg13_lv_nmos w=4u    l=1u    m=4
* the shunt runs in triode on the 0.21 V rail, which only lowers the gain
XNHW  VLL     fw      VSS  VSS  sg13_lv_nmos w=4u    l=1u    m=12

*------------------------------------------------------------------------------
* Rail decoupling
*------------------------------------------------------------------------------
* 70 pF on VSWL; 330 pF on the lin rails, whose level sets the lin currents
XCL   VSS     VSWL    VSS  VSS  sg13_lv_nmos w=20u   l=20u   m=21
XCV   VSS     VLH     VSS  VSS  sg13_lv_nmos w=20u   l=20u   m=100
* PMOS, so the 0.21 V rail still sees an inverted channel
XCW   VDDA    VLL     VDDA VDDA sg13_lv_pmos w=20u   l=20u   m=100
* 33 pF on VBC: the cascode drains follow the outputs and pull the cascode
* gates through their overlap, and the diode branch alone takes tens of ns to
* pull them back, which bent the 400 MS/s ramp
XCC   VSS     VBC     VSS  VSS  sg13_lv_nmos w=20u   l=20u   m=10
.ends bias
