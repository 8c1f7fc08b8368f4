.. ============================================================================
.. design_review.rst  Review findings and the tests that cover them
.. ============================================================================

Design review
=============

1. Findings on the plan
-----------------------

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. Each finding below gives the failing case they
worked through, its severity, the fix taken into the design and the bench
or run of this project that covers it. Figures are those of the reviewers'
hand calculations unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a fixed reference current every I*R drop follows the rsil corner
       and temperature (1.97x from ff_cold to ss_hot). H bottomed near 0.5 V
       at ss_hot and gm*Re fell to 9.4 at ff_cold, an in-phase SFDR of 49 dB.
     - blocks the design
     - IREF is a constant-gm reference (PTAT voltage over rsil), so drops
       follow temperature only and gm*Re is the same at every corner.
     - sfdr at every corner; levels bench margins at every corner
   * - R2
     - A base resistor R_B and node B made a second pole: a full-scale step
       left 0.56 to 5.6 % at the sampling edge at ss_hot, and in hold R_B
       pushed the ia pair 0.48 V into forward base-collector bias.
     - breaks step
     - A and B are one node. In hold the ia tail is steered to a mute pair
       and the replica clamp limits A.
     - step at every corner; levels bench ia_bc_hold_margin_v
   * - R3
     - The vce bench mixed the npn13G2v followers into the npn13G2 row, the
       ia pair reached 1.52 V at ss_cold and the clamp 1.51 V at ss_hot.
     - breaks vce
     - Row over npn13G2 only, npn13G2v (2.0 V) and base-emitter reverse bias
       (1.0 V) printed beside it, clamp collectors 0.2 V below VCC, bench at
       trim codes 0 and full scale.
     - vce at 2.375 and 2.625 V, every corner, both code extremes
   * - R4
     - lv devices were allowed where drain-source stayed under 1.2 V, but
       the code pins swing to VCC (2.6 V gate-source on trim switches).
     - blocks the design
     - The lv limit applies to every terminal pair at 2.625 V. Code logic,
       trim switches and DAC steering are sg13_hv.
     - vce bench lv_terminal_max_v
   * - R5
     - An hv switch pair at 4 mA needs 0.33 pF of gate, so 30 ps edges cost
       13 mA per clock line.
     - breaks power
     - Small lv NMOS switch pairs with an hv cascode on the A side.
     - power at tt
   * - R6
     - One 10 % area draw per HBT instance gave 3.66 mV sigma for a pair, and
       the held offset from follower capacitance mismatch was invisible to
       the track-mode search.
     - breaks offset_after_trim
     - Matched devices are eight or more separate units, the offset DAC
       spans +-10 mV, trim rows are read from held values.
     - trim at every corner over 5 seeds
   * - R7
     - The noise budget under-counted the oa loads and degeneration; the sum
       reached 278 uVrms against 300 with ss_hot passives.
     - degrades a margin
     - oa resistors counted, R_B removed.
     - noise at 85 C, every corner
   * - R8
     - At the hold-to-track edge the tail pulls H down at 7 to 9 V/ns before
       the follower turns on, a dip of 0.16 to 0.32 V.
     - degrades a margin
     - Dip budgeted and held by the project's own margin row.
     - levels bench h_dip_margin_v

2. Cases from the second review
-------------------------------

A second reading of the plan raised four more cases, which were each run on
the shortest bench that shows them. The ia and th_core were simulated with
bench clock sources (MUTE and TRK as ideal edges) and a buffered bias, at the
corner named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Result of the run
     - Action and coverage
   * - C1
     - Follower capacitance mismatch leaves a held offset of about 1.5 mV
       sigma that the track-mode offset search cannot see.
     - Held; the track-mode search cannot see the held offset by
       construction, and the held gain differed from the tracked one by 0.6
       to 1.1 % at tt as well.
     - The trim bench keeps the track-mode searches, then corrects both codes
       from the confirming transient, at most twice, and confirms again.
       Covered by offset_after_trim and gain_after_trim (5 seeds, 4 corners).
   * - C2
     - Muting the ia together with the sampling edge removes part of the
       signal being held.
     - Held at +0.2 V DC in (ia and th_core, bench clocks, tt, C_X 55 fF):
       held over tracked difference 0.985 with MUTE and TRK together, 0.983
       with MUTE 5 ps ahead, 0.992 with MUTE 40 ps behind.
     - clk_amp delays every MUTE edge behind its TRK edge. Covered by
       gain_after_trim and function.
   * - C3
     - The common-mode hold step was left out of the level plan and could
       take the oa out of range.
     - Held in kind, smaller in size: both H nodes step down by 33 mV at tt,
       50 mV at ss_hot and 26 mV at ss_cold (same bench), not 0.12 V. With
       an oa pair of npn13G2 the step took Vce to 1.57 V at ss_cold.
     - The oa is specified for a 0.15 V step and its pair is npn13G2v.
       Covered by the levels rows oa_tail_margin and oa_bc_track_margin and
       by the vce bench.
   * - C4
     - Unmuting early does not raise A, so H dips by over 0.2 V at each
       track edge, and the follower passes 2.0 V collector-emitter.
     - Held for the dip, not for its depth: H dipped 0.21 V at ss_hot, to
       0.44 V (same bench). In the whole macro the follower reached 2.003 V
       at tt and 2.625 V during the dip, a limit no row gated.
     - The followers' collectors sit behind 25 ohm, which the dip current
       drops across, and the project's rows h_dip_margin (lowest H during
       the edge, every corner) and vce_follower (npn13G2v at most 2.0 V) gate
       both. The dump branch that the case suggests is not built.

3. Findings on the first circuit
--------------------------------

The first circuit (all five blocks as transistors) was read as netlists and
waveforms, with the figures of a whole sign-off run on a clean clone. Each
finding below names its repair and the bench that now shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - L1
     - The step bench calibrated its drive on an operating point taken with
       its PWL level at its first value (-0.2 V), so the drive came out -1/3
       and the row was measured on a 133 mV step of the wrong sign.
     - breaks step (the measurement)
     - Every deck scales its drive from the pin change that the calibration
       source makes, so the level's own value does not enter, and every
       level source has a DC value of 0. Each bench that scales its drive
       prints the amplitude it applied at the pins and stops with an error
       when it is more than 1 % off (cachet_measure.stimulus).
     - step prints pin_step_rise_v and pin_step_fall_v (0.39996 V and
       -0.39996 V at tt), and gives 0.95 % at tt on the first circuit;
       function, feedthrough, power, vce, levels, trim and sfdr print their
       pin amplitudes
   * - L2
     - The output amplifier alone had 1.35 GHz of bandwidth, left 6 % of a
       held step 450 ps later and loaded H with 152 fF per side at 1 GHz.
     - breaks step, gain_after_trim, sfdr
     - Output amplifier revision 3 (section 5).
     - oa_block rows oa_settling, oa_cin, oa_hd3 and oa_supply at every
       corner; step, sfdr
   * - L3
     - H falls towards A's hold level at every track edge, so the output
       amplifier sees a full-scale excursion in every cycle.
     - degrades a margin
     - The output amplifier settles such an excursion to 0.05 % in 0.8 ns at
       every corner.
     - oa_block row oa_settling, with H released at the hold edge; step
   * - L4
     - 2 of 20 trim runs at ss_hot stopped with 'Transient op failed,
       timestep too small' and gave no figure.
     - breaks offset_after_trim, gain_after_trim
     - See section 6.
     - trim, 5 seeds at every corner; the operating-point failure itself
       is open (section 6, and design failures, section 22)
   * - L5
     - SFDR was measured at mid codes, where the output reached only -1.24
       to -1.51 dBFS at the slow corners.
     - degrades a margin
     - sfdr and sfdr2 are command benches that run the tester's track-mode
       search at 27 C and 2.5 V on the same die before the spectrum, and
       print the codes and the signal level.
     - sfdr and sfdr2 print offset_code, gain_code and signal_dbfs (-0.85
       dBFS at tt, codes 31 and 20, on the first circuit)
   * - L6
     - The results table came from a run of an earlier commit.
     - documentation
     - The README table is taken from the CI run of the landed commit and
       names it.
     - README section 2
   * - L7
     - The npn13G2v followers reached 1.9905 V against 2.0 V and the core tail
       kept 0.054 V, both inside their own spread across seeds.
     - degrades a margin
     - The project's rows now hold 50 mV: vce_follower at most 1.95 V and
       tail_margin at least 0.05 V.
     - vce and levels at every corner

4. Findings on revision 2 of the plan
-------------------------------------

Revision 2 of the plan added the decimate-by-32 test mode and the
aperture-delay adjust and changed the output amplifier. Its findings and the
tests that will cover them follow. The decimate mode and the aperture adjust
are not built yet, so their tests are planned, not run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - R9
     - A hold request launched by a standard-cell flip-flop on the
       track-to-hold edge reaches the clock amplifier up to 1.4 ns late at
       the slow corner, which opens a runt track phase.
     - blocks the decimate mode
     - The logic requests the hold one period ahead under full-period
       constraints, and the clock amplifier retimes it with an ECL latch that
       is transparent only in hold.
     - planned: dec32_slack_slow, dec32_slack_fast, function_decimate at
       every corner
   * - R10
     - With split tails each output amplifier sink sees the emitter swing; at
       a 0.25 V floor the low-side sink is in triode for 40 % of the cycle
       (HD3 -27 to -37 dBc).
     - breaks sfdr
     - The sinks stay saturated over the whole swing.
     - oa_block row oa_hd3; levels row oa_tail_margin (sink floor); sfdr
   * - R11
     - The exact large-signal HD3 was 3 dB short: -59.0 dBc for the input
       amplifier at gm*Re 10.7 and -57.7 dBc for the output amplifier at
       gm*Re 18.
     - breaks sfdr
     - Input amplifier gm*Re 12 or more, output amplifier gm*Re 22 or more
       with the current swing under +-40 % at -40 C. The output amplifier
       has 24.7; the input amplifier is still at 10.1 at tt (design
       failures, section 15), so this fix is not met. A trial at 3 mA with
       879 ohm units and loads scaled by 1.17 lowered H at tt by 96 mV and
       put the core follower near 2.05 V collector-emitter, so gm*Re 12 is
       out of reach by sizes alone while vce_follower holds.
     - oa_block row oa_hd3; sfdr at every corner
   * - R12
     - A 5-bit aperture adjust cannot give +-8 ps in 0.5 ps steps.
     - degrades the interleaving target
     - APT[5:0], six bits, with range and step held at every corner.
     - planned: aperture bench (range, step, monotonicity) at every corner
   * - R13
     - With DEC low the count's clock was gated off, so SYNC was ignored and
       the count was unknown when DEC rose.
     - breaks the reset test and channel alignment
     - The count is held cleared while DEC is low, DEC rising starts it at 0,
       SYNC with DEC high restarts it.
     - planned: dec32_reset_unknowns with DEC-only and SYNC-before-DEC
       sequences, dec32_failures

5. Review of the output amplifier, revision 3
---------------------------------------------

Revision 3 of the output amplifier (lv PMOS level-shift followers with a
bootstrapped drain, a split-tail degenerated pair and long-channel emitter
sinks) was reviewed once by a reader who had no part in it and saw the
specification, the plan and the block with its bench. The reader ran the
oa_block bench once at each corner on the schematic and worked the rest by
hand from the kit's model cards. The record of an earlier review of the
revision 3 plan, made before the block was built, was lost with its working
folder, so this review of the built block stands in its place. Its findings
follow, with their state.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - State
     - Covered by
   * - O1
     - With H floating in hold, the follower output S overshoots after a
       full-scale change (68 mV at ff_cold) and drags H by 7.6 mV at
       ff_cold, 3.3 mV at tt and 1.6 mV at ss_hot, 0.18 to 0.89 % of the
       change. S is slow because only the 1 mA source charges it on a rise.
     - breaks step and gain_after_trim (inferred)
     - Open. The macro's step bench reads the held output and so includes
       the drag.
     - step, gain_after_trim; no oa_block figure yet
   * - O2
     - The sinks' output conductance is 4 to 7 % of the gain, so the held
       gain (H common mode less the hold step) sits 0.5 to 1.4 % above the
       track-mode gain that the trim search sets.
     - breaks gain_after_trim (inferred)
     - Open. The trim bench confirms the gain from held values, which takes
       up part of it.
     - gain_after_trim
   * - O3
     - The pair's self-heating has an 8 ns time constant, and the bench took
       its final value 6.8 ns after the change, so oa_settling read 0.045 %
       at ff_cold where the settled figure is about 0.08 %.
     - breaks oa_settling
     - Bench mended: the final value is now an operating point at the H of
       the read instant. The row reads 0.0773 % at ff_cold and is pending.
     - oa_settling
   * - O4
     - The supply is 10.655 mA at ff_cold (9.128 mA at tt) against 9.5 mA,
       because the constant-gm bias scales with the rsil corner.
     - breaks oa_supply
     - Open, pending.
     - oa_supply
   * - O5
     - The split-tail sinks' noise enters the outputs differentially, about
       2.7 nV/rtHz at the macro input for the pair of sinks, against the
       plan's 1.3 nV/rtHz each at 0.4 V overdrive.
     - degrades a margin
     - Confirmed by the noise bench: 301.7 uVrms at ss_hot, 313.9 uVrms at
       ff_cold (schematic, CI run of 663014d). Pending.
     - noise
   * - O6
     - The bench's HD3 and step amplitudes assume an oa gain of 0.94, where
       it is 0.922 to 0.935, so HD3 reads 0.2 to 0.45 dB optimistic.
     - degrades a margin
     - Bench mended: the drive at H is -1 dBFS at the output divided by the
       oa's own measured gain, and the post script checks the output peak.
       On the saved runs of the CI run of 663014d oa_hd3 reads -66.78 dBc
       at ss_hot, its worst corner. The step amplitude at H still assumes a
       gain of 0.94, so the full-scale change at the output is about 1 %
       small.
     - oa_hd3
   * - O7
     - The level shift is an lv PMOS with an npn13G2v bootstrap, not the
       plan's hv cascode; QD reaches 1.865 V at ff_cold, 85 mV under the
       npn13G2v row, and the oa_block bench prints no device voltages.
     - documentation
     - The macro's vce bench covers every npn13G2v of the oa.
     - vce_follower

6. The operating point at 85 C
------------------------------

The trim runs that stopped at ss_hot (L4) are one case of a wider failure.
The whole macro's operating point at the ss process corner and 85 C fails in
about a third of conditions, in a pattern that changes from one degree to
the next, and the failures were traced to the clock amplifier's TRK output
stages (design failures, section 17). The bench fixture now ties TRKP to
RAILTRK and TRKN to TRKLOW with 1 S at time 0 only. Where the unaided
operating point converges, the aided one is the same to seven digits of the
supply current (tt at 27 and 85 C, ss_cold and ff_cold), and both ss_hot
conditions of the sign-off converge with it. Over 22 op-only conditions
between 80 and 91 C (2.375 and 2.625 V) the unaided circuit failed in 7 and
the aided one in 1, and over 22 further conditions the aided one failed in
1. The mechanism is not found, so this stays open: a sign-off run can
still meet a condition that does not converge. In the CI run of 663014d one
of the 20 trim runs (ff_cold, sample 2) stopped without a figure that way,
so L4 is not mended yet. In the CI run of 70913bd, with the extracted core
and the lower MUTE low, two trim runs (tt sample 4 and ff_cold sample 2) and
the vce bench at tt and 2.625 V stopped the same way. With the extracted core in place of its schematic
the operating point failed even at tt while Magic's 160 separate tail
fingers per side stood in the netlist. make pex now merges the parallel
fingers, and the macro's benches run on that extracted core.

Two further points were found while the core was drawn and are open. The
cascode gate's 14 ns time constant is longer than the hold and step benches
(design failures, section 18). At -40 C both A nodes fall by the same amount
in hold, so th_core's own held-gain row cannot catch C_X tied to its own side
at the cold corners (on a copy with that fault it read -13.8 % at tt and
-19.9 % at ss_hot but +0.07 % at ss_cold); the macro's function row catches
it at every corner (11.1 to 12.6 % against 5 % in the CI run of 663014d).
