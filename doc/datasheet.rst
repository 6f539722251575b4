medtrimfilter datasheet
=======================

medtrimfilter is a current-mode second-order band-pass filter at 50 kHz with a Q of 2 and unity passband
gain, for IHP SG13G2 on the 3.3 V analog rail. The input current enters node N, and the output current is
an inverted copy of the band-pass current, trimmed in centre frequency, gain and offset by static code
pins.

Every figure below comes from the signoff run of commit 2e40677 (2026-12-24) on the schematic netlists,
with the codes found by the tester's procedure at each corner. The core is not drawn yet, so no figure
includes layout parasitics beyond the estimated wire loads on the schematics.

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
     - signal current into the band-pass node N, which sits near 0.435 vdd
   * - iout
     - output
     - output current into a next stage held near vdd/2
   * - r5..r0
     - input
     - Rx code: loop bias Ib = Iu (20 + code), nominal code 23 at tt
   * - g3..g0
     - input
     - gain code: output copy ratio (72 + code)/80 of conveyor A's X current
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
     - 49.67
     - 50.31
     - 49.88
     - 50.37
     - 50.29
     - 48.5 to 51.5
   * - Q
     - 2.01
     - 1.87
     - 1.86
     - 2.18
     - 2.16
     - 1.7 to 2.3
   * - Gain after trim (dB)
     - +0.007
     - +0.022
     - -0.009
     - +0.012
     - -0.055
     - -0.5 to 0.5
   * - Selectivity, 50 kHz over 10 and 250 kHz (dB)
     - 19.6
     - 19.1
     - 19.0
     - 20.5
     - 20.4
     - 15 at least
   * - Output noise, 1 to 200 kHz (nA rms)
     - 0.76
     - 0.79
     - 0.92
     - 0.63
     - 0.73
     - 2 at most
   * - Ringing decay, 2nd to 7th cycle (dB)
     - 64.3
     - 68.9
     - 68.9
     - 61.1
     - 60.2
     - 20 at least
   * - Codes found (Rx, gain, offset)
     - 23, 8, +4
     - 27, 14, +5
     - 40, 14, +5
     - 11, 2, +4
     - 20, 2, +5
     -

At tt alone: THD at 0.5 uA peak and 50 kHz is -50.9 dB (limit -40 dB), and the supply current is
13.7 uA (limit 40 uA). Over 30 mismatch samples at tt the untrimmed output offset has a mean of -9.2 nA
and a sigma of 9.3 nA and reaches 23.4 nA, and the trimmed offset is 0.95 nA at most (limit 3 nA).

The gain codes found span 2 to 14 over the corners, because Q, and with it the untrimmed peak, is
lowest at the slow corners. That leaves one to two codes of the 4-bit range for mismatch at the
extremes.

.. image:: response.png

The response plot was made by ``make plots`` on 2026-12-24 from the same netlists.
