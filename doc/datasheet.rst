medtrimfilter datasheet
=======================

medtrimfilter is a current-mode second-order band-pass filter at 50 kHz with a Q of 2 and unity passband
gain, for IHP SG13G2 on the 3.3 V analog rail. The input current enters node N, and the output current is
an inverted copy of the band-pass current, trimmed in centre frequency, gain and offset by static code
pins.

Every figure below comes from the signoff run of commit f8722bc (2026-12-24), with the codes found by the
tester's procedure at each corner. The whole-filter figures simulate the core (conveyors A and B and the
gain mirror) as extracted from its layout, with the rest of the macro from its schematics.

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
     - 1.0 uA reference current into an NMOS diode (not counted in the supply current)
   * - iin
     - input
     - signal current into the band-pass node N, which sits at vag, 0.434 to 0.436 vdd
   * - iout
     - output
     - output current into a next stage held near vdd/2
   * - r5..r0
     - input
     - Rx code: loop bias Ib = Iu (20 + code), nominal code 25 at tt
   * - g3..g0
     - input
     - gain code: output copy ratio (34 + code)/40 of conveyor A's X current
   * - s5, s4..s0
     - input
     - offset code: s5 = 1 sources into iout, s4..s0 the magnitude in steps of 1.95 nA

Code pins are static CMOS levels (0 = vss, 1 = vdd) and drive gates only.

Conditions
----------

- Driver: a Norton source of at least 3 MOhm whose capacitance stays within 1 pF of the value present
  when the part was trimmed. The benches trim with 10 MOhm and 1 pF. With the codes kept, a 3 MOhm
  driver lowers the gain by 0.25 dB at most, and 1 pF more lowers f0 by 0.90% at most (bench
  ``source``). A 1.5 MOhm driver lowers the gain by 0.50 dB at tt, which is why it is not allowed.
- Load: the next stage's input, 20 kOhm and 2 pF to vdd/2.
- The codes must be found with the part in its application, in the order Rx, gain, offset.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Limit
   * - f0 after trim (kHz)
     - 50.20
     - 50.22
     - 50.10
     - 50.38
     - 50.02
     - 48.5 to 51.5
   * - Q
     - 1.98
     - 1.85
     - 1.86
     - 2.12
     - 2.12
     - 1.7 to 2.3
   * - Gain after trim (dB)
     - +0.027
     - +0.083
     - -0.101
     - -0.076
     - -0.046
     - -0.5 to 0.5
   * - Selectivity, 50 kHz over 10 and 250 kHz (dB)
     - 19.6
     - 19.1
     - 19.1
     - 20.2
     - 20.2
     - 15 at least
   * - Output noise, 1 to 200 kHz (nA rms)
     - 0.79
     - 0.82
     - 0.93
     - 0.64
     - 0.74
     - 2 at most
   * - Ringing decay, 2nd to 7th cycle (dB)
     - 65.5
     - 69.6
     - 69.0
     - 62.6
     - 61.3
     - 20 at least
   * - Start-up to settled vag and iout (us)
     - 524
     - 541
     - 541
     - 456
     - 453
     - 1000 at most
   * - Codes found (Rx, gain, offset)
     - 25, 6, +1
     - 28, 9, +3
     - 42, 8, +2
     - 12, 3, +1
     - 21, 3, +1
     -

At tt alone: THD at 0.5 uA peak and 50 kHz is -53.3 dB (limit -40 dB), and the supply current is
14.0 uA (limit 40 uA). Over 30 mismatch samples at tt the untrimmed output offset has a mean of -1.2 nA
and a sigma of 8.7 nA and reaches 22.7 nA, and the trimmed offset is 0.88 nA at most (limit 3 nA).

The gain codes found span 3 to 9 over the corners and 6 to 7 over the mismatch samples, which leaves at
least three codes of the 4-bit range on each side. Q, and with it the untrimmed peak, is lowest at the
slow corners, where the lead resistor returns the most phase.

The core is 733.6 um x 99.4 um. Conveyor B is conveyor A mirrored about their shared vss strap, and
the gain mirror sits beside A in the pitch of A's Z-mirror rows.

.. image:: core_layout.png

.. image:: response.png

The response plot was made by ``make plots`` on 2026-12-24 with the extracted core, and the layout
picture by ``doc/layout_plot.py`` from ``build/core.gds`` (both called by ``make plots``).
