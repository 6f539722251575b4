from pathlib import Path

from schematic import Schematic

cell = Schematic("gain_mirror", ["vdd", "vss", "mp", "mn", "out", "g0", "g1", "g2", "g3"], "xschem/gain_mirror.py")

# FIXED COPY
# Every device is built from the fingers of the conveyor's M5 (40 of 0.3u/5u) and M6 (a series pair of
# 40 fingers of 0.3u/5u), because a 0.3u PMOS finger carries 1.5 times the current per width of a wide device.
# k = (34 + code)/40: 0.85 at code 0, 1.0 at code 6, 1.225 at code 15, in steps of one finger. The corners
# span about 13% of k, because the lead resistor with C2 returns more phase than the Z mirrors lose where
# the MIM and rppd are high, and less where they are low. 34 fixed fingers keep the first step at 2.9%.
cell.add("pmos", "MPF", ["out", "mp", "vdd", "vdd"], "34 of M5's 40 fingers", w="10.2u", l="5u", ng="34")


def stack(kind, name, bottom, drain, gate, count, width, note, fingers=1):
    """count equal devices in series from bottom to drain."""
    for index in range(count):
        source = bottom if index == 0 else f"{name}_t{index}"
        top = drain if index == count - 1 else f"{name}_t{index + 1}"
        cell.add(kind, f"{name}{'ABCDEFGH'[index]}" if count > 1 else name, [top, gate, source, bottom if kind == "nmos" else "vdd"],
                 note if index == 0 else "", w=width, l="5u", ng=str(fingers))


stack("nmos", "MNF", "vss", "out", "mn", 2, "10.2u", "34 of M6's 40 fingers, as a pair", fingers=34)

# P SEGMENTS
for bit in range(4):
    fingers = 2 ** bit
    stack("pmos", f"MP{bit}", "vdd", f"dp{bit}", "mp", 1, f"{0.3 * fingers:.1f}u", f"{fingers} LSB, {fingers} of M5's fingers",
          fingers=fingers)
    cell.add("pmos", f"SP{bit}", ["out", f"gb{bit}", f"dp{bit}", "vdd"], "drain switch, on when g high", w="1u", l="0.45u")

# N SEGMENTS
# An N unit is a series pair of 0.3u/5u fingers, as in M6.
for bit in range(4):
    fingers = 2 ** bit
    stack("nmos", f"MN{bit}", "vss", f"dn{bit}", "mn", 2, f"{0.3 * fingers:.1f}u", f"{fingers} LSB, {fingers} pairs",
          fingers=fingers)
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
