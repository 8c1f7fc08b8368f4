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
layout in `signoff/th_core.toml`. The macro's benches still run every block from its schematic, because with
the extracted core the whole macro's operating point does not converge (design failures, section 17), so
every figure in the macro's table below comes from the schematic.

![th_core layout](doc/th_core_layout.png)

## 1. Pins

The macro has the following pins.

| Pin | Direction | Function |
|---|---|---|
| INP, INN | in | signal, 400 mVpp differential full scale, 100 ohm termination to VCM |
| OUTP, OUTN | out | held output, 800 mVpp differential full scale, 200 fF load each |
| CLKP, CLKN | in | 1 GHz clock, 100 ohm termination, CLKP high tracks |
| VCM | out | input common mode, VCC - 0.8 V x T/300 K, for the driver |
| IREF | in | 100 uA constant-gm reference current at 27 C |
| OFS[5:0] | in | offset trim code, CMOS levels, +-10 mV at the input |
| GAIN[4:0] | in | gain trim code, CMOS levels, +-6 % |
| VCC, GND | supply | 2.375 to 2.625 V |

## 2. Results

The table gives the typical-corner figure of every row (tt, 2.5 V, 27 C, except where the row sets its own
temperature or supply), from the schematic. The figures come from a whole `signoff run signoff/cachet_track.toml` of the circuits of commit f0b0721 on
2026-12-19, which CI repeats on every landing; `build/signoff/cachet_track/spec/values.csv` holds every
corner's figure after such a run. The trim rows take the worst of five mismatch seeds.

| Row | Limit | tt figure | Met at every corner |
|---|---|---|---|
| sfdr, 484.4 MHz at -1 dBFS | at least 50 dB | 57.2 dB | no: 49.85 dB at ss_cold |
| sfdr_second_nyquist, 984.4 MHz (stretch) | at least 44 dB | 56.9 dB | yes: 51.1 dB at worst |
| noise, at 85 C | at most 300 uVrms | 198.9 uVrms | yes: 204.2 uVrms at worst |
| feedthrough, 980 MHz | at most -45 dB | -90.0 dB | yes: -75.8 dB at worst |
| step | at most 0.2 % | 0.85 % | no: 1.49 % at ss_hot |
| offset_after_trim | at most 1.5 mV | 0.22 mV | no: 6.7 mV at ss_hot |
| gain_after_trim | at most 1 % | 0.26 % | no: 4.8 % at ss_hot |
| offset_before_trim (reported) | none | 4.65 mV | 9.8 mV at worst |
| power, tt only | at most 90 mW | 81.8 mW | (tt only) |
| vce, npn13G2 at 2.625 V | at most 1.5 V | 1.48 V | no: 1.55 V at ss_hot |
| function_typical | at most 5 % | 0.55 % | (tt only) |
| function | at most 5 % | 0.55 % | yes: 1.96 % at worst |
| model_agreement | at most 3 dB | not built | no bench yet |

The noise figure is an estimate, as ngspice has no periodic noise analysis: it is the .noise of the
track path from 1 MHz to 10 GHz with noiseless source resistors, referred to the input by the low-frequency
gain, plus the kT/C of the hold capacitors. The sfdr, feedthrough, step and sfdr_second_nyquist rows name the
extracted core; until th_core is drawn they run on its schematic.

The project's own rows hold the level plan and the device limits that the specification's rows do not.

| Row | Limit | tt figure | Met at every corner |
|---|---|---|---|
| vce_follower, npn13G2v at 2.625 V | at most 2.0 V | 1.985 V | yes: 1.991 V at worst |
| vbe_reverse, at 2.625 V | at most 1.0 V | 0.35 V | yes |
| lv_terminal, at 2.625 V | at most 1.2 V | 1.37 V | no: 1.50 V at ss_cold |
| h_dip_margin | at least 0 V | 0.20 V | yes: 0.086 V at ss_hot |
| h_margin, tail_margin, ia_bc_track_margin, oa_tail_margin, ia_bc_hold_margin | at least 0 V | 0.11 V and up | yes |
| pmos_margin | at least 0 V | 0.17 V | no: -15 mV at ss_cold |
| oa_bc_track_margin | at least 0 V | 0.078 V | no: -35 mV at ss_hot |
| follower_hold_margin | at least 0 V | 0.038 V | no: -0.136 V at ss_cold |

Every row is run at tt, ss_hot, ss_cold and ff_cold. The rows still missed are listed in `signoff/pending`
with their figures and causes, and `signoff/attempts` records what was tried for them. The core samples 280
to 410 ps after the clock pins (the clock amplifier's delay), which the function bench prints as
aperture_delay_ps.

## 3. Use

The project needs these tools on the machine: ngspice 45, xschem, Magic, the IHP SG13G2 kit in `$PDK_ROOT`,
Python 3 with numpy and pytest, a Python with the klayout module in `$PYTHON_EXE` (it runs the kit's PCells
for the layout script), and `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

The main job simulates the whole macro at the typical corner, bench by bench, and prints each bench's figures:

    make typical

`make gds` draws th_core into `build/gds/th_core.gds` and `make png` refreshes the layout plot in `doc/`.
The test command builds the netlist from the schematic and the core's GDS, runs the pytest suite and runs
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
