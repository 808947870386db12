* Output bus loads for the model bench's netlist reader
.subckt cell_x OUTP OUTN VSS
C1 OUTP VSS 1p
.ends cell_x
.subckt array OUTP OUTN SWP0 VSS
XC0 OUTP OUTN VSS cell_x
CWP  OUTP VSS 100f
CWP2 VSS  OUTP 0.05p
CWN  OUTN VSS 120f
CWS  SWP0 VSS 10f
.ends array
