medtrimfilter datasheet
=======================

medtrimfilter is a current-mode second-order band-pass filter at 50 kHz with a Q of 2 and unity passband
gain, for IHP SG13G2 on the 3.3 V analog rail (3.0 to 3.6 V, -20 to 70 C). The input current enters the
band-pass node N, and the output is an inverted copy of the band-pass current. Static code pins trim the
centre frequency, the passband gain and the output offset, and each code acts through one dominant device.

Function
--------

Two second-generation current-controlled conveyors (CCCII) form a gm-C two-integrator loop on cap_cmim,
C1 = 60 pF at node N and C2 = 15 pF at node M. The X port of each conveyor is a mixed translinear loop, so
Rx = 1/(n gm_n + gm_p) goes as one over the square root of the loop bias Ib. Conveyor A damps N through its
Rx and charges C2 from its Z output. Conveyor B turns the voltage at M back into a current into N. With equal
Rx the filter has

- f0 = 1/(2 pi Rx sqrt(C1 C2)),
- Q = sqrt(C1/C2) = 2, which rests on a count of identical MIM units,
- a peak gain of k, the ratio of the output copy of conveyor A's X current.

A 23 kOhm rppd resistor in series with C2 returns the phase lag of the Z mirrors, which would otherwise raise
Q. The bias distributor takes the 1 uA reference, feeds the Rx DAC (the loop bias of both conveyors) and the
offset DAC, and holds the analog ground vag with a quieter copy vagq for the Y input of conveyor A.

::

    iin ──┬────────────── N ──────────────┬── C1 60 pF ── vss
          │                               │
          │        ┌────────┐  X          │   Z  ┌────────┐
          │  vagq ─┤Y  A   X├─────────────┤  ┌───┤Z  B   Y├── M ── 23k ── C2 15 pF ── vss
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
a fixed copy of 34 fingers and four switched segments of 1, 2, 4 and 8 fingers.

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
     - signal current into node N, which sits at vag (0.434 to 0.443 vdd)
   * - iout
     - output
     - output current into a next stage held near vdd/2
   * - r5..r0
     - input
     - Rx code, loop bias Ib = Iu (20 + code)
   * - g3..g0
     - input
     - gain code, output copy ratio k = (34 + code)/40 of conveyor A's X current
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
     - Norton source of at least 3 MOhm, its capacitance within 1 pF of the value at trim
   * - Load
     - next stage input, 20 kOhm parallel 2 pF to vdd/2
   * - Signal
     - 0.5 uA peak at most for the THD figure

The benches trim and measure with a 10 MOhm, 1 pF driver. With the codes kept, a 3 MOhm driver lowers the
gain by 0.24 dB at most and 1 pF more lowers f0 by 0.90% at most (bench ``source``), so the codes must be
found with the part in its application. A 1.5 MOhm driver lowers the gain by 0.50 dB at tt and is not
allowed.

Characteristics
---------------

The corners are tt (27 C, 3.3 V), slow_cold (ss, -20 C, 3.0 V), slow_hot (ss, 70 C, 3.0 V), fast_cold (ff,
-20 C, 3.6 V) and fast_hot (ff, 70 C, 3.6 V), each with the codes that the tester's procedure finds there. The
source column says where a figure comes from: extracted (the drawn core as extracted, with the rest of the
macro from its schematics), schematic, or model. The figures come from the clean-clone CI run of commit
11a3db6 (2026-12-24), except the model's noise by path, which comes from ``make model`` at commit 7d283ed
(2026-12-24).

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
     - 50.20
     - 50.22
     - 50.10
     - 50.38
     - 50.02
     - 48.5 to 51.5
     - extracted
   * - Q
     - 1.98
     - 1.85
     - 1.86
     - 2.12
     - 2.12
     - 1.7 to 2.3
     - extracted
   * - Gain after trim (dB)
     - +0.027
     - +0.083
     - -0.101
     - -0.076
     - -0.046
     - -0.5 to 0.5
     - extracted
   * - Selectivity, 50 kHz over 10 and 250 kHz (dB)
     - 19.6
     - 19.1
     - 19.1
     - 20.2
     - 20.2
     - 15 at least
     - extracted
   * - Output noise, 1 Hz to 200 kHz (nA rms)
     - 0.79
     - 0.82
     - 0.93
     - 0.64
     - 0.74
     - 2 at most
     - extracted
   * - Ringing decay, 2nd to 7th cycle (dB)
     - 65.4
     - 69.7
     - 69.3
     - 62.8
     - 61.4
     - 20 at least
     - extracted
   * - Start-up to settled vag and iout (us)
     - 524
     - 541
     - 541
     - 456
     - 453
     - 1000 at most
     - extracted
   * - Codes found (Rx, gain, offset)
     - 25, 6, +1
     - 28, 9, +3
     - 42, 8, +2
     - 12, 3, +1
     - 21, 3, +1
     -
     - extracted
   * - Model f0 against the transistors (%)
     - 0.099
     - 0.087
     - 0.099
     - 0.066
     - 0.121
     - 3 at most
     - model, extracted
   * - f0 drift, -20 to 70 C, codes trimmed at 27 C (%)
     - 8.37
     - 8.24
     - 8.24
     - 8.51
     - 8.51
     - 15 at most (stretch)
     - model
   * - Output noise by path, 1 Hz to 200 kHz (nA rms)
     - 0.79
     - 0.80
     - 0.93
     - 0.64
     - 0.74
     -
     - model

At tt alone, THD at 0.5 uA peak and 50 kHz is -53.3 dB (limit -40 dB) and the supply current is 14.0 uA
(limit 40 uA), both on the extracted core. The noise is integrated from 1 Hz, which holds the
specification's band of 1 to 200 kHz and its flicker part, so the figure is an upper bound.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source
   * - Output offset after trim, 30 samples at tt
     - 0.99 nA at most
     - 3 nA
     - extracted
   * - Output offset before trim, 30 samples at tt
     - mean -3.0 nA, sigma 9.5 nA, 32.1 nA at most
     - reported
     - extracted
   * - f0, Q and gain after trim, 30 samples at tt
     - 49.68 to 50.30 kHz, 1.95 to 2.02, -0.098 to +0.102 dB
     - as above
     - extracted
   * - Gain codes found, 30 samples at tt
     - 5 to 7
     - 2 spare each side
     - extracted
   * - Trim yield, 2000 draws at each corner
     - 100%
     - 99% at least (stretch)
     - model

The offset range of 31 steps of 1.95 nA covers the untrimmed spread with 6.0 sigma to spare. Rx of conveyor
A lies within 0.16% of Rx of conveyor B at every corner on the drawn core (row ``rx_match`` of
``signoff/core.toml``).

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
     - Ib = Iu (20 + code), f0 rises as Ib to the power 0.60
   * - gain, 4 bit binary
     - g3..g0
     - switched segments of the output copy
     - k = (34 + code)/40, 2.9% a step
   * - offset, sign and magnitude
     - s5, s4..s0
     - offset DAC output mirror
     - 1.95 nA a step, 60.5 nA full scale either way

The tester trims in the order Rx, gain, offset, because each later code barely moves the figures set before
it. Over the five corners one gain step moves f0 by 0.0004% at most, and one Rx step moves the gain by
0.018 to 0.026 dB. The procedure is:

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

The trimmed response at each corner, with the codes found there (``make plots``, extracted core,
2026-12-24).

.. image:: f0_rx.png

f0 against the Rx code at tt, gain code 8 and offset code 0 (``make plots``, extracted core, 2026-12-24).
The code range spans 30.5 to 71.8 kHz at tt.

.. image:: noise.png

The output noise current density into the load at tt at the trimmed codes (``make plots``, extracted core,
2026-12-24). The peak at f0 is the noise of conveyor B and of the input node shaped by the band-pass.

Layout
------

The core (conveyors A and B and the gain mirror) is 733.6 um x 99.4 um (72,917 um2). Conveyor B is conveyor A
mirrored about their shared vss strap, and the gain mirror sits beside A in the pitch of A's Z-mirror rows.
C1, C2, the lead resistor, the bias distributor and both DACs stay outside the core. The ten 70.7 um x
70.7 um MIM units of C1 and C2 take about 50,000 um2.

.. image:: core_layout.png

The layout picture is drawn by ``doc/layout_plot.py`` from ``build/core.gds`` (``make plots``).
