*==============================================================================
* cell_msb.spice  unary MSB current cell with its two lin units
*==============================================================================
.subckt cell_msb OUTP OUTN SWP SWN LP LN VBN VBL VBC VSS

* sources
* 32 units of 10u/4u, 40 um2 each, for a unit spread near 0.9 %
XMS   ns   VBN  VSS  VSS  sg13_lv_nmos w=10u   l=4u    m=32

* cascode
* 6u/0.3u a unit: a saturation voltage near 0.13 V at tt and 0.15 V hot,
* which leaves the stack its margins at ss with 1.08 V and 85 C; binary
* cells use the same unit, so every source sees the same drain voltage
XMC   cs   VBC  ns   VSS  sg13_lv_nmos w=6u    l=0.3u  m=32

* switch pair
* driven to VSWH, which the bias regulates so that cs sits the cascode's
* saturation voltage and a margin over the sources' drains. 0.8u a unit
* keeps cs high enough at ss with 1.08 V and 85 C, where VSWH is at the
* supply; two fingers share each drain, which holds the outputs' capacitance
XMP   OUTP SWP  cs   VSS  sg13_lv_nmos w=0.8u  l=0.13u ng=2 m=32
XMN   OUTN SWN  cs   VSS  sg13_lv_nmos w=0.8u  l=0.13u ng=2 m=32

* lin units, one for each output
* Each lin source stays with its output. While the MSB cell steers to the
* other output, its lin switch joins it to its output (LP for OUTP), so its
* conductance sits on that output; while the MSB cell steers to its output,
* its diversion switch (LN for the OUTP unit) sinks it into cs, and its
* current reaches the same output through the MSB switch, hidden behind it.
* One device carries the lin current in both states, so the MSB step stays
* 32 units whatever the lin source's own spread.
* source: the cascode's length at about its density, so its drain
* conductance, like the cascoded stack's, comes from channel-length
* modulation near the knee and follows it over process and temperature;
* 7.5u for one unit's current at VBL
XSP   p    VBL  VSS  VSS  sg13_lv_nmos w=7.5u  l=0.3u
XSN   q    VBL  VSS  VSS  sg13_lv_nmos w=7.5u  l=0.3u
* lin switches at the MSB switch's density, so their gain over the output
* swing follows the MSB switch's
XLP   OUTP LP   p    VSS  sg13_lv_nmos w=0.8u  l=0.13u
XLN   OUTN LN   q    VSS  sg13_lv_nmos w=0.8u  l=0.13u
* diversion switches, 1.5 times wider: their drain sits at cs, 0.4 to 0.8 V
* under the lin switches' drains, and the wider device needs that much less
* gate-source voltage, so the lin source's drain is the same in both states
XDP   cs   LN   p    VSS  sg13_lv_nmos w=1.2u  l=0.13u
XDN   cs   LP   q    VSS  sg13_lv_nmos w=1.2u  l=0.13u

* estimated wire load on the common-source node
CW    cs   VSS  5f
.ends cell_msb
