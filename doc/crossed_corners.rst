.. ============================================================================
.. crossed_corners.rst  Benches at corners that cross process and passives
.. ============================================================================

Crossed corners
===============

The four locked corners move the MOS, resistor, capacitor and HBT corners
together. The corners below cross them within the specification's 2.375 to
2.625 V and -40 to 85 C. They are run outside CI, once, on the schematic,
with the circuits and benches of commit 2638884. Each bench ran at one
corner at a time through ``signoff sim ... --corner C --schematic`` from two
scratch configurations, build/crossed/crossed.toml and
build/crossed/th_core_crossed.toml. These are copies of
signoff/cachet_track.toml and signoff/th_core.toml with the four corners
added. The locked corners are unchanged.

1. Corners
----------

The crossed corners are defined as follows.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 8 8 10 10 32

   * - Corner
     - MOS
     - res
     - cap
     - hbt
     - VCC
     - Temp
     - Case
   * - ss_bcs_cold
     - ss
     - bcs
     - bcs
     - bcs
     - 2.375 V
     - -40 C
     - slow MOS, fast passives and HBTs, cold
   * - ff_hot_low
     - ff
     - bcs
     - bcs
     - bcs
     - 2.375 V
     - 85 C
     - fast MOS, hot, low supply
   * - ff_wcs
     - ff
     - wcs
     - wcs
     - bcs
     - 2.5 V
     - 27 C
     - slow passives, fast transistors
   * - ss_bcs
     - ss
     - bcs
     - bcs
     - wcs
     - 2.5 V
     - 27 C
     - fast passives, slow transistors

2. Runs
-------

Each block was run on its shortest bench: th_core on th_core_hold (the core
alone), oa on oa_block, and ia, clk_amp, bias and the level plan on levels
(the whole macro). The device limits were run on vce at 2.625 V and the whole
circuit on function. Every run writes to build/signoff/crossed.sim.BENCH/
(th_core: build/signoff/th_core_crossed.sim.th_core_hold/), which the next
run of the same bench empties. A copy of each run, with its printed lines in
stdout.txt, is kept in build/crossed/runs/BENCH/CORNER/. The 20 runs took
about 50 minutes of run time, two at a time, while other simulations shared
the machine.

3. Results
----------

The table below gives the key figures of each run and the rows that it
missed. The limits are those of the rows in signoff/cachet_track.toml,
signoff/cachet_track.limits.toml and signoff/th_core.toml.

.. list-table::
   :header-rows: 1
   :widths: 13 13 50 24

   * - Corner
     - Bench
     - Key figures
     - Rows missed
   * - ss_bcs_cold
     - th_core_hold
     - held gain error +0.264 %
     - none
   * -
     - oa_block
     - HD3 -67.37 dBc, settling 0.0646 %, Cin 5.58 fF, supply 10.027 mA
     - oa_settling, oa_supply
   * -
     - levels
     - tail margin 0.0077 V, follower hold margin -0.148 V, h_dip margin
       0.361 V, pmos margin 0.185 V, others 0.20 V or more
     - tail_margin, follower_hold_margin
   * -
     - vce
     - npn13G2 1.336 V, npn13G2v 1.671 V, Vbe reverse 0.149 V, lv
       terminal 1.498 V
     - lv_terminal
   * -
     - function
     - error 2.318 %, gain 1.907
     - none
   * - ff_hot_low
     - th_core_hold
     - held gain error +0.405 %
     - none
   * -
     - oa_block
     - HD3 -53.96 dBc, settling 0.0855 %, Cin 7.50 fF, supply 10.669 mA
     - oa_hd3, oa_settling, oa_supply
   * -
     - levels
     - h_dip margin 0.030 V, follower hold margin 0.065 V, tail margin
       0.140 V, oa tail margin 0.110 V, others 0.18 V or more
     - none
   * -
     - vce
     - no figure: operating point failed
     - no figure
   * -
     - function
     - error 1.736 %, gain 1.930
     - none
   * - ff_wcs
     - th_core_hold
     - held gain error +1.947 %
     - held_gain_error
   * -
     - oa_block
     - no figure: operating point failed
     - no figure
   * -
     - levels
     - no figure: operating point failed
     - no figure
   * -
     - vce
     - npn13G2 1.391 V, npn13G2v 1.985 V, Vbe reverse 0.293 V, lv
       terminal 1.352 V
     - vce_follower, lv_terminal
   * -
     - function
     - no figure: operating point failed
     - no figure
   * - ss_bcs
     - th_core_hold
     - held gain error -1.416 %
     - held_gain_error
   * -
     - oa_block
     - HD3 -88.1 dBc, settling 0.0274 %, Cin 7.84 fF, supply 10.452 mA
     - oa_supply
   * -
     - levels
     - tail margin 0.0448 V, follower hold margin -0.0098 V, h_dip margin
       0.248 V, others 0.19 V or more
     - tail_margin, follower_hold_margin
   * -
     - vce
     - npn13G2 1.424 V, npn13G2v 1.887 V, Vbe reverse 0.186 V, lv
       terminal 1.397 V
     - lv_terminal
   * -
     - function
     - error 4.432 %, gain 1.810
     - none

The function runs were checked on their waveforms. Each held output follows
twice its input with an error in proportion to the level, so the error is
almost all gain, and the output stays within 1.5 mV over the last 100 ps of
every hold. At ss_bcs the gain is 1.810 at mid trim codes, against a
track-mode DC gain of 1.892 in the levels sweep of the same corner, so the
row holds with only 0.57 % to spare. The trim bench was not run at these
corners.

4. Failing cases
----------------

The causes below are read from the waveforms and levels of the runs named.
Where a case is already listed in signoff/pending for a locked corner, this
is noted.

1. ff_wcs, function, levels and oa_block give no figure because the operating
   point failed. Every whole-macro operating point with the clock running
   stopped with "timestep too small" after gmin and source stepping, ngspice
   reported a NaN in its temperature limiting function, and it named the
   clock amplifier's input transistor xclk_amp.xqinp. This is the signature
   of design failure 17, here at 27 C and 2.5 V with the fixture's
   operating-point aid in place. The clock-held DC sweep of the levels bench
   converged at this corner, and so did vce at 2.625 V. The oa_block run was
   stopped by hand after 10 minutes, when its first operating points and AC
   run had already failed and the run was void.
2. ff_hot_low, vce gives no figure because the operating point failed. This
   is the same failure at 85 C and 2.625 V, with the same device named.
3. ss_bcs_cold and ss_bcs, tail_margin reads 0.0077 V and 0.0448 V against at
   least 0.05 V. In track the core tail node sits at 0.258 V and 0.295 V
   while the lowest H is 0.81 V and 0.84 V, so the switch gate sets the tail,
   not H. TRKP is about 1.11 V in track at both corners, which leaves the ss
   lv switch 0.85 V and 0.81 V of gate-source drop.
4. ss_bcs_cold and ss_bcs, follower_hold_margin reads -0.148 V and -0.0098 V.
   In hold A sits at 1.44 V and 1.26 to 1.28 V against a lowest H of 0.81 V
   and 0.84 V, so the off follower sees 0.63 V and 0.42 V base-emitter
   against 0.48 V and 0.413 V allowed. The -40 C case is pending for ss_cold
   and ff_cold.
5. ss_bcs_cold, ff_wcs and ss_bcs, lv_terminal reads 1.498 V, 1.352 V and
   1.397 V against 1.2 V, all in th_core. At ss_bcs_cold and ss_bcs it is the
   gate-drain voltage of xmshp in hold (TRKP near 0 V, HP at 1.41 to 1.43 V).
   At ff_wcs it is the gate-drain voltage of xmsap in track (TRKN at -0.05 V,
   its drain at 1.30 V). This row is pending for the locked corners.
6. ff_wcs, vce_follower reads 1.985 V against 1.95 V, in follower xqfn1 at
   the hold-to-track edge. H dips to 0.63 V while the follower is still off
   and its collector is at 2.62 V. This row is pending at ss_hot (1.958 V).
7. ff_wcs and ss_bcs, held_gain_error reads +1.947 % and -1.416 % against 1 %
   either way. The error changes sign between the two corners that cross the
   passives against the HBTs, and stays within 0.41 % at ss_bcs_cold and
   ff_hot_low, where cap and hbt share a corner. This points at C_X and C_H
   against the off follower's base-emitter capacitance that C_X is sized to
   cancel, but these runs do not separate the cap corner from the hbt corner,
   because the MOS and resistor corners change with them. The whole macro
   shows the same loss at ss_bcs. In its levels run A and H match their DC
   track values within 1 % at the sampling edge. During each hold after the
   first, the higher H then falls 10 to 11 mV more than the lower, which
   takes 3.8 % off the held difference.
8. ff_hot_low, oa_hd3 reads -53.96 dBc against -63 dBc. The static transfer
   steepens towards the ends (slope 0.956 at zero and 0.981 at 0.378 V either
   way), which is an expansive third-order term. The emitters sit lower than
   at the other crossed corners (0.58 V at zero, 0.40 V at -1 dBFS), with the
   H common mode in hold at 0.826 V, a PMOS level shift of 0.48 V and a pair
   base-emitter drop of 0.73 V. The same deck was rerun once by hand with the
   sink currents saved (build/crossed/diag/oa_ff_hot_low). At -1 dBFS the
   low-side sink is 0.11 V above its saturation voltage, and its current
   falls by 2.9 % while the high-side sink's rises by 1.7 %, so the sinks'
   output conductance near the low end is about twice that at the centre.
9. ss_bcs_cold and ff_hot_low, oa_settling reads 0.0646 % and 0.0855 %
   against 0.05 %. At ff_hot_low the step has settled to 0.07 % within 0.5 ns
   while H stays flat, and the output then creeps over several nanoseconds.
   This tail is pending at ff_cold. At ss_bcs_cold the rising follower output
   SP is still slewing (43 mV in the last 50 ps) when the bench releases H
   0.31 ns after the change. It overshoots its final level by 60 mV and drags
   the floating HP up by 21 mV, which comes back to 2.8 mV above its driven
   value by 0.8 ns. This is the drag of review finding O1.
10. ss_bcs_cold, ff_hot_low and ss_bcs, oa_supply reads 10.027, 10.669 and
    10.452 mA against 9.5 mA. All three corners that ran have bcs resistors,
    and the constant-gm bias scales every current with the rsil corner. This
    row is pending at ff_cold for the same reason.

5. Status
---------

None of these cases is mended. They are listed together in signoff/pending
(crossed_corners), and the rows they share with the locked corners stand
pending there with their own attempts. The operating-point failures of cases
1 and 2 are design failure 17, which the later changes have not removed
(design failures, section 22). The runs above predate the clamp change of
the clock amplifier (design failures, section 23) and the extracted core in
the macro's benches, and were not repeated after them.
