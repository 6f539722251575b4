from pathlib import Path

lines = ["* gain_mirror: the 16 gain codes copied from one conveyor's X current",
         "* Typed out by bench/gain_mirror_deck.py.",
         ".lib cornerMOShv.lib mos_tt", ".lib cornerCAP.lib cap_typ",
         ".include ../build/cccii.spice", ".include ../build/gain_mirror.spice",
         ".param vdd=3.3", ".param vag={0.435*vdd}", "",
         "vdd vdd 0 {vdd}", "vmid mid 0 {vdd/2}", "vagnd agnd 0 {vag}", "vd xref agnd 0", "vx x xref 0",
         "ib vdd ib 0.5u", "rib ib 0 1g", "cib ib 0 0.1p",
         "xconv vdd 0 ib agnd x agnd mp mn cccii", "",
         "* One copy per code, its pins tied through 1 kOhm, each output held at vdd/2.",
         "vhigh high 0 {vdd}", "vlow low 0 0"]
for code in range(16):
    pins = []
    for bit in range(4):
        level = "high" if code >> bit & 1 else "low"
        lines.append(f"rg{code}_{bit} g{code}_{bit} {level} 1k")
        pins.append(f"g{code}_{bit}")
    lines.append(f"vo{code} out{code} mid 0")
    lines.append(f"xcopy{code} vdd 0 mp mn out{code} {' '.join(pins)} gain_mirror")

lines += ["", ".control", "dc vd -10m 10m 20m", "let k = vector(16)"]
for code in range(16):
    lines.append(f"let k[{code}] = (i(vo{code})[1] - i(vo{code})[0])/(i(vx)[1] - i(vx)[0])")
lines += ["let steps = 100*(k[1,15] - k[0,14])/k[0,14]",
          "let gain_k_low = k[0]", "let gain_k_mid = k[8]", "let gain_k_high = k[15]",
          "let gain_step_min_pct = vecmin(steps)", "let gain_step_max_pct = vecmax(steps)",
          "print gain_k_low gain_k_mid gain_k_high gain_step_min_pct gain_step_max_pct", ".endc", ".end"]

Path(__file__).with_name("gain_mirror.sp").write_text("\n".join(lines) + "\n")
