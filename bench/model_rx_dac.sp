* model_rx_dac: loop bias of the Rx DAC at the codes of its single bits, for superposition
* bench/model.py puts the header, the cells and the parameters iref_amp (A) and level (V) ahead of the deck.
.csparam supply={vdd}
vsupply vdd 0 {vdd}

* REFERENCE
* The current that bias_dist gives in the filter, measured there at its output. A shunt resistor would
* take a share of it, so the source has a capacitor alone.
iref vdd ref {iref_amp}
cref ref 0 0.1p

* IB PIN HELD AT THE LEVEL OF IBDAC
vout ib held 0
vheld held 0 {level}

* CODE PINS
vr0 r0 0 0
vr1 r1 0 0
vr2 r2 0 0
vr3 r3 0 0
vr4 r4 0 0
vr5 r5 0 0
rr0 r0 p0 1k
rr1 r1 p1 1k
rr2 r2 p2 1k
rr3 r3 p3 1k
rr4 r4 p4 1k
rr5 r5 p5 1k

xdac vdd 0 ref ib p0 p1 p2 p3 p4 p5 rx_dac

* Code 0, each bit alone, and 63 to check the sum. An op a code converges faster than a swept code.
.control
foreach code 0 1 2 4 8 16 32 63
  let level0 = supply*(floor($code/1) - 2*floor($code/2))
  let level1 = supply*(floor($code/2) - 2*floor($code/4))
  let level2 = supply*(floor($code/4) - 2*floor($code/8))
  let level3 = supply*(floor($code/8) - 2*floor($code/16))
  let level4 = supply*(floor($code/16) - 2*floor($code/32))
  let level5 = supply*(floor($code/32) - 2*floor($code/64))
  alter vr0 dc=$&level0
  alter vr1 dc=$&level1
  alter vr2 dc=$&level2
  alter vr3 dc=$&level3
  alter vr4 dc=$&level4
  alter vr5 dc=$&level5
  op
  write rx_dac{$code}.raw
  setplot const
end
quit
.endc
.end
