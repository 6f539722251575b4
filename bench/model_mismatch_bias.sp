* model_mismatch_bias: the loop bias copies of bias_dist, one local mismatch draw per sample
* bench/model.py puts the header (with the kit's mismatch libraries and a fixed seed), the cells and the
* parameter ib_ref (A) ahead of the deck.
vsupply vdd 0 {vdd}
vheldib heldib 0 {10/23*vdd}
vheldref heldref 0 1

* Each sample is a bias distributor with its Rx DAC current from an ideal sink and its outputs held.
* Every device instance draws its own mismatch.
.subckt sample vdd heldib heldref
iref vdd ref 1u
rref ref 0 10meg
cref ref 0 1p
idac ibdac 0 {ib_ref}
vsa iba heldib 0
vsb ibb heldib 0
vrx rx_ref heldref 0
vofs ofs_ref heldref 0
xbias vdd 0 ref ibdac rx_ref ofs_ref iba ibb vag vagq bias_dist
.ends sample
x1 vdd heldib heldref sample
x2 vdd heldib heldref sample
x3 vdd heldib heldref sample
x4 vdd heldib heldref sample
x5 vdd heldib heldref sample
x6 vdd heldib heldref sample
x7 vdd heldib heldref sample
x8 vdd heldib heldref sample
x9 vdd heldib heldref sample
x10 vdd heldib heldref sample

.control
op
write mismatch_bias.raw
quit
.endc
.end
