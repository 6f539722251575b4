medtrimfilter datasheet
=======================

medtrimfilter is a current-mode second-order band-pass filter at 50 kHz with a Q of 2 and unity passband
gain, for IHP SG13G2 on the 3.3 V analog rail (3.0 to 3.6 V, -20 to 70 C). The input current enters the
band-pass node N, and the output is an inverted copy of the band-pass current. Static code pins trim the
centre frequency, the passband gain and the output offset, and each code acts through one dominant device.

Function
--------

Two second-generation current-controlled conveyors (CCCII) form a gm-C two-integrator loop on cap_cmim,
C1 = 36.6 pF (six 6.1 pF units of 63.7 um) at node N and C2 = 18.3 pF (three units) at node M. The X port of each
conveyor is a mixed translinear loop, so Rx = 1/(n gm_n + gm_p) goes nearly as one over the square root of
the loop bias Ib. Conveyor A damps N through its Rx and charges C2 from its Z output. Conveyor B turns the
voltage at M back into a current into N, through its own Z mirrors and a second copy of them, so its Z ratio
kB is 2. The conveyors are identical and share one DAC current, so with Rx_A = Rx_B = Rx the filter has

- f0 = sqrt(kB)/(2 pi Rx sqrt(C1 C2)),
- Q = sqrt(kB C1/C2) = 2, which rests on a count of identical MIM units and of like fingers,
- a peak gain of k, the ratio of the output copy of conveyor A's X current.

Each conveyor carries 0.5 uA peak at full signal with about 95 mV across its Rx, half of its class-AB range
or less at the lowest Ib that the trim selects. A 20 kOhm rppd resistor in series with C2 returns the phase
lag of the Z mirrors, which would otherwise raise Q. The bias distributor takes the 1 uA reference, feeds the
Rx DAC (the loop bias of both conveyors) and the offset DAC, and holds the analog ground vag with a feedback
buffer and a quieter copy vagq for the Y input of conveyor A.

::

    iin ──┬────────────── N ──────────────┬── C1 36.6 pF ── vss
          │                               │
          │        ┌────────┐  X          │  2 Z ┌────────┐
          │  vagq ─┤Y  A   X├─────────────┤  ┌───┤Z  B   Y├── M ── 20k ── C2 18.3 pF ── vss
          │        │      Z ├── M         └──┘   │      X ├── vag
          │        └───┬────┘                    └────────┘
          │      mp,mn │
          │      ┌─────┴──────┐        ┌─────────┐
          │      │gain_mirror ├─┬──────┤ ofs_dac │
          │      └────────────┘ │      └─────────┘
    bias_dist + rx_dac ──> Ib to A and B, vag, vagq     iout ──> next stage

The conveyor and the gain-trim mirror are shown below. In the conveyor the NMOS and PMOS diodes (M1, M2),
biased by the Ib pairs, drive the followers M3 and M4, which meet at X, and the mirrors M5/M7 and M6/M8 copy
the follower currents to Z. The gain mirror copies A's X current through A's mirror gate lines mp and mn, with
a fixed copy of 17 of the mirror's 20 fingers and four switched segments of one half, 1, 2 and 4 fingers.

.. image:: cccii_schematic.png

.. image:: gain_mirror_schematic.png

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V analog rail and ground
   * - iref
     - input
     - 1.0 uA reference current into an NMOS diode, not counted in the supply current
   * - iin
     - input
     - signal current into node N, which sits at vag (0.435 to 0.443 vdd)
   * - iout
     - output
     - output current into a next stage held near vdd/2
   * - r5..r0
     - input
     - Rx code, loop bias Ib = Iu (20 + code)
   * - g3..g0
     - input
     - gain code, output copy ratio k = (17 + code/2)/20 of conveyor A's X current
   * - s5, s4..s0
     - input
     - offset code, s5 = 1 sources into iout, s4..s0 the magnitude in steps of 1.95 nA

Code pins are static CMOS levels (0 = vss, 1 = vdd) and drive gates only.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 3.0 to 3.6 V
   * - Temperature
     - -20 to 70 C
   * - Reference
     - 1.0 uA into iref
   * - Driver
     - Norton source of at least 5 MOhm, its capacitance within 0.5 pF of the value at trim
   * - Load
     - next stage input, 20 kOhm parallel 2 pF to vdd/2
   * - Signal
     - 0.5 uA peak at most for the THD figure

The benches trim and measure with a 10 MOhm, 1 pF driver, and the codes must be found with the part in its
application. With the codes kept, the source bench changes only the driver (signoff run of commit 7cf8618,
2026-12-25, five corners):

.. list-table::
   :header-rows: 1

   * - Driver after trim
     - Change
     - Row
     - Margin
   * - 5 MOhm (29 Rx_A), 1 pF
     - gain -0.122 to -0.172 dB
     - 0.25 dB at most
     - 0.078 dB
   * - 10 MOhm, 1.5 pF
     - f0 -0.60 to -0.72%
     - 1% at most
     - 0.28%
   * - 3.5 MOhm (20 Rx_A), 1 pF
     - gain -0.226 to -0.317 dB
     - recorded
     -
   * - 10 MOhm, 2 pF
     - f0 -1.19 to -1.42%
     - recorded
     -

The driver limit is set at 5 MOhm, because at 20 Rx_A the gain moves by up to 0.317 dB at fast_cold.

Characteristics
---------------

The corners are tt (27 C, 3.3 V), slow_cold (ss, -20 C, 3.0 V), slow_hot (ss, 70 C, 3.0 V), fast_cold (ff,
-20 C, 3.6 V) and fast_hot (ff, 70 C, 3.6 V), each with the codes that the tester's procedure finds there. The
source column says where a figure comes from: extracted (the drawn core as extracted, with the rest of the
macro from its schematics), schematic, or model. The figures come from the signoff run of commit 7cf8618
(2026-12-25).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Limit
     - Source
   * - f0 after trim (kHz)
     - 49.83
     - 49.99
     - 50.02
     - 49.76
     - 50.00
     - 48.5 to 51.5
     - extracted
   * - Q
     - 2.00
     - 1.84
     - 1.85
     - 2.16
     - 2.17
     - 1.7 to 2.3
     - extracted
   * - Gain after trim (dB)
     - -0.051
     - +0.099
     - -0.087
     - -0.019
     - +0.018
     - -0.5 to 0.5
     - extracted
   * - THD, 0.5 uA peak at 50 kHz (dB)
     - -49.1
     - -53.8
     - -46.7
     - -40.02
     - -44.6
     - -40 at most
     - extracted
   * - Selectivity, 50 kHz over 10 and 250 kHz (dB)
     - 19.6
     - 19.0
     - 19.0
     - 20.3
     - 20.4
     - 15 at least
     - extracted
   * - Output noise, 1 Hz to 200 kHz (nA rms)
     - 0.87
     - 0.99
     - 1.15
     - 0.66
     - 0.79
     - 2 at most
     - extracted
   * - Ringing decay, 2nd to 7th cycle (dB)
     - 63.9
     - 67.7
     - 67.9
     - 60.5
     - 59.7
     - 20 at least
     - extracted
   * - Start-up to settled vag and iout (us)
     - 198
     - 238
     - 201
     - 201
     - 183
     - 1000 at most
     - extracted
   * - Codes found (Rx, gain, offset)
     - 23, 6, +1
     - 27, 10, +2
     - 39, 9, +2
     - 11, 3, 0
     - 19, 3, +1
     -
     - extracted
   * - Model f0 against the transistors (%)
     - 0.081
     - 0.069
     - 0.068
     - 0.086
     - 0.090
     - 3 at most
     - model, extracted
   * - f0 drift, -20 to 70 C, codes trimmed at 27 C (%)
     - 7.01
     - 6.95
     - 6.95
     - 7.06
     - 7.06
     - 15 at most (stretch)
     - model
   * - Output noise by path, 1 Hz to 200 kHz (nA rms)
     - 0.85
     - 0.96
     - 1.14
     - 0.63
     - 0.74
     -
     - model

THD at fast_cold has 0.02 dB of margin. The N-P balance of the translinear loop drifts by about 1.6% from
-20 to 70 C, and the PMOS loop width that keeps the symmetry row at fast_hot leaves fast_cold at -40.02 dB.
The noise is integrated from 1 Hz, which holds the specification's band of 1 to 200 kHz and its flicker
part, so the figure is an upper bound.

Supply current
~~~~~~~~~~~~~~

The supply current at tt is 6.81 uA on the extracted core (limit 40 uA), iref not counted. By branch, from an
idle transient with a supply source per block (``make branches``, commit 67a75e6, 2026-12-25, schematic
cells, codes r22 g9 s+1):

.. list-table::
   :header-rows: 1

   * - Branch
     - Current (uA)
   * - Conveyor A
     - 1.423
   * - Conveyor B
     - 1.408
   * - Second Z copy of B
     - 0.351
   * - Gain copy
     - 0.385
   * - vag driver
     - 1.379
   * - Bias distributor (references, divider, Ib copies)
     - 1.174
   * - Rx DAC
     - 0.479
   * - Offset DAC
     - 0.129
   * - Total
     - 6.728

Matching
--------

From the signoff runs of commit 7cf8618 (2026-12-25), 30 mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source
   * - Output offset after trim
     - 1.00 nA at most
     - 3 nA
     - extracted
   * - Output offset before trim
     - mean -2.25 nA, sigma 9.99 nA, 21.1 nA at most
     - reported
     - extracted
   * - f0, Q and gain after trim
     - 49.66 to 50.38 kHz, 1.96 to 2.03, -0.107 to +0.109 dB
     - as above
     - extracted
   * - Gain codes found
     - 6 to 7
     - 2 spare each side
     - extracted
   * - Rx DAC DNL
     - 0.26 LSB at most
     - 0.5 LSB
     - schematic
   * - Offset DAC DNL
     - 0.19 LSB at most
     - 0.5 LSB
     - schematic
   * - Rx of A against Rx of B
     - -2.10 to +1.30%
     - reported
     - extracted
   * - Trim yield, 2000 draws at each corner
     - 100%
     - 99% at least (stretch)
     - model

The offset range of 31 steps of 1.95 nA (60.5 nA full scale at tt) covers the untrimmed spread with 5.8 sigma
to spare. Without mismatch, Rx of conveyor A lies within 0.42% of Rx of conveyor B at every corner on the drawn
core (row ``rx_match`` of ``signoff/core.toml``). The spread of the Rx ratio over the samples moves Q by half
as much, which the Q column above holds.

Trim
----

.. list-table::
   :header-rows: 1

   * - Code
     - Pins
     - Acts on
     - Law
   * - Rx, 6 bit binary
     - r5..r0
     - loop bias of both conveyors through the Rx DAC units
     - Ib = Iu (20 + code), f0 rises as Ib to the power 0.59
   * - gain, 4 bit binary
     - g3..g0
     - switched segments of the output copy
     - k = (17 + code/2)/20, 2.9% a step at most
   * - offset, sign and magnitude
     - s5, s4..s0
     - offset DAC output mirror
     - 1.95 nA a step, 60.5 nA full scale either way

The tester trims in the order Rx, gain, offset, because each later code barely moves the figures set before
it. Over the five corners one gain step moves f0 by 0.008% at most, and one Rx step moves the gain by
0.020 to 0.029 dB (signoff run of commit 7cf8618). The procedure is:

1. Measure the AC response at Rx code 22 and at a second code that the measured f0 predicts, fit the
   exponent of f0 against the loop bias, then step one code at a time from the predicted code until 50 kHz
   is bracketed and keep the nearer code.
2. At that Rx code, measure the gain at gain code 8 and at a predicted second code, fit the step, and
   bracket 0 dB the same way.
3. Measure the DC output current at offset code 0, predict the code from the 1.95 nA step, check that one
   step moves the current, and bracket zero.
4. Measure the AC response and the DC current at the codes found. The part is stored if f0, Q, gain and
   offset meet the limits above.

The procedure runs on a tester's log with ``python3 -m trim --log part.csv --store codes.csv`` (see the
README), which names the next reading to take or the codes to store. It is the same code that the
transistor benches use to find their codes.

Curves
------

.. image:: response.png

The trimmed response at each corner, with the codes found there (``make plots``, extracted core, commit
67a75e6, 2026-12-25).

.. image:: f0_rx.png

f0 against the Rx code at tt, gain code 8 and offset code 0 (``make plots``, extracted core, commit 67a75e6,
2026-12-25). The code range spans 31.3 to 72.6 kHz at tt.

.. image:: noise.png

The output noise current density into the load at tt at the trimmed codes r23 g6 s+1 (``make plots``,
extracted core, commit 67a75e6, 2026-12-25), 0.875 nA rms from 1 Hz to 200 kHz. The peak at f0 is the noise
of conveyor B and of the input node shaped by the band-pass.

Layout
------

The core (conveyors A and B, B's second Z copy and the gain mirror) is 202.0 um x 71.8 um (14,499 um², aspect
2.82 to 1). Conveyor A lies above the shared vss tie and conveyor B, mirrored, below it. Each conveyor has a
PMOS bias row of 8u/6u fingers (MB3 and MB4) with M2 and M4 at its end, an NMOS bias row of 6u/6u fingers
with M1, M3 and their cascodes at its end, and its Z-mirror rows of 0.3u/5u fingers between them. The gain
copy's fixed fingers and segments sit in A's Z-mirror rows, and the second Z copy in B's, interleaved so that
each copy shares the centroid of the mirror that it copies (0.013 um at most, ``signoff/core.toml``), with
dummies at the row ends. A's gain switches sit in two small blocks at the seam, right of the loop devices.

C1, C2, the lead resistor, the bias distributor and both DACs stay outside the core and are not drawn yet.
Their areas are estimated from the netlists (``make area``, commit 7cf8618, 2026-12-25): gate area times 3.0
for MOS, 1.3 for the MOS capacitor of the quiet tap, 2.0 for resistors and 1.05 for MIM.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um²)
     - Source
   * - Core
     - 14,499
     - drawn, ``signoff/core.toml``
   * - C1 and C2, nine 63.7 um units
     - 38,345
     - estimated
   * - Bias distributor and vag driver
     - 9,378
     - estimated
   * - Rx DAC
     - 4,066
     - estimated
   * - Offset DAC
     - 4,484
     - estimated
   * - Lead resistor
     - 150
     - estimated
   * - Blocks side by side
     - 70,923
     -
   * - Macro, bias distributor and DACs under the MIM array
     - 53,032
     - budget 65,000

The bias distributor and the DACs are static and can be wired on Metal1 to Metal4, so they are placed under
the MIM array, whose Metal5 plates sit on vss. The vag driver's compensation MIM and the core, which uses
Metal5 for its vdd return, sit beside the array.

.. image:: core_layout.png

The layout picture is drawn by ``doc/layout_plot.py`` from ``build/core.gds`` (``make plots``).
