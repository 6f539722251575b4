from pathlib import Path

from schematic import Schematic

cell = Schematic("rx_dac", ["vdd", "vss", "iref", "ib", "r0", "r1", "r2", "r3", "r4", "r5"], "xschem/rx_dac.py")

# Every device is built of one finger, 0.3u/10u, so the narrow-width error is the same in every branch.
# Weights drawn as single devices of 1u to 32u missed by up to 0.74 LSB at tt, because a lone 1u device
# carries 0.84 of the current per um of a wide one.
STACK = 6  # series devices in one unit
TOPS = 1  # self-cascode top fingers for each unit of weight


def branch(tag, fingers, drain, note, series=STACK):
    """fingers in parallel and series devices from vss, under a self-cascode top, every gate on iref."""
    units, rest = divmod(fingers * STACK, series)
    assert rest == 0, f"{tag}: {fingers} fingers over {series} in series is no whole count of units"
    for index in range(series):
        source = "vss" if index == 0 else f"{tag}_{index}"
        cell.add("nmos", f"M{tag.upper()}_{index + 1}", [f"{tag}_{index + 1}", "iref", source, "vss"],
                 note if index == 0 else "", w=f"{0.3 * fingers:g}u", l="10u", ng=fingers)
    cell.add("nmos", f"M{tag.upper()}C", [drain, "iref", f"{tag}_{series}", "vss"],
             "self-cascode top, one 2u/0.5u finger a unit: W/L 400 times the unit's", w=f"{2 * TOPS * units}u",
             l="0.5u", ng=TOPS * units)


# REFERENCE, 15 UNITS
# A unit is one finger with six in series (W/L 1/200), which puts it near a Vov of 0.15 V at 8.3 nA
# and keeps gm/Id low for its 18 um2. The reference and the fixed branch are series-parallel strings
# of the same finger. Their mismatch only scales or offsets Ib, which the trim takes out, so they are
# drawn at a tenth of the area that 35 full units would take. The stack of two in place of six
# makes Iu 0.4% high.
branch("ref", 5, "iref", "15 units: 5 fingers, 2 in series", series=2)

# FIXED 20 UNITS
branch("fix", 10, "swf", "20 units, always on: 10 fingers, 3 in series", series=3)
cell.add("nmos", "SF", ["ib", "vdd", "swf", "vss"], "always-on copy of the drain switch", w="1u", l="0.5u")

# BINARY SEGMENTS
# At high ib the drain switch saturates and holds the top's drain near vdd - 1 V. Above about 2 V
# on that drain, impact ionization in the top adds to Ib, so the fixed branch has an always-on copy.
for bit in range(6):
    branch(f"seg{bit}", 2 ** bit, f"sw{bit}", f"{2 ** bit} units")
    cell.add("nmos", f"S{bit}", ["ib", f"r{bit}", f"sw{bit}", "vss"], "drain switch, on when r high", w="1u", l="0.5u")

# WIRE LOADS
cell.add("cpara", "CW1", ["iref", "vss"], "gate line along 98 units", C="30f")
cell.add("cpara", "CW2", ["ib", "vss"], "output routing to the pin", C="20f")

cell.write(Path(__file__).parent)
