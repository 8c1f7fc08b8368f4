* ==============================================================================
* bias.spice  Bias mirrors and input common mode from IREF
* ==============================================================================

.subckt bias IREF VBN VBP VCM VCC GND

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------

XMND1  IREF IREF GND  GND  sg13_hv_nmos w=5u  l=0.5u          $ IREF/4 per unit
XMND2  IREF IREF GND  GND  sg13_hv_nmos w=5u  l=0.5u          $ IREF/4 per unit
XMND3  IREF IREF GND  GND  sg13_hv_nmos w=5u  l=0.5u          $ IREF/4 per unit
XMND4  IREF IREF GND  GND  sg13_hv_nmos w=5u  l=0.5u          $ IREF/4 per unit

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------

* Two stacked unit diodes put the cascode sources near VBN, so the sinks copy
* IREF/4 per unit without channel-length error at any VCC.
XRCF   VCC  VBC  GND       rppd         w=0.5u l=120u         $ 62 kohm, about 12 uA
XMCT   VBC  VBC  VBS  GND  sg13_hv_nmos w=5u  l=0.5u          $ unit, matches the cascode density
XMCB   VBS  VBS  GND  GND  sg13_hv_nmos w=5u  l=0.5u          $ unit, matches the reference diode
XCBC   VBC  GND            cap_cmim     w=10u l=10u           $ 0.15 pF

* ------------------------------------------------------------------------------
* Low-impedance bias lines
* ------------------------------------------------------------------------------

* The switching tails kick about 13 pF of mirror gates on VBN through their
* gate-drain capacitance. Through the bare IREF diode (about 800 ohm) the line
* took some 30 ns to settle after the clock started; 16-unit diodes at
* 400 uA give about 200 ohm.
XMPD   VBP  VBP  VCC  VCC  sg13_hv_pmos w=12u l=0.5u m=16     $ 16 units at IREF/4
XMPC   VBP  VBC  NPS  GND  sg13_hv_nmos w=5u  l=0.5u m=16     $ cascode, 25 uA per unit
XMPS   NPS  IREF GND  GND  sg13_hv_nmos w=5u  l=0.5u m=16     $ 4 x IREF into the PMOS diode
XCBP   VBP  VCC            cap_cmim     w=26u l=26u           $ 1 pF to its rail
Cwire_VBP VBP GND          20f                                $ wire load

XMNS   VBN  VBP  VCC  VCC  sg13_hv_pmos w=12u l=0.5u m=16     $ 4 x IREF into the NMOS diode
XMND   VBN  VBN  GND  GND  sg13_hv_nmos w=5u  l=0.5u m=16     $ 16 units at IREF/4
XCBN   VBN  GND            cap_cmim     w=26u l=26u           $ 1 pF
Cwire_VBN VBN GND          20f                                $ wire load

* ------------------------------------------------------------------------------
* Input common mode
* ------------------------------------------------------------------------------

XRCM   VCC  VCM  GND       rsil         w=1u  l=317u          $ 2.2 kohm, 0.80 V at 300 K with 15 x IREF/4
XMCC   VCM  VBC  NCS  GND  sg13_hv_nmos w=5u  l=0.5u m=15     $ cascode, 25 uA per unit
XMCS   NCS  IREF GND  GND  sg13_hv_nmos w=5u  l=0.5u m=15     $ 15 x IREF/4 keeps the block under 0.5 mA
XCCM   VCM  GND            cap_cmim     w=45u l=45u           $ 3 pF decoupling
Cwire_VCM VCM GND          20f                                $ wire load

.ends bias
