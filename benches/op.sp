tia supply current at rest
* idd_ma is the current from vdd with no input current, bias and reference included.

vsup vdd 0 {vdd}
cpd in 0 1p
iph 0 in 0
cload out 0 0.5p
* extraction allowance, 0 unless a run sets it
cextra_in in 0 {cextra}
cextra_out out 0 {cextra}
.param cextra=0
xdut in out out vdd 0 tia
* the bias core's live state, the same in every bench that starts from .op; the bench's post
* (jamlay.tia.largesignal) holds idd_op_ma and vrb_op_v within 20% of the corner's nominal
.nodeset v(xdut.nbg)=1.0 v(xdut.pbg)={vdd-1.4}

.control
op
let idd_op_ma = -i(vsup)*1000
let vrb_op_v = v(xdut.rb)
print idd_op_ma vrb_op_v
let idd_ma = -i(vsup)*1000
print idd_ma
.endc
.end
