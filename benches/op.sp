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

.control
op
let idd_ma = -i(vsup)*1000
print idd_ma
.endc
.end
