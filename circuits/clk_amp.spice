* ==============================================================================
* clk_amp.spice  Clock limiter with TRK and MUTE drivers
* ==============================================================================

.subckt clk_amp CLKP CLKN MUTEP MUTEN TRKP TRKN VBN VCC GND

* ------------------------------------------------------------------------------
* Termination and input limiter
* ------------------------------------------------------------------------------

XRTERM    CLKP     CLKN     GND               rsil         w=2u   l=27.4u        $ 100 ohm differential
XRTOP     VCC      LIMTOP   GND               rsil         w=2u   l=51u          $ 182 ohm, lowers the pair Vce
XRLOADP   LIMTOP   LIMP     GND               rsil         w=1u   l=130u         $ 0.55 V swing at 0.6 mA
XRLOADN   LIMTOP   LIMN     GND               rsil         w=1u   l=130u         $ 0.55 V swing at 0.6 mA
XQINP     LIMN     CLKP     LIMTAIL  GND      npn13G2      Nx=2                  $ 0.6 mA well below peak fT current
XQINN     LIMP     CLKN     LIMTAIL  GND      npn13G2      Nx=2                  $ 0.6 mA well below peak fT current
XMTAIL    LIMTAIL  VBN      GND      GND      sg13_hv_nmos w=5u   l=0.5u  m=24   $ 24 x IREF/4
Cwire_LIMP LIMP    GND      5f                                                   $ wire load
Cwire_LIMN LIMN    GND      5f                                                   $ wire load

* ------------------------------------------------------------------------------
* Local references
* ------------------------------------------------------------------------------

* PMOS mirror
XMMIRN    PMIRROR  VBN      GND      GND      sg13_hv_nmos w=5u   l=0.5u  m=4    $ IREF into the diode
XMMIRP    PMIRROR  PMIRROR  VCC      VCC      sg13_hv_pmos w=12u  l=0.5u  m=4    $ IREF/4 per unit

* 1.1 V logic rails, one Vbe plus a PTAT drop
XMREF     RAILREF  PMIRROR  VCC      VCC      sg13_hv_pmos w=12u  l=0.5u  m=4    $ IREF into the stack
XRREF     RAILREF  REFD2    GND               rsil         w=0.5u l=243u         $ 0.34 V PTAT at IREF
XQREFD2   REFD2    REFD2    REFD1    GND      npn13G2      Nx=1                  $ unit diode
XQREFD1   REFD1    REFD1    GND      GND      npn13G2      Nx=1                  $ unit diode
XCREF     RAILREF  GND                        cap_cmim     w=20u  l=20u          $ 0.6 pF
XQRAILT   VCC      RAILREF  RAILTRK  GND      npn13G2v     Nx=4                  $ 2 V Vce rating covers VCC - 1.1 V
XMBLEEDT  RAILTRK  VBN      GND      GND      sg13_hv_nmos w=5u   l=0.5u  m=8    $ 0.2 mA keeps the follower on
XCRAILT   RAILTRK  GND                        cap_cmim     w=100u l=100u         $ 15 pF for the TRK edge charge
XQRAILM   VCC      RAILREF  RAILMUTE GND      npn13G2v     Nx=4                  $ 2 V Vce rating covers VCC - 1.1 V
XMBLEEDM  RAILMUTE VBN      GND      GND      sg13_hv_nmos w=5u   l=0.5u  m=8    $ 0.2 mA keeps the follower on
XCRAILM   RAILMUTE GND                        cap_cmim     w=82u  l=82u          $ 10 pF for the MUTE kick charge

* MUTE rails
* MUTE low must sit well under the ia tail at 85 C, where the mute pair
* otherwise takes a third of the tail in track. The clamp drop cannot grow
* further, because the rise PMOS gate and drain follow it and reach 1.13 V
* of their 1.2 V limit at 2.625 V.
XRCLAMP   VCC      CLAMPREF GND               rsil         w=0.5u l=290u         $ 0.4 V PTAT below VCC
XMCLAMP   CLAMPREF VBN      GND      GND      sg13_hv_nmos w=5u   l=0.5u  m=4    $ IREF
XCCLAMP   CLAMPREF VCC                        cap_cmim     w=20u  l=20u          $ 0.6 pF
XRMTOP    VCC      MUTETOP  GND               rsil         w=2u   l=34u          $ 0.3 V drop from the clamp currents
XCMTOP    MUTETOP  GND                        cap_cmim     w=50u  l=50u          $ 3.75 pF
XMREST    GATEREST GATEREST MUTETOP  MUTETOP  sg13_lv_pmos w=16u  l=0.13u ng=4   $ 1.6 uA/um sets the pull-up rest at threshold
XMRESTS   GATEREST VBN      GND      GND      sg13_hv_nmos w=5u   l=0.5u  m=1    $ IREF/4
XCREST    GATEREST MUTETOP                    cap_cmim     w=20u  l=20u          $ 0.6 pF

* Common-base bias, two Vbe and 80 mV
XMBASE    BASEREF  PMIRROR  VCC      VCC      sg13_hv_pmos w=12u  l=0.5u  m=4    $ IREF into the stack
XRBASE    BASEREF  BASED2   GND               rsil         w=1u   l=114u         $ 80 mV at IREF
XQBASED2  BASED2   BASED2   BASED1   GND      npn13G2      Nx=1                  $ unit diode
XQBASED1  BASED1   BASED1   GND      GND      npn13G2      Nx=1                  $ unit diode
XCBASE    BASEREF  GND                        cap_cmim     w=30u  l=30u          $ 1.35 pF for the base current pulses

* ------------------------------------------------------------------------------
* Level shift and converters
* ------------------------------------------------------------------------------

* Followers and a 0.69 divider put the converter gates between 0.85 and 1.05 V
* at every corner, where a plain PTAT shift cannot cover both VCC ends. The
* followers are npn13G2v because their collector-emitter voltage is one Vbe
* plus the limiter swing, 1.55 V at 85 C and 2.625 V.
XQSHIFTP  LIMTOP   LIMP     FOLLOWP  GND      npn13G2v     Nx=1 le=1u            $ 0.15 mA divider load, v type for 1.55 V Vce at 85 C
XRDIVTP   FOLLOWP  CONVINP  GND               rppd         w=0.5u l=5.8u         $ 3.1 kohm
XRDIVBP   CONVINP  GND      GND               rppd         w=0.5u l=13.2u        $ 6.9 kohm
XCDIVP    FOLLOWP  CONVINP                    cap_cmim     w=4.2u l=4.2u         $ 26 fF compensates the gate load
XQSHIFTN  LIMTOP   LIMN     FOLLOWN  GND      npn13G2v     Nx=1 le=1u            $ 0.15 mA divider load, v type for 1.55 V Vce at 85 C
XRDIVTN   FOLLOWN  CONVINN  GND               rppd         w=0.5u l=5.8u         $ 3.1 kohm
XRDIVBN   CONVINN  GND      GND               rppd         w=0.5u l=13.2u        $ 6.9 kohm
XCDIVN    FOLLOWN  CONVINN                    cap_cmim     w=4.2u l=4.2u         $ 26 fF compensates the gate load

* P converter, output in phase with CLKP
XMCAP     MIRP     CONVINP  CTAILP   GND      sg13_lv_nmos w=4u   l=0.13u ng=2   $ switches 0.4 mA on 0.35 V
XMCBP     STAGE1P  CONVINN  CTAILP   GND      sg13_lv_nmos w=4u   l=0.13u ng=2   $ switches 0.4 mA on 0.35 V
XMCCP     MIRP     MIRP     RAILTRK  RAILTRK  sg13_lv_pmos w=4u   l=0.13u ng=2   $ mirror diode
XMCDP     STAGE1P  MIRP     RAILTRK  RAILTRK  sg13_lv_pmos w=4.2u l=0.13u ng=2   $ 5 % extra offsets the mirror delay
XMCTP     CTAILP   VBN      GND      GND      sg13_hv_nmos w=5u   l=0.5u  m=16   $ 16 x IREF/4

* N converter, output in phase with CLKN
XMCAN     MIRN     CONVINN  CTAILN   GND      sg13_lv_nmos w=4u   l=0.13u ng=2   $ switches 0.4 mA on 0.35 V
XMCBN     STAGE1N  CONVINP  CTAILN   GND      sg13_lv_nmos w=4u   l=0.13u ng=2   $ switches 0.4 mA on 0.35 V
XMCCN     MIRN     MIRN     RAILTRK  RAILTRK  sg13_lv_pmos w=4u   l=0.13u ng=2   $ mirror diode
XMCDN     STAGE1N  MIRN     RAILTRK  RAILTRK  sg13_lv_pmos w=4.2u l=0.13u ng=2   $ 5 % extra offsets the mirror delay
XMCTN     CTAILN   VBN      GND      GND      sg13_hv_nmos w=5u   l=0.5u  m=16   $ 16 x IREF/4

* ------------------------------------------------------------------------------
* TRK drivers
* ------------------------------------------------------------------------------

* A hold-force input can enter at stage 2 by turning that inverter pair into
* a NOR on the P side and a NAND on the N side.
XMN1P     STAGE2P  STAGE1P  GND      GND      sg13_lv_nmos w=6u   l=0.13u ng=2   $ light load on the converter
XMP1P     STAGE2P  STAGE1P  RAILTRK  RAILTRK  sg13_lv_pmos w=12u  l=0.13u ng=3   $ light load on the converter
XMN1N     STAGE2N  STAGE1N  GND      GND      sg13_lv_nmos w=6u   l=0.13u ng=2   $ light load on the converter
XMP1N     STAGE2N  STAGE1N  RAILTRK  RAILTRK  sg13_lv_pmos w=12u  l=0.13u ng=3   $ light load on the converter

* The weak cross-coupled pair removes the converter skew, so TRKP and TRKN
* cross near mid-swing.
XMNXP     STAGE2N  STAGE2P  GND      GND      sg13_lv_nmos w=2u   l=0.13u        $ a third of stage 1
XMPXP     STAGE2N  STAGE2P  RAILTRK  RAILTRK  sg13_lv_pmos w=4u   l=0.13u        $ a third of stage 1
XMNXN     STAGE2P  STAGE2N  GND      GND      sg13_lv_nmos w=2u   l=0.13u        $ a third of stage 1
XMPXN     STAGE2P  STAGE2N  RAILTRK  RAILTRK  sg13_lv_pmos w=4u   l=0.13u        $ a third of stage 1
Cwire_STAGE2P STAGE2P GND   5f                                                   $ wire load
Cwire_STAGE2N STAGE2N GND   5f                                                   $ wire load

* taper to the switch gates
XMN2P     STAGE3P  STAGE2P  GND      GND      sg13_lv_nmos w=16u  l=0.13u ng=4   $ fan-out 2.5
XMP2P     STAGE3P  STAGE2P  RAILTRK  RAILTRK  sg13_lv_pmos w=32u  l=0.13u ng=8   $ fan-out 2.5
XMN3P     STAGE4P  STAGE3P  GND      GND      sg13_lv_nmos w=36u  l=0.13u ng=9   $ fan-out 2
XMP3P     STAGE4P  STAGE3P  RAILTRK  RAILTRK  sg13_lv_pmos w=72u  l=0.13u ng=18  $ fan-out 2
XMN4P     TRKP     STAGE4P  TRKLOW   GND      sg13_lv_nmos w=72u  l=0.13u ng=18  $ 30 ps into 0.2 pF of switch gates
XMP4P     TRKP     STAGE4P  RAILTRK  RAILTRK  sg13_lv_pmos w=144u l=0.13u ng=36  $ 30 ps into 0.2 pF of switch gates
XMN2N     STAGE3N  STAGE2N  GND      GND      sg13_lv_nmos w=16u  l=0.13u ng=4   $ fan-out 2.5
XMP2N     STAGE3N  STAGE2N  RAILTRK  RAILTRK  sg13_lv_pmos w=32u  l=0.13u ng=8   $ fan-out 2.5
XMN3N     STAGE4N  STAGE3N  GND      GND      sg13_lv_nmos w=36u  l=0.13u ng=9   $ fan-out 2
XMP3N     STAGE4N  STAGE3N  RAILTRK  RAILTRK  sg13_lv_pmos w=72u  l=0.13u ng=18  $ fan-out 2
XMN4N     TRKN     STAGE4N  TRKLOW   GND      sg13_lv_nmos w=72u  l=0.13u ng=18  $ 30 ps into 0.2 pF of switch gates
XMP4N     TRKN     STAGE4N  RAILTRK  RAILTRK  sg13_lv_pmos w=144u l=0.13u ng=36  $ 30 ps into 0.2 pF of switch gates
* The output stages pull down to a 0.1 to 0.2 V rail, not to ground, so that a switch
* gate that is low stays under 1.2 V from a held node at up to 1.4 V.
XRTRKLOW  TRKLOW   GND      GND               rsil         w=2u   l=71u          $ 250 ohm, 0.1 to 0.2 V at the mean pull-down
XCTRKLOW  TRKLOW   GND                        cap_cmim     w=82u  l=82u          $ 10 pF holds the edge charge to 30 mV
Cwire_STAGE4P STAGE4P GND   5f                                                   $ wire load
Cwire_STAGE4N STAGE4N GND   5f                                                   $ wire load
Cwire_TRKP TRKP    GND      10f                                                  $ wire load
Cwire_TRKN TRKN    GND      10f                                                  $ wire load

* ------------------------------------------------------------------------------
* MUTE drivers
* ------------------------------------------------------------------------------

* Each kick driver takes stage 2 of the opposite chain, so it switches with
* the TRK edge of its own side and the output stage adds the MUTE lag.
XMNK1P    KICK1P   STAGE2N  GND      GND      sg13_lv_nmos w=10u  l=0.13u ng=2   $ fan-out 3
XMPK1P    KICK1P   STAGE2N  RAILMUTE RAILMUTE sg13_lv_pmos w=20u  l=0.13u ng=5   $ fan-out 3
XMNK2P    KICK2P   KICK1P   GND      GND      sg13_lv_nmos w=30u  l=0.13u ng=8   $ fan-out 3.5
XMPK2P    KICK2P   KICK1P   RAILMUTE RAILMUTE sg13_lv_pmos w=60u  l=0.13u ng=15  $ fan-out 3.5
XMNKP     KICKP    KICK2P   GND      GND      sg13_lv_nmos w=120u l=0.13u ng=30  $ 1 pF of kick capacitors, falling edge
XMPKP     KICKP    KICK2P   RAILMUTE RAILMUTE sg13_lv_pmos w=140u l=0.13u ng=35  $ 1 pF of kick capacitors, rising edge
XMNK1N    KICK1N   STAGE2P  GND      GND      sg13_lv_nmos w=10u  l=0.13u ng=2   $ fan-out 3
XMPK1N    KICK1N   STAGE2P  RAILMUTE RAILMUTE sg13_lv_pmos w=20u  l=0.13u ng=5   $ fan-out 3
XMNK2N    KICK2N   KICK1N   GND      GND      sg13_lv_nmos w=30u  l=0.13u ng=8   $ fan-out 3.5
XMPK2N    KICK2N   KICK1N   RAILMUTE RAILMUTE sg13_lv_pmos w=60u  l=0.13u ng=15  $ fan-out 3.5
XMNKN     KICKN    KICK2N   GND      GND      sg13_lv_nmos w=120u l=0.13u ng=30  $ 1 pF of kick capacitors, falling edge
XMPKN     KICKN    KICK2N   RAILMUTE RAILMUTE sg13_lv_pmos w=140u l=0.13u ng=35  $ 1 pF of kick capacitors, rising edge
Cwire_KICKP KICKP  GND      10f                                                  $ wire load
Cwire_KICKN KICKN  GND      10f                                                  $ wire load

* ------------------------------------------------------------------------------
* MUTE output stages
* ------------------------------------------------------------------------------

* The falling edge is charge pushed through a common-base transistor from the
* kick capacitor, so the driver's 1.1 V step reaches the 150 fF load without a
* capacitive divider. The rising edge is a PMOS whose gate is pulled down the
* same way and rests at threshold. The fall transistor is an npn13G2v because
* its emitter is referred to GND while its collector follows VCC, and it sees
* up to 1.6 V at 2.625 V and 85 C.

* MUTEP fall, kicked by KICKP
* The kick devices conduct only in 30 ps pulses, so self-heating is off in
* them: their thermal nodes stalled the simulator at zero current at -40 C.
XQFALLP   MUTEP    BASEREF  FEMITP   GND      npn13G2v     Nx=4 le=5u selft=0            $ 10 mA edge current, 2 V Vce rating
XCFALLP   KICKP    FEMITP                     cap_cmim     w=17.3u l=17.3u       $ 450 fF covers the load charge
XRFALLP   KICKP    FEMITP   GND               rsil         w=1u   l=86u          $ 605 ohm, 0.3 ns recovery
* MUTEP rise, kicked by KICKN
XMRISEP   MUTEP    PGATEP   MUTETOP  MUTETOP  sg13_lv_pmos w=80u  l=0.13u ng=20  $ 5 mA at 1 V gate drive
XRGATEP   GATEREST PGATEP   GND               rsil         w=1u   l=430u         $ 3 kohm returns the gate to rest
XCGATEP   KICKN    PGATEP                     cap_cmim     w=15.3u l=15.3u       $ 350 fF direct gate kick
XQGATEP   GCOLP    BASEREF  GEMITP   GND      npn13G2      Nx=2 selft=0                  $ 5 mA gate edge current
XRGCOLP   PGATEP   GCOLP    GND               rsil         w=2u   l=22u          $ 81 ohm, takes up Vce during the edge
XCGEMITP  KICKN    GEMITP                     cap_cmim     w=15.3u l=15.3u       $ 350 fF covers the gate charge
XRGEMITP  KICKN    GEMITP   GND               rsil         w=1u   l=214u         $ 1.5 kohm holds the gate low between edges
XQGCLMPP  MUTETOP  CLAMPREF PGATEP   GND      npn13G2      Nx=1 selft=0                  $ stops the gate at 0.95 V below MUTETOP
* MUTEP low clamp
XQLOWP    MUTETOP  CLAMPREF MUTEP    GND      npn13G2      Nx=2                  $ 1 mA static, MUTE low at VCC - 1.3 V
Cwire_MUTEP MUTEP  GND      10f                                                  $ wire load

* MUTEN fall, kicked by KICKN
XQFALLN   MUTEN    BASEREF  FEMITN   GND      npn13G2v     Nx=4 le=5u selft=0            $ 10 mA edge current, 2 V Vce rating
XCFALLN   KICKN    FEMITN                     cap_cmim     w=17.3u l=17.3u       $ 450 fF covers the load charge
XRFALLN   KICKN    FEMITN   GND               rsil         w=1u   l=86u          $ 605 ohm, 0.3 ns recovery
* MUTEN rise, kicked by KICKP
XMRISEN   MUTEN    PGATEN   MUTETOP  MUTETOP  sg13_lv_pmos w=80u  l=0.13u ng=20  $ 5 mA at 1 V gate drive
XRGATEN   GATEREST PGATEN   GND               rsil         w=1u   l=430u         $ 3 kohm returns the gate to rest
XCGATEN   KICKP    PGATEN                     cap_cmim     w=15.3u l=15.3u       $ 350 fF direct gate kick
XQGATEN   GCOLN    BASEREF  GEMITN   GND      npn13G2      Nx=2 selft=0                  $ 5 mA gate edge current
XRGCOLN   PGATEN   GCOLN    GND               rsil         w=2u   l=22u          $ 81 ohm, takes up Vce during the edge
XCGEMITN  KICKP    GEMITN                     cap_cmim     w=15.3u l=15.3u       $ 350 fF covers the gate charge
XRGEMITN  KICKP    GEMITN   GND               rsil         w=1u   l=214u         $ 1.5 kohm holds the gate low between edges
XQGCLMPN  MUTETOP  CLAMPREF PGATEN   GND      npn13G2      Nx=1 selft=0                  $ stops the gate at 0.95 V below MUTETOP
* MUTEN low clamp
XQLOWN    MUTETOP  CLAMPREF MUTEN    GND      npn13G2      Nx=2                  $ 1 mA static, MUTE low at VCC - 1.3 V
Cwire_MUTEN MUTEN  GND      10f                                                  $ wire load

.ends clk_amp
