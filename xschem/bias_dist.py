from pathlib import Path

from schematic import Schematic

cell = Schematic("bias_dist", ["vdd", "vss", "iref", "ibdac", "iref_rx", "iref_ofs", "iba", "ibb", "vag", "vagq"],
                 "xschem/bias_dist.py")

# REFERENCE SINKS
cell.add("nmos", "MR0", ["iref", "iref", "vss", "vss"], "iref diode, L 10u like every sink it feeds", w="4u", l="10u")
cell.add("nmos", "MR1", ["sink", "iref", "vss", "vss"], "W 0.64u: 125 nA for the trim DAC references", w="0.64u",
         l="10u")
cell.add("nmos", "MR2", ["vbp", "vcn", "sink", "vss"], "cascode, keeps iref_rx flat over vdd", w="1u", l="2u")
cell.add("nmos", "MR3", ["vcp", "iref", "vss", "vss"], "bias current of the PMOS cascode gate", w="0.3u", l="10u")

# CASCODE GATES
# vcn comes from a diode stack fed by a copy of the vcp current. A gate on vag or on a divider tap made
# iref_rx follow vdd through the DIBL of MR1.
cell.add("pmos", "MK0", ["kp0", "vcp", "vdd", "vdd"], "stack of three: vdd - vcp covers the cascode Vsg and the Ib stack",
         w="0.3u", l="10u")
cell.add("pmos", "MK1", ["kp1", "vcp", "kp0", "vdd"], "middle of the vcp stack", w="0.3u", l="10u")
cell.add("pmos", "MK2", ["vcp", "vcp", "kp1", "vdd"], "bottom of the vcp stack", w="0.3u", l="10u")
cell.add("pmos", "MK3", ["kn0", "vcp", "vdd", "vdd"], "copy of the MK0 to MK2 stack", w="0.3u", l="10u")
cell.add("pmos", "MK4", ["kn1", "vcp", "kn0", "vdd"], "middle of the copy", w="0.3u", l="10u")
cell.add("pmos", "MK5", ["vcn", "vcp", "kn1", "vdd"], "bottom of the copy", w="0.3u", l="10u")
cell.add("nmos", "MK6", ["vcn", "vcn", "kd", "vss"], "two diodes: vcn near 2 Vgs, MR1 Vds near one Vgs", w="1u",
         l="10u")
cell.add("nmos", "MK7", ["kd", "kd", "vss", "vss"], "lower diode", w="1u", l="10u")

# TRIM DAC REFERENCES
cell.add("pmos", "MQ0", ["qd", "vbp", "vdd", "vdd"], "reference mirror input, 1:1 with MQ2 and MQ4", w="1u", l="10u")
cell.add("pmos", "MQ1", ["vbp", "vcp", "qd", "vdd"], "cascode, low Vov", w="1u", l="2u")
cell.add("pmos", "MQ2", ["qr", "vbp", "vdd", "vdd"], "iref_rx source", w="1u", l="10u")
cell.add("pmos", "MQ3", ["iref_rx", "vcp", "qr", "vdd"], "iref_rx cascode", w="1u", l="2u")
cell.add("pmos", "MQ4", ["qo", "vbp", "vdd", "vdd"], "iref_ofs source", w="1u", l="10u")
cell.add("pmos", "MQ5", ["iref_ofs", "vcp", "qo", "vdd"], "iref_ofs cascode", w="1u", l="2u")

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
cell.add("nmos", "MV0", ["ota", "vagq", "tail", "vss"], "weak inversion, small: its gate loads vag", w="10u", l="2u")
cell.add("nmos", "MV1", ["drive", "vag", "tail", "vss"], "matched to MV0", w="10u", l="2u")
cell.add("pmos", "MV2", ["ota", "ota", "vdd", "vdd"], "mirror load, short: its pole sits above 15 MHz", w="1u", l="2u")
cell.add("pmos", "MV3", ["drive", "ota", "vdd", "vdd"], "matched to MV2", w="1u", l="2u")
cell.add("nmos", "MV4", ["tail", "iref", "vss", "vss"], "tail 0.25 uA", w="1.2u", l="10u")
cell.add("nmos", "MV5", ["vdd", "drive", "vag", "vss"], "follower, weak inversion at 1 uA", w="10u", l="1u")
cell.add("nmos", "MV6", ["vag", "iref", "vss", "vss"], "follower sink, 1.2 uA: above the 1 uA load peak", w="4.8u", l="10u")
cell.add("cmim", "CC", ["drive", "vss"], "dominant pole of the vag loop", w="6u", l="6u")

# DIVIDER AND QUIET TAP
# vagq is tap 10 of 23 equal units (0.435 vdd), the centre of the conveyors' Y window at the top Rx code.
# The divider's own 3 MOhm at the tap is the resistor of the quiet-tap filter, and a MOS gate is its
# capacitor, at three times the density of the MIM. The units are rhigh, a fifth of the rppd area for the
# same 12 MOhm: only their ratio sets vag, and its temperature coefficient is common to all 23.
taps = ["vss"] + [f"d{index}" for index in range(1, 10)] + ["vagq"] + [f"d{index}" for index in range(11, 23)] + ["vdd"]
for index in range(23):
    cell.add("rhigh", f"RD{index}", [taps[index + 1], taps[index]], "divider unit, about 540k", w="0.5u", l="200u",
             b=0, body="vss")
cell.add("nmos", "CF", ["vss", "vagq", "vss", "vss"], "filter capacitor, 9 pF in inversion", w="200u", l="10u", ng=20)

# WIRE LOADS
cell.add("cpara", "CW0", ["vag", "vss"], "vag routing to conveyor B", C="20f")
cell.add("cpara", "CW1", ["vagq", "vss"], "", C="20f")
cell.add("cpara", "CW2", ["drive", "vss"], "", C="5f")
cell.add("cpara", "CW3", ["vcp", "vss"], "gate line along the mirrors", C="15f")
cell.add("cpara", "CW4", ["vcn", "vss"], "", C="5f")
cell.add("cpara", "CW5", ["vbp", "vss"], "", C="10f")
cell.add("cpara", "CW6", ["ibdac", "vss"], "", C="15f")
cell.add("cpara", "CW7", ["iref", "vss"], "", C="15f")

cell.write(Path(__file__).parent)
