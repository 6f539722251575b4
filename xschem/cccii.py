from pathlib import Path

from schematic import Sheet

cell = Sheet("cccii", ["vdd", "vss", "ib", "y", "x", "z", "mp", "mn"], "xschem/cccii.py")

LEFT, RIGHT = -340, 1860             # port edges
BIAS, COPY, LOOP, FOLLOW, OUT = 0, 300, 650, 1250, 1600  # device columns
VDD, VSS = 0, 760                    # rails
P1, P2, L1, L2, CASC, N1, N2 = 80, 180, 320, 440, 480, 580, 680  # device rows

cell.heading("BIAS MIRRORS", BIAS - 240, -120)
cell.heading("TRANSLINEAR LOOP", LOOP - 120, -120)
cell.heading("MIRRORS TO Z", FOLLOW + 40, -120)

# RAILS AND PORTS
cell.port("vdd", LEFT, VDD, "left")
cell.wire("vdd", (LEFT, VDD), (OUT, VDD))
cell.port("vss", LEFT, VSS, "left")
cell.wire("vss", (LEFT, VSS), (OUT, VSS))
for column in (COPY, LOOP, FOLLOW, OUT):
    cell.wire("vdd", (column, VDD), (column, P1 - 30))
for column in (BIAS, COPY, LOOP, FOLLOW, OUT):
    cell.wire("vss", (column, N2 + 30), (column, VSS))

# BIAS MIRRORS
# Each NMOS Ib device is a series pair, an effective L of 12u, because conveyor B's Y current (source minus
# sink) reaches the output offset one to one. The PMOS Ib devices MB3 and MB4 are 96u/6u, the gate area of
# a 48u/12u pair at half its Vdsat: as a stack MB4 was in triode at the top Rx code at 3.0 V (gn 89 mV under
# vdd at slow_cold), and the Y room above vag fell to 184 mV at slow_hot.
# Without the cascode MB2 ran 2 V above MB0 in drain voltage, and Y took the 1.25% excess of the PMOS copy.
# Its gate sits one diode above MB0 and not on Y: with the gate on Y the conveyor latched with Y low and
# sinking Ib, because Y of A is fed through the megohms of the quiet tap.
cell.mos("nmos", "MB0C", ["ib", "ib", "ibl", "vss"], BIAS, CASC, gate="right", bulk="label",
         note="level shift diode, same size and current as MB2C", w="2u", l="2u")
cell.mos("nmos", "MB0B", ["ibl", "ibl", "mb0_mid", "vss"], BIAS, N1, gate="right", bulk="label",
         note="upper half of the pair", w="24u", l="6u", ng="4")
cell.mos("nmos", "MB0A", ["mb0_mid", "ibl", "vss", "vss"], BIAS, N2, gate="right",
         note="Ib diode, 4 fingers of 6u", w="24u", l="6u", ng="4")
cell.port("ib", LEFT, CASC - 60, "left")
cell.wire("ib", (LEFT, CASC - 60), (BIAS, CASC - 60), (BIAS, CASC - 30))
cell.wire("ib", (BIAS, CASC - 60), (BIAS + 100, CASC - 60), (BIAS + 100, CASC))
cell.wire("ib", (BIAS + 40, CASC), (COPY - 40, CASC))
cell.wire("ibl", (BIAS, CASC + 30), (BIAS, N1 - 30))
cell.wire("ibl", (BIAS, CASC + 50), (LOOP - 80, CASC + 50), (LOOP - 80, N1), (LOOP - 80, N2))
cell.wire("ibl", (BIAS + 100, CASC + 50), (BIAS + 100, N1), (BIAS + 100, N2))
cell.name_wire("ibl", BIAS + 100, CASC + 50, "right")
for row in (N1, N2):
    cell.wire("ibl", (BIAS + 40, row), (COPY - 40, row))
    cell.wire("ibl", (LOOP - 80, row), (LOOP - 40, row))
cell.wire("mb0_mid", (BIAS, N1 + 30), (BIAS, N2 - 30))
cell.name_wire("mb0_mid", BIAS, N1 + 50, "left")

cell.mos("pmos", "MB3", ["pb", "pb", "vdd", "vdd"], COPY, P1, gate="right",
         note="PMOS Ib diode, 12 fingers of 8u", w="96u", l="6u", ng="12")
cell.wire("pb", (COPY, P1 + 30), (COPY, CASC - 30))
cell.wire("pb", (COPY, P2 + 60), (COPY + 100, P2 + 60), (COPY + 100, P1))
cell.name_wire("pb", COPY + 100, P2 + 60, "right")
cell.wire("pb", (COPY + 40, P1), (LOOP - 40, P1))

cell.mos("nmos", "MB2C", ["pb", "ib", "mb2_casc", "vss"], COPY, CASC, bulk="label",
         note="cascode: MB2 drain at MB0's", w="2u", l="2u")
cell.mos("nmos", "MB2B", ["mb2_casc", "ibl", "mb2_mid", "vss"], COPY, N1, bulk="label",
         note="upper half of the pair", w="24u", l="6u", ng="4")
cell.mos("nmos", "MB2A", ["mb2_mid", "ibl", "vss", "vss"], COPY, N2,
         note="feeds the PMOS Ib reference", w="24u", l="6u", ng="4")
cell.wire("mb2_casc", (COPY, CASC + 30), (COPY, N1 - 30))
cell.name_wire("mb2_casc", COPY, N1 - 30, "right")
cell.wire("mb2_mid", (COPY, N1 + 30), (COPY, N2 - 30))
cell.name_wire("mb2_mid", COPY, N1 + 50, "left")

# TRANSLINEAR LOOP
cell.mos("pmos", "MB4", ["gn", "pb", "vdd", "vdd"], LOOP, P1,
         note="plain Ib source, no cascode: drives a 1/gm node", w="96u", l="6u", ng="12")

cell.mos("nmos", "M1", ["gn", "gn", "y", "vss"], LOOP, L1, gate="right", bulk="label",
         note="Rx 172k at 0.35 uA: wider grows C1 and C2, narrower closes the Y window", w="1.2u", l="10u")
cell.mos("pmos", "M2", ["gp", "gp", "y", "y"], LOOP, L2, gate="right",
         note="well on source; 4.6 times M1 splits the N-P imbalance between -20 and 70 C", w="5.5u", l="10u")
cell.wire("gn", (LOOP, P1 + 30), (LOOP, L1 - 30))
cell.wire("gn", (LOOP, L1 - 60), (LOOP + 60, L1 - 60), (LOOP + 60, L1))
cell.wire("gn", (LOOP + 40, L1), (FOLLOW - 40, L1))
cell.name_wire("gn", LOOP + 60, L1 - 60, "right")
cell.wire("y", (LOOP, L1 + 30), (LOOP, L2 - 30))
cell.wire("y", (LOOP, (L1 + L2) // 2), (LEFT, (L1 + L2) // 2))
cell.port("y", LEFT, (L1 + L2) // 2, "left")
cell.wire("gp", (LOOP, L2 + 30), (LOOP, N1 - 30))
cell.wire("gp", (LOOP, L2 + 70), (LOOP + 60, L2 + 70), (LOOP + 60, L2))
cell.wire("gp", (LOOP + 40, L2), (FOLLOW - 40, L2))
cell.name_wire("gp", LOOP + 60, L2 + 70, "right")

cell.mos("nmos", "MB1B", ["gp", "ibl", "mb1_mid", "vss"], LOOP, N1, bulk="label",
         note="upper half of the pair", w="24u", l="6u", ng="4")
cell.mos("nmos", "MB1A", ["mb1_mid", "ibl", "vss", "vss"], LOOP, N2,
         note="Ib sink, Vdsat near 0.1 V at 0.7 uA for the Y window", w="24u", l="6u", ng="4")
cell.wire("mb1_mid", (LOOP, N1 + 30), (LOOP, N2 - 30))
cell.name_wire("mb1_mid", LOOP, N1 + 50, "left")

cell.mos("nmos", "M3", ["mp", "gn", "x", "vss"], FOLLOW, L1, bulk="label",
         note="equal to M1, so Iq = Ib", w="1.2u", l="10u")
cell.mos("pmos", "M4", ["mn", "gp", "x", "x"], FOLLOW, L2,
         note="equal to M2, well on source", w="5.5u", l="10u")
cell.wire("x", (FOLLOW, L1 + 30), (FOLLOW, L2 - 30))
cell.wire("x", (FOLLOW, (L1 + L2) // 2), (RIGHT, (L1 + L2) // 2))
cell.port("x", RIGHT, (L1 + L2) // 2, "right")

# MIRRORS TO Z
# The NMOS mirror is a series pair of 20 fingers of 0.3u/5u, the kit's narrowest finger. Twenty fingers
# at 0.35 uA keep about the pole of the 40-finger mirror at 0.5 uA in half its area.
cell.mos("pmos", "M5", ["mp", "mp", "vdd", "vdd"], FOLLOW, P1, gate="right",
         note="20 fingers of 0.3u, the gain mirror unit; L 5u for the mirror pole", w="6u", l="5u", ng="20")
cell.mos("pmos", "M7", ["z", "mp", "vdd", "vdd"], OUT, P1,
         note="1:1 copy of M3's current", w="6u", l="5u", ng="20")
cell.wire("mp", (FOLLOW, P1 + 30), (FOLLOW, L1 - 30))
cell.wire("mp", (FOLLOW, P1 + 60), (FOLLOW + 80, P1 + 60), (FOLLOW + 80, P1))
cell.wire("mp", (FOLLOW + 40, P1), (OUT - 40, P1))
cell.wire("mp", (FOLLOW + 140, P1), (FOLLOW + 140, VDD + 30), (RIGHT, VDD + 30))
cell.port("mp", RIGHT, VDD + 30, "right")

cell.mos("nmos", "M6B", ["mn", "mn", "m6_mid", "vss"], FOLLOW, N1, gate="right", bulk="label",
         note="upper half", w="6u", l="5u", ng="20")
cell.mos("nmos", "M6A", ["m6_mid", "mn", "vss", "vss"], FOLLOW, N2, gate="right",
         note="lower half: 20 of the gain mirror's N fingers", w="6u", l="5u", ng="20")
cell.mos("nmos", "M8B", ["z", "mn", "m8_mid", "vss"], OUT, N1, bulk="label",
         note="upper half", w="6u", l="5u", ng="20")
cell.mos("nmos", "M8A", ["m8_mid", "mn", "vss", "vss"], OUT, N2,
         note="1:1 copy of M4's current", w="6u", l="5u", ng="20")
cell.wire("mn", (FOLLOW, L2 + 30), (FOLLOW, N1 - 30))
cell.wire("mn", (FOLLOW, L2 + 70), (FOLLOW + 80, L2 + 70), (FOLLOW + 80, N1), (FOLLOW + 80, N2))
for row in (N1, N2):
    cell.wire("mn", (FOLLOW + 40, row), (OUT - 40, row))
cell.wire("mn", (FOLLOW + 140, N2), (FOLLOW + 140, VSS - 30), (RIGHT, VSS - 30))
cell.port("mn", RIGHT, VSS - 30, "right")
cell.wire("m6_mid", (FOLLOW, N1 + 30), (FOLLOW, N2 - 30))
cell.name_wire("m6_mid", FOLLOW, N1 + 50, "left")
cell.wire("m8_mid", (OUT, N1 + 30), (OUT, N2 - 30))
cell.name_wire("m8_mid", OUT, N1 + 50, "right")

cell.wire("z", (OUT, P1 + 30), (OUT, L1 - 40), (OUT, N1 - 30))
cell.wire("z", (OUT, L1 - 40), (RIGHT, L1 - 40))
cell.port("z", RIGHT, L1 - 40, "right")

# WIRE LOADS
LOADS = VSS + 150
cell.heading("WIRE LOADS", COPY - 120, VSS + 50)
loads = [("CW1", "x", "X and its routing", "20f"), ("CW2", "z", "Z and its routing", "20f"), ("CW3", "gn", "", "5f"),
         ("CW4", "gp", "", "5f"), ("CW5", "mp", "gate line to the gain mirror", "15f"),
         ("CW6", "mn", "gate line to the gain mirror", "15f")]
columns = [COPY + 200 * index for index in range(len(loads))]
cell.wire("vss", (COPY - 120, VSS), (COPY - 120, LOADS + 30), (columns[-1], LOADS + 30))
for (name, net, note, farads), x in zip(loads, columns):
    cell.cap(name, [net, "vss"], x, LOADS, note, C=farads)
    cell.wire(net, (x, LOADS - 30), (x, LOADS - 50), (x - 30, LOADS - 50))
    cell.label(net, x - 30, LOADS - 50, "left")

cell.write(Path(__file__).parent)
