maelin array_cap: capacitance at OUTP and OUTN of the array alone
*==============================================================================
* array_cap.sp  output capacitance of the array at mid-scale
*==============================================================================
.include cells/array.spice

* mid-scale code held at fixed levels
* T0 to T15 and B4 steer to OUTP, the rest to OUTN, lin cells opposite
VHI   hi    0     {vdd}
VLO   lo    0     0
VBN   vbn   0     0.55
VBL   vbl   0     0.55
VBC   vbc   0     0.85
VLH   vlh   0     0.94

* outputs at mid-swing, one AC source at a time
VOP   outp  0     dc 0.9 ac 1
VON   outn  0     dc 0.9 ac 0

* device under test: SWP, SWN, LP, LN, BP, BN, then the biases
XDUT  outp outn
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo hi
+ hi hi hi hi lo
+ vbn vbl vbc vlh 0 array

* The row reads 100 MHz, where the lin cells' source capacitance behind their
* triode switches still counts in full; 1 GHz, under the output pole, is printed.
.control
ac lin 1 100meg 100meg
let c = abs(imag(i(VOP)))/(2*pi*100e6)*1e15
set cp_ff = "$&c"
ac lin 1 1g 1g
let c = abs(imag(i(VOP)))/(2*pi*1e9)*1e15
set cp_1g_ff = "$&c"
alter VOP ac = 0
alter VON ac = 1
ac lin 1 1g 1g
let c = abs(imag(i(VON)))/(2*pi*1e9)*1e15
set cn_1g_ff = "$&c"
ac lin 1 100meg 100meg
let cn = abs(imag(i(VON)))/(2*pi*100e6)*1e15
let cp = $cp_ff
let cmax = (cp + cn + abs(cp - cn))/2
echo "cout_p_ff = $cp_ff"
echo "cout_n_ff = $&cn"
echo "cout_ff = $&cmax"
echo "cout_p_1g_ff = $cp_1g_ff"
echo "cout_n_1g_ff = $cn_1g_ff"
.endc
.end
