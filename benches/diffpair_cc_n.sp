diffpair_cc_n offset and transconductance
* offset_mv is v(g2) - v(g1) in mV at equal drain currents, positive when side B needs more gate drive.
* gm_us is d(Id2 - Id1)/d(Vg2 - Vg1) at balance, which with an ideal tail equals the gm of one side.
* The drains sit one PMOS diode drop (1.0 V) below vdd, as on the amplifier's load mirror.
.param vcm=1.5 itail=0.6m gain=1e6

* pair and bias
xdut d1 d2 g1 g2 s 0 diffpair_cc_n
itail s 0 {itail}
vd1 d1 0 {vdd-1}
vd2 d2 0 {vdd-1}
vg1 g1 0 {vcm}

* balance loop
* Drain currents are i(vd1) = -Id1 and i(vd2) = -Id2. The loop holds Id2 - Id1 at imb (uA),
* so imb = 0 is the balance point and +-5 uA gives the slope. The correction is bounded to
* 0.5 V by tanh because a plain linear source converged to g2 at hundreds of volts at ff, -40 C.
vimb imb 0 0
bbal g2 0 v = vcm + 0.5*tanh(gain*(i(vd2) - i(vd1) + 1u*v(imb))/0.5)

.control
dc vimb -5 5 5
let split = i(vd1) - i(vd2)
let offset_mv = 1000*(v(g2)[1] - v(g1)[1])
let gm_us = 1e6*(split[2] - split[0])/(v(g2)[2] - v(g2)[0])
print offset_mv gm_us
.endc
.end
