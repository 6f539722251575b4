from pathlib import Path

from schematic import Schematic

cell = Schematic("cccii", ["vdd", "vss", "ib", "y", "x", "z", "mp", "mn"], "xschem/cccii.py")

# BIAS MIRRORS
# Each Ib device is a series pair at L 10u, an effective L of 20u at the same W/L, because conveyor B's
# Y current (source minus sink) reaches the output offset one to one. The pairs keep Vdsat near 0.1 V.
pairs = [
    ("nmos", "MB0", "ibl", "ibl", "Ib diode, 8 fingers of 6u", "48u", "8"),
    ("nmos", "MB1", "gp", "ibl", "Ib sink, Vdsat near 0.1 V at 1 uA for the Y window", "48u", "8"),
    ("nmos", "MB2", "mb2_casc", "ibl", "feeds the PMOS Ib reference", "48u", "8"),
    ("pmos", "MB3", "pb", "pb", "PMOS Ib diode, 16 fingers of 7u", "112u", "16"),
    ("pmos", "MB4", "gn", "pb", "plain Ib source, no cascode: drives a 1/gm node", "112u", "16"),
]
for kind, name, drain, gate, note, width, fingers in pairs:
    rail = "vss" if kind == "nmos" else "vdd"
    middle = f"{name.lower()}_mid"
    cell.add(kind, f"{name}A", [middle, gate, rail, rail], note, w=width, l="10u", ng=fingers)
    cell.add(kind, f"{name}B", [drain, gate, middle, rail], "upper half of the pair", w=width, l="10u", ng=fingers)

# Without the cascode MB2 ran 2 V above MB0 in drain voltage, and Y took the 1.25% excess of the PMOS copy.
# Its gate sits one diode above MB0 and not on Y: with the gate on Y the conveyor latched with Y low and
# sinking Ib, because Y of A is fed through the megohms of the quiet tap.
cell.add("nmos", "MB0C", ["ib", "ib", "ibl", "vss"], "level shift diode, same size and current as MB2C", w="2u", l="2u")
cell.add("nmos", "MB2C", ["pb", "ib", "mb2_casc", "vss"], "cascode: MB2 drain at MB0's", w="2u", l="2u")

# TRANSLINEAR LOOP
cell.add("nmos", "M1", ["gn", "gn", "y", "vss"], "Vov 0.25 V at 0.5 uA: Y window at the top code", w="1.5u", l="7u")
cell.add("pmos", "M2", ["gp", "gp", "y", "y"], "well on source; 4.9 times M1 gives gm_p = n gm_n", w="7.35u", l="7u")
cell.add("nmos", "M3", ["mp", "gn", "x", "vss"], "equal to M1, so Iq = Ib", w="1.5u", l="7u")
cell.add("pmos", "M4", ["mn", "gp", "x", "x"], "equal to M2, well on source", w="7.35u", l="7u")

# MIRRORS TO Z
cell.add("pmos", "M5", ["mp", "mp", "vdd", "vdd"], "40 fingers of 0.3u, the gain mirror unit; L 5u for the mirror pole", w="12u", l="5u", ng="40")
# The NMOS mirror is a series pair of 40 fingers of 0.3u/5u, the kit's narrowest finger. At L 5u its
# pole sits near 2 MHz, so the Z output lags by 2.5 degrees at 50 kHz (4 degrees at 0.2u/10u).
cell.add("nmos", "M6A", ["m6_mid", "mn", "vss", "vss"], "lower half: 40 of the gain mirror's N fingers", w="12u", l="5u", ng="40")
cell.add("nmos", "M6B", ["mn", "mn", "m6_mid", "vss"], "upper half", w="12u", l="5u", ng="40")
cell.add("pmos", "M7", ["z", "mp", "vdd", "vdd"], "1:1 copy of M3's current", w="12u", l="5u", ng="40")
cell.add("nmos", "M8A", ["m8_mid", "mn", "vss", "vss"], "1:1 copy of M4's current", w="12u", l="5u", ng="40")
cell.add("nmos", "M8B", ["z", "mn", "m8_mid", "vss"], "upper half", w="12u", l="5u", ng="40")

# WIRE LOADS
cell.add("cpara", "CW1", ["x", "vss"], "X and its routing", C="20f")
cell.add("cpara", "CW2", ["z", "vss"], "Z and its routing", C="20f")
cell.add("cpara", "CW3", ["gn", "vss"], "", C="5f")
cell.add("cpara", "CW4", ["gp", "vss"], "", C="5f")
cell.add("cpara", "CW5", ["mp", "vss"], "gate line to the gain mirror", C="15f")
cell.add("cpara", "CW6", ["mn", "vss"], "gate line to the gain mirror", C="15f")

cell.write(Path(__file__).parent)
