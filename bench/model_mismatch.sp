* model_mismatch: conveyors A and B and the output copy in the core, one local mismatch draw per sample
* bench/model.py puts the header (with the kit's mismatch libraries and a fixed seed), the cells and the
* parameters vag_level, vagq_level (V) and ib_ref (A) ahead of the deck.
.option rshunt=1e12
vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
vhigh high 0 {vdd}

* One DC sweep of vstep steps N up and down by 1 mV, then M, from the levels that the filter holds.
vstep step 0 0
bheldn heldn 0 v={vagq_level} + 1m*((v(step) > 0.5 && v(step) < 1.5) ? 1 : 0) - 1m*((v(step) > 1.5 && v(step) < 2.5) ? 1 : 0)
bheldm heldm 0 v={vag_level} + 1m*((v(step) > 2.5 && v(step) < 3.5) ? 1 : 0) - 1m*((v(step) > 3.5) ? 1 : 0)
vheldg heldg 0 {vag_level}
vheldq heldq 0 {vagq_level}

* Each sample is a core at gain code 8 with its ports held through sense sources. Every device instance
* draws its own mismatch.
.subckt sample vdd mid high heldn heldm heldg heldq
iba vdd iba {ib_ref}
ciba iba 0 0.1p
ibb vdd ibb {ib_ref}
cibb ibb 0 0.1p
vn n heldn 0
vm m heldm 0
vvag vag heldg 0
vout iout mid 0
xcore vdd 0 iba ibb vag heldq n m iout 0 0 0 high core
.ends sample
x1 vdd mid high heldn heldm heldg heldq sample
x2 vdd mid high heldn heldm heldg heldq sample
x3 vdd mid high heldn heldm heldg heldq sample
x4 vdd mid high heldn heldm heldg heldq sample
x5 vdd mid high heldn heldm heldg heldq sample
x6 vdd mid high heldn heldm heldg heldq sample
x7 vdd mid high heldn heldm heldg heldq sample
x8 vdd mid high heldn heldm heldg heldq sample
x9 vdd mid high heldn heldm heldg heldq sample
x10 vdd mid high heldn heldm heldg heldq sample

.control
dc vstep 0 4 1
write mismatch.raw
quit
.endc
.end
