maelin fullscale: full scale of ranges A and B
*==============================================================================
* fullscale.sp  full scale of ranges A and B
*==============================================================================
.include cells/array.spice
.include cells/maelin.spice
.include benches/dc_drive.inc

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
VRA   ra0   0     {vddd}
VLE   le0   0     {vddd}
XBCK  ck    ck0   vdig 0 sg13g2_buf_1
XBRA  ra    ra0   vdig 0 sg13g2_buf_1
XBLE  le    le0   vdig 0 sg13g2_buf_1
XDRV  t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 code vdig 0 dc_drive

* device under test
XDUT  t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 ck ra le iref outp outn vdda 0 maelin

* KLU, since the sweep spends its time in about 80 Newton iterations a step;
* rshunt keeps KLU off the singular matrices it met at the IREF node
.option gmin=1e-12 klu rshunt=1e12
.control
* sweep step 1002 applies code 1023 (reflected Gray order of dc_drive.inc)
op
set pa0 = "$&v(outp)"
set na0 = "$&v(outn)"
alter VCODE dc = 1002
op
set pa1 = "$&v(outp)"
set na1 = "$&v(outn)"
alter VRA dc = 0
op
set pb1 = "$&v(outp)"
set nb1 = "$&v(outn)"
alter VCODE dc = 0
op
set pb0 = "$&v(outp)"
set nb0 = "$&v(outn)"
let fsap = ($pa0 - $pa1)/50*1e3
let fsan = ($na1 - $na0)/50*1e3
let fsbp = ($pb0 - $pb1)/50*1e3
let fsbn = ($nb1 - $nb0)/50*1e3
let errp = abs(fsbp - fsap/2)/(fsap/2)*100
let errn = abs(fsbn - fsan/2)/(fsan/2)*100
let err = (errp + errn + abs(errp - errn))/2
echo "range_a_outp_ma = $&fsap"
echo "range_a_outn_ma = $&fsan"
echo "range_b_outp_ma = $&fsbp"
echo "range_b_outn_ma = $&fsbn"
echo "range_b_err_pct = $&err"
.endc
.end
