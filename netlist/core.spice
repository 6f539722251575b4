* medtrimfilter core: conveyors A and B, B's second Z copy and the gain-trim mirror

.subckt core vdd vss iba ibb vag vagq n m iout g0 g1 g2 g3
* conveyor A: Y on the quiet ground, X on the band-pass node, Z into the integrator
xa vdd vss iba vagq n m mpa mna cccii
* conveyor B: Y on the integrator, X on vag, Z back into the band-pass node
xb vdd vss ibb m vag n mpb mnb cccii
* B's Z ratio of 2: a second copy of its X current into the band-pass node
xz vdd vss mpb mnb n z_copy
* output copy of A's X current from its mirror gate lines
xg vdd vss mpa mna iout g0 g1 g2 g3 gain_mirror
.ends core
