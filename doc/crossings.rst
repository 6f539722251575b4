Crossings
=========

The five signoff corners put the transistors and the passives at the same end of their ranges. The
crossings below take the combinations that they leave out. ``make crossings`` runs the tester's trim on
the extracted core and the block decks (cccii, gain_mirror, rx_dac, ofs_dac, bias_dist, vag_step) at each
of them, with the limits of ``signoff/medtrimfilter.toml``. It runs outside CI, in about 6 minutes on
8 cores.

The figures below come from ``make crossings`` on commit 0b8d3e3 (2026-12-24). The vag_step figures come
from a second run of that deck on commit f8722bc, after the fix described under the misses.

Trim at the crossings
---------------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, vdd, temperature, passives
     - Codes r, g, s
     - f0 (kHz)
     - Q
     - Gain (dB)
     - Offset (nA)
   * - ss_cold_bcs_3v0
     - ss, 3.0 V, -20 C, bcs
     - 15, 4, 2
     - 50.32
     - 2.076
     - -0.006
     - 0.59
   * - ss_cold_bcs_3v6
     - ss, 3.6 V, -20 C, bcs
     - 14, 4, 1
     - 49.70
     - 2.095
     - +0.071
     - 0.53
   * - ss_hot_bcs_3v0
     - ss, 3.0 V, 70 C, bcs
     - 25, 4, 1
     - 50.14
     - 2.087
     - +0.037
     - 0.73
   * - ff_hot_wcs_3v0
     - ff, 3.0 V, 70 C, wcs
     - 37, 8, 2
     - 50.24
     - 1.873
     - -0.022
     - 0.75
   * - ff_hot_wcs_3v6
     - ff, 3.6 V, 70 C, wcs
     - 36, 8, 1
     - 49.85
     - 1.886
     - +0.033
     - 0.94
   * - sf_cold_3v0
     - sf, 3.0 V, -20 C, typical
     - 19, 6, 2
     - 49.80
     - 1.974
     - +0.003
     - 0.41
   * - sf_hot_3v0
     - sf, 3.0 V, 70 C, typical
     - 31, 6, 1
     - 50.08
     - 1.978
     - +0.018
     - 0.99
   * - fs_cold_3v0
     - fs, 3.0 V, -20 C, typical
     - 19, 6, 2
     - 49.89
     - 1.971
     - -0.006
     - 0.29
   * - fs_hot_3v0
     - fs, 3.0 V, 70 C, typical
     - 31, 6, 2
     - 50.26
     - 1.974
     - +0.005
     - 0.94

Every crossing found a live operating point and trimmed within the f0, Q, gain and offset rows. The gain
codes stay within 4 to 8, inside the 3 to 9 of the signoff corners, because the crossings pair a fast
mirror lag with a large lead or the reverse.

Misses and what was done
------------------------

- vag_impedance read 55 to 81 kOhm at every cold crossing and at slow_cold. The vag_step deck turned the
  load conveyor's Ib off for its AC run, and at -20 C ngspice then found no operating point and fell
  back to a dead bias. The deck now makes the load conveyor's Y follow vag for the AC run, so that its
  X port carries no current and the conveyor stays biased. Run again at the four cold crossings and at
  fs_hot_3v0, the figure is 619 to 940 Ohm, and 762 Ohm at slow_cold (limit 2100 Ohm). The other four
  crossings read 914 Ohm at most with the old deck. The row stays at every corner.
- cccii_symmetry reads 1.33% at sf_cold_3v0 and -1.50% at fs_hot_3v0, outside its 1%. The skew moves
  the NMOS and PMOS halves of the translinear loop apart, and no sizing holds both skews. The row
  serves THD, which the specification sets at tt. The thd bench at the same crossings gives -40.3 dB
  (sf_cold_3v0) and -48.2 dB (fs_hot_3v0) against the -40 dB limit. The case is kept here and not as a
  row, because the specification's ranges do not reach THD at the skew corners.
- cccii_rx reads up to 119.1 kOhm (ss_hot_bcs_3v0) against 100 to 112 kOhm. The row is judged at tt
  only, where C1 and C2 are sized. The trim absorbs the spread, as the f0 column shows.
