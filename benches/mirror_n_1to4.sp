mirror_n_1to4 ratio error at equal drain voltages
* ratio_err_pct is (Iout/(4 Iref) - 1) x 100 in percent, with g tied to dref, Iref forced into dref
* and the output drain held at v(dref) + lift by a controlled source (lift = 0 in sign-off).
.param iref=20u lift=0

* mirror and bias
vsup vdd 0 {vdd}
iref vdd dref {iref}
xdut dref dout dref 0 0 mirror_n_1to4

* output drain follows the reference drain; vout reads the output current
eout follow 0 dref 0 1
vlift held follow {lift}
vout held dout 0

.control
op
let ratio_err_pct = 100*(i(vout)/(4*@iref[dc]) - 1)
print ratio_err_pct
.endc
.end
