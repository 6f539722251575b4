medtrimfilter datasheet
=======================

medtrimfilter is a current-mode second-order band-pass filter at 50 kHz with a Q of 2 and unity passband
gain, for IHP SG13G2 on the 3.3 V analog rail. The input current enters node N, and the output current is
an inverted copy of the band-pass current, trimmed in centre frequency, gain and offset by static code
pins.

Every figure below comes from the signoff run of commit 53cbb14 (2026-12-24) on the schematic netlists,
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
     - gain code: output copy ratio (70 + code)/80 of conveyor A's X current
   * - s5, s4..s0
     - input
     - offset code: s5 = 1 sources into iout, s4..s0 the magnitude in steps of 1.95 nA

Code pins are static CMOS levels (0 = vss, 1 = vdd) and drive gates only.

Conditions
----------

- Driver: a Norton source of at least 3 MOhm whose capacitance stays within 1 pF of the value present
  when the part was trimmed. The benches trim with 10 MOhm and 1 pF. With the codes kept, a 3 MOhm
  driver lowers the gain by 0.24 dB at most, and 1 pF more lowers f0 by 0.90% at most (bench
  ``source``). A 1.5 MOhm driver lowers the gain by 0.51 dB at tt, which is why it is not allowed.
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
     - 50.12
     - 49.89
     - 50.06
     - 50.19
     - 50.21
     - 48.5 to 51.5
   * - Q
     - 2.04
     - 1.97
     - 1.97
     - 2.13
     - 2.13
     - 1.7 to 2.3
   * - Gain after trim (dB)
     - +0.051
     - +0.055
     - +0.050
     - -0.050
     - +0.052
     - -0.5 to 0.5
   * - Selectivity, 50 kHz over 10 and 250 kHz (dB)
     - 19.9
     - 19.5
     - 19.5
     - 20.3
     - 20.3
     - 15 at least
   * - Output noise, 1 to 200 kHz (nA rms)
     - 0.79
     - 0.79
     - 0.93
     - 0.65
     - 0.77
     - 2 at most
   * - Ringing decay, 2nd to 7th cycle (dB)
     - 63.4
     - 65.7
     - 65.5
     - 62.2
     - 61.1
     - 20 at least
   * - Codes found (Rx, gain, offset)
     - 23, 9, +7
     - 26, 12, +8
     - 40, 12, +7
     - 10, 5, +6
     - 19, 6, +7
     -

At tt alone: THD at 0.5 uA peak and 50 kHz is -59.0 dB (limit -40 dB), and the supply current is
13.8 uA (limit 40 uA). Over 30 mismatch samples at tt the untrimmed output offset has a sigma of 10.1 nA
and reaches 34.6 nA, and the trimmed offset is 0.93 nA at most (limit 3 nA).

.. image:: response.png

The response plot was made by ``make plots`` on 2026-12-24 from the same netlists.
