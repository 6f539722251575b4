from pathlib import Path

from schematic import Schematic

cell = Schematic("cccii", ["vdd", "vss", "ib", "y", "x", "z", "mp", "mn"], "xschem/cccii.py")

# BIAS MIRRORS
cell.add("nmos", "MB0", ["ib", "ib", "vss", "vss"], "Ib diode, L 10u: Vds-matched copies, low mismatch", w="24u", l="10u", ng="2")
cell.add("nmos", "MB1", ["gp", "ib", "vss", "vss"], "Ib sink, Vdsat near 0.1 V at 1 uA for the Y window", w="24u", l="10u", ng="2")
cell.add("nmos", "MB2", ["pb", "ib", "vss", "vss"], "feeds the PMOS Ib reference", w="24u", l="10u", ng="2")
cell.add("pmos", "MB3", ["pb", "pb", "vdd", "vdd"], "PMOS Ib diode", w="56u", l="10u", ng="4")
cell.add("pmos", "MB4", ["gn", "pb", "vdd", "vdd"], "plain Ib source, no cascode: drives a 1/gm node, Vdsat near 0.1 V", w="56u", l="10u", ng="4")

# TRANSLINEAR LOOP
cell.add("nmos", "M1", ["gn", "gn", "y", "vss"], "Vov 0.25 V at 0.5 uA: Y window at the top code", w="1.5u", l="7u")
cell.add("pmos", "M2", ["gp", "gp", "y", "y"], "well on source; 4.9 times M1 gives gm_p = n gm_n", w="7.35u", l="7u")
cell.add("nmos", "M3", ["mp", "gn", "x", "vss"], "equal to M1, so Iq = Ib", w="1.5u", l="7u")
cell.add("pmos", "M4", ["mn", "gp", "x", "x"], "equal to M2, well on source", w="7.35u", l="7u")

# MIRRORS TO Z
cell.add("pmos", "M5", ["mp", "mp", "vdd", "vdd"], "40 fingers of 0.3u, the gain mirror unit; L 5u for the mirror pole", w="12u", l="5u", ng="40")
cell.add("nmos", "M6", ["mn", "mn", "vss", "vss"], "20 fingers of 0.2u, the gain mirror unit; Vov 0.15 V", w="4u", l="10u", ng="20")
cell.add("pmos", "M7", ["z", "mp", "vdd", "vdd"], "1:1 copy of M3's current", w="12u", l="5u", ng="40")
cell.add("nmos", "M8", ["z", "mn", "vss", "vss"], "1:1 copy of M4's current", w="4u", l="10u", ng="20")

# WIRE LOADS
cell.add("cpara", "CW1", ["x", "vss"], "X and its routing", C="20f")
cell.add("cpara", "CW2", ["z", "vss"], "Z and its routing", C="20f")
cell.add("cpara", "CW3", ["gn", "vss"], "", C="5f")
cell.add("cpara", "CW4", ["gp", "vss"], "", C="5f")
cell.add("cpara", "CW5", ["mp", "vss"], "gate line to the gain mirror", C="15f")
cell.add("cpara", "CW6", ["mn", "vss"], "gate line to the gain mirror", C="15f")

cell.write(Path(__file__).parent)
