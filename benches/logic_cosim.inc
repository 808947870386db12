* ============================================================================
* logic_cosim.inc
* RTL of maelin_logic in d_cosim with kit buffers
* ============================================================================

.subckt logic_cosim CLK RST_N D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10
+ T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 B0 B1 B2 B3 B4
+ VDDD VSS

* Analog to digital
ALOGIC_IN [ CLK RST_N D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 ]
+ [ clk_d rst_n_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d ] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2}
+ rise_delay=1p fall_delay=1p

* Icarus simulation of the RTL
* Verilog ports map in declaration order, inputs then outputs, each bus MSB
* first. The 60 ps delay brings the clock-to-output time at the buffers close to
* that of the synthesized netlist (about 0.23 ns into 30 fF, typical corner).
ALOGIC [ clk_d rst_n_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d ]
+ [ t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d t16_d
+ t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d b4_d
+ b3_d b2_d b1_d b0_d ] logic_rtl
* ngspice lowercases this line, so the path is relative to the run folder
* (build/signoff/NAME/spec/BENCH/CORNER) and holds no capitals. A missing
* file leaves every output low with no error; the ramp benches catch that.
.model logic_rtl d_cosim simulation="ivlng"
+ sim_args=["../../../../../../build/logic/maelin_logic.vvp"]
+ delay=60p

* Digital to analog
ALOGIC_OUT [ t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d
+ t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d
+ b4_d b3_d b2_d b1_d b0_d ]
+ [ t30_a t29_a t28_a t27_a t26_a t25_a t24_a t23_a t22_a t21_a t20_a t19_a t18_a t17_a t16_a
+ t15_a t14_a t13_a t12_a t11_a t10_a t9_a t8_a t7_a t6_a t5_a t4_a t3_a t2_a t1_a t0_a b4_a
+ b3_a b2_a b1_a b0_a ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=50p t_fall=50p

* Output buffers
XBUF_T30  T30  t30_a VDDD VSS sg13g2_buf_1
XBUF_T29  T29  t29_a VDDD VSS sg13g2_buf_1
XBUF_T28  T28  t28_a VDDD VSS sg13g2_buf_1
XBUF_T27  T27  t27_a VDDD VSS sg13g2_buf_1
XBUF_T26  T26  t26_a VDDD VSS sg13g2_buf_1
XBUF_T25  T25  t25_a VDDD VSS sg13g2_buf_1
XBUF_T24  T24  t24_a VDDD VSS sg13g2_buf_1
XBUF_T23  T23  t23_a VDDD VSS sg13g2_buf_1
XBUF_T22  T22  t22_a VDDD VSS sg13g2_buf_1
XBUF_T21  T21  t21_a VDDD VSS sg13g2_buf_1
XBUF_T20  T20  t20_a VDDD VSS sg13g2_buf_1
XBUF_T19  T19  t19_a VDDD VSS sg13g2_buf_1
XBUF_T18  T18  t18_a VDDD VSS sg13g2_buf_1
XBUF_T17  T17  t17_a VDDD VSS sg13g2_buf_1
XBUF_T16  T16  t16_a VDDD VSS sg13g2_buf_1
XBUF_T15  T15  t15_a VDDD VSS sg13g2_buf_1
XBUF_T14  T14  t14_a VDDD VSS sg13g2_buf_1
XBUF_T13  T13  t13_a VDDD VSS sg13g2_buf_1
XBUF_T12  T12  t12_a VDDD VSS sg13g2_buf_1
XBUF_T11  T11  t11_a VDDD VSS sg13g2_buf_1
XBUF_T10  T10  t10_a VDDD VSS sg13g2_buf_1
XBUF_T9   T9   t9_a  VDDD VSS sg13g2_buf_1
XBUF_T8   T8   t8_a  VDDD VSS sg13g2_buf_1
XBUF_T7   T7   t7_a  VDDD VSS sg13g2_buf_1
XBUF_T6   T6   t6_a  VDDD VSS sg13g2_buf_1
XBUF_T5   T5   t5_a  VDDD VSS sg13g2_buf_1
XBUF_T4   T4   t4_a  VDDD VSS sg13g2_buf_1
XBUF_T3   T3   t3_a  VDDD VSS sg13g2_buf_1
XBUF_T2   T2   t2_a  VDDD VSS sg13g2_buf_1
XBUF_T1   T1   t1_a  VDDD VSS sg13g2_buf_1
XBUF_T0   T0   t0_a  VDDD VSS sg13g2_buf_1
XBUF_B4   B4   b4_a  VDDD VSS sg13g2_buf_1
XBUF_B3   B3   b3_a  VDDD VSS sg13g2_buf_1
XBUF_B2   B2   b2_a  VDDD VSS sg13g2_buf_1
XBUF_B1   B1   b1_a  VDDD VSS sg13g2_buf_1
XBUF_B0   B0   b0_a  VDDD VSS sg13g2_buf_1

.ends logic_cosim
