*==============================================================================
* bias.spice  mirror, cascode bias and switch level rails
*==============================================================================
.subckt bias IREF RANGE_A LIN_EN VBN VBL VBC VSWH VSWL VLH VLL VDDA VSS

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
XMC0  IREF    VBC     nm   VSS  sg13_lv_nmos w=6u    l=0.3u  m=12
* range B doubles the master and halves every array and lin current, and
* the copy's cascode keeps the master's cascode density equal to the array's
XM0B  nmb     vbm     VSS  VSS  sg13_lv_nmos w=10u   l=4u    m=12
XMC0B xb      VBC     nmb  VSS  sg13_lv_nmos w=6u    l=0.3u  m=12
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
XTN   vgl     LIN_EN  VBL  VSS  sg13_lv_nmos w=2u    l=0.13u
XTP   vgl     lin_b   VBL  VDDA sg13_lv_pmos w=2u    l=0.13u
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
* A diode at a fifth of the cascode unit's width sets VBC one cascode
* gate-source voltage and about one overdrive over the sources' saturation
* voltage, so the sources' drains rise with their saturation voltage when hot.
* No resistor: the level follows the devices, not the passives' corner.
XPC   VBC     VBP     VDDA VDDA sg13_lv_pmos w=40u   l=1u
XNC   VBC     VBC     VSS  VSS  sg13_lv_nmos w=1.15u l=0.3u

*------------------------------------------------------------------------------
* VSWH: the switch high level, regulated from a replica stack
*------------------------------------------------------------------------------
* The common-source node must sit the cascode's saturation voltage and a
* margin over the sources' drains. refn is VBC less one gate-source voltage
* of a wide 0.3u device at one unit's current, which lands about 50 mV over
* that need, and a replica of four units (source, cascode, switch on VSWH)
* holds its common-source node csr at refn through the error amplifier and
* the PMOS pass device. Where the supply is low the amplifier saturates and
* VSWH sits a few mV under VDDA.
XFX   VDDA    VBC     refn VSS  sg13_lv_nmos w=180u  l=0.3u
XSX   refn    VBN     VSS  VSS  sg13_lv_nmos w=10u   l=4u
* replica stack: four MSB units at the array's densities
XRS   nsr     VBN     VSS  VSS  sg13_lv_nmos w=10u   l=4u    m=4
XRK   csr     VBC     nsr  VSS  sg13_lv_nmos w=6u    l=0.3u  m=4
XRQ   VDDA    VSWH    csr  VSS  sg13_lv_nmos w=0.8u  l=0.13u ng=2 m=4
* error amplifier, PMOS input for the 0.35 to 0.5 V inputs at 1.08 V
XAT   tsw     VBP     VDDA VDDA sg13_lv_pmos w=40u   l=1u
XA1   dsw     csr     tsw  VDDA sg13_lv_pmos w=20u   l=0.5u
XA2   gsw     refn    tsw  VDDA sg13_lv_pmos w=20u   l=0.5u
XA3   dsw     dsw     VSS  VSS  sg13_lv_nmos w=4u    l=1u
XA4   gsw     dsw     VSS  VSS  sg13_lv_nmos w=4u    l=1u
* pass device: 1500u keeps VSWH within 15 mV of VDDA at 0.7 mA when the
* amplifier saturates
XPP   VSWH    gsw     VDDA VDDA sg13_lv_pmos w=1500u l=0.13u ng=30
* Miller capacitor, 30 pF: VSWH is a high-impedance node with 340 pF on it,
* so the pass gate's pole is split from it
XCSW  gsw     VSWH    cap_cmim w=141u l=141u

*------------------------------------------------------------------------------
* VSWL: PMOS diode under VSWH
*------------------------------------------------------------------------------
* The off level hangs one PMOS threshold under the switch high level, so it
* follows the common-source node, 0.45 to 0.6 V of swing.
XPSL  VSWL    VSWL    VSWH VDDA sg13_lv_pmos w=100u  l=0.13u ng=10
* 0.6 mA holds the rail within 110 ohm; its sink sets the level
XNSL  VSWL    VBN     VSS  VSS  sg13_lv_nmos w=10u   l=4u    m=74

*------------------------------------------------------------------------------
* Lin source gate
*------------------------------------------------------------------------------
* a diode at the lin source's size carrying one unit's current, so each lin
* source carries about a unit; halves with VBN in range B
XGN   pgl     VBN     VSS  VSS  sg13_lv_nmos w=10u   l=4u
XGP   pgl     pgl     VDDA VDDA sg13_lv_pmos w=10u   l=1u
XGQ   vgl     pgl     VDDA VDDA sg13_lv_pmos w=10u   l=1u
XGD   vgl     vgl     VSS  VSS  sg13_lv_nmos w=7.5u  l=0.3u

*------------------------------------------------------------------------------
* VLH: the lin switch high level, regulated from a replica lin unit
*------------------------------------------------------------------------------
* The lin source's drain p must sit its saturation voltage and a margin over
* ground, as the cascode's drain does over its source. refp is vgl less one
* gate-source voltage of a wide 0.3u device at one unit's current; a replica
* of two lin units (source on VBL, lin switch on VLH) holds its drain pr at
* refp through a second amplifier and pass device.
XPF   VDDA    vgl     refp VSS  sg13_lv_nmos w=200u  l=0.3u
XPS   refp    VBN     VSS  VSS  sg13_lv_nmos w=10u   l=4u
XRSP  pr      VBL     VSS  VSS  sg13_lv_nmos w=7.5u  l=0.3u  m=2
XRLP  VDDA    VLH     pr   VSS  sg13_lv_nmos w=0.8u  l=0.13u m=2
XBT   tlh     VBP     VDDA VDDA sg13_lv_pmos w=40u   l=1u
XB1   dlh     pr      tlh  VDDA sg13_lv_pmos w=20u   l=0.5u
XB2   glh     refp    tlh  VDDA sg13_lv_pmos w=20u   l=0.5u
XB3   dlh     dlh     VSS  VSS  sg13_lv_nmos w=4u    l=1u
XB4   glh     dlh     VSS  VSS  sg13_lv_nmos w=4u    l=1u
XPL   VLH     glh     VDDA VDDA sg13_lv_pmos w=600u  l=0.13u
* Miller capacitor, 30 pF, for the 340 pF on VLH
XCLH  glh     VLH     cap_cmim w=141u l=141u

*------------------------------------------------------------------------------
* VLL: PMOS diode under VLH
*------------------------------------------------------------------------------
* one PMOS threshold under VLH, 0.1 to 0.2 V, far under the lin sources'
* drains, so an off lin or diversion switch is off in every corner
XPLL  VLL     VLL     VLH  VDDA sg13_lv_pmos w=100u  l=0.13u ng=10
XNLL  VLL     VBN     VSS  VSS  sg13_lv_nmos w=10u   l=4u    m=74

*------------------------------------------------------------------------------
* Rail decoupling
*------------------------------------------------------------------------------
* 330 pF on VSWH: a full-scale step draws about 1 pC of switch gate charge
* from it, and the dip moves every common-source node and the lin sources'
* drains with it, which left a 2 LSB tail after the step at ss_cold with 70 pF
* 70 pF on VSWL; 330 pF on the lin rails, which the lin and diversion
* switches kick at every MSB step
XCH   VSS     VSWH    VSS  VSS  sg13_lv_nmos w=20u   l=20u   m=100
XCL   VSS     VSWL    VSS  VSS  sg13_lv_nmos w=20u   l=20u   m=21
XCV   VSS     VLH     VSS  VSS  sg13_lv_nmos w=20u   l=20u   m=100
* PMOS, so the 0.1 to 0.2 V rail still sees an inverted channel
XCW   VDDA    VLL     VDDA VDDA sg13_lv_pmos w=20u   l=20u   m=100
* 33 pF on VBC: the cascode drains follow the outputs and pull the cascode
* gates through their overlap, and the diode branch alone takes tens of ns to
* pull them back, which bent the 400 MS/s ramp
XCC   VSS     VBC     VSS  VSS  sg13_lv_nmos w=20u   l=20u   m=10
.ends bias
