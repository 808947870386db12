*==============================================================================
* dc_setup.inc  whole DAC under static code drive, for the DC benches
*==============================================================================
.include cells/maelin.spice
.include benches/dc_drive.inc
.param range_sel=1

* supplies and reference
VA    vdda  0     {vdd}
VD    vdig  0     {vddd}
IREF  vdda  iref  100u

* line loads
RLP   vdda  outp  50
CLP   vdda  outp  1p
RLN   vdda  outn  50
CLN   vdda  outn  1p

* code and mode inputs through kit buffers; the latch clock is held low
VCODE code  0     0
VCK   ck0   0     0
VRA   ra0   0     {range_sel*vddd}
VLE   le0   0     {vddd}
XBCK  ck    ck0   vdig 0 sg13g2_buf_1
XBRA  ra    ra0   vdig 0 sg13g2_buf_1
XBLE  le    le0   vdig 0 sg13g2_buf_1
XDRV  t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 code vdig 0 dc_drive

* device under test
XDUT  t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 ck ra le iref outp outn vdda 0 maelin
