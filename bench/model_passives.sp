* model_passives: C1, C2 and the lead resistor, the top level's own devices at the corner
* bench/model.py puts the header, the subcircuit passives (the cap_cmim and rppd lines of the top level)
* and the parameter level (V) ahead of the deck. Under the kit's mismatch libraries each set draws its own.
vsupply vdd 0 {vdd}
vdrive drive 0 dc {level} ac 1
vground ground 0 dc {level} ac 0

* N and the C2 end of the lead are driven, M is held, every node at the analog ground.
.subckt group drive ground
vc1 iin drive 0
vc2 mc drive 0
vlead m ground 0
xpassives iin mc m 0 passives
.ends group
x1 drive ground group
x2 drive ground group
x3 drive ground group
x4 drive ground group
x5 drive ground group
x6 drive ground group
x7 drive ground group
x8 drive ground group
x9 drive ground group
x10 drive ground group

.control
ac lin 3 1k 50k
write passives.raw
quit
.endc
.end
