tia DC transfer from input current to out
* iph is swept from -200 to 200 uA in 0.5 uA steps; jamlay.tia.largesignal gives swing_v, the
* range that out covers from zero input up to where -dv(out)/diph leaves 10% of its value at zero
* input, on the side of current into in, the photodiode's.

vsup vdd 0 {vdd}
cpd in 0 1p
iph 0 in dc 0
cload out 0 0.5p
xdut in out out vdd 0 tia
* the bias core's live state, the same in every bench that starts from .op; the bench's post
* (jamlay.tia.largesignal) holds idd_op_ma and vrb_op_v within 20% of the corner's nominal
.nodeset v(xdut.nbg)=1.0 v(xdut.pbg)={vdd-1.4}

.control
set wr_singlescale
set wr_vecnames
op
let idd_op_ma = -i(vsup)*1000
let vrb_op_v = v(xdut.rb)
print idd_op_ma vrb_op_v
dc iph -200u 200u 0.5u
wrdata dc.txt v(out) v(in)
.endc
.end
