*==============================================================================
* cell_lin.spice  linearization cell, small current, matched conductance
*==============================================================================
.subckt cell_lin OUTP OUTN LP LN VBL VSS

* source
* same device as the MSB extra unit, so the two currents cancel
XMS   cs   VBL  VSS  VSS  sg13_lv_nmos w=11.6u l=4u

* switch pair
* no cascode: a narrow short switch over a source at the edge of triode
* gives about the MSB cell's conductance at 3.5 % of its current
XMP   OUTP LP   cs   VSS  sg13_lv_nmos w=0.2u  l=0.13u
XMN   OUTN LN   cs   VSS  sg13_lv_nmos w=0.2u  l=0.13u

* estimated wire load on the common-source node
CW    cs   VSS  5f
.ends cell_lin
