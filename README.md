# cachet-track

cachet-track is a 1 GS/s fully differential bipolar track-and-hold macro on IHP SG13G2 for the IF-sampling
ADC of a direct-sampling receiver. A gain-2 input amplifier drives a switched emitter follower core that holds
the signal on cap_cmim capacitors, with cross-coupled capacitors that cancel the feedthrough of the off
follower. An output amplifier buffers the held value into the ADC, an ECL-style clock amplifier drives the
switches, and an sg13_hv bias mirror feeds every block from the reference current of the receiver die.

```
 INP/INN --[ia: term, gm pair + mute pair, DAC, trim]--A--[th_core: follower, C_H, C_X, clamp]--H--[oa]-- OUTP/OUTN
                         ^ MUTE                                 ^ TRK          ^ VCL (replica, from ia)
 CLKP/CLKN --[clk_amp]---+--------------------------------------+
 IREF --[bias]-- VBN, VBP, VCM (ia termination centre tap and pin VCM)
```

The whole macro is transistors on the kit's devices, simulated in ngspice. The core th_core is drawn in
Magic by one script (`layout/th_core.tcl`) and passes DRC, LVS and its own held-gain row on its extracted
layout in `signoff/th_core.toml`. The macro's benches simulate the core as extracted from that layout, with
its wiring capacitance, and the other four blocks from their schematics. `make pex` writes that netlist:
signoff extracts the core, and `layout/merge_fingers.py` merges the MOS fingers that Magic gives one by one,
because with 160 separate tail fingers per side the operating point failed (design failures, section 17).

![th_core layout](doc/th_core_layout.png)

## 1. Pins

The macro has the following pins.

| Pin | Direction | Function |
|---|---|---|
| INP, INN | in | signal, 400 mVpp differential full scale, 100 ohm termination to VCM |
| OUTP, OUTN | out | held output, 800 mVpp differential full scale, 200 fF load each |
| CLKP, CLKN | in | 1 GHz clock from 50 ohm per side, 0.5 Vpp differential at the pins at tt, common mode VCC - 0.6 V, 100 ohm termination, CLKP high tracks |
| VCM | out | input common mode, VCC - 0.8 V x T/300 K, for the driver |
| IREF | in | 100 uA constant-gm reference current at 27 C |
| OFS[5:0] | in | offset trim code, CMOS levels, +-10 mV at the input |
| GAIN[4:0] | in | gain trim code, CMOS levels, +-6 % |
| VCC, GND | supply | 2.375 to 2.625 V |

The benches drive the clock with 1 Vpp differential behind 50 ohm per side, so the swing at the pins follows
the rsil termination: 0.41 to 0.57 Vpp over the corners (vce bench, CI run of f9b1fd3). The termination floats
between CLKP and CLKN, so the clock driver alone sets the input common mode, and a lower common mode takes the
clock limiter pair past its 1.5 V collector-emitter limit.

## 2. Results

The table gives the typical-corner figure of every row (tt, 2.5 V, 27 C, except where the row sets its own
temperature or supply) and the worst corner. The figures come from the CI run of commit f9b1fd3 on 2026-12-20
(`.ci/run` on a clean clone with an empty HOME, 2167 s on 8 cores), which gave the same figures as the runs of
c19b0fb and 70913bd that the pending list names, and ran the vce row at both supply ends. The macro's benches
simulate th_core as extracted from its layout (merged fingers, wiring capacitance) and the other blocks from
their schematics; signoff prints such rows as "on the schematic", because four of the five cells are
schematics. The commit that lands after it changes only this README, the pending list and the design failures.
After such a run `build/signoff/cachet_track/spec/values.csv` holds every corner's figure. The trim rows take
the worst of five mismatch seeds.

| Row | Limit | tt figure | Met at every corner |
|---|---|---|---|
| sfdr, 484.4 MHz at -1 dBFS | at least 50 dB | 62.7 dB | yes: 55.2 dB at ff_cold |
| sfdr_second_nyquist, 984.4 MHz (stretch) | at least 44 dB | 49.4 dB | yes: 44.2 dB at ff_cold |
| noise, at 85 C | at most 300 uVrms | 288.7 uVrms | no: 309.2 uVrms at ff_cold |
| feedthrough, 980 MHz | at most -45 dB | -92.2 dB | yes: -79.0 dB at ff_cold |
| step, at mid codes (OFS 32, GAIN 16) | at most 0.2 % | 0.174 % | no: 0.224 % at ss_hot, 0.212 % at ff_cold; with the codes that the trim gives the ss die (GAIN 31) it also fails at ss_cold, where the ia output has not settled at the sampling edge, and with the trimmed codes of the ff die the miss at ff_cold is larger |
| offset_after_trim | at most 1.5 mV | 0.28 mV | no: 0.90 mV at worst where measured, two runs without a figure |
| gain_after_trim | at most 1 % | 1.03 % | no: 7.15 % at ss_hot |
| offset_before_trim (reported) | none | not measured | two runs without a figure |
| power, tt only | at most 90 mW | 86.6 mW | (tt only) |
| vce, npn13G2 at 2.375 and 2.625 V | at most 1.5 V | no figure | no: 1.512 V at ss_hot and 2.375 V with the trim codes at zero (ia signal pair, run outside CI), no figure at tt |
| function_typical | at most 5 % | 2.19 % | (tt only) |
| function | at most 5 % | 2.19 % | yes: 4.27 % at ss_hot |
| model_agreement | at most 3 dB | not built | no bench yet |
| function_decimate and the five dec32 rows | | not built | no bench yet |

The runs without a figure stopped because the whole macro's operating point failed: the vce bench at tt with
every trim code at one (2.625 V) and at zero (2.375 V), and the trim bench's track-mode search at tt (sample
4) and ff_cold (sample 2) (design failures, sections 17 and 22). The vce bench's own tone (980 MHz over a 5 ns
record) moves the input's phase at the start of a track phase by only 7 degrees a cycle. At the ss corners,
where the clock amplifier's delay is longest, the input there reaches only 0.04 to 0.14 V of its 0.2 V peak,
while the ia signal pair is at its largest just after track starts, so the bench reads at most 1.387 V at
2.375 V and 1.382 V at 2.625 V. The 1.512 V is from the same deck at ss_hot and 2.375 V with a 484.375 MHz
tone whose negative peak falls at the start of a track phase (`build/explore/vce_484_ss_hot`, extracted core,
outside CI, design failures, section 25). The noise figure is an estimate, as ngspice has no periodic noise
analysis: it is the .noise of the track path from 1 MHz to 10 GHz with noiseless source resistors, referred to
the input by the low-frequency gain, plus the kT/C of the hold capacitors.

The project's own rows hold the level plan, the device limits and the output amplifier's block figures that
the specification's rows do not.

| Row | Limit | tt figure | Met at every corner |
|---|---|---|---|
| vce_follower, npn13G2v at 2.625 V | at most 1.95 V | no figure | no: 1.988 V at ss_hot |
| vbe_reverse, at 2.625 V | at most 1.0 V | no figure | no figure at tt; 0.39 V at ss_hot |
| lv_terminal, at 2.625 V | at most 1.2 V | no figure | no: 1.448 V at ss_cold |
| h_dip_margin | at least 0 V | 0.146 V | yes: 0.027 V at ss_hot |
| tail_margin | at least 0.05 V | 0.113 V | yes: 0.053 V at ss_cold |
| h_margin, pmos_margin, ia_bc_track_margin, oa_bc_track_margin, oa_tail_margin, ia_bc_hold_margin | at least 0 V | 0.189 V and up | yes: 0.117 V at worst (oa_bc_track_margin, ss_hot) |
| follower_hold_margin | at least 0 V | 0.029 V | no: -0.084 V at ss_cold |
| oa_hd3, alone at -1 dBFS | at most -63 dBc | -75.2 dBc | no: -62.8 dBc at ss_hot |
| oa_settling, 0.8 ns after a full-scale change | at most 0.05 % | 0.016 % | no: 0.077 % at ff_cold |
| oa_cin, per side at 1 GHz | at most 40 fF | 7.9 fF | yes: 11.3 fF at ss_hot |
| oa_supply | at most 9.5 mA | 9.13 mA | no: 10.66 mA at ff_cold |

The drawn core's own row, held_gain_error in `signoff/th_core.toml`, holds within 1 % at every corner on the
extracted layout: -0.04 % at tt and 0.19 % at worst (ss_cold), SIGNOFF PASS in the same CI run. Every row is run at tt, ss_hot, ss_cold and
ff_cold. The rows still missed are listed in `signoff/pending` with their figures and causes, and
`signoff/attempts` records what was tried for them. The crossed corners are in `doc/crossed_corners.rst`. The
core samples 290 to 443 ps after the clock pins (the clock amplifier's delay), which the function bench prints
as aperture_delay_ps.

## 3. Use

The project needs these tools on the machine: ngspice 45, xschem, Magic, the IHP SG13G2 kit in `$PDK_ROOT`,
Python 3 with numpy and pytest, a Python with the klayout module in `$PYTHON_EXE` (it runs the kit's PCells
for the layout script), and `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

The main job simulates the whole macro at the typical corner, bench by bench, and prints each bench's figures:

    make typical

`make gds` draws th_core into `build/gds/th_core.gds`, `make pex` writes its extracted netlist with the
fingers merged into `build/pex/th_core.spice`, and `make png` refreshes the layout plot in `doc/`. The test
command builds the netlist from the schematic, the core's GDS and its extracted netlist, runs the pytest suite
and runs
`signoff run` whole on every configuration in `signoff/`, then prints `signoff/pending`:

    make test

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit per block: ia, th_core, oa, clk_amp, bias |
| xschem | block symbols and the top-level schematic cachet_track |
| netlist | top-level netlist, generated from the schematic by `make netlist` |
| benches | ngspice testbenches, their post-processing scripts and the trim bench |
| cachet_measure | measurement package used by the benches |
| tests | pytest tests of the measurements; test inputs in tests/cases; planted-fault patches in tests/faults |
| signoff | sign-off configuration, locked limits, pending list and attempt records |
| layout | Magic script that draws th_core, and the script of its layout plot |
| doc | design review, design failures, crossed corners, layout plot |
