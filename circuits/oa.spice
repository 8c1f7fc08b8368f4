* ==============================================================================
* oa.spice  Output amplifier with PMOS level shift
* ==============================================================================

.subckt oa HP HN OUTP OUTN VBN VBP VCC GND

* ------------------------------------------------------------------------------
* Source followers
* ------------------------------------------------------------------------------
* Each follower has its own well with the bulk on its source, so S = H + |Vgs|
* carries no body effect.
XMFP0  GND   HP   SP    SP    sg13_hv_pmos  w=10u   l=0.4u    m=4    $ 360u per side, |Vgs| 0.85 V at 85 C
XMFP1  GND   HP   SP    SP    sg13_hv_pmos  w=10u   l=0.4u    m=4    $ unit of 9
XMFP2  GND   HP   SP    SP    sg13_hv_pmos  w=10u   l=0.4u    m=4    $ unit of 9
XMFP3  GND   HP   SP    SP    sg13_hv_pmos  w=10u   l=0.4u    m=4    $ unit of 9
XMFP4  GND   HP   SP    SP    sg13_hv_pmos  w=10u   l=0.4u    m=4    $ unit of 9
XMFP5  GND   HP   SP    SP    sg13_hv_pmos  w=10u   l=0.4u    m=4    $ unit of 9
XMFP6  GND   HP   SP    SP    sg13_hv_pmos  w=10u   l=0.4u    m=4    $ unit of 9
XMFP7  GND   HP   SP    SP    sg13_hv_pmos  w=10u   l=0.4u    m=4    $ unit of 9
XMFP8  GND   HP   SP    SP    sg13_hv_pmos  w=10u   l=0.4u    m=4    $ unit of 9
XMSP   SP    VBP  VCC   VCC   sg13_hv_pmos  w=12u   l=0.5u    m=40   $ 1 mA from 40 VBP units

XMFN0  GND   HN   SN    SN    sg13_hv_pmos  w=10u   l=0.4u    m=4    $ 360u per side, |Vgs| 0.85 V at 85 C
XMFN1  GND   HN   SN    SN    sg13_hv_pmos  w=10u   l=0.4u    m=4    $ unit of 9
XMFN2  GND   HN   SN    SN    sg13_hv_pmos  w=10u   l=0.4u    m=4    $ unit of 9
XMFN3  GND   HN   SN    SN    sg13_hv_pmos  w=10u   l=0.4u    m=4    $ unit of 9
XMFN4  GND   HN   SN    SN    sg13_hv_pmos  w=10u   l=0.4u    m=4    $ unit of 9
XMFN5  GND   HN   SN    SN    sg13_hv_pmos  w=10u   l=0.4u    m=4    $ unit of 9
XMFN6  GND   HN   SN    SN    sg13_hv_pmos  w=10u   l=0.4u    m=4    $ unit of 9
XMFN7  GND   HN   SN    SN    sg13_hv_pmos  w=10u   l=0.4u    m=4    $ unit of 9
XMFN8  GND   HN   SN    SN    sg13_hv_pmos  w=10u   l=0.4u    m=4    $ unit of 9
XMSN   SN    VBP  VCC   VCC   sg13_hv_pmos  w=12u   l=0.5u    m=40   $ 1 mA from 40 VBP units

* ------------------------------------------------------------------------------
* Degenerated pair
* ------------------------------------------------------------------------------
* The pair is npn13G2v. A 0.15 V common-mode hold step on the lowest held value
* takes it to 1.6 V collector-emitter at -40 C, above the npn13G2 limit of 1.5 V.
XQP0   OUTN  SP   EP    GND   npn13G2v      Nx=2    le=2.5u          $ 2.75 mA per side over 8 units
XQP1   OUTN  SP   EP    GND   npn13G2v      Nx=2    le=2.5u          $ unit of 8
XQP2   OUTN  SP   EP    GND   npn13G2v      Nx=2    le=2.5u          $ unit of 8
XQP3   OUTN  SP   EP    GND   npn13G2v      Nx=2    le=2.5u          $ unit of 8
XQP4   OUTN  SP   EP    GND   npn13G2v      Nx=2    le=2.5u          $ unit of 8
XQP5   OUTN  SP   EP    GND   npn13G2v      Nx=2    le=2.5u          $ unit of 8
XQP6   OUTN  SP   EP    GND   npn13G2v      Nx=2    le=2.5u          $ unit of 8
XQP7   OUTN  SP   EP    GND   npn13G2v      Nx=2    le=2.5u          $ unit of 8

XQN0   OUTP  SN   EN    GND   npn13G2v      Nx=2    le=2.5u          $ 2.75 mA per side over 8 units
XQN1   OUTP  SN   EN    GND   npn13G2v      Nx=2    le=2.5u          $ unit of 8
XQN2   OUTP  SN   EN    GND   npn13G2v      Nx=2    le=2.5u          $ unit of 8
XQN3   OUTP  SN   EN    GND   npn13G2v      Nx=2    le=2.5u          $ unit of 8
XQN4   OUTP  SN   EN    GND   npn13G2v      Nx=2    le=2.5u          $ unit of 8
XQN5   OUTP  SN   EN    GND   npn13G2v      Nx=2    le=2.5u          $ unit of 8
XQN6   OUTP  SN   EN    GND   npn13G2v      Nx=2    le=2.5u          $ unit of 8
XQN7   OUTP  SN   EN    GND   npn13G2v      Nx=2    le=2.5u          $ unit of 8

XREP   EP    TAIL GND         rsil          w=4u    l=102.26u        $ 181 ohm, gm*Re 19
XREN   EN    TAIL GND         rsil          w=4u    l=102.26u        $ 181 ohm, gm*Re 19
XRLN   VCC   OUTN GND         rsil          w=4u    l=104u           $ 0.49 V drop at 27 C
XRLP   VCC   OUTP GND         rsil          w=4u    l=104u           $ 0.49 V drop at 27 C
XMT    TAIL  VBN  GND   GND   sg13_hv_nmos  w=5u    l=0.5u    m=224  $ 5.5 mA at 0.6 V drain

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cwire_SP    SP    GND  10f  $ wire load
Cwire_SN    SN    GND  10f  $ wire load
Cwire_TAIL  TAIL  GND  10f  $ wire load
Cwire_OUTP  OUTP  GND  10f  $ wire load
Cwire_OUTN  OUTN  GND  10f  $ wire load

.ends oa
