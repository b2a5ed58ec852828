group_core_n ratio error of kind B against the diode A at equal drain voltages
* ratio_err_pct is (I_B/(4 I_A) - 1) x 100 in percent. I_A is forced into nbg, the drain and gate of
* the diode A; the four B units have their sources (rb) at ground and their drains held at
* v(nbg) + lift by a controlled source (lift = 0 in sign-off). P, S and T drains sit at 1.0 V.
.param iref=18u lift=0

* group and bias
vsup vdd 0 {vdd}
iref vdd nbg {iref}
xdut nbg b2 0 rest rest rest 0 group_core_n
vrest rest 0 1.0

* B drains follow the diode; vout reads their current
eout follow 0 nbg 0 1
vlift held follow {lift}
vout held b2 0

.control
op
let ratio_err_pct = 100*(i(vout)/(4*@iref[dc]) - 1)
print ratio_err_pct
.endc
.end
