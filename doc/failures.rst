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
in a clocked transient at tt, and the track level of A rose by 0.12 V. The
mirror gate line VBN had the impedance of a bare diode (about 1 kohm), and
the switching tail drains rectified charge into it through their gate-drain
capacitance, pulling its mean down by 7 mV. The fix is a low-impedance VBN
from the bias block with cap_cmim decoupling.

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
