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
* wide, low overdrive, so the rail sources keep their current near the
* supply. Every PMOS here is drawn in fingers of 10u or less: the kit's
* model gives a single wider finger a far higher threshold.
XPD   VBP     VBP     VDDA VDDA sg13_lv_pmos w=40u   l=1u    ng=4

*------------------------------------------------------------------------------
* Cascode bias
*------------------------------------------------------------------------------
* A diode sets VBC one cascode gate-source voltage and about one overdrive
* over the sources' saturation voltage, so the sources' drains rise with their
* saturation voltage when hot. Each 1.2u finger carries 33 uA, about 22 times
* the cascode unit's density. 16 fingers in eight separate devices hold
* VBC's spread near 2 mV (the kit draws length and width once a device).
* No resistor: the level follows the devices, not the passives' corner.
XPC   VBC     VBP     VDDA VDDA sg13_lv_pmos w=640u  l=1u    ng=64
XNC1  VBC     VBC     VSS  VSS  sg13_lv_nmos w=2.4u  l=0.3u  ng=2
XNC2  VBC     VBC     VSS  VSS  sg13_lv_nmos w=2.4u  l=0.3u  ng=2
XNC3  VBC     VBC     VSS  VSS  sg13_lv_nmos w=2.4u  l=0.3u  ng=2
XNC4  VBC     VBC     VSS  VSS  sg13_lv_nmos w=2.4u  l=0.3u  ng=2
XNC5  VBC     VBC     VSS  VSS  sg13_lv_nmos w=2.4u  l=0.3u  ng=2
XNC6  VBC     VBC     VSS  VSS  sg13_lv_nmos w=2.4u  l=0.3u  ng=2
XNC7  VBC     VBC     VSS  VSS  sg13_lv_nmos w=2.4u  l=0.3u  ng=2
XNC8  VBC     VBC     VSS  VSS  sg13_lv_nmos w=2.4u  l=0.3u  ng=2

*------------------------------------------------------------------------------
* VSWH: the switch high level, regulated from a replica stack
*------------------------------------------------------------------------------
* The common-source node must sit the cascode's saturation voltage and a
* margin over the sources' drains. refn is VBC less one gate-source voltage
* of a wide 0.3u device at one unit's current, which lands about 50 mV over
* that need, and a replica of 32 units (source, cascode, switch on VSWH)
* holds its common-source node csr at refn through the error amplifier and
* the PMOS pass device. Where the supply is low (ss, 1.08 V, 85 C) the pass
* device runs fully on and VSWH sits about 4 mV under VDDA.
XFX   VDDA    VBC     refn VSS  sg13_lv_nmos w=180u  l=0.3u
XSX   refn    VBN     VSS  VSS  sg13_lv_nmos w=10u   l=4u
* replica stack: 32 units at the array's densities, 250 uA in range A. The
* switches are 16 separate devices of two units, so their length draws
* average and VSWH's own spread stays near 2 mV.
XRS   nsr     VBN     VSS  VSS  sg13_lv_nmos w=10u   l=4u    m=32
XRK   csr     VBC     nsr  VSS  sg13_lv_nmos w=6u    l=0.3u  m=32
XRQ1  VDDA    VSWH    csr  VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=4
XRQ2  VDDA    VSWH    csr  VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=4
XRQ3  VDDA    VSWH    csr  VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=4
XRQ4  VDDA    VSWH    csr  VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=4
XRQ5  VDDA    VSWH    csr  VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=4
XRQ6  VDDA    VSWH    csr  VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=4
XRQ7  VDDA    VSWH    csr  VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=4
XRQ8  VDDA    VSWH    csr  VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=4
XRQ9  VDDA    VSWH    csr  VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=4
XRQ10 VDDA    VSWH    csr  VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=4
XRQ11 VDDA    VSWH    csr  VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=4
XRQ12 VDDA    VSWH    csr  VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=4
XRQ13 VDDA    VSWH    csr  VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=4
XRQ14 VDDA    VSWH    csr  VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=4
XRQ15 VDDA    VSWH    csr  VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=4
XRQ16 VDDA    VSWH    csr  VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=4
* error amplifier: PMOS pair on its own well, for the 0.38 to 0.5 V inputs
* at 1.08 V, mirrored to a push-pull output that reaches within 0.15 V of
* either rail, so the pass gate has its range at every corner
XAT   tsw     VBP     VDDA VDDA sg13_lv_pmos w=40u   l=1u    ng=4
XA1   da      csr     tsw  tsw  sg13_lv_pmos w=80u   l=0.5u  ng=8
XA2   db      refn    tsw  tsw  sg13_lv_pmos w=80u   l=0.5u  ng=8
* long mirrors, so their spread adds under 0.5 mV to the input
XA3   da      da      VSS  VSS  sg13_lv_nmos w=8u    l=4u
XA4   db      db      VSS  VSS  sg13_lv_nmos w=8u    l=4u
XA5   gsw     da      VSS  VSS  sg13_lv_nmos w=8u    l=4u
XA6   pa      db      VSS  VSS  sg13_lv_nmos w=8u    l=4u
* wide, for a knee near 0.1 V, since the pass gate sits 0.3 V under the
* supply at ff_hot
XA7   pa      pa      VDDA VDDA sg13_lv_pmos w=32u   l=2u    ng=4
XA8   gsw     pa      VDDA VDDA sg13_lv_pmos w=32u   l=2u    ng=4
* pass device: 600u keeps VSWH within 5 mV of VDDA at 0.7 mA when the
* amplifier saturates
XPP   VSWH    gsw     VDDA VDDA sg13_lv_pmos w=600u  l=0.13u ng=60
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
* a diode at the lin source's density carrying 16 units' current, so each
* lin source carries about a unit and VBL's spread stays near 1 mV; halves
* with VBN in range B
XGN   pgl     VBN     VSS  VSS  sg13_lv_nmos w=10u   l=4u    m=16
XGP   pgl     pgl     VDDA VDDA sg13_lv_pmos w=10u   l=1u    m=16
XGQ   vgl     pgl     VDDA VDDA sg13_lv_pmos w=10u   l=1u    m=16
XGD   vgl     vgl     VSS  VSS  sg13_lv_nmos w=7.5u  l=0.3u  m=16

*------------------------------------------------------------------------------
* VLH: the lin switch high level, regulated from a replica lin unit
*------------------------------------------------------------------------------
* The lin source's drain p must sit its saturation voltage and a margin over
* ground, as the cascode's drain does over its source. refp is vgl less one
* gate-source voltage of a wide 0.3u device at one unit's current; a replica
* of 32 lin units (source on vgl, lin switch on VLH) holds its drain pr at
* refp through a second amplifier and pass device. The replica's current
* comes from 32 array units on VBN rather than from lin sources on VBL, so
* its spread doesn't reach VLH and the loop and VLH keep their level with
* LIN_EN low.
XPF   VDDA    vgl     refp VSS  sg13_lv_nmos w=200u  l=0.3u
XPS   refp    VBN     VSS  VSS  sg13_lv_nmos w=10u   l=4u
XRSP  pr      VBN     VSS  VSS  sg13_lv_nmos w=10u   l=4u    m=32
* 16 separate lin switches of two units, as XRQ
XRL1  VDDA    VLH     pr   VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XRL2  VDDA    VLH     pr   VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XRL3  VDDA    VLH     pr   VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XRL4  VDDA    VLH     pr   VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XRL5  VDDA    VLH     pr   VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XRL6  VDDA    VLH     pr   VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XRL7  VDDA    VLH     pr   VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XRL8  VDDA    VLH     pr   VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XRL9  VDDA    VLH     pr   VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XRL10 VDDA    VLH     pr   VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XRL11 VDDA    VLH     pr   VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XRL12 VDDA    VLH     pr   VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XRL13 VDDA    VLH     pr   VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XRL14 VDDA    VLH     pr   VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XRL15 VDDA    VLH     pr   VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XRL16 VDDA    VLH     pr   VSS  sg13_lv_nmos w=1.6u  l=0.13u ng=2
* the same amplifier; its pair shares the supply's well, because with the
* 0.17 to 0.22 V inputs the pair's drains would otherwise sit too close to
* its source
XBT   tlh     VBP     VDDA VDDA sg13_lv_pmos w=40u   l=1u    ng=4
XB1   dc      pr      tlh  VDDA sg13_lv_pmos w=80u   l=0.5u  ng=8
XB2   dd      refp    tlh  VDDA sg13_lv_pmos w=80u   l=0.5u  ng=8
XB3   dc      dc      VSS  VSS  sg13_lv_nmos w=8u    l=4u
XB4   dd      dd      VSS  VSS  sg13_lv_nmos w=8u    l=4u
XB5   glh     dc      VSS  VSS  sg13_lv_nmos w=8u    l=4u
XB6   pb      dd      VSS  VSS  sg13_lv_nmos w=8u    l=4u
XB7   pb      pb      VDDA VDDA sg13_lv_pmos w=32u   l=2u    ng=4
XB8   glh     pb      VDDA VDDA sg13_lv_pmos w=32u   l=2u    ng=4
XPL   VLH     glh     VDDA VDDA sg13_lv_pmos w=300u  l=0.13u ng=30
* Miller capacitor, 30 pF, for the 340 pF on VLH
XCLH  glh     VLH     cap_cmim w=141u l=141u

*------------------------------------------------------------------------------
* VLL: PMOS diode under VLH
*------------------------------------------------------------------------------
* one PMOS threshold under VLH, 0.1 to 0.25 V in both LIN_EN states, far
* under the lin sources' drains, so an off lin or diversion switch is off in
* every corner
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
