* model_ofs_dac: output of the offset DAC at the codes of its single bits, either sign, for superposition
* bench/model.py puts the header, the cells and the parameter iref_amp (A) ahead of the deck.
.csparam supply={vdd}
vsupply vdd 0 {vdd}

* REFERENCE
* The current that bias_dist gives in the filter, measured there at its output. A shunt resistor would
* take a share of it, so the source has a capacitor alone.
iref vdd ref {iref_amp}
cref ref 0 0.1p

* OUT HELD AT VDD/2 LIKE IOUT
* i(vout) is the current that leaves the DAC into iout.
vout out mid 0
vmid mid 0 {vdd/2}

* CODE PINS
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
rs0 s0 p0 1k
rs1 s1 p1 1k
rs2 s2 p2 1k
rs3 s3 p3 1k
rs4 s4 p4 1k
rs5 s5 p5 1k

xdac vdd 0 ref out p0 p1 p2 p3 p4 p5 ofs_dac

* Magnitude 0, each bit alone and 31 to check the sum, sinking (s5 low) and then sourcing (s5 high).
.control
foreach code 0 1 2 4 8 16 31 32 33 34 36 40 48 63
  let level0 = supply*(floor($code/1) - 2*floor($code/2))
  let level1 = supply*(floor($code/2) - 2*floor($code/4))
  let level2 = supply*(floor($code/4) - 2*floor($code/8))
  let level3 = supply*(floor($code/8) - 2*floor($code/16))
  let level4 = supply*(floor($code/16) - 2*floor($code/32))
  let level5 = supply*(floor($code/32) - 2*floor($code/64))
  alter vs0 dc=$&level0
  alter vs1 dc=$&level1
  alter vs2 dc=$&level2
  alter vs3 dc=$&level3
  alter vs4 dc=$&level4
  alter vs5 dc=$&level5
  op
  write ofs_dac{$code}.raw
  setplot const
end
quit
.endc
.end
