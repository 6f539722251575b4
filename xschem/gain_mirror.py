from pathlib import Path

from schematic import Schematic

cell = Schematic("gain_mirror", ["vdd", "vss", "mp", "mn", "out", "g0", "g1", "g2", "g3"], "xschem/gain_mirror.py")

# FIXED COPY
# k = (69.6 + code)/80 against the conveyor's M5 (12u/5u) and M6 (4u/5u), set so that code 8 trims the filter to 0 dB at tt.
cell.add("pmos", "MPF", ["out", "mp", "vdd", "vdd"], "0.87 of M5", w="10.44u", l="5u", ng="2")
cell.add("nmos", "MNF", ["out", "mn", "vss", "vss"], "0.87 of M6", w="3.48u", l="5u")

# P HALF SEGMENTS
# Binary weights are repeated 0.3u/5u units, so every bit sees the same narrow-width error.
def stack(kind, name, bottom, drain, gate, count, width, note):
    """count equal devices in series from bottom to drain."""
    for index in range(count):
        source = bottom if index == 0 else f"{name}_t{index}"
        top = drain if index == count - 1 else f"{name}_t{index + 1}"
        cell.add(kind, f"{name}{'ABCD'[index]}" if count > 1 else name, [top, gate, source, bottom if kind == "nmos" else "vdd"],
                 note if index == 0 else "", w=width, l="5u")


stack("pmos", "MP0", "vdd", "dp0", "mp", 2, "0.3u", "LSB: 1/80 of M5 as two units in series")
stack("pmos", "MP1", "vdd", "dp1", "mp", 1, "0.3u", "2 LSB: one unit")
for index in range(2):
    stack("pmos", f"MP2{'AB'[index]}", "vdd", "dp2", "mp", 1, "0.3u", "4 LSB: two units")
for index in range(4):
    stack("pmos", f"MP3{'ABCD'[index]}", "vdd", "dp3", "mp", 1, "0.3u", "8 LSB: four units")
for bit in range(4):
    cell.add("pmos", f"SP{bit}", ["out", f"gb{bit}", f"dp{bit}", "vdd"], "drain switch, on when g high", w="1u", l="0.45u")

# N HALF SEGMENTS
# M6 is 0.8 squares, so the LSB of 0.01 squares is four 0.2u/5u units in series.
stack("nmos", "MN0", "vss", "dn0", "mn", 4, "0.2u", "LSB: four units in series")
stack("nmos", "MN1", "vss", "dn1", "mn", 2, "0.2u", "2 LSB: two units in series")
stack("nmos", "MN2", "vss", "dn2", "mn", 1, "0.2u", "4 LSB: one unit")
for index in range(2):
    stack("nmos", f"MN3{'AB'[index]}", "vss", "dn3", "mn", 1, "0.2u", "8 LSB: two units")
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
