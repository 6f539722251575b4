from pathlib import Path

from schematic import Schematic

cell = Schematic("gain_mirror", ["vdd", "vss", "mp", "mn", "out", "g0", "g1", "g2", "g3"], "xschem/gain_mirror.py")

# FIXED COPY
# Every device is built from the fingers of the conveyor's M5 (40 of 0.3u/5u) and M6 (a series pair of
# 40 fingers of 0.3u/5u), because a 0.3u PMOS finger carries 1.5 times the current per width of a wide device.
# k = (72 + code)/80: 0.9 at code 0, 1.0 at code 8, 1.09 at code 15. The top of the range is for the slow
# corners, where the lead resistor with C2 leaves Q, and so the peak, lowest.
cell.add("pmos", "MPF", ["out", "mp", "vdd", "vdd"], "36 of M5's 40 fingers", w="10.8u", l="5u", ng="36")


def stack(kind, name, bottom, drain, gate, count, width, note, fingers=1):
    """count equal devices in series from bottom to drain."""
    for index in range(count):
        source = bottom if index == 0 else f"{name}_t{index}"
        top = drain if index == count - 1 else f"{name}_t{index + 1}"
        cell.add(kind, f"{name}{'ABCDEFGH'[index]}" if count > 1 else name, [top, gate, source, bottom if kind == "nmos" else "vdd"],
                 note if index == 0 else "", w=width, l="5u", ng=str(fingers))


stack("nmos", "MNF", "vss", "out", "mn", 2, "10.8u", "36 of M6's 40 fingers, as a pair", fingers=36)

# P HALF SEGMENTS

stack("pmos", "MP0", "vdd", "dp0", "mp", 2, "0.3u", "LSB: half a finger, two in series")
stack("pmos", "MP1", "vdd", "dp1", "mp", 1, "0.3u", "2 LSB: one unit")
for index in range(2):
    stack("pmos", f"MP2{'AB'[index]}", "vdd", "dp2", "mp", 1, "0.3u", "4 LSB: two units")
for index in range(4):
    stack("pmos", f"MP3{'ABCD'[index]}", "vdd", "dp3", "mp", 1, "0.3u", "8 LSB: four units")
for bit in range(4):
    cell.add("pmos", f"SP{bit}", ["out", f"gb{bit}", f"dp{bit}", "vdd"], "drain switch, on when g high", w="1u", l="0.45u")

# N HALF SEGMENTS
# An N unit is a series pair of 0.3u/5u fingers, as in M6.
stack("nmos", "MN0", "vss", "dn0", "mn", 4, "0.3u", "LSB: half a unit, four in series")
stack("nmos", "MN1", "vss", "dn1", "mn", 2, "0.3u", "2 LSB: one unit")
for index in range(2):
    stack("nmos", f"MN2{'AB'[index]}", "vss", "dn2", "mn", 2, "0.3u", "4 LSB: two units")
for index in range(4):
    stack("nmos", f"MN3{'ABCD'[index]}", "vss", "dn3", "mn", 2, "0.3u", "8 LSB: four units")
for bit in range(4):
    cell.add("nmos", f"SN{bit}", ["out", f"g{bit}", f"dn{bit}", "vss"], "drain switch", w="0.5u", l="0.45u")

# CODE INVERTERS
for bit in range(4):
    cell.add("pmos", f"MIP{bit}", [f"gb{bit}", f"g{bit}", "vdd", "vdd"], "static inverter", w="1u", l="0.45u")
    cell.add("nmos", f"MIN{bit}", [f"gb{bit}", f"g{bit}", "vss", "vss"], "static inverter", w="0.5u", l="0.45u")

# WIRE LOADS
cell.add("cpara", "CW1", ["out", "vss"], "output routing to the pin", C="30f")
cell.add("cpara", "CW2", ["mp", "vss"], "", C="10f")
cell.add("cpara", "CW3", ["mn", "vss"], "", C="10f")

cell.write(Path(__file__).parent)
