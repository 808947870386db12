*==============================================================================
* cell_msb.spice  unary MSB current cell with lin-sized extra unit
*==============================================================================
.subckt cell_msb OUTP OUTN SWP SWN VBN VBL VBC VLH VSS

* sources
* 32 units of 10u/4u, 40 um2 each, for a unit spread near 0.9 %
XMS   ns   VBN  VSS  VSS  sg13_lv_nmos w=10u   l=4u    m=32
* extra unit, a copy of the lin cell's source under a copy of its switch on
* VLH, so it carries the lin cell's current; removed with VBL
XMX   nx   VBL  VSS  VSS  sg13_lv_nmos w=11.6u l=4u
* wider than the 0.2u lin switch: its drain sits at cs, half a volt under
* the lin switch's, and the wider copy cancels the threshold shift that
* brings, so nx equals the lin source's drain at every corner
XMY   cs   VLH  nx   VSS  sg13_lv_nmos w=0.33u l=0.13u

* cascode
* binary cells use the same unit, so every source sees the same drain
* voltage; the 10u/4u source has only 400 kOhm per unit
XMC   cs   VBC  ns   VSS  sg13_lv_nmos w=1.25u l=0.3u  m=32

* switch pair
* driven to VDDA, so cs sits one switch gate-source voltage under the
* supply; the short length's high threshold keeps 0.12 V of drain margin
* at the lowest output in every corner
XMP   OUTP SWP  cs   VSS  sg13_lv_nmos w=0.4u  l=0.13u m=32
XMN   OUTN SWN  cs   VSS  sg13_lv_nmos w=0.4u  l=0.13u m=32

* estimated wire load on the common-source node
CW    cs   VSS  5f
.ends cell_msb
