tia loop gain from a Tian probe between out and fb
* vprobe (0 V, + on fb) breaks the loop only for AC, so the DC loop stays closed. A first run
* injects voltage (Tv = -v(out)/v(fb)) and a second current into fb (Ti = i(vprobe)/(1 - i(vprobe))),
* and the return ratio is T = (Tv Ti - 1)/(Tv + Ti + 2), positive and real at low frequency for
* negative feedback. pm_deg is 180 degrees plus the phase of T where |T| falls through 1.

vsup vdd 0 {vdd}
cpd in 0 1p
iph 0 in 0
cload out 0 0.5p
* extraction allowance, 0 unless a run sets it
cextra_in in 0 {cextra}
cextra_out out 0 {cextra}
.param cextra=0
xdut in out fb vdd 0 tia
* the bias core's live state, the same in every bench that starts from .op; the bench's post
* (jamlay.tia.largesignal) holds idd_op_ma and vrb_op_v within 20% of the corner's nominal
.nodeset v(xdut.nbg)=1.0 v(xdut.pbg)={vdd-1.4}
vprobe fb out dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.control
op
let idd_op_ma = -i(vsup)*1000
let vrb_op_v = v(xdut.rb)
print idd_op_ma vrb_op_v
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 50 10k 10g
let tv = -v(out)/v(fb)
set voltage_run = $curplot

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 10k 10g
let ti = i(vprobe)/(1 - i(vprobe))
let tv = {$voltage_run}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tphase = 180*cph(t)/pi
let treal = real(t)
meas ac crossover when tmag=1 fall=1
meas ac phase_at find tphase at=$&crossover
meas ac t_re find treal at=1e5
let pm_deg = 180 + phase_at
let crossover_mhz = crossover/1e6
let t_real_100k = t_re
print pm_deg crossover_mhz t_real_100k
wrdata loop.txt real(t) imag(t)
.endc
.end
