cmim_plain_1p capacitance
* cap_pf is the capacitance from top to bot in pF, taken from the AC current at 1 MHz.
* The current is read in the source that holds bot at ground, so a path from top to the
* substrate does not count, and a capacitance from bot to the substrate carries nothing.

vtop top 0 dc 0 ac 1
xdut top bot cmim_plain_1p
vbot bot 0 0

.control
ac lin 1 1meg 1meg
let cap_pf = 1e12*imag(i(vbot))/(2*pi*1e6)
print cap_pf
.endc
.end
