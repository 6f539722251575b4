from pathlib import Path

from schematic import Sheet

cell = Sheet("gain_mirror", ["vdd", "vss", "mp", "mn", "out", "g0", "g1", "g2", "g3"], "xschem/gain_mirror.py")

LEFT, RIGHT, BOTTOM = -240, 2740, 860  # port edges
INVERTERS = [0, 280, 560, 840]         # device columns
FIXED = 1120
SEGMENTS = [1460, 1800, 2140, 2480]
VDD, MP_BUS, P, SP, OUT, SN, NB, NA, MN_BUS, VSS = 0, 40, 120, 240, 320, 400, 520, 620, 690, 740  # rows

cell.heading("CODE INVERTERS", INVERTERS[0] - 100, -120)
cell.heading("FIXED COPY", FIXED - 100, -120)
cell.heading("SWITCHED SEGMENTS", SEGMENTS[1] - 100, -120)

# RAILS AND PORTS
cell.port("vdd", LEFT, VDD, "left")
cell.wire("vdd", (LEFT, VDD), (SEGMENTS[-1], VDD))
cell.port("vss", LEFT, VSS, "left")
cell.wire("vss", (LEFT, VSS), (SEGMENTS[-1], VSS))
cell.wire("mp", (FIXED - 40, MP_BUS), (RIGHT, MP_BUS))
cell.port("mp", RIGHT, MP_BUS, "right")
cell.wire("mn", (FIXED - 40, MN_BUS), (RIGHT, MN_BUS))
cell.port("mn", RIGHT, MN_BUS, "right")
cell.wire("out", (FIXED, OUT), (RIGHT, OUT))
cell.port("out", RIGHT, OUT, "right")

# CODE INVERTERS
for bit, x in enumerate(INVERTERS):
    cell.mos("pmos", f"MIP{bit}", [f"gb{bit}", f"g{bit}", "vdd", "vdd"], x, SP, note="static inverter", w="1u", l="0.45u")
    cell.mos("nmos", f"MIN{bit}", [f"gb{bit}", f"g{bit}", "vss", "vss"], x, SN, note="static inverter", w="0.5u", l="0.45u")
    cell.wire("vdd", (x, VDD), (x, SP - 30))
    cell.wire("vss", (x, SN + 30), (x, VSS))
    cell.wire(f"gb{bit}", (x, SP + 30), (x, OUT), (x, SN - 30))
    cell.wire(f"gb{bit}", (x, OUT), (x + 60, OUT))
    cell.label(f"gb{bit}", x + 60, OUT, "right")
    cell.wire(f"g{bit}", (x - 40, SP), (x - 70, SP), (x - 70, SN), (x - 70, BOTTOM))
    cell.wire(f"g{bit}", (x - 40, SN), (x - 70, SN))
    cell.port(f"g{bit}", x - 70, BOTTOM, "bottom")

# FIXED COPY
# Every device is built from the fingers of the conveyor's M5 (20 of 0.3u/5u) and M6 (a series pair of
# 20 fingers of 0.3u/5u), because a 0.3u PMOS finger carries 1.5 times the current per width of a wide device.
# k = (17 + code/2)/20: 0.85 at code 0, 1.0 at code 6, 1.225 at code 15, in steps of half a finger. The
# corners span about 13% of k, because the lead resistor with C2 returns more phase than the Z mirrors lose
# where the MIM and rppd are high, and less where they are low. 17 fixed fingers keep the first step at 2.9%.
cell.mos("pmos", "MPF", ["out", "mp", "vdd", "vdd"], FIXED, P, note="17 of M5's 20 fingers", w="5.1u", l="5u", ng="17")
cell.mos("nmos", "MNFB", ["out", "mn", "MNF_t1", "vss"], FIXED, NB, bulk="label", w="5.1u", l="5u", ng="17")
cell.mos("nmos", "MNFA", ["MNF_t1", "mn", "vss", "vss"], FIXED, NA, note="17 of M6's 20 fingers, as a pair",
         w="5.1u", l="5u", ng="17")
cell.wire("out", (FIXED, P + 30), (FIXED, OUT), (FIXED, NB - 30))
cell.wire("MNF_t1", (FIXED, NB + 30), (FIXED, NA - 30))
cell.name_wire("MNF_t1", FIXED, NB + 50, "right")

# SWITCHED SEGMENTS
# An N unit is a series pair of 0.3u/5u fingers, as in M6. The LSB is half a unit: two P fingers and four
# N fingers in series, so every weight stays a count of the same finger.
HALF = SEGMENTS[0] + 170  # second column of the LSB stacks
for bit, x in enumerate(SEGMENTS):
    if bit == 0:
        cell.mos("pmos", "MP0A", ["MP0_t1", "mp", "vdd", "vdd"], x, P, note="half LSB: 2 fingers in series",
                 w="0.3u", l="5u", ng="1")
        cell.mos("pmos", "MP0B", ["dp0", "mp", "MP0_t1", "vdd"], HALF, P, bulk="label", w="0.3u", l="5u", ng="1")
        cell.wire("MP0_t1", (x, P + 30), (x, P + 50), (x + 85, P + 50), (x + 85, P - 50), (HALF, P - 50), (HALF, P - 30))
        cell.name_wire("MP0_t1", x + 85, P, "right")
        cell.wire("dp0", (HALF, P + 30), (HALF, P + 70), (x, P + 70), (x, SP - 30))
        cell.name_wire("dp0", HALF, P + 50, "right")
        cell.mos("nmos", "MN0D", ["dn0", "mn", "MN0_t3", "vss"], x, NB, bulk="label", w="0.3u", l="5u", ng="1")
        cell.mos("nmos", "MN0C", ["MN0_t3", "mn", "MN0_t2", "vss"], x, NA, bulk="label", note="half LSB: 4 in series",
                 w="0.3u", l="5u", ng="1")
        cell.mos("nmos", "MN0B", ["MN0_t2", "mn", "MN0_t1", "vss"], HALF, NB, bulk="label", w="0.3u", l="5u", ng="1")
        cell.mos("nmos", "MN0A", ["MN0_t1", "mn", "vss", "vss"], HALF, NA, w="0.3u", l="5u", ng="1")
        cell.wire("MN0_t3", (x, NB + 30), (x, NA - 30))
        cell.name_wire("MN0_t3", x, NB + 50, "right")
        cell.wire("MN0_t2", (x, NA + 30), (x, NA + 45), (x + 85, NA + 45), (x + 85, NB - 50), (HALF, NB - 50),
                  (HALF, NB - 30))
        cell.name_wire("MN0_t2", x + 85, NB, "right")
        cell.wire("MN0_t1", (HALF, NB + 30), (HALF, NA - 30))
        cell.name_wire("MN0_t1", HALF, NB + 50, "right")
    else:
        fingers = 2 ** (bit - 1)
        width = f"{0.3 * fingers:.1f}u"
        cell.mos("pmos", f"MP{bit}", [f"dp{bit}", "mp", "vdd", "vdd"], x, P,
                 note=f"{2 ** bit} half-LSB, {fingers} of M5's fingers", w=width, l="5u", ng=str(fingers))
        cell.mos("nmos", f"MN{bit}B", [f"dn{bit}", "mn", f"MN{bit}_t1", "vss"], x, NB, bulk="label", w=width, l="5u",
                 ng=str(fingers))
        cell.mos("nmos", f"MN{bit}A", [f"MN{bit}_t1", "mn", "vss", "vss"], x, NA, note=f"{fingers} pairs",
                 w=width, l="5u", ng=str(fingers))
        cell.wire(f"dp{bit}", (x, P + 30), (x, SP - 30))
        cell.name_wire(f"dp{bit}", x, P + 50, "left")
        cell.wire(f"MN{bit}_t1", (x, NB + 30), (x, NA - 30))
        cell.name_wire(f"MN{bit}_t1", x, NB + 50, "right")
    cell.mos("pmos", f"SP{bit}", ["out", f"gb{bit}", f"dp{bit}", "vdd"], x, SP, bulk="label",
             note="drain switch, on when g high", w="1u", l="0.45u")
    cell.mos("nmos", f"SN{bit}", ["out", f"g{bit}", f"dn{bit}", "vss"], x, SN, bulk="label", note="drain switch",
             w="0.5u", l="0.45u")
    cell.wire("out", (x, SP + 30), (x, OUT), (x, SN - 30))
    cell.wire(f"dn{bit}", (x, SN + 30), (x, NB - 30))
    cell.name_wire(f"dn{bit}", x, SN + 50, "left")
    cell.wire(f"gb{bit}", (x - 40, SP), (x - 70, SP))
    cell.label(f"gb{bit}", x - 70, SP, "left")
    cell.wire(f"g{bit}", (x - 40, SN), (x - 70, SN))
    cell.label(f"g{bit}", x - 70, SN, "left")

# GATE LINES AND RAILS OF THE COPIES
for x in [FIXED, *SEGMENTS, HALF]:
    if x != HALF:
        cell.wire("vdd", (x, VDD), (x, P - 30))
        cell.wire("mp", (x - 40, MP_BUS), (x - 40, P))
    else:
        cell.wire("mp", (x - 40, MP_BUS), (x - 40, P))
    if x != SEGMENTS[0]:
        cell.wire("vss", (x, NA + 30), (x, VSS))
    cell.wire("mn", (x - 40, MN_BUS), (x - 40, NA), (x - 40, NB))

# WIRE LOADS
LOADS = VSS + 150
cell.heading("WIRE LOADS", SEGMENTS[0] - 100, VSS + 50)
loads = [("CW1", "out", "output routing to the pin", "30f"), ("CW2", "mp", "", "10f"), ("CW3", "mn", "", "10f")]
columns = [SEGMENTS[0] + 160 + 240 * index for index in range(len(loads))]
cell.wire("vss", (SEGMENTS[0] + 60, VSS), (SEGMENTS[0] + 60, LOADS + 30), (columns[-1], LOADS + 30))
for (name, net, note, farads), x in zip(loads, columns):
    cell.cap(name, [net, "vss"], x, LOADS, note, C=farads)
    cell.wire(net, (x, LOADS - 30), (x, LOADS - 50), (x - 30, LOADS - 50))
    cell.label(net, x - 30, LOADS - 50, "left")

cell.write(Path(__file__).parent)
