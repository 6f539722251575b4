Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification and the
plan, and again by reading the plan against the specification. The tables keep each failing case, its
severity, the fix that the design carries (or the reason for none) and the bench, row or test that
covers it. Rows named here are in ``signoff/medtrimfilter.toml``; figures name the run that made them.
The first tables keep the fixes with the values of their time. Where the revision for area and current
changed a value (C1 and C2, the loop widths, the driver limit, the vagq filter), the reviews of the
signed-off macro and of the revision, and the conveyor figures, give the present one.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 32 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Rx is lower than planned because the NMOS follower's source conductance carries the body factor,
       so the planned capacitors put the untrimmed f0 far too high.
     - serious
     - Rx = 1/(n gm_n + gm_p) is simulated, not assumed. The loop devices were later widened for
       headroom (R2), so Rx is 107 kOhm at 0.5 uA and C1, C2 are 60 pF and 15 pF. The nominal Rx code
       at tt is 23.
     - bench ``cccii``, row ``cccii_rx`` (tt); bench ``trim``, printed ``rx_code``
   * - R2
     - The conveyor's Y stack has no headroom at 3.0 V at slow_cold and at slow_hot at the top Rx code.
     - serious
     - PMOS loop devices in wells tied to their sources, plain Ib sources at Vdsat near 0.1 V,
       loop devices at Vov 0.25 V, and vag at 0.435 vdd, the centre of the measured Y window.
     - bench ``cccii``, rows ``cccii_y_room_low`` and ``cccii_y_room_high`` at every corner; every row
       at slow_hot
   * - R3
     - Equal gate transconductance in the two halves leaves HD2 near -35 dB.
     - serious
     - The PMOS half is 4.9 times the NMOS half (7.35u against 1.5u at L 7u), set from the even part of
       Ix against Vx - Vy.
     - bench ``cccii``, row ``cccii_symmetry``; row ``thd``
   * - R4
     - The untrimmed offset sigma of 20 to 25 nA leaves samples outside the offset DAC's 62 nA.
     - serious
     - Ib sources, the NMOS Z mirror and the NMOS gain copies as series pairs at L 10u, and the gain
       mirror built from the conveyor mirror's own fingers. The signed sigma before trim is 9.3 nA
       over the 30 samples at tt (signoff run of commit 2e40677).
     - row ``offset`` (30 samples) and stretch row ``offset_untrimmed``
   * - R5
     - With N0 = 16 the first Rx step is over 3%, and the square law misses the code at fast_cold.
     - serious
     - Ib = Iu (20 + code) with a nominal code near 22. The tester fits the exponent from two AC
       points and then steps one code at a time to bracket 50 kHz.
     - ``tests/test_procedure.py`` (plant with exponent 0.6 and a x0.76 correction); rows ``rx_dnl``,
       ``rx_range``; row ``f0`` at fast_cold
   * - R6
     - Three corners do not exercise the trim range.
     - serious
     - slow_hot and fast_cold are locked corners.
     - every every-corner row at five corners
   * - R7
     - Gain and offset LSBs cannot be drawn by device width.
     - minor
     - Gain segments are counts of the conveyor mirror's fingers and series pairs or quads of them. The
       offset DAC divides by series strings of unit fingers (1:128).
     - bench ``gain_mirror``, rows ``gain_monotonic``, ``gain_step``; bench ``ofs_dac``, rows
       ``ofs_lsb``, ``ofs_dnl``, ``ofs_zero``
   * - R8
     - One bandwidth was used for every noise source, and an unfiltered megohm tap on Y adds 0.44 nA.
     - minor
     - vagq is filtered by 4.95 MOhm and 18 pF. The noise budget by path belongs to the model, which
       is not built yet.
     - row ``noise`` at every corner; model noise listed as pending
   * - R9
     - The plan asked for more than 10 MOhm at N while the bench source is 10 MOhm.
     - minor
     - A 5% damping budget, with the 10 MOhm bench driver inside it. The datasheet limit for the
       driver is set by the case below (A1).
     - bench ``source``
   * - R10
     - The drift stretch row cannot be met with a constant loop bias.
     - minor
     - None yet. A temperature-shaped loop bias is needed only if the stretch row is pursued.
     - stretch row ``drift`` (model, pending)
   * - R11
     - Pin names and the vag tap were inconsistent.
     - minor
     - r, g and s pins throughout, and a vagq port on core and bias_dist.
     - port lists of ``netlist/core.spice`` and ``netlist/medtrimfilter.spice``

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 32 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Codes trimmed with the 10 MOhm, 1 pF bench driver do not hold with a 1.5 MOhm driver (about
       -0.5 dB) or with 3 pF more at N (about -2.4% in f0), and every command bench trims again, which
       hides it.
     - serious
     - The source bench keeps the codes found at 10 MOhm and 1 pF and changes only the driver. The
       datasheet asks for a driver of at least 3 MOhm whose capacitance stays within 1 pF of the trim
       condition.
     - bench ``source``, rows ``source_resistance`` and ``source_capacitance`` at every corner
   * - A2
     - The vag driver needs local feedback, and the filter's step bench cannot see a badly damped
       local loop because its ringing dies before the second cycle of 50 kHz.
     - serious
     - A small amplifier around an NMOS follower, compensated at the follower gate. Its loop is shown
       by a 1 uA load step with conveyor B's X port and wire as load, and by its output impedance.
     - bench ``vag_step``, rows ``vag_overshoot`` and ``vag_impedance`` at every corner

Review of the first landing
---------------------------

The first landing met every row on the schematic. Its review found the cases below. Unless a run is
named, the figures come from the signoff run of commit f8722bc (2026-12-24), whose whole-filter benches
simulate the core extracted from ``layout/core.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 32 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Conveyor A's Y sourced 1.25% of Ib into the quiet tap and lifted vag to 0.4457 vdd at tt, and the
       Y room above vag at slow_cold, code 63, fell to 175 mV.
     - serious
     - A cascode MB2C holds MB2's drain at MB0's level, its gate on a diode MB0C stacked on MB0 (a gate
       on Y latched the conveyor). vagq - vag is 0.98 mV at most. In the whole filter on the extracted
       core, vag is 0.434 to 0.443 vdd at Rx codes 0 and 63 and the Y room at least 233 mV at every
       corner (clean-clone CI of 4079fd3).
     - bench ``operating`` (rows vag_level, cccii_y_room_low and cccii_y_room_high in the whole filter at
       Rx codes 0 and 63); row ``vagq_offset``
   * - F2
     - Fingers of 0.2, 12, 14 and 20 um, outside the kit's 0.30 to 10 um.
     - serious
     - Z mirrors of 40 fingers of 0.3u/5u (lag 2.5 degrees), Ib devices of 6 and 7 um fingers, rx_dac
       cascodes of two 10 um fingers a unit, the lead at 23 kOhm and the gain range re-centred on the
       extracted core. Q is 1.85 to 2.12 over the corners.
     - ``tests/test_devices.py`` (every netlisted sg13_hv device against the kit's PCell table); rows
       ``q``, ``gain``
   * - F3
     - A dead operating point at the skew crossings from ngspice's transient-op fallback.
     - serious
     - A nodeset on vag, vagq, m and n, refusal of any run that used the fallback, and an operating
       point check (vag 0.40 to 0.47 vdd, vagq within 20 mV, 2.5 uA drawn) at every code set. Where
       Newton still misses, a power-up transient at those codes seeds a full nodeset (warm start). The
       start-up settles in 453 to 541 us.
     - ``tests/test_tester.py``, ``tests/test_benches.py`` (dead and garbled operating points); row
       ``startup``; ``make crossings`` (``doc/crossings.rst``)
   * - F4
     - The corners used gain codes 2 to 14 and mismatch reached code 15.
     - moderate
     - One-finger gain steps, k = (34 + code)/40. The corners trim at codes 3 to 9 and the 30 samples
       at codes 5 to 7 (clean-clone CI of 11a3db6).
     - rows ``gain_spare_low``, ``gain_spare_high`` and their mismatch rows (at least 2 codes each
       side); printed ``gain_spare_low``, ``gain_spare_high``
   * - F5
     - The offset DAC margin was 5.5 sigma.
     - moderate
     - F1's fix. The untrimmed offset over the 30 samples at tt has a mean of -3.0 nA and a sigma of
       9.5 nA, which leaves 6.0 sigma of the 60.5 nA range (clean-clone CI of 4079fd3, extracted core).
     - row ``offset`` (30 samples), stretch row ``offset_untrimmed``
   * - F6
     - ``bench/vag_step.sp`` loaded vag with 130 kOhm to an ideal source.
     - minor
     - Conveyor B as the load, with its Y on vag for the impedance run. 1.10 kOhm at most.
     - rows ``vag_overshoot``, ``vag_impedance``
   * - F7
     - A relative ``--folder`` failed, and the driver cases overwrote each other's decks.
     - minor
     - The folder is made absolute, and each driver case has decks of its own.
     - ``tests/test_tester.py`` (relative folder), ``tests/test_benches.py`` (four driver cases)
   * - F8
     - The datasheet put node N at 0.435 vdd against 0.445 to 0.449 vdd in the filter.
     - minor
     - With F1 mended the filter has vag at 0.434 to 0.436 vdd, as the datasheet now states.
     - ``doc/datasheet.rst``; bench ``operating``

Review of the signed-off macro
------------------------------

The first signed-off macro met every locked row on the extracted core. Its review worked single benches at
single corners on the clean-clone run of commit 021b15c and found the cases below. The fixes are carried by
the revision for area and current, and unless a run is named, the figures come from the signoff run of commit 7cf8618 (2026-12-25), whose whole-filter benches simulate the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 32 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - THD was -38.4 dB at fast_cold on the extracted core (H2 -38.5 dB), where the trim sets Ib near 0.7
       of its tt value and conveyor B ran at 0.71 of its class-AB range. The symmetry row was judged at a
       fixed 0.5 uA, not at the Ib that the trim selects.
     - serious
     - The swing rule of the revision (n Vx at most Vov/2 at the lowest trimmed Ib), identical conveyors
       and the PMOS loop devices at 5.5u, which splits the N-P drift between -20 and 70 C. The symmetry
       and class-AB rows are judged at the Ib where Rx meets the trimmed Rx at each corner. THD is
       -49.1 dB at tt and -40.02 dB at fast_cold, the worst corner, with -53.8, -46.7 and -44.6 dB at
       slow_cold, slow_hot and fast_hot.
     - rows ``thd`` (tt) and ``thd_corners`` (every corner, extracted core), ``cccii_symmetry``,
       ``cccii_ab_share``
   * - L2
     - The gain copy sat 324 um from the Z mirrors that it copies. On the extracted core a 1 mV gradient
       on the P copy moved the trimmed offset by 6 nA.
     - serious
     - The gain copy's fixed fingers and segments sit in A's Z-mirror rows, and the second Z copy in B's,
       interleaved on the mirror's centroid with dummies at the row ends. The copies' centroids lie within 0.013 um of their mirrors' (signoff run of
       ``signoff/core.toml``, 2026-12-25).
     - rows ``gain_p_centroid``, ``gain_n_centroid``, ``copy_p_centroid`` and ``copy_n_centroid`` of
       ``signoff/core.toml`` on ``build/core.gds``; ``tests/test_centroid.py``
   * - L3
     - The core was a 733.6 by 99.4 um strip (7.4 to 1) with a fifth of it empty, 86% of its gate area in
       the 0.5 uA bias sources.
     - serious
     - Bias sources sized for 0.35 uA and a 12 nA offset sigma, the PMOS bias devices as 8u fingers, the
       loop devices split between the two bias bands, the gain switches at the seam, and the two
       conveyors sharing their vss tie. The core measures 202.0 by 71.8 um (14,499 um², 2.82 to 1) with
       no empty quadrant (signoff run of commit 67a75e6).
     - goal ``core.area_um2`` and row ``aspect`` of ``signoff/core.toml``; ``doc/core_layout.png``
   * - L4
     - DNL was read without mismatch on identical unit cells, rx_match compared a mirrored layout with
       itself, and the driver limits of the datasheet sat on the edges of the source rows.
     - moderate
     - DNL printed over the 30 mismatch samples as rows of their own, Rx match of the extracted core over
       30 samples as a reported row, and the datasheet's driver limit at 5 MOhm (29 Rx_A) and 0.5 pF.
       At 5 MOhm the gain moves by 0.172 dB at most (row 0.25 dB), and 0.5 pF more moves f0 by
       0.72% at most (row 1%). At 3.5 MOhm (20 Rx_A) the gain moves by 0.317 dB, over the row. The gain step stays at 2.92% against 3%, because it is half a finger over 17 fixed
       fingers, a ratio of counts.
     - rows ``rx_dnl_mismatch``, ``ofs_dnl_mismatch``, ``source_resistance``, ``source_capacitance``;
       stretch row ``rx_match_mismatch`` of ``signoff/core.toml`` (-2.10 to +1.30%)

Review of the revision for area and current
-------------------------------------------

The revision was reviewed by hand against the specification and the plan before any circuit changed. The
first draft set the swing at N and M to 125 mV, Rx_A to 250 kOhm with Ib near 0.2 uA, kA = 1/4 and a
6 uA supply. Each case below changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 32 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - With 125 mV at N, conveyor A uses 0.63 of its class-AB range at tt and 0.82 to 0.89 at fast_cold.
     - serious
     - n Vx at most Vov/2 at the lowest trimmed Ib. V_N and V_M are near 95 mV, Rx_A is 172 kOhm at
       0.35 uA, and C1 and C2 are six and three 6.1 pF MIM units (36.6 and 18.3 pF, 54.9 pF in all). The
       weaker half keeps 0.260 of its quiescent current at 0.5 uA peak at fast_cold.
     - row ``cccii_ab_share`` (0.25 at least, every corner at the trimmed Ib); ``thd_corners``
   * - V2
     - A 4 to 1 loop bias closes B's Y window, and a 4 to 1 width puts B's peak X current past its range.
     - serious
     - Identical conveyors on one DAC current. B's Z ratio of 2 comes from a second copy of B's Z mirrors
       (``z_copy``), so Q = sqrt(kB C1/C2) rests on a unit count and a finger count, and one Rx code
       sets f0 alone.
     - rows ``q``, ``q_mismatch``, ``rx_match`` and the copy centroid rows of ``signoff/core.toml``
   * - V3
     - kA below 1 multiplies every DC and noise current at M by 1/kA on its way to iout.
     - serious
     - kA stays 1. The untrimmed offset over the 30 samples is -2.25 nA on average with a sigma of 9.99 nA and 21.1 nA at most, inside the offset DAC's
       60.5 nA with five sigma to spare.
     - row ``offset`` (30 samples), stretch row ``offset_untrimmed``; ``noise``
   * - V4
     - The 6 uA supply had no basis by branch, and the vag driver must hold vag under 2.5 kOhm with
       B's X current as its load.
     - serious
     - A supply budget by branch (README). The vag driver is a 0.25 uA OTA closing a loop around an NMOS
       follower with a 1.2 uA sink, 1.38 uA in all. A flipped-voltage follower of the same current was
       not used, because its output sits one Vgs from its input and would move vag by the Vgs spread of
       the corners, about 0.1 V, against a 20 mV window to vagq. The supply is 6.81 uA at tt on the extracted core. The vag step overshoots by 10.5 to
       18.3%, and the output resistance is 1.63 kOhm at most from 1 to 200 kHz.
     - rows ``supply``, ``bias_idle``, ``vag_overshoot`` and ``vag_impedance`` (every corner, conveyor B
       as the load), ``startup``; ``make branches``
   * - V5
     - A 1.5 MOhm driver drops Q to 1.71 and the gain by 1.3 dB at the higher Rx_A.
     - serious
     - The datasheet asks for a driver of at least 5 MOhm (29 Rx_A, above the 20 Rx_A of the plan), and
       the source bench runs that case at every corner.
     - rows ``source_resistance`` and ``source_capacitance``


Conveyor figures
----------------

Bench ``cccii`` in the signoff run of commit 7cf8618 (2026-12-25), Ib from a source of 1 GOhm and 0.1 pF,
Y and X on 0.435 vdd. The trimmed Ib is the loop bias at which Rx meets the Rx that the trim selects at the
corner, and the symmetry and class-AB share are read there at 0.5 uA peak. The Y window is read with Ib at
0.69 uA, the top Rx code. In the whole filter the operating bench reads the Y room of conveyor B at Rx codes
0 and 63, 204.8 mV at least (slow_hot, above vag).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rx at 0.175 / 0.35 / 0.7 uA (kOhm)
     - Exponent
     - Trimmed Ib (uA)
     - Even part of Ix (%)
     - Class-AB share
     - Y room below / above vag (mV)
   * - tt
     - 261.3 / 171.7 / 115.0
     - 0.592
     - 0.342
     - -0.56
     - 0.416
     - 386 / 403
   * - slow_cold
     - 244.4 / 161.2 / 108.1
     - 0.588
     - 0.361
     - -0.06
     - 0.438
     - 188 / 233
   * - slow_hot
     - 289.5 / 190.1 / 127.5
     - 0.591
     - 0.477
     - -0.83
     - 0.541
     - 217 / 226
   * - fast_cold
     - 233.6 / 153.9 / 103.0
     - 0.591
     - 0.238
     - +0.62
     - 0.260
     - 557 / 590
   * - fast_hot
     - 277.3 / 181.7 / 121.6
     - 0.595
     - 0.315
     - -0.95
     - 0.377
     - 586 / 580

The same run gives THD -49.1 dB at tt and an untrimmed offset sigma of 9.99 nA over 30 samples.
