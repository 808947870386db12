maelin settle: full-scale steps at 400 MS/s
*==============================================================================
* settle.sp  full-scale steps, timed from the latch clock edge
*==============================================================================
.include cells/maelin.spice

* supplies and reference
VA    vdda  0     {vdd}
VB    vbench 0    {vddd}
IREF  vdda  iref  100u

* line loads
RLP   vdda  outp  50
CLP   vdda  outp  1p
RLN   vdda  outn  50
CLN   vdda  outn  1p

* 400 MHz clock, rising at whole periods
VCK   cks   0     PULSE(0 {vddd} 0 30p 30p 1.22n 2.5n)
XBCK  ck    cks   vbench 0 sg13g2_buf_4

* mode pins tied high
XBRA  ra    vbench vbench 0 sg13g2_buf_1
XBLE  le    vbench vbench 0 sg13g2_buf_1

* code 0 to 1023 after the rising edge at 5 ns and back after the one at 20 ns,
* as the logic's register would change them
VSTEP step  0     PWL(0 0 5.3n 0 5.35n {vddd} 20.3n {vddd} 20.35n 0)
XBT0   t0 step vbench 0 sg13g2_buf_1
XBT1   t1 step vbench 0 sg13g2_buf_1
XBT2   t2 step vbench 0 sg13g2_buf_1
XBT3   t3 step vbench 0 sg13g2_buf_1
XBT4   t4 step vbench 0 sg13g2_buf_1
XBT5   t5 step vbench 0 sg13g2_buf_1
XBT6   t6 step vbench 0 sg13g2_buf_1
XBT7   t7 step vbench 0 sg13g2_buf_1
XBT8   t8 step vbench 0 sg13g2_buf_1
XBT9   t9 step vbench 0 sg13g2_buf_1
XBT10  t10 step vbench 0 sg13g2_buf_1
XBT11  t11 step vbench 0 sg13g2_buf_1
XBT12  t12 step vbench 0 sg13g2_buf_1
XBT13  t13 step vbench 0 sg13g2_buf_1
XBT14  t14 step vbench 0 sg13g2_buf_1
XBT15  t15 step vbench 0 sg13g2_buf_1
XBT16  t16 step vbench 0 sg13g2_buf_1
XBT17  t17 step vbench 0 sg13g2_buf_1
XBT18  t18 step vbench 0 sg13g2_buf_1
XBT19  t19 step vbench 0 sg13g2_buf_1
XBT20  t20 step vbench 0 sg13g2_buf_1
XBT21  t21 step vbench 0 sg13g2_buf_1
XBT22  t22 step vbench 0 sg13g2_buf_1
XBT23  t23 step vbench 0 sg13g2_buf_1
XBT24  t24 step vbench 0 sg13g2_buf_1
XBT25  t25 step vbench 0 sg13g2_buf_1
XBT26  t26 step vbench 0 sg13g2_buf_1
XBT27  t27 step vbench 0 sg13g2_buf_1
XBT28  t28 step vbench 0 sg13g2_buf_1
XBT29  t29 step vbench 0 sg13g2_buf_1
XBT30  t30 step vbench 0 sg13g2_buf_1
XBB0   b0 step vbench 0 sg13g2_buf_1
XBB1   b1 step vbench 0 sg13g2_buf_1
XBB2   b2 step vbench 0 sg13g2_buf_1
XBB3   b3 step vbench 0 sg13g2_buf_1
XBB4   b4 step vbench 0 sg13g2_buf_1

* device under test
XDUT  t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 ck ra le iref outp outn vdda 0 maelin

.option method=gear reltol=1e-4

* the array is its flat extraction, in which an inner net reads xu0_cs, not xu0.cs
.control
set wr_singlescale
set wr_vecnames
tran 20p 36n
wrdata settle.txt v(outp) v(outn) v(xdut.clk_latch) v(xdut.vswl) v(xdut.xarray.xu0_cs) v(xdut.xarray.xu30_cs)
.endc
.end
