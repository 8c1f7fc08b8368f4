* ==============================================================================
* bias.spice  Bias mirrors and input common mode from IREF
* ==============================================================================

.subckt bias IREF VBN VBP VCM VCC GND

* ------------------------------------------------------------------------------
* NMOS reference diode and clock filter
* ------------------------------------------------------------------------------

XMND1  IREF IREF GND  GND  sg13_hv_nmos w=5u  l=0.5u          $ IREF/4 per unit
XMND2  IREF IREF GND  GND  sg13_hv_nmos w=5u  l=0.5u          $ IREF/4 per unit
XMND3  IREF IREF GND  GND  sg13_hv_nmos w=5u  l=0.5u          $ IREF/4 per unit
XMND4  IREF IREF GND  GND  sg13_hv_nmos w=5u  l=0.5u          $ IREF/4 per unit
XRBN   IREF VBN  GND       rsil         w=1u  l=43u           $ 300 ohm, 0.5 GHz corner with 1 pF
XCBN   VBN  GND            cap_cmim     w=26u l=26u           $ 1 pF
Cwire_VBN VBN GND          20f                                $ * wire load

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
* PMOS reference diode
* ------------------------------------------------------------------------------

XMPD1  VBP  VBP  VCC  VCC  sg13_hv_pmos w=12u l=0.5u          $ IREF/4 per unit
XMPD2  VBP  VBP  VCC  VCC  sg13_hv_pmos w=12u l=0.5u          $ IREF/4 per unit
XMPD3  VBP  VBP  VCC  VCC  sg13_hv_pmos w=12u l=0.5u          $ IREF/4 per unit
XMPD4  VBP  VBP  VCC  VCC  sg13_hv_pmos w=12u l=0.5u          $ IREF/4 per unit
XMPC   VBP  VBC  NPS  GND  sg13_hv_nmos w=5u  l=0.5u m=4      $ cascode, 25 uA per unit
XMPS   NPS  VBN  GND  GND  sg13_hv_nmos w=5u  l=0.5u m=4      $ IREF into the PMOS diode
XCBP   VBP  VCC            cap_cmim     w=26u l=26u           $ 1 pF to its rail
Cwire_VBP VBP GND          20f                                $ * wire load

* ------------------------------------------------------------------------------
* Input common mode
* ------------------------------------------------------------------------------

XRCM   VCC  VCM  GND       rsil         w=1u  l=317u          $ 2.2 kohm, 0.80 V at 300 K with 15 x IREF/4
XMCC   VCM  VBC  NCS  GND  sg13_hv_nmos w=5u  l=0.5u m=15     $ cascode, 25 uA per unit
XMCS   NCS  VBN  GND  GND  sg13_hv_nmos w=5u  l=0.5u m=15     $ 15 x IREF/4 keeps the block under 0.5 mA
XCCM   VCM  GND            cap_cmim     w=45u l=45u           $ 3 pF decoupling
Cwire_VCM VCM GND          20f                                $ * wire load

.ends bias
