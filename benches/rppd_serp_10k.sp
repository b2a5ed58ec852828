rppd_serp_10k end-to-end resistance and matching of its two halves
* r_kohm is v(a)/I in kOhm, with I = 10 uA forced into a, b held at ground and the tap m open.
* match_pct is (R_am - R_mb)/R_half in percent, where R_half is the mean of the two halves.
* The array has no supply, so the corners reach it only through the resistor models and the temperature.
.param itest=10u

xdut a b m 0 rppd_serp_10k
itest 0 a {itest}
vb b 0 0

.control
op
let r_am = (v(a) - v(m))/i(vb)
let r_mb = v(m)/i(vb)
let r_kohm = v(a)/i(vb)/1000
let match_pct = 200*(r_am - r_mb)/(r_am + r_mb)
print r_kohm match_pct
.endc
.end
