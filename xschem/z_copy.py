from pathlib import Path

from schematic import Sheet

cell = Sheet("z_copy", ["vdd", "vss", "mp", "mn", "out"], "xschem/z_copy.py")

LEFT, RIGHT = -240, 700  # port edges
COPY = 300               # device column
VDD, MP_BUS, P, OUT, NB, NA, MN_BUS, VSS = 0, 40, 120, 230, 340, 440, 510, 560  # rows

cell.heading("SECOND Z COPY", COPY - 200, -120)

# RAILS AND PORTS
cell.port("vdd", LEFT, VDD, "left")
cell.wire("vdd", (LEFT, VDD), (COPY, VDD), (COPY, P - 30))
cell.port("vss", LEFT, VSS, "left")
cell.wire("vss", (LEFT, VSS), (COPY, VSS), (COPY, NA + 30))
cell.port("mp", LEFT, MP_BUS, "left")
cell.wire("mp", (LEFT, MP_BUS), (COPY - 40, MP_BUS), (COPY - 40, P))
cell.port("mn", LEFT, MN_BUS, "left")
cell.wire("mn", (LEFT, MN_BUS), (COPY - 40, MN_BUS), (COPY - 40, NA), (COPY - 40, NB))
cell.port("out", RIGHT, OUT, "right")

# COPY
# The same fingers as the conveyor's M7 and M8, so that B's Z ratio of 2 rests on a count of like devices.
cell.mos("pmos", "MP", ["out", "mp", "vdd", "vdd"], COPY, P, note="copy of M7: 20 fingers of 0.3u/5u",
         w="6u", l="5u", ng="20")
cell.mos("nmos", "MNB", ["out", "mn", "mid", "vss"], COPY, NB, bulk="label", note="upper half", w="6u", l="5u", ng="20")
cell.mos("nmos", "MNA", ["mid", "mn", "vss", "vss"], COPY, NA, note="copy of M8: series pair of 20 fingers",
         w="6u", l="5u", ng="20")
cell.wire("out", (COPY, P + 30), (COPY, OUT), (COPY, NB - 30))
cell.wire("out", (COPY, OUT), (RIGHT, OUT))
cell.wire("mid", (COPY, NB + 30), (COPY, NA - 30))
cell.name_wire("mid", COPY, NB + 50, "right")

# WIRE LOADS
LOADS = VSS + 150
cell.heading("WIRE LOADS", COPY - 200, VSS + 50)
cell.wire("vss", (COPY - 120, VSS), (COPY - 120, LOADS + 30), (COPY + 200, LOADS + 30))
cell.cap("CW1", ["out", "vss"], COPY + 200, LOADS, "output routing to node n", C="20f")
cell.wire("out", (COPY + 200, LOADS - 30), (COPY + 200, LOADS - 50), (COPY + 170, LOADS - 50))
cell.label("out", COPY + 170, LOADS - 50, "left")

cell.write(Path(__file__).parent)
