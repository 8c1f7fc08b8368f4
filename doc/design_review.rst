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
     - vce at 2.625 V, every corner, both code extremes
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
