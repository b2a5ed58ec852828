diffpair_id_p offset and transconductance
* offset_mv is v(g2) - v(g1) in mV at equal drain currents. More drive is a lower gate on a PMOS,
* so the offset is negative when side B needs more gate drive than side A.
* gm_us is d(Id1 - Id2)/d(Vg2 - Vg1) at balance, which with an ideal tail equals the gm of one side.
* The drains sit at 1.0 V, about one NMOS diode drop, as on an NMOS mirror load.
.param vcm=1.2 itail=0.2m gain=1e6

* pair and bias
vsup vdd 0 {vdd}
xdut d1 d2 g1 g2 s vdd diffpair_id_p
itail vdd s {itail}
vd1 d1 0 1.0
vd2 d2 0 1.0
vg1 g1 0 {vcm}

* balance loop
* Drain currents are i(vd1) = Id1 and i(vd2) = Id2. The loop holds Id1 - Id2 at imb (uA),
* so imb = 0 is the balance point and +-5 uA gives the slope. The correction is bounded to
* 0.5 V by tanh, as in the NMOS testbench, to keep the operating point off false solutions.
vimb imb 0 0
bbal g2 0 v = vcm - 0.5*tanh(gain*(i(vd1) - i(vd2) - 1u*v(imb))/0.5)

.control
dc vimb -5 5 5
let split = i(vd1) - i(vd2)
let offset_mv = 1000*(v(g2)[1] - v(g1)[1])
let gm_us = 1e6*(split[2] - split[0])/(v(g2)[2] - v(g2)[0])
print offset_mv gm_us
.endc
.end
