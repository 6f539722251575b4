from pathlib import Path

from schematic import Schematic

cell = Schematic("rx_dac", ["vdd", "vss", "iref", "ib", "r0", "r1", "r2", "r3", "r4", "r5"], "xschem/rx_dac.py")

# Every weight is a count of identical 1u fingers, so the narrow-width error is the same in every
# branch. Weights drawn as single devices of 1u to 32u missed by up to 0.74 LSB at tt in a trial
# of the same sweep (2026-12-24), because a lone 1u device carries 0.84 of the current per um of a wide one.
STACK = 8  # series devices per unit


def branch(tag, fingers, drain, note):
    """STACK fingered 10u devices in series under a self-cascode top, every gate on iref."""
    for index in range(STACK):
        source = "vss" if index == 0 else f"{tag}_{index}"
        cell.add("nmos", f"M{tag.upper()}_{index + 1}", [f"{tag}_{index + 1}", "iref", source, "vss"],
                 note if index == 0 else "", w=f"{fingers}u", l="10u", ng=fingers)
    cell.add("nmos", f"M{tag.upper()}C", [drain, "iref", f"{tag}_{STACK}", "vss"],
             "self-cascode top, two 10u/2u fingers a unit: low Vgs, high Rout", w=f"{20 * fingers}u", l="2u", ng=2 * fingers)


# REFERENCE, 21 UNITS
# Eight 10u devices in series give each unit W/L = 1/80 and gm/Id near 11 at 12 nA. The worst
# DNL over 30 samples was 0.23 LSB (bench/rx_dac.sp, tt with mismatch, 2026-12-24). The wide top
# shares the gate line and holds its stack near 0.23 V, so the cascode needs no bias branch.
branch("ref", 21, "iref", "unit: 1u finger, 8 x 10u in series")

# FIXED 20 UNITS
branch("fix", 20, "swf", "20 units, always on")
cell.add("nmos", "SF", ["ib", "vdd", "swf", "vss"], "always-on copy of the drain switch", w="1u", l="0.5u")

# BINARY SEGMENTS
# At high ib the drain switch saturates and holds the top's drain near vdd - 1 V. Above about 2 V
# on that drain, impact ionization in the top adds to Ib, so the fixed branch has an always-on copy.
for bit in range(6):
    branch(f"seg{bit}", 2 ** bit, f"sw{bit}", f"{2 ** bit} units")
    cell.add("nmos", f"S{bit}", ["ib", f"r{bit}", f"sw{bit}", "vss"], "drain switch, on when r high", w="1u", l="0.5u")

# WIRE LOADS
cell.add("cpara", "CW1", ["iref", "vss"], "gate line along 104 units", C="30f")
cell.add("cpara", "CW2", ["ib", "vss"], "output routing to the pin", C="20f")

cell.write(Path(__file__).parent)
