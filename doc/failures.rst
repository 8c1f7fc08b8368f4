.. ============================================================================
.. failures.rst  Design failures met, with cause and fix
.. ============================================================================

Design failures
===============

Each failure below was met in simulation while the blocks were built. The
runs named are ngspice transients or operating points of the block or of the
whole macro at the corner given.

1. Tail currents sagged by 15 % once the clock ran
--------------------------------------------------

The input amplifier tail fell from 5.7 mA at the operating point to 4.8 mA
in a clocked transient at tt (ia and th_core with bench clocks), and the
track level of A rose by 0.12 V. The mirror gate line VBN had the impedance
of a bare diode (about 1 kohm), and the switching tail drains kicked it
through their gate-drain capacitance. In the whole macro the same kick left
VBN 8 mV high after the clock started and let it settle over some 30 ns,
which moved the clock amplifier's delay by 20 ps across the 64-sample SFDR
record (sfdr bench at tt, 40.5 dB). The bias block now drives VBN and VBP
from 16-unit diodes at 400 uA (about 200 ohm), and the same bench gave
51.1 dB.

2. The trim branches loaded the load taps with 3.6 pF
-----------------------------------------------------

The first gain trim built each branch from 2^k copies of a 19.4 kohm rsil
unit. The parasitic capacitance of those long resistors put about 3.6 pF on
each load tap, and the track settling of A slowed to about 200 ps. Each
branch is now one rsil resistor of 19.4 kohm / 2^k, so the branch
capacitance seen through its own resistance is about 55 fF in all.

3. The mute pair would saturate in hold
---------------------------------------

In hold A is pulled about 0.5 V below the mute bases, which at 85 C would
forward bias the mute base-collector junctions by 0.8 V. The mute collectors
now feed taps 130 ohm down the 224 ohm loads, which keeps that bias near
0.7 V at 85 C while the follower tail still pulls A through the whole load.

4. Held gain 0.8 % low with a 55 fF cross capacitor
----------------------------------------------------

With C_X of 55 fF the held difference was 0.78 % below the tracked one at tt
(core with bench clocks, +0.2 V DC input). A sweep of C_X gave zero at
60 fF (6.25 um square). The error still moves with temperature, from +0.3 %
at ss_hot to -1.1 % at ss_cold, because the follower's hold base-emitter
bias is deeper at -40 C, where the clamp does not engage.

5. An inline star comment broke the netlist
-------------------------------------------

ngspice reads `*` as a comment only at the start of a line, so a wire load
written as `C1 a 0 10f * wire load` stopped the parse. Inline comments use
`;`.

6. The offset DAC was not monotonic
-----------------------------------

One of five mismatch samples of the trim bench at tt stopped with an offset
output that fell from code 31 to code 35. The DAC units ran at 1.56 uA in
weak inversion (about 9 % sigma each), and the bits built with m copies
share one mismatch draw, so the 32-step bit carried the error of a single
unit scaled 32 times. The units are now 2 um by 8 um at 0.3 V overdrive
(about 0.8 % sigma).

7. Track-mode trim left the held gain 0.6 to 1.1 % high
-------------------------------------------------------

After the gain code was set on the track-mode operating point, the held gain
of four tt samples was 2.012 to 2.021. The held path adds the pedestal's gain
term, which the operating point cannot see. The trim bench now corrects both
codes from the confirming transient, at most twice, and confirms again.

8. Devices past their voltage limits at 2.625 V
-----------------------------------------------

The vce bench at tt found the mute transistors of the ia (npn13G2, off in
track) at 1.75 V collector-emitter, the A-side lv switch drain floating to
1.6 V from its grounded gate under a 2.06 V cascode gate, and the followers
at 2.003 V during the dip after the track edge. The mute pair is now
npn13G2v, the cascode gate is 0.64 VCC from an rppd divider with a 160 um
cascode, the followers' collectors sit behind 25 ohm, and the TRK drivers
pull down to a 0.2 V rail instead of ground, so that a low switch gate stays
within 1.2 V of a held node at 1.4 V.

9. The clock amplifier stalled the simulator
--------------------------------------------

The sfdr bench at ss_cold, and the feedthrough and trim benches at ss_hot,
stopped with "timestep too small" in the common-base kick transistors of the
MUTE driver, each time at a corner of the bench's PULSE clock source. Those
devices conduct only in 30 ps pulses. Self-heating is off in the six kick
devices, whose mean power is a few microwatts, and the bench clock is now a
tanh-edged source with 25 ps edges and no breakpoints; the feedthrough bench
at ss_hot then ran through.

11. The sampling instant drifted through the SFDR record
--------------------------------------------------------

With the clock running from a DC operating point, the clock amplifier's 1.1 V
TRK rail sagged by 90 mV at ss_hot as its reference took the rail follower's
base current, and the new 0.2 V pull-down rail charged up, both over some
20 ns. The core's sampling edge moved by 56 ps across the 64 samples at
ss_hot (sfdr 40.2 dB) and 17 ps at tt (48.4 dB). The SFDR record now starts
30 ns after the clock, once the rails have settled, and the same benches gave
51.4 dB at ss_hot and 57.2 dB at tt. The rail sag itself stays in the design.

10. Blocks from their own benches, and what they missed
------------------------------------------------------

The oa and the clock amplifier were first built against block benches. The
oa pair of npn13G2 reached 1.57 V collector-emitter at ss_cold with the
common-mode hold step, so it is npn13G2v. A resistive collector output for
MUTE needed 9 to 11 mA for a 40 ps edge, so the MUTE and TRK drivers are
CMOS stages on 1.1 V rails with charge-kick transistors. The clock
amplifier's delay is 270 to 410 ps, so every bench reads the core's own
sampling edges from the switch-gate waveform instead of assuming them.
Block targets that the clock amplifier's own bench still misses: TRK edges of
36 ps at ss_hot against 30 ps (in the whole macro the function bench prints
the loaded edge as gate_rise_ps: 34.9 ps at ss_hot and 29.4 ps at ss_cold in
the sign-off run of these circuits), MUTE rise edges of 44 to 51 ps
at the slow corners against 40 ps, and the VCM output impedance of 2.2 to
2.9 kohm against about 2 kohm. The clock input pair and the level converters
are single instances, as they switch fully and their mismatch only moves the
edge by picoseconds.

12. A lower MUTE level broke the operating point
------------------------------------------------

MUTE low sits 1.25 V below VCC, and at 85 C the ia tail is only about 0.8 V
lower, so the mute pair leaks in track and the held offset after trim reached
1.7 to 6.7 mV at ss_hot. MUTE low was moved to 0.68 V x T/300 K and one Vbe
below VCC by a second clamp reference: the offset after trim at ss_hot fell
to 0.65 mV at most, but the whole-macro operating point then failed at
ss_hot in most benches ("timestep too small" in the clock input pair) and in
one trim run at tt. The change was taken back; the leak stays open in the
pending list.

13. The cascode gate sank in every hold
---------------------------------------

The core's cascode gate divider (100 uA in rppd) was decoupled by 0.6 pF.
Each switch edge kicked charge into it, and at ss_hot the gate sank by about
0.2 V over each hold, which left the tail node at 0.16 V and starved the
pull-down of A. The decoupling is now 2.4 pF (cap_cmim 40 um x 40 um), and
the tail node keeps 0.053 V above its 0.25 V floor at ss_cold, the worst
corner, in the levels bench on the schematic.

14. The clock amplifier's level-shift followers at 1.55 V
--------------------------------------------------------

The followers between the input limiter and the level converters were
npn13G2. Their collector-emitter voltage is one Vbe plus the limiter swing,
which reached 1.549 V at ss_hot and 2.625 V against the 1.5 V row. They are
now npn13G2v with le = 1 um; the largest npn13G2 voltage in the vce bench is
then 1.425 V, at the same corner (schematic, CI run of 663014d).

15. A gm*Re of 12 in the input amplifier lifted the followers past 2.0 V
-----------------------------------------------------------------------

A variant of the input amplifier with 288 tail units and 761 ohm of
degeneration (schematic runs at ss_hot whose folders were not kept) reached
gm*Re 12 and -64.6 dBc of HD3 alone, but the larger
load drop moved A and the follower collectors so that the followers reached
2.07 V collector-emitter at ss_hot and 2.625 V, and the hold-to-track dip of
H passed its margin. The variant was not kept; the input amplifier stays at
gm*Re 10.1 at tt and 6.6 at ss_hot, where the mute leak (failure 12) takes
part of its tail.

16. A lower clamp reference gave the mute pair the ia tail
----------------------------------------------------------

Moving the clamp reference CLAMPREF down to lower MUTE low also lowered the
MUTE high level that the same reference sets through the rest clamp, and at
ss_hot the mute pair then took about 95 % of the ia tail in track. The
reference was restored. A MUTE stage referred to its own levels is the open
repair (pending row offset_after_trim).

17. The operating point at 85 C fails in about a third of cases
---------------------------------------------------------------

This failure is open. Operating points of the whole macro at the ss process
corner with wcs passives stop with "timestep too small" in the clock input
pair after Newton, gmin stepping, source stepping and the transient
operating point have all failed, the first of them on a NaN in an HBT's
temperature node. Op-only runs of the vce deck over 80 to 90 C in 1 K steps
at 2.375 and 2.625 V failed in 9 of 22 cases, in a pattern that changes from
one degree to the next (84 C converges, 85 C fails). gmin of 1e-10 and
1e-11, noopiter, rshunt, reltol 1e-3, trapezoidal integration, KLU, nodesets
of every node from the 84 C solution and a supply-ramped transient operating
point all failed in the same way. Replacing the clock amplifier by ideal
MUTE and TRK sources converged in 9 of 9 failing cases; replacing only its
two TRK output inverters by ideal sources converged in 22 of 22 fresh cases
(the unchanged circuit: 9 of 22 failing); self-heating off in every HBT
left 4 of 22 failing. The output inverters (lv devices of 72 and 144 um that
carry no static current, on a follower rail) are therefore implicated, but
the mechanism is not found. The rows whose benches give no figure at ss_hot
stand pending with this reason.

With the drawn core the same failure appears at tt. In op-only runs the
extracted core converges when its 160 tail fingers per side are given as one
instance with m = 160, and fails when they are 160 separate instances, as
Magic extracts them; the switch, cascode, HBT and resistor fingers converge
either way. A netlist with the identical parallel MOS fingers merged (equal
total junction area) converged in 4 s and matched the schematic's operating
point to about 1e-8 V, and gave -91.89 dB feedthrough and 0.179 % step at tt.
make pex now writes that netlist (layout/merge_fingers.py), and the macro's
benches simulate it. Each group of fingers takes the schematic's form (m
copies for the tails, one device of ng fingers for the switches and
cascodes), so the mismatch draws are the schematic's too. With it the
function bench converged at tt and ss_hot and the step bench gave 0.1733 %
at ss_hot (signoff sim, extracted core, commit after 8e6b1ed).

The merged netlist does not make the operating point robust. The vce bench
at tt and 2.625 V failed once in its second operating point (all trim codes
at one). Op-only runs of that condition failed at 27 and 27.5 C and
converged at 16 other temperatures from 0 to 85 C. With the extraction's six
floating metal pieces tied down by 1 Gohm in place of 1e15 ohm, all 18
converged. With the pieces removed, 26 and 27.5 C failed among 8 runs, and
with the pieces removed and an ideal resistor in place of the fixture's rsil
reference, 4 of 4 converged (22 to 27.5 C). None of these is therefore shown
to be the cause, and the netlist keeps the extraction's ties. Every one of
these runs met a NaN in an HBT's temperature node at its first Newton step,
whether it then converged or not.

18. The cascode gate settles slower than the benches run
--------------------------------------------------------

With the 2.4 pF of section 13 the cascode gate divider has a time constant of
about 14 ns, longer than the hold bench (3.8 ns) and the step bench (12.2 ns),
so both measure while VCASC still drifts up from its operating point. The
gate now dips about 60 mV in each hold (1.599 to 1.533 V at tt). This is open.

19. The oa settling figure was read inside the pair's thermal tail
-----------------------------------------------------------------

The oa block bench first took the final value of its output 6.8 ns after a
full-scale change on H. Each npn13G2v unit of the pair has a thermal time
constant of about 8 ns, so 40 % of the self-heating tail was still to come,
and the bench read 0.045 % at ff_cold where the settled figure is 0.077 %.
The final value is now the operating point with H held where it floated to
at the read instant, where self-heating has settled. The row is missed at
ff_cold and ss_hot and stands pending.

20. The oa HD3 drive assumed a gain of 0.94
------------------------------------------

The oa block bench drove H with 0.378 V peak for -1 dBFS at the output,
which holds for a gain of 0.94; the oa's gain is 0.922 to 0.935, so the
output stood 0.2 to 0.45 dB under -1 dBFS and the HD3 read that much better.
The drive at H is now -1 dBFS divided by the gain the same sweep measures,
and the output peak is checked to 1 %.

21. The ia does not settle in track at ss_hot
---------------------------------------------

At the sampling edge at ss_hot, A reaches only about 99.1 % of its DC
difference, against a residual budget of 0.05 %. The ia tail node swings
0.8 V every cycle, from 1.23 V in hold (mute pair on) to 0.41 V in track,
and the tail current has to slew it. Every ia-side repair of the follower
hold margin that lowers the ia current made this worse: at 0.8 times the
current the held gain at ss_hot fell to 1.7725 and the function row read
5.29 % (follower hold margin, attempt 6). The repair is open: a lower MUTE
high level, or a tail node held during hold.

22. The macro's operating point is fragile at tt too
----------------------------------------------------

After small ia value changes (follower hold margin, attempts 3 and 4), and
with the extracted core (section 17), the vce bench's operating point at tt
and 2.625 V with every trim code at one failed, with a NaN in an HBT's
temperature node at the first Newton step. The failure of section 17 is
therefore not confined to 85 C, and any change to a block can move a
condition of the sign-off into it. In the CI run of 70913bd the vce bench at
tt failed in that condition, and so did two trim runs (tt sample 4 and
ff_cold sample 2). An rshunt of 1 Gohm in the vce deck converged at tt but
failed at ff_cold instead, so it was not kept.

23. The mute pair took a third of the ia tail in track at 85 C
--------------------------------------------------------------

MUTE low sat only about 0.73 V above the ia tail node, so at ss_hot and
2.375 V each mute transistor carried 0.76 mA in track, and the offset after
trim reached 6.34 mV. The clamp reference resistor XRCLAMP went from 232 to
290 um, which puts MUTE low about 0.11 V lower at 85 C and halves the leak
(0.39 mA). The offset after trim then met its row at every corner in the
trim runs made for it on the schematic (two to five seeds a corner), and in
the CI run of 70913bd on the extracted core it was 0.90 mV at most wherever
a run gave a figure. The clamp drop cannot grow further with this stage,
because the rise PMOS's gate and drain follow it and reach 1.13 V of their
1.2 V limit at 2.625 V, and the fall transistor already carries 0.48 V of
forward base-collector bias in track. Without the leak, H's track common mode
at ss_hot is 36 mV lower, and the output amplifier's HD3 there went from
-66.78 to -62.76 dBc (output amplifier HD3 attempts, 4).

24. The oa drive transistor quasi-saturated on a rising H
---------------------------------------------------------

In a trial with the oa's D sinks raised to 1.75 mA, the follower cut off on
a rising H and the 1 um drive transistor QD alone fed the sink and the rising
D, with as much base as collector current. Its stored charge then flowed
back into S (up to 1.4 mA), S overshot by 78 mV and dragged the floating H by
20 mV, and the step error at ff_cold was 2.13 %. With the sinks kept at
1.5 mA it does not occur, and the trial was taken back (noise attempts).

25. The ia signal pair passes 1.5 V at the low supply
-----------------------------------------------------

The vce row was run at 2.625 V only, and its bench's 980 MHz tone moves the
input's phase at the start of a track phase by only 7 degrees a cycle, so at
the ss corners the input there reaches only 0.04 to 0.14 V of its 0.2 V peak.
With both trim codes at zero (the smallest ia load) and a 484.375 MHz tone
whose negative peak falls at the start of a track phase, AN overshoots its
track level to 2.08 V as the mute pair lets go, while the emitter of the
off-going transistor sits one Vbe under INP. At ss_hot and 2.375 V the pair
then reads 1.512 V collector-emitter against the 1.5 V row
(build/explore/vce_484_ss_hot, extracted core). That run is the vce deck of
the CI run of c19b0fb with the tone changed and the full-scale code left out.
The bench's own tone reads 1.387 V at that corner. The vce row now runs at
2.375 and 2.625 V. The bench's tone and the circuit are not yet repaired.
