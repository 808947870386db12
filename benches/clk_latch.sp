maelin clk_latch: latch clock delay and driver latch hold window
*==============================================================================
* clk_latch.sp  latch clock delay and latch hold window
*==============================================================================
.include cells/array.spice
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

* 400 MHz clock, rising at 2.5 ns and 5 ns
VCK   cks   0     PULSE(0 {vddd} 2.5n 30p 30p 1.22n 2.5n)
XBCK  ck    cks   vbench 0 sg13g2_buf_4

* mode pins tied high
XBRA  ra    vbench vbench 0 sg13g2_buf_1
XBLE  le    vbench vbench 0 sg13g2_buf_1

* thermometer lines, each stepped at its own offset from the clock edge
* Line k rises (k*10 - 60) ps after the source edge at 2.5 ns and falls by the
* same offset after 5 ns, so each of the 31 drv_msb latches tries one offset
* for each direction while all 36 latches load the clock buffer.
VT0   tsrc0   0     PWL(0 0 2440p 0 2470p {vddd} 4940p {vddd} 4970p 0)
VT1   tsrc1   0     PWL(0 0 2450p 0 2480p {vddd} 4950p {vddd} 4980p 0)
VT2   tsrc2   0     PWL(0 0 2460p 0 2490p {vddd} 4960p {vddd} 4990p 0)
VT3   tsrc3   0     PWL(0 0 2470p 0 2500p {vddd} 4970p {vddd} 5000p 0)
VT4   tsrc4   0     PWL(0 0 2480p 0 2510p {vddd} 4980p {vddd} 5010p 0)
VT5   tsrc5   0     PWL(0 0 2490p 0 2520p {vddd} 4990p {vddd} 5020p 0)
VT6   tsrc6   0     PWL(0 0 2500p 0 2530p {vddd} 5000p {vddd} 5030p 0)
VT7   tsrc7   0     PWL(0 0 2510p 0 2540p {vddd} 5010p {vddd} 5040p 0)
VT8   tsrc8   0     PWL(0 0 2520p 0 2550p {vddd} 5020p {vddd} 5050p 0)
VT9   tsrc9   0     PWL(0 0 2530p 0 2560p {vddd} 5030p {vddd} 5060p 0)
VT10  tsrc10  0     PWL(0 0 2540p 0 2570p {vddd} 5040p {vddd} 5070p 0)
VT11  tsrc11  0     PWL(0 0 2550p 0 2580p {vddd} 5050p {vddd} 5080p 0)
VT12  tsrc12  0     PWL(0 0 2560p 0 2590p {vddd} 5060p {vddd} 5090p 0)
VT13  tsrc13  0     PWL(0 0 2570p 0 2600p {vddd} 5070p {vddd} 5100p 0)
VT14  tsrc14  0     PWL(0 0 2580p 0 2610p {vddd} 5080p {vddd} 5110p 0)
VT15  tsrc15  0     PWL(0 0 2590p 0 2620p {vddd} 5090p {vddd} 5120p 0)
VT16  tsrc16  0     PWL(0 0 2600p 0 2630p {vddd} 5100p {vddd} 5130p 0)
VT17  tsrc17  0     PWL(0 0 2610p 0 2640p {vddd} 5110p {vddd} 5140p 0)
VT18  tsrc18  0     PWL(0 0 2620p 0 2650p {vddd} 5120p {vddd} 5150p 0)
VT19  tsrc19  0     PWL(0 0 2630p 0 2660p {vddd} 5130p {vddd} 5160p 0)
VT20  tsrc20  0     PWL(0 0 2640p 0 2670p {vddd} 5140p {vddd} 5170p 0)
VT21  tsrc21  0     PWL(0 0 2650p 0 2680p {vddd} 5150p {vddd} 5180p 0)
VT22  tsrc22  0     PWL(0 0 2660p 0 2690p {vddd} 5160p {vddd} 5190p 0)
VT23  tsrc23  0     PWL(0 0 2670p 0 2700p {vddd} 5170p {vddd} 5200p 0)
VT24  tsrc24  0     PWL(0 0 2680p 0 2710p {vddd} 5180p {vddd} 5210p 0)
VT25  tsrc25  0     PWL(0 0 2690p 0 2720p {vddd} 5190p {vddd} 5220p 0)
VT26  tsrc26  0     PWL(0 0 2700p 0 2730p {vddd} 5200p {vddd} 5230p 0)
VT27  tsrc27  0     PWL(0 0 2710p 0 2740p {vddd} 5210p {vddd} 5240p 0)
VT28  tsrc28  0     PWL(0 0 2720p 0 2750p {vddd} 5220p {vddd} 5250p 0)
VT29  tsrc29  0     PWL(0 0 2730p 0 2760p {vddd} 5230p {vddd} 5260p 0)
VT30  tsrc30  0     PWL(0 0 2740p 0 2770p {vddd} 5240p {vddd} 5270p 0)
XBT0   t0   tsrc0   vbench 0 sg13g2_buf_1
XBT1   t1   tsrc1   vbench 0 sg13g2_buf_1
XBT2   t2   tsrc2   vbench 0 sg13g2_buf_1
XBT3   t3   tsrc3   vbench 0 sg13g2_buf_1
XBT4   t4   tsrc4   vbench 0 sg13g2_buf_1
XBT5   t5   tsrc5   vbench 0 sg13g2_buf_1
XBT6   t6   tsrc6   vbench 0 sg13g2_buf_1
XBT7   t7   tsrc7   vbench 0 sg13g2_buf_1
XBT8   t8   tsrc8   vbench 0 sg13g2_buf_1
XBT9   t9   tsrc9   vbench 0 sg13g2_buf_1
XBT10  t10  tsrc10  vbench 0 sg13g2_buf_1
XBT11  t11  tsrc11  vbench 0 sg13g2_buf_1
XBT12  t12  tsrc12  vbench 0 sg13g2_buf_1
XBT13  t13  tsrc13  vbench 0 sg13g2_buf_1
XBT14  t14  tsrc14  vbench 0 sg13g2_buf_1
XBT15  t15  tsrc15  vbench 0 sg13g2_buf_1
XBT16  t16  tsrc16  vbench 0 sg13g2_buf_1
XBT17  t17  tsrc17  vbench 0 sg13g2_buf_1
XBT18  t18  tsrc18  vbench 0 sg13g2_buf_1
XBT19  t19  tsrc19  vbench 0 sg13g2_buf_1
XBT20  t20  tsrc20  vbench 0 sg13g2_buf_1
XBT21  t21  tsrc21  vbench 0 sg13g2_buf_1
XBT22  t22  tsrc22  vbench 0 sg13g2_buf_1
XBT23  t23  tsrc23  vbench 0 sg13g2_buf_1
XBT24  t24  tsrc24  vbench 0 sg13g2_buf_1
XBT25  t25  tsrc25  vbench 0 sg13g2_buf_1
XBT26  t26  tsrc26  vbench 0 sg13g2_buf_1
XBT27  t27  tsrc27  vbench 0 sg13g2_buf_1
XBT28  t28  tsrc28  vbench 0 sg13g2_buf_1
XBT29  t29  tsrc29  vbench 0 sg13g2_buf_1
XBT30  t30  tsrc30  vbench 0 sg13g2_buf_1

* binary lines held low
XBB0  b0  0 vbench 0 sg13g2_buf_1
XBB1  b1  0 vbench 0 sg13g2_buf_1
XBB2  b2  0 vbench 0 sg13g2_buf_1
XBB3  b3  0 vbench 0 sg13g2_buf_1
XBB4  b4  0 vbench 0 sg13g2_buf_1

* device under test
XDUT  t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 b0 b1 b2 b3 b4 ck ra le iref outp outn vdda 0 maelin

.option method=gear reltol=1e-4
.control
save v(vbench) v(vdda) v(ck) v(xdut.clk_latch) v(xdut.vswl)
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30)
save v(xdut.swp0) v(xdut.swp1) v(xdut.swp2) v(xdut.swp3) v(xdut.swp4) v(xdut.swp5) v(xdut.swp6) v(xdut.swp7) v(xdut.swp8) v(xdut.swp9) v(xdut.swp10) v(xdut.swp11) v(xdut.swp12) v(xdut.swp13) v(xdut.swp14) v(xdut.swp15) v(xdut.swp16) v(xdut.swp17) v(xdut.swp18) v(xdut.swp19) v(xdut.swp20) v(xdut.swp21) v(xdut.swp22) v(xdut.swp23) v(xdut.swp24) v(xdut.swp25) v(xdut.swp26) v(xdut.swp27) v(xdut.swp28) v(xdut.swp29) v(xdut.swp30)
tran 5p 6.3n

* clock buffer delay, rising edge at 50 %
let half = v(vbench)[0]/2
let half_latch = v(vdda)[0]/2
let tck = -1
let tlatch = -1
meas tran tck when v(ck)=$&half rise=1
meas tran tlatch when v(xdut.clk_latch)=$&half_latch rise=1
let clkbuf_delay = tlatch - tck
let clocked = (tck gt 0) and (tlatch gt tck)

* hold window
* A latch fails when its switch gate SWP moves by more than 10 % of its
* swing while it should hold, in either direction. The window is the later
* of the two measured offsets of the first line that holds above the last
* line that fails.
let swing = v(vdda)[0] - v(xdut.vswl)[0]
let low_limit = v(xdut.vswl)[0] + 0.1*swing
let high_limit = v(vdda)[0] - 0.1*swing
let last_fail = -1
let window = -1
let measured = 1
let line = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let trise = -1
  let tfall = -1
  let smax = 9
  let smin = -9
  meas tran trise when v(t$k)=$&half rise=1
  meas tran tfall when v(t$k)=$&half fall=1
  meas tran smax max v(xdut.swp$k) from=2.5n to=3.7n
  meas tran smin min v(xdut.swp$k) from=5n to=6.2n
  if (trise lt 0) or (tfall lt 0) or (smax gt 8) or (smin lt -8)
    let measured = 0
  end
  let offset_rise = (trise - tck)*1e12
  let offset_fall = (tfall - tck - 2.5e-9)*1e12
  let offset = offset_rise
  if offset_fall gt offset
    let offset = offset_fall
  end
  let holds = (smax lt low_limit) and (smin gt high_limit)
  echo "line $k offset_ps $&offset_rise $&offset_fall swp_max $&smax swp_min $&smin holds $&holds"
  if holds eq 0
    let last_fail = line
    let window = -1
  end
  if (holds eq 1) and (window lt 0) and (last_fail ge 0)
    let window = offset/1e3
  end
  let line = line + 1
end

* figures only when every edge was found and the sweep brackets the window
if (clocked eq 1) and (measured eq 1) and (last_fail ge 0) and (window gt 0)
  let delay_ns = clkbuf_delay*1e9
  let hold_ns = window - delay_ns
  echo "clkbuf_delay_ns = $&delay_ns"
  echo "latch_window_ns = $&window"
  echo "latch_hold_ns = $&hold_ns"
else
  echo "error: clocked $&clocked, measured $&measured, last failing line $&last_fail, window $&window"
end
.endc
.end
