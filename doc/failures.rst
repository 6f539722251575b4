Design failures
===============

Each entry is a failure met while the design was built or revised, with its cause and the fix that was
kept. Figures come from the runs named in each entry, or from ngspice runs of 2026-12-24 at the corner
named where none is.

Conveyor and core
-----------------

Q raised by slow Z mirrors
   The first conveyor had 24u/10u PMOS and 8u/10u NMOS Z mirrors. Each mirror pole sat near 650 kHz, so
   every Z output lagged its X current by 4.4 degrees at 50 kHz. The two lags in the loop cancel part of
   the damping, and the filter peaked at a gain of 1.33 at tt. The mirrors were shortened to L 5u (PMOS)
   and the gain mirror's gate area cut with them, which left about 1 degree. A 10 kOhm rppd in series
   with C2 adds a zero that takes out the rest: Q 1.98 and a peak of 0.98 at tt with an ideal bias
   (scratch deck of the core). The resistor is 25 kOhm since the NMOS mirror became a series pair
   (see the offset entry below).

Y window too narrow at the top Rx code
   At slow_hot with Ib = 1 uA the window in which X follows Y within 5 mV was 1.18 to 1.45 V, against
   the 1.35 V analog ground and a swing of up to 0.2 V. The Ib sources had a Vdsat of 0.22 V and the
   loop devices a Vov of 0.45 V. The Ib sources were made wide and long (Vdsat near 0.1 V), M1 to M4
   were widened 1.5 times (Rx 106 kOhm at 0.5 uA, with the capacitors scaled to match), and vag was
   moved to 0.435 vdd, the measured centre of the window. The window is now 1.04 to 1.55 V there
   (bench cccii, slow_hot, signoff run of commit 2e40677).

Gain code not monotonic
   The first gain segments were single devices from 0.3u to 2.4u wide. Narrow devices carry more
   current per width, so bits 0 to 2 together outweighed bit 3 and the gain fell by 1.1% from code 7
   to 8. Every bit is now a count of identical unit devices.

Offset that grew with the gain code
   The output offset moved from -5 nA at gain code 0 to +56 nA at code 15. A 0.3u PMOS finger carries
   1.5 times the current per width of a wide device, while the 0.2u NMOS unit carries only 3% more,
   so the P segments outweighed the N segments. The conveyor's M5 and M6 are now built from the same
   fingers as the gain mirror (40 of 0.3u and 20 of 0.2u), which held the offset within 1.5 nA
   over the 16 codes (scratch deck of the top at tt).

Untrimmed offset spread
   Twelve mismatch samples at tt gave an untrimmed output offset of 17.6 nA mean and 18.9 nA sigma,
   with one sample at 65 nA, outside the offset DAC's 61 nA. Conveyor B's Y current (its Ib source
   minus its Ib sink), the NMOS Z mirror and the NMOS half of the gain mirror ran in weak inversion at
   L 5u, and the Ib copies differed in drain voltage. Three passes, each judged on the trim bench's
   30 samples at tt (signed offset before trim):

   - Ib devices and NMOS mirrors at L 10u, the NMOS mirrors at a Vov near 0.15 V: sigma 11.8 nA.
   - Ib devices as series pairs of L 10u at twice the width: sigma 11.2 nA.
   - NMOS Z mirror and the NMOS gain copies as series pairs of the same 20 fingers: sigma 8.5 nA,
     mean -8.1 nA. This raised mn by 60 mV, and the Y room below vag at slow_cold fell to 187 mV
     against the 200 mV row (signoff run of commit 7467449), because M4 left saturation first.
   - The pairs with 40 fingers in each half, the same Vov as one 20-finger device at four times the
     area: the Y room is back to 223 mV and the sigma is 7.8 nA (30 samples, scratch deck of the top).

   The slower NMOS mirror raised Q by about 10% at tt, so the resistor in series with C2 went from
   10 to 25 kOhm.

Gain code at the end of its range
   In the signoff run of commit 74fd994 the gain search stopped at code 15 at slow_cold and slow_hot,
   with -0.09 and -0.12 dB. The lead resistor with C2 leaves Q at 1.86 at the slow corners and 2.17 at
   the fast ones, and the peak gain follows Q. The fixed output copy went from 35 to 36 fingers, so
   k = (72 + code)/80, and the slow corners now trim at code 14 and the fast ones at code 2.

Z mirrors outside the kit's finger limits
   The Z mirrors and the gain mirror's N copies used 0.2 um fingers, and the Ib devices 12 and 14 um
   fingers, outside the 0.30 to 10 um that the kit's PCells draw. At 0.3u/10u the mirror pole fell and
   the Z outputs lagged by 5 degrees at 50 kHz, against 4 degrees before. The mirrors are 40 fingers of
   0.3u/5u (2.5 degrees in a scratch AC deck of one conveyor and the gain mirror at tt), and the Ib
   devices 6 um (NMOS) and 7 um (PMOS) fingers. ``tests/test_devices.py`` now reads every netlisted
   sg13_hv device against the kit's PCell table.

Y current of conveyor A lifted vag
   MB2 fed the PMOS Ib diode from a drain 2 V above MB0's, so the PMOS copy into the loop ran 1.25%
   above the sink, and A's Y sourced the difference into the quiet tap. vag sat at 0.4457 vdd in the
   whole filter at tt. A cascode on MB2 holds its drain at MB0's level. Its gate was first tied to Y,
   which latched the conveyor: with Y low the cascode was off, the PMOS copy stopped, and Y sank the
   whole Ib through the megohms of the quiet tap. The gate now sits on a diode stacked on MB0 (MB0C).
   vag is 0.434 to 0.436 vdd in the whole filter at Rx codes 0 and 63 (bench operating, tt, schematic
   core, 2026-12-24).

Dead bias from ngspice's transient-op fallback
   At slow_cold and fast_cold, at some Rx codes, Newton and both stepping methods failed, and the
   transient-op fallback returned a state with the bias distributor dead (vag near 0 V, 2 uA from vdd).
   It was no DC solution: a 3 ms transient from it recovered to vag at 0.438 vdd. The trim then met a
   response without a peak. Every whole-filter deck now sets vag, vagq, m and n to the divider tap
   with a nodeset, a run whose log shows the fallback is refused, and each code set gets an operating
   point run of its own that refuses a dead bias. An .op written beside an .ac cannot serve, because
   ngspice runs it after the .ac and from its state.

Gain range after the core was drawn
   The drawn core put 540 fF on A's mn line and 245 fF on mp against the 25 fF estimated, and the lead
   resistor had to return more phase. The resistor with C2 anti-tracks the mirror lag over the corners
   (more lead where the MIM and rppd are high, while the lag is lowest there), so the gain needed k from
   0.90 at the fast corners to 1.05 at the slow ones, 13%, against the 19% that half-finger steps
   cover. One-finger steps with 32 fixed fingers made the first step 3.1%, over the 3% row
   ``gain_step``. The fixed copy is 34 fingers (first step 2.9%) and the lead resistor 23 kOhm, which
   puts the corners at gain codes 3 to 9 of 0 to 15 with Q from 1.85 to 2.12 (trim on the extracted
   core at each corner, 2026-12-24).

MIM units over the kit's area limit
   C1 and C2 were first drawn from 100u x 100u units, above the 5625 um2 that rule MIM.g allows for
   one MIM. They are now 70.7u x 70.7u units of 7.5 pF, eight for C1 and two for C2.

THD at fast_cold, where the trim sets the lowest Ib
   The signed-off macro gave -38.4 dB at fast_cold on the extracted core. The trim sets Ib near 0.7 of
   its tt value there, and conveyor B carried 0.71 of its class-AB range. The conveyors are now identical,
   B's Z ratio of 2 comes from a second Z copy, and C1, C2 are six and three 6.1 pF units, so each
   conveyor carries 0.5 uA peak at 0.24 uA of Ib at fast_cold. The weaker half keeps 0.258 of its
   quiescent current at that swing (row cccii_ab_share, bench cccii, fast_cold, 2026-12-24).

PMOS loop device widened for symmetry
   A 5.9u PMOS loop device, 4.9 times the NMOS one as before, gave -35.6 dB of HD2 at fast_cold on the
   schematic core. The N-P balance moves with temperature, and 4.7 times (5.6u) splits it between -20
   and 70 C: -44.4 dB at fast_cold and -49.6 dB at tt (bench thd, schematic core, 2026-12-24).

MIM units under the 55 pF budget
   The 70.7u units of 7.5 pF gave no count near C1 = 2 C2 = 36.6 pF. Units of 63.8u x 63.8u, six for C1
   and three for C2, read 6.116 pF each with their fringe (bench cccii, tt, 2026-12-25), 55.04 pF in all,
   just over the 55 pF budget. The units are 63.7u x 63.7u, 6.097 pF each and 54.87 pF in all, and Q still
   rests on a unit count.

THD at fast_cold against the symmetry row
   With the 5.6u PMOS loop devices the whole filter gave -39.3 dB at fast_cold (H2 -39.5 dB), on the
   schematic core and on the extracted core alike, and -45.7 dB at fast_hot. The N-P balance drifts with
   temperature, so the loop width trades the cold corner against the hot one, and cccii_symmetry bounds
   the trade at fast_hot. Three widths were run (bench thd and bench cccii, schematic core, 2026-12-25):

   .. list-table::
      :header-rows: 1

      * - M2, M4
        - THD fast_cold (dB)
        - THD fast_hot (dB)
        - symmetry fast_cold / fast_hot (%)
      * - 5.2u
        - -45.2
        - -41.0
        - -0.15 / -1.50
      * - 5.4u
        - -41.8
        - -43.4
        - +0.36 / -1.13
      * - 5.5u
        - -40.5
        - -44.6
        - +0.61 / -0.95

   5.5u is kept, the widest that meets the symmetry row at fast_hot with THD at -40 dB or below at fast_cold.
   The margin at fast_cold is 0.5 dB on the schematic core and 0.02 dB on the extracted core of the final
   layout (-40.02 dB, signoff run of commit 7cf8618, 2026-12-25). Other loop geometries at the same
   W/L (M2, M4 at 4.4u/8u or 6.6u/12u, M1, M3 at 0.96u/8u) moved the spread of the symmetry figure from
   fast_cold to fast_hot by 0.05% at most (bench cccii, 2026-12-25). A wider margin needs a loop whose N-P
   balance drifts much less than 1.6% over temperature, or more Ib at fast_cold, which the 55 pF budget and
   the Y room at the top Rx code do not give.

Y room above vag at the top Rx code at 3.0 V
   At Rx code 63 (Ib near 0.69 uA) node m reached only 188 mV above vag at slow_cold and 184 mV at
   slow_hot before conveyor B stopped taking the input, against the 200 mV of cccii_y_room_high (bench
   operating, extracted core, 2026-12-25). The narrow NMOS loop device that gives Rx near 170 kOhm at
   0.35 uA needs 1.39 V of Vgs at 0.69 uA and -20 C, and gn then left the series MB4 pair (an effective
   48u/12u) 89 mV, so the pair was in triode. MB3 and MB4 are now two 48u/6u halves in parallel, the same
   gate area at half the Vdsat, which gives 207 and 205 mV (bench operating, schematic core, 2026-12-25).
   Fifteen fixed Rx DAC units in place of twenty gave 219 and 216 mV as well, but move the nominal code
   and the trim law, so they were not kept.

Y window read between sparse points
   The operating bench swept 45 points a side and read the window's edge between two of them. Past the
   edge B leaves its class-AB range and m leaps by 160 mV in one step, so the reading fell short by up to
   14 mV (174 mV in place of 188 mV at slow_cold). At tt on the extracted core the sweep also ran on to
   where m sits at a rail and ngspice needed its transient-op fallback, which the bench refuses. The bench
   now takes 90 points a side in six runs and stops a side after the run in which n leaves its rest value.

Trim DACs
---------

Width-weighted Rx segments
   Segments drawn as single devices from 1u to 32u wide gave a DNL of 0.74 LSB at tt, because a lone
   1u device carries 0.84 of the current per um of a wide one. Every weight is now a count of
   identical 1u fingers (DNL 0.0008 LSB).

Weak self-cascode in the Rx DAC
   With a 2u/1u top per unit the stack sat at 0.11 V and Ib moved 0.75% over its output window.
   A 20u/2u top holds the stack at 0.23 V (0.03%).

Impact ionisation at fast_cold
   The always-on fixed branch of the Rx DAC had about 2.4 V on its cascode drain at 3.6 V and made
   1.3 nA of substrate current. An always-on copy of the segment drain switch now shares that voltage.

Offset DAC leakage at fast_hot
   Subthreshold leakage through 0.45u switches gave 52 pA at magnitude 0. The switches are L 2u
   (3.5 pA).

Bias distributor
----------------

iref_rx followed vdd
   With the NMOS cascode gate on a divider tap the DAC reference moved 0.5% between 3.0 and 3.6 V.
   The cascode gate now comes from two stacked NMOS diodes fed from the PMOS cascode bias (0.005%).

vag noise
   The first 10u/2u input pair of the vag amplifier gave 101 nV/sqrt(Hz) at 10 kHz. A 20u/4u pair,
   a 1.5 uA tail and a 4.95 MOhm filter resistor bring it to 71 nV at tt.

vag impedance read with a dead bias
   With conveyor B as the vag_step deck's load in place of 130 kOhm to an ideal source, the deck turned
   the conveyor's Ib off for its AC run. At -20 C ngspice then found no operating point, and its
   fallback left the vag driver off: 55 kOhm at slow_cold. The conveyor's Y now follows vag for the AC
   run, so its X port carries no current while it stays biased (762 Ohm at slow_cold, bench vag_step,
   2026-12-24).

Dead bias at Rx code 0 on the extracted core
   At slow_cold, Rx code 0, Newton, gmin stepping and source stepping all failed from the four-node
   nodeset on the extracted core, and the transient-op fallback again left the bias dead (vag 0.1 mV).
   The same circuit with one device a finger converged, so the failure is numerical. A power-up
   transient at that code starts the filter (vag 0.435 vdd after 1 ms), and with its node voltages as
   the nodeset Newton converges at once, with no stepping. Every whole-filter bench now does this warm
   start when an operating point run falls back or settles dead, and keeps the warm nodeset for the rest
   of its run folder (bench operating, slow_cold, 2026-12-24).

Y window sweep past the window's edge
   The whole-filter Y window bench swept node m to 450 mV either side of vag. Past the window's edge
   conveyor B saturates and some sweep points fell back to a transient op (Rx code 63, tt), so the run
   was refused. The sweep now ends at 300 mV, which is 100 mV past the 200 mV row, and the edges at
   232 to 253 mV are found inside it.

Loop-bias mirror headroom
   A single 0.5u/10u diode for the PMOS cascode bias left the Ib mirror 0.27 V at 1 uA, which is not
   saturated at slow_cold. A two-device stack gives at least 2.45 V of compliance.

Quiet tap in a quarter of the area
   An rppd and cap_cmim filter cannot hold the quiet tap's noise under 0.1 nA at the output in
   2,500 um². With 2.9 MOhm at the tap the MIM would need about 5.5 pF, or 3,700 um². The divider's own
   resistance at the tap is now the filter resistor, and a 200u/10u NMOS gate in inversion gives 9 pF in
   2,000 um² (0.062 nA at tt through the high-pass from Y of conveyor A, bench bias_dist, 2026-12-24).
   Read flat as the tap noise over Rx, the same spectrum gives 0.117 nA.

vag step hid the loop's ringing
   With the follower sink equal to the follower's 1 uA bias, the 1 uA load step cut the follower off and
   the deck measured slewing: 4 to 8% overshoot, while vag moved by +36 and -147 mV (tt). A 1.2 uA sink
   keeps the follower conducting, and the step then showed the small-signal overshoot of 20 to 29%.
   A 10u/2u input pair in place of 20u/4u takes 0.2 pF of gate off vag, and a 6u by 6u compensation MIM
   gives 10 to 18% with at most 1.63 kOhm from 1 to 200 kHz (bench vag_step, five corners, 2026-12-24).

Mirror pole of the vag amplifier
   At a 0.25 uA tail the 2u/10u PMOS mirror put its pole near the loop's unity-gain frequency, and with
   a 6u compensation MIM the step overshot by 21 to 26%. A 1u/2u mirror moves the pole above 15 MHz.

iref_rx followed vdd again
   To save the vcn branch the NMOS cascode gate was put on vag. iref_rx then moved 0.56% between 3.0
   and 3.6 V at tt, as it did on a divider tap. The two-diode vcn stack is back, fed at 60 nA (0.014%).

Divider area at a third of the current
   Cutting the divider to 0.28 uA with 23 rppd units of 0.5u/1000u took 11,500 um² of resistor. rhigh
   has five times the sheet resistance, and 23 units of 0.5u/200u take 2,300 um² for the same ratio
   (vag 0.4296 to 0.4332 vdd over the corners, bench bias_dist, 2026-12-24).

Model bias deck dead at -20 C
   The model's bias_dist deck runs an op after its DC sweep, and with the low-current vag driver Newton
   found vag at 0.22 vdd at -20 C. A nodeset at the divider tap on vag and vagq finds the live point.

Model bias deck dead at slow_cold again
   With MB3 and MB4 drawn as single 96u devices, the op ahead of the model's bias_dist AC runs found no
   Newton solution at slow_cold, and ngspice's transient-op fallback stopped with vag at 0.16 vdd (signoff
   run, 2026-12-25). More nodesets on the vag amplifier and the conveyors' loop nodes did not help. When
   the AC runs come out dead, the bench now runs the deck again with every named node set to its value at
   the middle of the live DC sweep, and the op then converges without the fallback.

DAC reference ratio read with the bench's iref
   The bench's 1 uA iref has 10 MOhm beside it, so 0.92 uA reaches MR0, and a 0.59u sink sized on an
   ideal 1 uA gave 114 nA for iref_rx. The sink is 0.64u (125.3 nA at tt).

Core layout
-----------

Rows of 0.3 um fingers too long for the core budget
   The refolded core placed the gain copy and the second Z copy in the Z mirror rows and measured
   271.9 by 69.4 um (18,869 um², 3.9 to 1, signoff run of signoff/core.toml, 2026-12-25), over the
   15,000 um² and 3 to 1 of the revision. Each 0.3u/5u finger row is about 4.5 um high for 0.3 um of
   channel, because every net of the row takes a Metal3 track of its own above it, and the 6u/6u bias
   rows run as long as the finger rows.

Switch block beside the PMOS bias row
   With M1 and M3 stacked in the bias band (loop 9.5 um shorter), the core still measured 262.4 by
   69.4 um (18,209 um², signoff run of signoff/core.toml, 2026-12-25), because the gain switches of A
   sat in a block of their own past the end of the PMOS bias row. They were moved right of A's finger
   rows in four lanes, one for each bit, with every switch net on the height of its own row track, and A is
   as wide as B. The first lanes failed M2.d on gate stubs just under their track and M2.b where a gb
   via above SP came 0.165 um from its drain Metal2. Gate stubs are now at least 0.6 um long and the gb
   tracks lie 0.75 um or more above SP, which gave 225.2 by 69.4 um (15,628 um², signoff run of
   signoff/core.toml, 2026-12-25).

Band ties side by side at the shared vss rail
   With the pins and the vdd return moved inside the conveyors (221.3 um wide) the bias band was lowered
   so that its tie met the mirrored tie of B at y = 0. Ties from 0 to 0.3 um on each side left the
   contacts 0.16 um apart across the seam (553 Cnt.b and 2 V1.b errors, signoff run of
   signoff/core.toml, 2026-12-25). The tie is now centred on y = 0, so the two copies lie on each other.
   The planted fault short_gain_ties then no longer failed LU.b, because B's tie still reached A's rows,
   and the patch now cuts the band tie in both conveyors.

Top rail and well cut too far
   A 0.6 um vdd rail over the top tie failed NW.e1, because the tie's N+ reaches 0.07 um past its contact
   strip and the well must cover it by 0.62 um. The well was made to end 4.955 um above the PMOS bias row's
   centre.
   Lowering the first finger row against the bias band failed NW.f1 against the wells of M2 and M4
   until those wells were trimmed to the kit device's own and the row kept 5.69 um above the bias row's
   centre. The core then measured 220.4 by 67.8 um (14,938 um², 3.25 to 1, signoff run of
   signoff/core.toml, 2026-12-25).

Aspect of 3 to 1 reached with 8u bias fingers and a split loop
   MB3 and MB4 are 12 fingers of 8u/6u each, in units of eight fingers whose drain columns run ABBA, so
   the PMOS bias row is 26 fingers and 168 um long, and each conveyor is 2 um taller. M1, M3 and the two
   cascodes end the NMOS bias band at 189.5 um. M2 and M4 end the PMOS bias band in wells of their own,
   1.8 um from the well of the PMOS rows, which steps down around them. The gain switches of A sit in two
   mirrored lane blocks at the seam, so A's finger rows, unchanged, end at 196.8 um. The core measures
   202.0 by 71.8 um (14,499 um², 2.82 to 1, signoff run of signoff/core.toml, 2026-12-25), with every
   centroid within 0.013 um and rx_match at -0.42% at slow_cold.

Gain switches outgrown by the shorter PMOS bias row
   With MB3 and MB4 as 12 fingers of 8u, the core shrank to 219.1 um, set by the loop in the NMOS band,
   and the last gain-switch lane of A then ran into the right vss spine (3 M2.b errors near x = 218 um,
   vdd shorted to vss and g3 in LVS, signoff run of signoff/core.toml, 2026-12-25). The lanes had fitted
   only because the 6u PMOS row made the core wider than they needed. Their end now counts in the width
   of the conveyor.

Conveyor B narrower than A
   Once M2 and M4 had moved to the PMOS band, B, which has no switches, came out 200.1 um wide against
   220.1 um for A. The Metal5 vdd return at A's right edge then missed B's top rail, so B's PMOS well and
   every PMOS in it formed a net of their own (LVS, and rx_match at -59%), and the band ties of A and B no
   longer lay on each other at the seam (577 CntB.a1 and 576 CntB.b errors, signoff run of
   signoff/core.toml, 2026-12-25). B now takes the width of A.

Switch lanes holding the core at 220 um
   With B as wide as A, the core passed DRC and LVS at 220.1 by 71.8 um (15,795 um², 3.07 to 1, signoff
   run of signoff/core.toml, 2026-12-25). The bands now ended at 189.5 and 198.9 um, but A's widest finger
   row (194.5 um) and its four lanes of switches needed 220 um. Balancing fingers between the rows cannot
   help, because the NMOS rows of A hold 755 um of columns and dummies, 189 um a row on average. The
   switches moved into two lane blocks right of M1, M3 and the cascodes, bits 0 and 1 above the shared vss
   tie and bits 2 and 3 in the mirrored copy below it, in the empty end of B's NMOS band. Each block has a
   well of its own, returned to vdd on the Metal5 column of the core, and every switch net comes down from
   the rows on a riser of its own.

First lane blocks at the seam
   The first blocks failed M2.d on the 0.3 by 0.3 um Metal2 pad under the via of the well tie, and NW.f1
   in B, whose first finger row has its tie 0.17 um nearer the seam than A's (signoff run of
   signoff/core.toml, 2026-12-25). The pad is now 0.4 by 0.4 um and the PMOS half of the block 0.1 um
   lower, which gave the 202.0 by 71.8 um core.

Test benches and tools
----------------------

One device a finger in the extraction
   Magic writes each finger as a device of its own (911 in the core), and every whole-filter operating
   point took 5 s of gmin stepping, which made the CI run 25 minutes on 8 cores. ``layout/merge.py``
   writes each group of parallel equal fingers as one device with m set to the count, which is exact for
   the operating point and keeps the kit's mismatch, because its sigma scales with m*w*l. The core then
   has 75 devices and an operating point takes 1 s.

ngspice control-language traps
   A result vector named like a node (ib) was written into the operating-point plot and ngspice
   crashed. Vectors made with let belong to the plot of the last analysis, so values that must
   survive a later analysis are kept in variables. The noise analysis returned nothing until the
   input source had an AC value, and meas does not work on noise plots.

Stand-in and bench windows
   A dec sweep stops at its last point below 200 kHz, so the noise sweep now runs to 210 kHz and the
   integral is cut at 200 kHz. A transient stop time printed to six digits ended before the last
   measurement window, so stop times are written with ten digits.

Start-up transient stalled at fast_cold
   With the merged extraction, the power-up at fast_cold (Rx code 12, gain code 3) stopped 6 us after
   iref arrived with a timestep too small on node in, under a 1 us step limit. A 0.5 us limit runs
   through and gives 456 us, against 422 us for the output alone (startup_r12_g3_sp1, fast_cold,
   2026-12-24).

Integration step in the function bench
   Gear integration with an 80 ns maximum step damped the 250 kHz response by 0.06 dB. The step is
   50 ns (0.024 dB).
