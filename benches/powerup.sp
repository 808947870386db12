maelin powerup: supply ramp and mode switches at mid-scale
*==============================================================================
* powerup.sp  bias and full-scale settling after power-up and mode changes
*==============================================================================
.include cells/maelin.spice

* timing
.param ramp    = 1u
.param window  = 25u
.param edge    = 100p
.param to_b    = {window}
.param to_a    = {2*window}
.param lin_off = {3*window}
.param lin_on  = {4*window}
.param tstop   = {5*window}
.csparam to_b    = {to_b}
.csparam to_a    = {to_a}
.csparam lin_off = {lin_off}
.csparam lin_on  = {lin_on}
.csparam tstop   = {tstop}

* supply ramp from zero, DC value for the operating points
VA    vdda  0     dc {vdd} PWL(0 0 {ramp} {vdd})

* reference, a 100 uA sink mirrored 1:1 into IREF
* Long devices at low density hold the copy within 0.7 % at every corner.
* At ss_cold the output has 0.28 V across it, about 0.1 V above its knee.
IS    prd   0     100u
XPR   prd   prd   vdda  vdda  sg13_lv_pmos w=10u l=16u m=128
XPO   pro   prd   vdda  vdda  sg13_lv_pmos w=10u l=16u m=128
VMI   pro   iref  0

* line loads, pin currents through VMP and VMN
VMP   loadp outp  0
RLP   vdda  loadp 50
CLP   vdda  loadp 1p
VMN   loadn outn  0
RLN   vdda  loadn 50
CLN   vdda  loadn 1p

* mode pins up with the supply, range B and back, then linearization off and on
VRA   ra    0     dc {vdd} PWL(0 0 {ramp} {vdd} {to_b} {vdd} {to_b+edge} 0 {to_a} 0 {to_a+edge} {vdd})
VLE   le    0     dc {vdd} PWL(0 0 {ramp} {vdd} {lin_off} {vdd} {lin_off+edge} 0 {lin_on} 0 {lin_on+edge} {vdd})

* device under test at code 512 (T0 to T15 high), latch clock held low
XDUT  vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0
+ 0 ra le iref outp outn vdda 0 maelin

* The shunt keeps the unpowered start, where the lin sources' drains float,
* from a singular matrix. At 1e12 it draws 1 pA a volt, far under 1 LSB.
.option method=gear reltol=1e-4 klu rshunt=1e12

.control
set wr_singlescale
set wr_vecnames

* settled levels of each mode at the full supply
op
let fs = i(VMP) + i(VMN)
let ierr = (i(VMI)/100e-6 - 1)*100
echo "fs_a_on = $&fs" > powerup_op.txt
echo "vbn = $&v(xdut.vbn)" >> powerup_op.txt
echo "vbl = $&v(xdut.vbl)" >> powerup_op.txt
echo "vbc = $&v(xdut.vbc)" >> powerup_op.txt
echo "vswh = $&v(xdut.vswh)" >> powerup_op.txt
echo "vswl = $&v(xdut.vswl)" >> powerup_op.txt
echo "vlh = $&v(xdut.vlh)" >> powerup_op.txt
echo "vll = $&v(xdut.vll)" >> powerup_op.txt
echo "iref_err_a_pct = $&ierr"
set supply = "$&v(vdda)"
echo "iref_a_v = $&v(iref)"
alter VRA dc = 0
op
let fs = i(VMP) + i(VMN)
let ierr = (i(VMI)/100e-6 - 1)*100
echo "fs_b_on = $&fs" >> powerup_op.txt
echo "iref_err_b_pct = $&ierr"
alter VLE dc = 0
op
let fs = i(VMP) + i(VMN)
echo "fs_b_off = $&fs" >> powerup_op.txt
alter VRA dc = $supply
op
let fs = i(VMP) + i(VMN)
echo "fs_a_off = $&fs" >> powerup_op.txt
alter VLE dc = $supply

* power-up and the four switches
echo "to_b = $&to_b" >> powerup_op.txt
echo "to_a = $&to_a" >> powerup_op.txt
echo "lin_off = $&lin_off" >> powerup_op.txt
echo "lin_on = $&lin_on" >> powerup_op.txt
echo "tstop = $&tstop" >> powerup_op.txt
tran 20n $&tstop 0 100n
wrdata powerup.txt i(VMP) i(VMN) v(xdut.vbn) v(xdut.vbl) v(xdut.vbc) v(xdut.vswh) v(xdut.vswl) v(xdut.vlh) v(xdut.vll) v(iref) v(xdut.xbias.vbm)
.endc
.end
