from pathlib import Path

from schematic import Schematic

cell = Schematic("bias_dist", ["vdd", "vss", "iref", "ibdac", "iref_rx", "iref_ofs", "iba", "ibb", "vag", "vagq"],
                 "xschem/bias_dist.py")

# REFERENCE SINKS
cell.add("nmos", "MR0", ["iref", "iref", "vss", "vss"], "iref diode, L 10u like every sink it feeds", w="4u", l="10u")
cell.add("nmos", "MR1", ["sink", "iref", "vss", "vss"],
         "W 1.2u: 250 nA at tt with the bench's iref (bias_dist.sp tt, 2026-12-24)", w="1.2u", l="10u")
cell.add("nmos", "MR2", ["vbp", "vcn", "sink", "vss"], "cascode, keeps iref_rx flat over vdd", w="2u", l="2u")
cell.add("nmos", "MR3", ["vcp", "iref", "vss", "vss"], "bias current of the PMOS cascode gate", w="1.1u", l="10u")

# CASCODE GATES
# vcn comes from a diode stack fed by a copy of the vcp current. A divider tap was tried first and made
# iref_rx follow vdd through the DIBL of MR1.
cell.add("pmos", "MK0", ["kp", "vcp", "vdd", "vdd"],
         "W/L 0.025 as a stack: vdd - vcp covers the cascode Vsg and the Ib stack", w="0.5u", l="10u")
cell.add("pmos", "MK1", ["vcp", "vcp", "kp", "vdd"], "lower half of the vcp stack", w="0.5u", l="10u")
cell.add("pmos", "MK2", ["kn", "vcp", "vdd", "vdd"], "copy of the MK0, MK1 stack", w="0.5u", l="10u")
cell.add("pmos", "MK3", ["vcn", "vcp", "kn", "vdd"], "lower half of the copy", w="0.5u", l="10u")
cell.add("nmos", "MK4", ["vcn", "vcn", "kd", "vss"], "two diodes: vcn near 2 Vgs, MR1 Vds near one Vgs", w="1u", l="10u")
cell.add("nmos", "MK5", ["kd", "kd", "vss", "vss"], "lower diode", w="1u", l="10u")

# TRIM DAC REFERENCES
cell.add("pmos", "MQ0", ["qd", "vbp", "vdd", "vdd"], "reference mirror input, 1:1 with MQ2 and MQ4", w="2u", l="10u")
cell.add("pmos", "MQ1", ["vbp", "vcp", "qd", "vdd"], "cascode, low Vov", w="2u", l="2u")
cell.add("pmos", "MQ2", ["qr", "vbp", "vdd", "vdd"], "iref_rx source", w="2u", l="10u")
cell.add("pmos", "MQ3", ["iref_rx", "vcp", "qr", "vdd"], "iref_rx cascode", w="2u", l="2u")
cell.add("pmos", "MQ4", ["qo", "vbp", "vdd", "vdd"], "iref_ofs source", w="2u", l="10u")
cell.add("pmos", "MQ5", ["iref_ofs", "vcp", "qo", "vdd"], "iref_ofs cascode", w="2u", l="2u")

# IB MIRROR
# Each side is a stack of three 10u devices: the area sets the iba to ibb match, and the low W/L keeps
# the ibdac pin below vdd - 0.8 V at 0.24 uA and the fast corner.
for prefix, drain, role in (("MI", "ibdac", "Ib input"), ("MA", "iba", "iba copy"), ("MB", "ibb", "ibb copy")):
    upper = "vdd"
    for index in range(3):
        lower = f"{drain}_s{index}"
        cell.add("pmos", f"{prefix}{index}", [lower, "ibdac", upper, "vdd"], f"{role}, stack of 3 x 5u/10u",
                 w="5u", l="10u")
        upper = lower
    cell.add("pmos", f"{prefix}3", [drain, "vcp", upper, "vdd"], f"{role} cascode, low Vov", w="4u", l="2u")

# VAG DRIVER
cell.add("nmos", "MV0", ["ota", "vagq", "tail", "vss"], "weak inversion, area against flicker at 10 kHz",
         w="20u", l="4u", ng=2)
cell.add("nmos", "MV1", ["drive", "vag", "tail", "vss"], "matched to MV0", w="20u", l="4u", ng=2)
cell.add("pmos", "MV2", ["ota", "ota", "vdd", "vdd"], "long, low gm: small share of the noise", w="2u", l="10u")
cell.add("pmos", "MV3", ["drive", "ota", "vdd", "vdd"], "matched to MV2", w="2u", l="10u")
cell.add("nmos", "MV4", ["tail", "iref", "vss", "vss"], "tail 1.5 uA", w="6.6u", l="10u")
cell.add("nmos", "MV5", ["vdd", "drive", "vag", "vss"], "follower, wide for a low 1/gm", w="10u", l="1u")
cell.add("nmos", "MV6", ["vag", "iref", "vss", "vss"], "follower sink in two halves, well above the 1.6 uA load peak",
         w="8u", l="10u")
cell.add("nmos", "MV7", ["vag", "iref", "vss", "vss"], "follower sink, other half", w="8u", l="10u")
cell.add("cmim", "CC", ["drive", "vss"], "dominant pole of the vag loop", w="20u", l="20u")

# DIVIDER AND QUIET TAP
# vdiv is tap 10 of 23 equal units (0.435 vdd), the centre of the conveyors' Y window at the top Rx code.
# The filter resistor is large on purpose: the noise current into CF falls as its square root, and a few nA
# of Y current only shifts vag and vagq together.
taps = ["vss"] + [f"d{index}" for index in range(1, 10)] + ["vdiv"] + [f"d{index}" for index in range(11, 23)] + ["vdd"]
for index in range(23):
    cell.add("rppd", f"RD{index}", [taps[index + 1], taps[index]], "divider unit, about 165k", w="0.5u", l="320u", b=0,
             body="vss")
chain = ["vdiv"] + [f"f{index}" for index in range(1, 30)] + ["vagq"]
for index in range(30):
    cell.add("rppd", f"RF{index}", [chain[index], chain[index + 1]], "filter unit, 30 in series", w="0.5u", l="320u", b=0,
             body="vss")
for index in range(4):
    cell.add("cmim", f"CF{index}", ["vagq", "vss"], "quarter of 18 pF, under the MIM area limit", w="55u", l="55u")

# WIRE LOADS
cell.add("cpara", "CW0", ["vag", "vss"], "vag routing to conveyor B", C="20f")
cell.add("cpara", "CW1", ["vagq", "vss"], "", C="20f")
cell.add("cpara", "CW2", ["drive", "vss"], "", C="5f")
cell.add("cpara", "CW3", ["vcp", "vss"], "gate line along the mirrors", C="15f")
cell.add("cpara", "CW4", ["vcn", "vss"], "", C="5f")
cell.add("cpara", "CW5", ["vbp", "vss"], "", C="10f")
cell.add("cpara", "CW6", ["ibdac", "vss"], "", C="15f")
cell.add("cpara", "CW7", ["iref", "vss"], "", C="15f")
cell.add("cpara", "CW8", ["vdiv", "vss"], "", C="10f")

cell.write(Path(__file__).parent)
