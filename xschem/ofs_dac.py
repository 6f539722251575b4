from pathlib import Path

from schematic import Schematic

cell = Schematic("ofs_dac", ["vdd", "vss", "iref", "out", "s0", "s1", "s2", "s3", "s4", "s5"], "xschem/ofs_dac.py")

# The 1:128 division is made by series-parallel strings of one 1u/10u finger, every gate on iref.
# A string of f fingers and s devices in series carries f/s of one finger's current exactly in a
# bulk-referenced model, and every string is built of the same finger, so no narrow-width error
# enters the weights. A MOS ladder would need steering switches and a dump path on every bit.


def string(tag, fingers, count, drain, note):
    """count fingered 10u devices in series from vss to drain, every gate on iref."""
    for index in range(count):
        source = "vss" if index == 0 else f"{tag}_{index}"
        top = drain if index == count - 1 else f"{tag}_{index + 1}"
        cell.add("nmos", f"M{tag.upper()}_{index + 1}", [top, "iref", source, "vss"],
                 note if index == 0 else "", w=f"{fingers}u", l="10u", ng=fingers)


# REFERENCE
# Four fingers take the 125 nA from the bias distributor, so one finger alone would carry 31 nA
# and the LSB is 1.95 nA.
string("ref", 4, 1, "iref", "4 fingers of 1u/10u, diode. Series-parallel division: no steering or dump per bit")

# MAGNITUDE STRINGS
# Bits 1 to 4 use eight devices in series, so their area follows their weight. The worst DNL
# over 30 samples was 0.21 LSB (bench/ofs_dac.sp, tt with mismatch, 2026-12-24).
string("bit4", 8, 8, "d4", "16 LSB: 8 fingers, 8 in series")
string("bit3", 4, 8, "d3", "8 LSB: 4 fingers, 8 in series")
string("bit2", 2, 8, "d2", "4 LSB: 2 fingers, 8 in series")
string("bit1", 1, 8, "d1", "2 LSB: 1 finger, 8 in series")
string("bit0", 1, 16, "d0", "LSB: 1 finger, 16 in series")
for bit in range(5):
    cell.add("nmos", f"S{bit}", ["mag", f"s{bit}", f"d{bit}", "vss"], "drain switch, on when s high; L 2u for low leakage at 70 C", w="1u", l="2u")

# SIGN STEERING
# s5 low sinks the magnitude from out. s5 high sends it to the PMOS diode, whose copy sources it into out.
cell.add("nmos", "SN", ["out", "s5n", "mag", "vss"], "sink switch", w="1u", l="2u")
cell.add("nmos", "SP", ["mp", "s5", "mag", "vss"], "source switch", w="1u", l="2u")
cell.add("pmos", "MPD", ["mp", "mp", "vdd", "vdd"], "1:1 turn-around, 4u/10u for matching at 62 nA", w="4u", l="10u")
cell.add("pmos", "MPO", ["out", "mp", "vdd", "vdd"], "", w="4u", l="10u")

# SIGN INVERTER
cell.add("pmos", "MIP", ["s5n", "s5", "vdd", "vdd"], "static inverter", w="1u", l="0.45u")
cell.add("nmos", "MIN", ["s5n", "s5", "vss", "vss"], "static inverter", w="0.5u", l="0.45u")

# WIRE LOADS
cell.add("cpara", "CW1", ["iref", "vss"], "gate line along 50 devices", C="20f")
cell.add("cpara", "CW2", ["mag", "vss"], "", C="10f")
cell.add("cpara", "CW3", ["mp", "vss"], "", C="5f")
cell.add("cpara", "CW4", ["out", "vss"], "output routing to the pin", C="20f")

cell.write(Path(__file__).parent)
