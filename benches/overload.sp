tia overload: a 1 us, 500 uA pulse into in
* From the live operating point (out_rest_v), a 500 uA pulse of 1 us with 1 ns edges is pushed
* into in at 1 us. jamlay.tia.largesignal gives recover_ns, the time from the pulse's falling edge
* until out stays within 1 mV of out_rest_v, and stress_v, the largest |Vgs| or |Vgd| of M2 (gate
* in, source tail, drain p2) over the whole run. The node voltages at the end of the pulse's top
* are printed for the hand check. The maximum step of 1 ns suits a recovery of tens of ns.

vsup vdd 0 {vdd}
cpd in 0 1p
iph 0 in dc 0 pulse(0 500u 1u 1n 1n 1u)
cload out 0 0.5p
* extraction allowance, 0 unless a run sets it
cextra_in in 0 {cextra}
cextra_out out 0 {cextra}
.param cextra=0 tmax=1n
xdut in out out vdd 0 tia
* the bias core's live state, the same in every bench that starts from .op; the bench's post
* (jamlay.tia.largesignal) holds idd_op_ma and vrb_op_v within 20% of the corner's nominal
.nodeset v(xdut.nbg)=1.0 v(xdut.pbg)={vdd-1.4}
.option method=gear
.csparam tstep={tmax}

.control
set wr_singlescale
set wr_vecnames
op
let out_rest_v = v(out)
let idd_op_ma = -i(vsup)*1000
let vrb_op_v = v(xdut.rb)
print out_rest_v idd_op_ma vrb_op_v
save in out xdut.tail xdut.p2 xdut.vref_f @iph[current]
tran 1n 22u 0 $&tstep
meas tran in_top_v find v(in) at=2u
meas tran tail_top_v find v(xdut.tail) at=2u
meas tran p2_top_v find v(xdut.p2) at=2u
wrdata overload.txt v(in) v(out) v(xdut.tail) v(xdut.p2) v(xdut.vref_f) @iph[current]
.endc
.end
