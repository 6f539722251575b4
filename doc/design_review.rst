Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification and the
plan, and again by reading the plan against the specification. The tables keep each failing case, its
severity, the fix that the design carries (or the reason for none) and the bench, row or test that
covers it. Rows named here are in ``signoff/medtrimfilter.toml``; figures name the run that made them.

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
       point check (vag 0.40 to 0.47 vdd, vagq within 20 mV, 5 uA drawn) at every code set. Where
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

Conveyor figures
----------------

Bench ``cccii`` in the signoff run of commit 2e40677 (2026-12-24), Ib from a source of 1 GOhm and
0.1 pF, Y and X on 0.435 vdd. The Y window is where X follows Y within 5 mV with Ib at 1 uA, the top Rx
code, and the rows ask for 200 mV of room on each side (the swing at M plus 50 mV).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rx at 0.25 / 0.5 / 1 uA (kOhm)
     - Exponent
     - Even part of Ix (%)
     - Y room below / above vag (mV)
   * - tt
     - 163.7 / 107.0 / 71.3
     - 0.600
     - -0.16
     - 424 / 420
   * - slow_cold
     - 152.7 / 100.2 / 66.9
     - 0.595
     - +0.62
     - 223 / 251
   * - slow_hot
     - 182.0 / 118.7 / 79.1
     - 0.601
     - -0.82
     - 260 / 244
   * - fast_cold
     - 145.7 / 95.5 / 63.7
     - 0.597
     - +0.81
     - 591 / 606
   * - fast_hot
     - 174.0 / 113.3 / 75.3
     - 0.604
     - -0.68
     - 627 / 596

The same run gives THD -50.9 dB at tt and an untrimmed offset sigma of 9.3 nA over 30 samples.
