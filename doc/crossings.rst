Crossings
=========

The five signoff corners put the transistors and the passives at the same end of their ranges. The
crossings below take the combinations that they leave out. ``make crossings`` runs the tester's trim and
the thd bench on the extracted core, and the block decks (cccii, gain_mirror, rx_dac, ofs_dac, bias_dist,
vag_step), at each of them with the limits of ``signoff/medtrimfilter.toml``. It runs outside CI.

The figures below come from ``make crossings`` on commit 67a75e6 (2026-12-25).

Trim and THD at the crossings
-----------------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, vdd, temperature, passives
     - Codes r, g, s
     - f0 (kHz)
     - Q
     - Gain (dB)
     - Offset (nA)
     - THD (dB)
   * - ss_cold_bcs_3v0
     - ss, 3.0 V, -20 C, bcs
     - 14, 4, +1
     - 49.83
     - 2.108
     - -0.041
     - 0.76
     - -44.4
   * - ss_cold_bcs_3v6
     - ss, 3.6 V, -20 C, bcs
     - 14, 4, +1
     - 50.09
     - 2.122
     - +0.015
     - 0.01
     - -41.8
   * - ss_hot_bcs_3v0
     - ss, 3.0 V, 70 C, bcs
     - 23, 4, +1
     - 50.19
     - 2.121
     - +0.007
     - 0.15
     - -44.0
   * - ff_hot_wcs_3v0
     - ff, 3.0 V, 70 C, wcs
     - 34, 9, +1
     - 49.77
     - 1.871
     - +0.027
     - 0.12
     - -45.3
   * - ff_hot_wcs_3v6
     - ff, 3.6 V, 70 C, wcs
     - 34, 9, +1
     - 49.93
     - 1.879
     - +0.063
     - 0.16
     - -47.3
   * - sf_cold_3v0
     - sf, 3.0 V, -20 C, typical
     - 19, 7, +1
     - 50.07
     - 1.976
     - +0.091
     - 0.60
     - -43.1
   * - sf_hot_3v0
     - sf, 3.0 V, 70 C, typical
     - 29, 6, +1
     - 50.19
     - 1.986
     - -0.095
     - 0.31
     - -49.6
   * - fs_cold_3v0
     - fs, 3.0 V, -20 C, typical
     - 19, 7, +1
     - 50.05
     - 1.978
     - +0.105
     - 0.76
     - -49.7
   * - fs_hot_3v0
     - fs, 3.0 V, 70 C, typical
     - 29, 6, +1
     - 50.30
     - 1.986
     - -0.087
     - 0.44
     - -41.6

Every crossing found a live operating point and trimmed within the f0, Q, gain and offset rows, and THD
for 0.5 uA peak at 50 kHz is -41.6 dB or lower at the codes found there (row ``thd_corners`` asks for
-40 dB). The gain codes stay within 4 to 9, inside the 3 to 10 of the signoff corners. The bias
distributor holds vag at 0.431 to 0.432 vdd with vagq within 1.7 mV, and vag_step gives 11 to 17%
overshoot and 1.53 kOhm at most from 1 to 200 kHz.

Misses
------

- cccii_symmetry reads -1.02% at ss_hot_bcs_3v0 and -1.41% at fs_hot_3v0, outside its 1%. The skew
  moves the NMOS and PMOS halves of the translinear loop apart, and the loop width that splits the
  drift between -20 and 70 C at the signoff corners cannot hold the skews as well. The row serves THD,
  which reads -44.0 and -41.6 dB at those crossings. The case is kept here and not as a row, because
  the specification's corners do not include the skews.
- cccii_rx reads 157.4 to 190.1 kOhm against 163 to 180 kOhm. The row is judged at tt only, where C1 and
  C2 are sized, and the trim absorbs the spread, as the f0 column shows.

The earlier run on commit 0b8d3e3 (2026-12-24) read -40.3 dB of THD at sf_cold_3v0 on the design before
the revision for area and current. The same crossing now reads -43.1 dB.
