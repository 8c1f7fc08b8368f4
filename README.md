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

The whole macro is transistors on the kit's devices, simulated in ngspice. No block is drawn yet; every
figure below comes from the schematic.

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
temperature or supply), from the schematic. RESULTS_RUN

RESULTS_TABLE

Every row is also run at ss_hot, ss_cold and ff_cold; the rows still missed there are listed in
`signoff/pending` with their figures.

## 3. Use

The project needs these tools on the machine: ngspice 45, xschem, the IHP SG13G2 kit in `$PDK_ROOT`, Python 3
with numpy and pytest, and `signoff`, the sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list.

The main job simulates the whole macro at the typical corner, bench by bench, and prints each bench's figures:

    make typical

The test command builds the netlist from the schematic, runs the pytest suite and runs `signoff run` whole
on every configuration in `signoff/`, then prints `signoff/pending`:

    make test

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit per block: ia, th_core, oa, clk_amp, bias |
| xschem | block symbols and the top-level schematic cachet_track |
| netlist | top-level netlist, generated from the schematic by `make netlist` |
| benches | ngspice testbenches, their post-processing scripts and the trim bench |
| cachet_measure | measurement package used by the benches |
| tests | pytest tests of the measurements; test inputs in tests/cases |
| signoff | sign-off configuration, locked limits, pending list and attempt records |
| doc | design review, design failures |
