* ==============================================================================
* oa.spice  Output amplifier with bootstrapped PMOS level shift
* ==============================================================================

.subckt oa HP HN OUTP OUTN VBN VBP VCC GND

* ------------------------------------------------------------------------------
* Level-shift followers, P side
* ------------------------------------------------------------------------------
* Each side has its own n-well on its source, so S = H + |Vgs| has no body
* effect. The drain sits one Vbe below S on the emitter of QD, so the source-
* drain voltage stays constant and the gate-drain capacitance is bootstrapped.
XMFP1  DP    HP    SP    SP    sg13_lv_pmos  w=12u    l=0.13u  ng=2   $ 96u per side, 1/gm 120 ohm at 85 C
XMFP2  DP    HP    SP    SP    sg13_lv_pmos  w=12u    l=0.13u  ng=2   $ unit of 8
XMFP3  DP    HP    SP    SP    sg13_lv_pmos  w=12u    l=0.13u  ng=2   $ unit of 8
XMFP4  DP    HP    SP    SP    sg13_lv_pmos  w=12u    l=0.13u  ng=2   $ unit of 8
XMFP5  DP    HP    SP    SP    sg13_lv_pmos  w=12u    l=0.13u  ng=2   $ unit of 8
XMFP6  DP    HP    SP    SP    sg13_lv_pmos  w=12u    l=0.13u  ng=2   $ unit of 8
XMFP7  DP    HP    SP    SP    sg13_lv_pmos  w=12u    l=0.13u  ng=2   $ unit of 8
XMFP8  DP    HP    SP    SP    sg13_lv_pmos  w=12u    l=0.13u  ng=2   $ unit of 8

* ------------------------------------------------------------------------------
* Level-shift followers, N side
* ------------------------------------------------------------------------------
XMFN1  DN    HN    SN    SN    sg13_lv_pmos  w=12u    l=0.13u  ng=2   $ 96u per side, 1/gm 120 ohm at 85 C
XMFN2  DN    HN    SN    SN    sg13_lv_pmos  w=12u    l=0.13u  ng=2   $ unit of 8
XMFN3  DN    HN    SN    SN    sg13_lv_pmos  w=12u    l=0.13u  ng=2   $ unit of 8
XMFN4  DN    HN    SN    SN    sg13_lv_pmos  w=12u    l=0.13u  ng=2   $ unit of 8
XMFN5  DN    HN    SN    SN    sg13_lv_pmos  w=12u    l=0.13u  ng=2   $ unit of 8
XMFN6  DN    HN    SN    SN    sg13_lv_pmos  w=12u    l=0.13u  ng=2   $ unit of 8
XMFN7  DN    HN    SN    SN    sg13_lv_pmos  w=12u    l=0.13u  ng=2   $ unit of 8
XMFN8  DN    HN    SN    SN    sg13_lv_pmos  w=12u    l=0.13u  ng=2   $ unit of 8

* ------------------------------------------------------------------------------
* Follower current sources
* ------------------------------------------------------------------------------
* At 1 mA and W/L 400 the source stays 0.25 V clear of saturation at the top
* of the S swing at ss_cold (0.51 V to VCC), so its own HD3 term stays near
* -81 dBc there. A 1 um length gives the same term for the same drain
* capacitance, but stalls the whole macro's operating point at ff_cold and
* 85 C.
XMSP   SP    GS    VCC   VCC   sg13_hv_pmos  w=200u   l=0.5u   ng=20  $ 1 mA, 63 fF on S
XMSN   SN    GS    VCC   VCC   sg13_hv_pmos  w=200u   l=0.5u   ng=20  $ 1 mA, 63 fF on S
XMSD   GS    GS    VCC   VCC   sg13_hv_pmos  w=22u    l=0.5u   ng=2   $ 1:9.1 diode for both sources
XMSF   GS    VBN   GND   GND   sg13_hv_nmos  w=5u     l=0.5u   m=4    $ 4 bias units, 100 uA

* ------------------------------------------------------------------------------
* Drain bootstrap
* ------------------------------------------------------------------------------
* QD takes the difference between its sink and the follower current, about
* 0.5 mA, and returns the sink's noise current to its rail, not to S. A
* falling H cuts QD off while the follower discharges S, and only that
* difference then pulls D back down: at 0.2 mA the follower came out of
* triode so late that S dragged the floating H for a nanosecond.
XQDP   RAIL  SP    DP    GND   npn13G2v      Nx=1     le=1u           $ 0.5 mA, v type for 1.9 V in slews
XQDN   RAIL  SN    DN    GND   npn13G2v      Nx=1     le=1u           $ 0.5 mA, v type for 1.9 V in slews
XMDP   DP    VBN   GND   GND   sg13_hv_nmos  w=5u     l=0.5u   m=60   $ 1.5 mA, follower plus QD
XMDN   DN    VBN   GND   GND   sg13_hv_nmos  w=5u     l=0.5u   m=60   $ 1.5 mA, follower plus QD

* The QD collectors sit about 0.3 V x T/300 K below VCC. At ff_cold the lowest
* held S less the dip leaves D near 0.5 V, and a rail at VCC would put QD
* above its 1.95 V collector-emitter row.
XRRAIL VCC   RAIL  GND         rsil          w=1u     l=46u           $ 330 ohm at 0.9 mA
XCRAIL RAIL  GND               cap_cmim      w=26u    l=26u           $ 1 pF holds the rail in slews

* ------------------------------------------------------------------------------
* Degenerated pair
* ------------------------------------------------------------------------------
* Nx=1, le=4u units at 0.37 mA. The pair's power swings with the signal, so
* each unit's self-heating leaves a slow tail after a full-scale step: 2.5 um
* units left 0.06 % at 0.8 ns at ss_hot and ff_cold, and the 4 um unit's
* lower thermal resistance leaves 0.045 %. Shorter emitters also go into
* quasi-saturation at ss_hot, where the pair carries 0.3 V of forward base-
* collector bias. Longer ones load the output further.
XQP1   OUTN  SP    EP    GND   npn13G2v      Nx=1     le=4u           $ 3 mA per side over 8 units
XQP2   OUTN  SP    EP    GND   npn13G2v      Nx=1     le=4u           $ unit of 8
XQP3   OUTN  SP    EP    GND   npn13G2v      Nx=1     le=4u           $ unit of 8
XQP4   OUTN  SP    EP    GND   npn13G2v      Nx=1     le=4u           $ unit of 8
XQP5   OUTN  SP    EP    GND   npn13G2v      Nx=1     le=4u           $ unit of 8
XQP6   OUTN  SP    EP    GND   npn13G2v      Nx=1     le=4u           $ unit of 8
XQP7   OUTN  SP    EP    GND   npn13G2v      Nx=1     le=4u           $ unit of 8
XQP8   OUTN  SP    EP    GND   npn13G2v      Nx=1     le=4u           $ unit of 8

XQN1   OUTP  SN    EN    GND   npn13G2v      Nx=1     le=4u           $ 3 mA per side over 8 units
XQN2   OUTP  SN    EN    GND   npn13G2v      Nx=1     le=4u           $ unit of 8
XQN3   OUTP  SN    EN    GND   npn13G2v      Nx=1     le=4u           $ unit of 8
XQN4   OUTP  SN    EN    GND   npn13G2v      Nx=1     le=4u           $ unit of 8
XQN5   OUTP  SN    EN    GND   npn13G2v      Nx=1     le=4u           $ unit of 8
XQN6   OUTP  SN    EN    GND   npn13G2v      Nx=1     le=4u           $ unit of 8
XQN7   OUTP  SN    EN    GND   npn13G2v      Nx=1     le=4u           $ unit of 8
XQN8   OUTP  SN    EN    GND   npn13G2v      Nx=1     le=4u           $ unit of 8

* The degeneration carries no DC current, so it sets gm*Re without lifting
* the emitters.
XRDEG  EP    EN    GND         rsil          w=2u     l=121u          $ 2 x 213 ohm, gm*Re 24.7 at 3 mA
XRLP   VCC   OUTP  GND         rsil          w=2.5u   l=70u           $ 197 ohm for gain 0.93, 1.9 mA/um at peak
XRLN   VCC   OUTN  GND         rsil          w=2.5u   l=70u           $ 197 ohm for gain 0.93, 1.9 mA/um at peak

* ------------------------------------------------------------------------------
* Emitter sinks
* ------------------------------------------------------------------------------
* Long-channel units sized by their own HD3 with E at its floor at ss_hot
* (0.15 V hold step, full scale): 640 um x 1 um per emitter keeps the sink
* term near -62 dBc there, of opposite sign to the pair's. A wider sink puts
* more drain capacitance on E, whose zero with Re lifts the gain and the
* noise above 3 GHz.
XMKP1  EP    GK    GND   GND   sg13_hv_nmos  w=80u    l=1u     ng=8   $ 3 mA per emitter over 8 units
XMKP2  EP    GK    GND   GND   sg13_hv_nmos  w=80u    l=1u     ng=8   $ unit of 8
XMKP3  EP    GK    GND   GND   sg13_hv_nmos  w=80u    l=1u     ng=8   $ unit of 8
XMKP4  EP    GK    GND   GND   sg13_hv_nmos  w=80u    l=1u     ng=8   $ unit of 8
XMKP5  EP    GK    GND   GND   sg13_hv_nmos  w=80u    l=1u     ng=8   $ unit of 8
XMKP6  EP    GK    GND   GND   sg13_hv_nmos  w=80u    l=1u     ng=8   $ unit of 8
XMKP7  EP    GK    GND   GND   sg13_hv_nmos  w=80u    l=1u     ng=8   $ unit of 8
XMKP8  EP    GK    GND   GND   sg13_hv_nmos  w=80u    l=1u     ng=8   $ unit of 8

XMKN1  EN    GK    GND   GND   sg13_hv_nmos  w=80u    l=1u     ng=8   $ 3 mA per emitter over 8 units
XMKN2  EN    GK    GND   GND   sg13_hv_nmos  w=80u    l=1u     ng=8   $ unit of 8
XMKN3  EN    GK    GND   GND   sg13_hv_nmos  w=80u    l=1u     ng=8   $ unit of 8
XMKN4  EN    GK    GND   GND   sg13_hv_nmos  w=80u    l=1u     ng=8   $ unit of 8
XMKN5  EN    GK    GND   GND   sg13_hv_nmos  w=80u    l=1u     ng=8   $ unit of 8
XMKN6  EN    GK    GND   GND   sg13_hv_nmos  w=80u    l=1u     ng=8   $ unit of 8
XMKN7  EN    GK    GND   GND   sg13_hv_nmos  w=80u    l=1u     ng=8   $ unit of 8
XMKN8  EN    GK    GND   GND   sg13_hv_nmos  w=80u    l=1u     ng=8   $ unit of 8

XMKD   GK    GK    GND   GND   sg13_hv_nmos  w=16u    l=1u     ng=2   $ 1:5 diode, same finger as the units
XMKF   GK    VBP   VCC   VCC   sg13_hv_pmos  w=12u    l=0.5u   m=3    $ 3 bias units, 75 uA

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cwire_SP    SP    GND  10f  $ wire load
Cwire_SN    SN    GND  10f  $ wire load

* The kit has no n-well diode model, so each side's follower well (about
* 25 um x 8 um at 1.4 V reverse bias) is an estimated capacitor like the
* wire loads.
Cwell_SP    SP    GND  30f  $ follower n-well junction
Cwell_SN    SN    GND  30f  $ follower n-well junction
Cwire_EP    EP    GND  5f   $ wire load
Cwire_EN    EN    GND  5f   $ wire load
Cwire_OUTP  OUTP  GND  5f   $ wire load
Cwire_OUTN  OUTN  GND  5f   $ wire load

.ends oa
