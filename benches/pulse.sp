tia step response: 0 to 10 uA into in
* out_final_v is the operating point with 10 uA into in, out_rest_v the one with none. The step
* (100 ps edges) starts at 0.2 us; jamlay.tia.largesignal gives settle_ns, the time from the
* step's 50% point until out stays within 1% of the output step of out_final_v. The maximum step
* of 50 ps suits a settling of some ns.

vsup vdd 0 {vdd}
cpd in 0 1p
iph 0 in dc {idc} pulse(0 10u 0.2u 100p 100p 1)
cload out 0 0.5p
* extraction allowance, 0 unless a run sets it
cextra_in in 0 {cextra}
cextra_out out 0 {cextra}
.param cextra=0 idc=0 tmax=50p
xdut in out out vdd 0 tia
* the bias core's live state, the same in every bench that starts from .op; the bench's post
* (jamlay.tia.largesignal) holds idd_op_ma and vrb_op_v within 20% of the corner's nominal
.nodeset v(xdut.nbg)=1.0 v(xdut.pbg)={vdd-1.4}
.option method=gear
.csparam tstep={tmax}

.control
set wr_singlescale
set wr_vecnames
alterparam idc=10u
reset
op
let out_final_v = v(out)
print out_final_v
alterparam idc=0
reset
op
let out_rest_v = v(out)
let idd_op_ma = -i(vsup)*1000
let vrb_op_v = v(xdut.rb)
print out_rest_v idd_op_ma vrb_op_v
save out @iph[current]
tran 10p 0.6u 0 $&tstep
wrdata pulse.txt v(out) @iph[current]
.endc
.end
