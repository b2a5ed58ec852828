tia transimpedance, bandwidth and peaking
* 1 A of AC current is pushed into in, so Zt = -v(out) in Ohm. bw_mhz is where |Zt| first falls
* 3 dB below its value at 1 MHz, and peaking_db is the highest |Zt| over that value.
* zt.txt keeps frequency, Re(Zt) and Im(Zt) for the return-ratio cross-check.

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

.control
op
let idd_op_ma = -i(vsup)*1000
let vrb_op_v = v(xdut.rb)
print idd_op_ma vrb_op_v
ac dec 50 10k 10g
let zt = -v(out)
let ztmag = mag(zt)
meas ac zt1 find ztmag at=1e6
let corner_level = zt1/sqrt(2)
meas ac f3 when ztmag=$&corner_level fall=1
let zt_1meg_kohm = zt1/1000
let bw_mhz = f3/1e6
let peaking_db = 20*log10(vecmax(ztmag)/zt1)
print zt_1meg_kohm bw_mhz peaking_db
wrdata zt.txt real(zt) imag(zt)
.endc
.end
