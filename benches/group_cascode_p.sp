group_cascode_p offset of kind B against kind A at equal currents
* offset_mv is v(p2) - v(p1) in mV with the same current forced into both sources (p1 for A, p2
* for B), the gates at vcp and both drains at 1.0 V. A PMOS with more gate drive needs a higher
* source, so the offset is positive when side B needs more than side A.
.param vgate=1.2 iside=0.1m

* group and bias
vsup vdd 0 {vdd}
xdut d1 vcp p1 out p2 vdd group_cascode_p
ip1 vdd p1 {iside}
ip2 vdd p2 {iside}
vg vcp 0 {vgate}
vd1 d1 0 1.0
vd2 out 0 1.0

.control
op
let offset_mv = 1000*(v(p2) - v(p1))
print offset_mv
.endc
.end
