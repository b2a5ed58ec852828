tia input-referred noise
* in_1meg_pa is the output noise at 1 MHz over |Zt| there, noise_factor is in^2 |Zt| / 4kT at the
* corner's temperature, and in_rms_na is the output noise from 10 kHz to 50 MHz over |Zt(1 MHz)|.
* rtemp carries no current and only reads the simulation temperature.

vsup vdd 0 {vdd}
cpd in 0 1p
iph 0 in dc 0 ac 1
cload out 0 0.5p
* extraction allowance, 0 unless a run sets it
cextra_in in 0 {cextra}
cextra_out out 0 {cextra}
.param cextra=0
xdut in out out vdd 0 tia
* the bias core's live state, the same in every bench that starts from .op; the bench's post
* (jamlay.tia.largesignal) holds idd_op_ma and vrb_op_v within 20% of the corner's nominal
.nodeset v(xdut.nbg)=1.0 v(xdut.pbg)={vdd-1.4}
rtemp tsense 0 1k

.control
op
let kelvin = @rtemp[temp] + 273.15
let idd_op_ma = -i(vsup)*1000
let vrb_op_v = v(xdut.rb)
print idd_op_ma vrb_op_v

* spot noise at 1 MHz, a single point, so noise1 holds only its spectrum
noise v(out) iph lin 1 1meg 1meg
setplot noise1
let in1 = inoise_spectrum
let zt1 = onoise_spectrum/inoise_spectrum
let in_1meg_pa = in1*1e12
let noise_factor = in1^2*zt1/(4*1.380649e-23*op1.kelvin)

* integrated over the band; the totals plot is the current one afterwards
noise v(out) iph dec 50 10k 50meg
let in_rms_na = onoise_total/noise1.zt1*1e9
let in_1meg_pa = noise1.in_1meg_pa
let noise_factor = noise1.noise_factor
print in_1meg_pa noise_factor in_rms_na
.endc
.end
