* tia stand-in of ideal elements, for the hand check of the loop and ac benches
* gamp pulls gm v(in) out of x, so the stage inverts: v(x) = -gm (r1 || c1) v(in).
.subckt tia in out fb vdd vss
rf fb in 10k
cf fb in 0.25p
gamp x vss in vss 10m
r1 x vss 100k
c1 x vss 3p
ebuffer y vss x vss 1
ro y out 500
* the bias nets that every bench sets or reads, held by resistors so that they exist
rnbg nbg vss 1meg
rpbg pbg vss 1meg
rrb rb vss 1meg
.ends tia
