maelin fullscale: full scale of ranges A and B
*==============================================================================
* fullscale.sp  full scale of ranges A and B
*==============================================================================
.include benches/dc_setup.inc

* KLU with the landed shunt; this bench reads absolute currents, so it takes
* no larger shunt, which would load VBN through the filter resistor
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
