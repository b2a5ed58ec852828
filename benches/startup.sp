tia power-up from 0 V, vdd ramped in 1 us and in 1 ms
* The target is the live operating point: .op with the bias core's nodeset, printed as
* out_op_v with idd_op_ma and vrb_op_v (I_B times R_B), which jamlay.tia.largesignal holds within
* 20% of the corner's nominal. out_95_v is the operating point at 95% of vdd. Each ramp starts
* from 0 V on every node (uic) and writes vdd, out and the supply current; settle_us and
* settle_slow_us are the time from vdd at 90% until out stays within 1 mV of out_op_v.
* The maximum steps suit what each ramp measures: 50 ns on the 1 us ramp, whose settling is set
* by the reference filter (about 4 us), and 0.5 us on the 1 ms ramp.

vsup vdd 0 dc {vdd*vscale} pwl(0 0 {tramp} {vdd})
cpd in 0 1p
iph 0 in 0
cload out 0 0.5p
* extraction allowance, 0 unless a run sets it
cextra_in in 0 {cextra}
cextra_out out 0 {cextra}
.param cextra=0 vscale=1 tramp=1u tmax_fast=50n tmax_slow=0.2u
xdut in out out vdd 0 tia
* the bias core's live state, the same in every bench that starts from .op; the bench's post
* (jamlay.tia.largesignal) holds idd_op_ma and vrb_op_v within 20% of the corner's nominal
.nodeset v(xdut.nbg)=1.0 v(xdut.pbg)={vdd-1.4}
.option method=gear
.csparam tstep_fast={tmax_fast} tstep_slow={tmax_slow}

.control
set wr_singlescale
set wr_vecnames
op
let out_op_v = v(out)
let idd_op_ma = -i(vsup)*1000
let vrb_op_v = v(xdut.rb)
print out_op_v idd_op_ma vrb_op_v
alterparam vscale=0.95
reset
op
let out_95_v = v(out)
print out_95_v
alterparam vscale=1
reset
tran 10n 121u 0 $&tstep_fast uic
wrdata ramp_1us.txt v(vdd) v(out) i(vsup) v(xdut.vref_f)
alterparam tramp=1m
reset
tran 0.1u 1.12m 0 $&tstep_slow uic
wrdata ramp_1ms.txt v(vdd) v(out) i(vsup) v(xdut.vref_f)
.endc
.end
