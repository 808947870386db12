maelin array_cap: capacitance at OUTP and OUTN of the array alone
*==============================================================================
* array_cap.sp  output capacitance of the array at mid-scale
*==============================================================================
.include cells/array.spice
.include cells/bias.spice

* supply, reference and the bias block's own levels
VA    vdda  0     {vdd}
IREF  vdda  iref  100u
XBIAS iref vdda vdda vbn vbl vbc vswh vswl vlh vll vdda 0 bias

* outputs at mid-swing, one AC source at a time
VOP   outp  0     dc {vdd-0.2} ac 1
VON   outn  0     dc {vdd-0.2} ac 0

* mid-scale code as the drivers hold it: T0 to T15 and B4 steer to OUTP,
* the rest to OUTN, lin gates opposite their MSB switches
XDUT  outp outn
+ vswh vswh vswh vswh vswh vswh vswh vswh vswh vswh vswh vswh vswh vswh vswh vswh
+ vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl
+ vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl vswl
+ vswh vswh vswh vswh vswh vswh vswh vswh vswh vswh vswh vswh vswh vswh vswh
+ vll vll vll vll vll vll vll vll vll vll vll vll vll vll vll vll
+ vlh vlh vlh vlh vlh vlh vlh vlh vlh vlh vlh vlh vlh vlh vlh
+ vlh vlh vlh vlh vlh vlh vlh vlh vlh vlh vlh vlh vlh vlh vlh vlh
+ vll vll vll vll vll vll vll vll vll vll vll vll vll vll vll
+ vswl vswl vswl vswl vswh
+ vswh vswh vswh vswh vswl
+ vbn vbl vbc 0 array

* The row reads 1 GHz, near the output pole that sets the settling time;
* 100 MHz, where the cells' inner nodes still follow the output, is printed.
.control
ac lin 1 1g 1g
let c = abs(imag(i(VOP)))/(2*pi*1e9)*1e15
set cp_ff = "$&c"
ac lin 1 100meg 100meg
let c = abs(imag(i(VOP)))/(2*pi*100e6)*1e15
set cp_100m_ff = "$&c"
alter VOP ac = 0
alter VON ac = 1
ac lin 1 100meg 100meg
let c = abs(imag(i(VON)))/(2*pi*100e6)*1e15
set cn_100m_ff = "$&c"
ac lin 1 1g 1g
let cn = abs(imag(i(VON)))/(2*pi*1e9)*1e15
let cp = $cp_ff
let cmax = (cp + cn + abs(cp - cn))/2
echo "cout_p_ff = $cp_ff"
echo "cout_n_ff = $&cn"
echo "cout_ff = $&cmax"
echo "cout_p_100m_ff = $cp_100m_ff"
echo "cout_n_100m_ff = $cn_100m_ff"
.endc
.end
