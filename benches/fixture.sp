* ==============================================================================
* fixture.sp  Supply, reference, codes and loads around the macro
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
VCC  vcc  0     {vdd}
Vsup vcc  vccm  0

* ------------------------------------------------------------------------------
* Constant-gm reference
* ------------------------------------------------------------------------------
* PTAT voltage over a kit rsil resistor, mirrored into IREF: 100 uA at 27 C
* on a typical die, inversely proportional to the rsil sheet resistance.
Bptat  nptat 0    V = 0.2*(temper+273.15)/300.15
XRref  nptat nref 0 rsil w=1u l=290u
Vref   nref  0    0
Firef  vcc   iref Vref 1

* ------------------------------------------------------------------------------
* Trim codes
* ------------------------------------------------------------------------------
Vofs5  ofs5  0 {vdd*ofs5}
Vofs4  ofs4  0 {vdd*ofs4}
Vofs3  ofs3  0 {vdd*ofs3}
Vofs2  ofs2  0 {vdd*ofs2}
Vofs1  ofs1  0 {vdd*ofs1}
Vofs0  ofs0  0 {vdd*ofs0}
Vgain4 gain4 0 {vdd*gain4}
Vgain3 gain3 0 {vdd*gain3}
Vgain2 gain2 0 {vdd*gain2}
Vgain1 gain1 0 {vdd*gain1}
Vgain0 gain0 0 {vdd*gain0}

* ------------------------------------------------------------------------------
* Signal and clock sources, 50 ohm per side
* ------------------------------------------------------------------------------
* The rsil termination moves with corner and temperature, so each deck first
* scales the drive (param drive) to make the pin difference equal v(level).
.param drive=1
Vcal  cal  0 DC 0
Bsigp sigp 0 V = v(vcm) + {drive}*(v(level) + v(cal))
Bsign sign 0 V = v(vcm) - {drive}*(v(level) + v(cal))
Rsigp sigp inp  50 noisy=0
Rsign sign inn  50 noisy=0
Rclkp clksp clkp 50
Rclkn clksn clkn 50

* ------------------------------------------------------------------------------
* Clock, 1 GS/s, CLKP high for track
* ------------------------------------------------------------------------------
* Running by default, with sampling edges at whole nanoseconds; a deck can hold
* it in track (clk_track) or run one track phase and then hold (clk_once).
* The clock starts in track because in hold the held nodes have no DC path
* and the operating point does not converge. The edges are tanh shapes of
* 25 ps (10-90 %), not PULSE corners: the breakpoints of a PULSE source made
* ngspice stop with "timestep too small" in the clock amplifier's kick devices.
.param clk_run=1 clk_track=0 clk_once=0
Bclkrun  clkrun  0 V = max(0.5*(1 + tanh(14*cos(6.283185307e9*(time - 0.75e-9)))),
+                          0.5*(1 - tanh((time - 0.4e-9)/11.4e-12)))
Bclkonce clkonce 0 V = 0.5*(1 - tanh((time - 1e-9)/11.4e-12))
Bclkp clksp 0 V = {vdd} - 0.85 + 0.5*({clk_track} + {clk_run}*v(clkrun) + {clk_once}*v(clkonce))
Bclkn clksn 0 V = {vdd} - 0.35 - 0.5*({clk_track} + {clk_run}*v(clkrun) + {clk_once}*v(clkonce))

* ------------------------------------------------------------------------------
* Macro and ADC load
* ------------------------------------------------------------------------------
XDUT inp inn outp outn clkp clkn vcm iref ofs5 ofs4 ofs3 ofs2 ofs1 ofs0
+ gain4 gain3 gain2 gain1 gain0 vccm 0 cachet_track
Cloadp outp 0 200f
Cloadn outn 0 200f

* ------------------------------------------------------------------------------
* Operating-point aid
* ------------------------------------------------------------------------------
* At 85 C with ss devices the whole macro's operating point fails in about a
* third of conditions, in the clock amplifier's TRK output stages (design
* failures, section 17). In track TRKP sits on RAILTRK and TRKN on TRKLOW
* through output devices that carry no static current, so each aid ties its
* pin to that rail with 1 S at time 0 only. It carries no current at the
* solution and is open in every transient after time 0. In .ac and .noise it
* stays as 1 S across the on output device; the ss_hot noise figure was
* 301.73 uVrms with and without it.
Baid_trkp xdut.trkp 0 I = (v(xdut.trkp) - v(xdut.xclk_amp.railtrk)) * (time <= 0 ? 1 : 0)
Baid_trkn xdut.trkn 0 I = (v(xdut.trkn) - v(xdut.xclk_amp.trklow)) * (time <= 0 ? 1 : 0)
