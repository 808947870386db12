maelin mc: DC code sweep with mismatch, linearization on
*==============================================================================
* mc.sp  DC code sweep of the whole DAC, one mismatch sample
*==============================================================================
.include benches/dc_setup.inc

* KLU with 1 nS on every node, the setting of meas/dcsweep.py. The shunt
* lowers the full scale by 0.26 %, which only fullscale reads (DC sweep note)
.option gmin=1e-12 klu rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
dc VCODE 0 1023 1
wrdata inl_on.txt v(outp) v(outn)
.endc
.end
