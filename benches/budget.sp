maelin budget: static supply current by branch
*==============================================================================
* budget.sp  static supply current by branch, mid-scale code
*==============================================================================
.include benches/dc_setup.inc

.option gmin=1e-12 klu rshunt=1e12
.control
* sweep step 512 applies code 512 (reflected Gray order of dc_drive.inc)
alter VCODE dc = 512
op
set logic = "$&v(vdig)"
let total = -i(VA)*1e3
let outputs = ((v(vdda) - v(outp))/50 + (v(vdda) - v(outn))/50)*1e3
let rest = total - outputs
let digital = -i(VD)*1e6
echo "vdda_ma = $&total"
echo "outputs_ma = $&outputs"
echo "bias_drivers_ma = $&rest"
echo "vddd_ua = $&digital"

* range B
alter VRA dc = 0
op
let outputs = ((v(vdda) - v(outp))/50 + (v(vdda) - v(outn))/50)*1e3
let rest = -i(VA)*1e3 - outputs
echo "outputs_range_b_ma = $&outputs"
echo "bias_drivers_range_b_ma = $&rest"

* range A, linearization off
alter VRA dc = $logic
alter VLE dc = 0
op
let outputs = ((v(vdda) - v(outp))/50 + (v(vdda) - v(outn))/50)*1e3
let rest = -i(VA)*1e3 - outputs
echo "outputs_lin_off_ma = $&outputs"
echo "bias_drivers_lin_off_ma = $&rest"
.endc
.end
