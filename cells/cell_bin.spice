*==============================================================================
* cell_bin.spice  binary-weighted current cell of 2^k units
*==============================================================================
.subckt cell_bin OUTP OUTN SWP SWN VBN VBC VSS units=1

* source
* units of the MSB cell's 10u/4u, so binary and unary weights match
XMS   ns   VBN  VSS  VSS  sg13_lv_nmos w=10u   l=4u    m={units}

* cascode
* MSB cascode unit, same drain voltage on every source
XMC   cs   VBC  ns   VSS  sg13_lv_nmos w=6u    l=0.3u  m={units}

* switch pair
* MSB switch unit, on the same VSWH
XMP   OUTP SWP  cs   VSS  sg13_lv_nmos w=0.8u  l=0.13u ng=2 m={units}
XMN   OUTN SWN  cs   VSS  sg13_lv_nmos w=0.8u  l=0.13u ng=2 m={units}

* estimated wire load on the common-source node
CW    cs   VSS  5f
.ends cell_bin
