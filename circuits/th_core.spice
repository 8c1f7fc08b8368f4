* ==============================================================================
* th_core.spice  Switched emitter follower track-and-hold core
* ==============================================================================

.subckt th_core AP AN VCL TRKP TRKN HP HN VBN VCC GND

* ------------------------------------------------------------------------------
* Followers, P side
* ------------------------------------------------------------------------------
* eight unit npn13G2v, 0.5 mA each; v type because Vce reaches 1.75 V in hold
XQFP1 VCFP AP HP GND npn13G2v Nx=1 le=2.5u
XQFP2 VCFP AP HP GND npn13G2v Nx=1 le=2.5u
XQFP3 VCFP AP HP GND npn13G2v Nx=1 le=2.5u
XQFP4 VCFP AP HP GND npn13G2v Nx=1 le=2.5u
XQFP5 VCFP AP HP GND npn13G2v Nx=1 le=2.5u
XQFP6 VCFP AP HP GND npn13G2v Nx=1 le=2.5u
XQFP7 VCFP AP HP GND npn13G2v Nx=1 le=2.5u
XQFP8 VCFP AP HP GND npn13G2v Nx=1 le=2.5u

* ------------------------------------------------------------------------------
* Followers, N side
* ------------------------------------------------------------------------------
XQFN1 VCFN AN HN GND npn13G2v Nx=1 le=2.5u
XQFN2 VCFN AN HN GND npn13G2v Nx=1 le=2.5u
XQFN3 VCFN AN HN GND npn13G2v Nx=1 le=2.5u
XQFN4 VCFN AN HN GND npn13G2v Nx=1 le=2.5u
XQFN5 VCFN AN HN GND npn13G2v Nx=1 le=2.5u
XQFN6 VCFN AN HN GND npn13G2v Nx=1 le=2.5u
XQFN7 VCFN AN HN GND npn13G2v Nx=1 le=2.5u
XQFN8 VCFN AN HN GND npn13G2v Nx=1 le=2.5u

* ------------------------------------------------------------------------------
* Follower collectors
* ------------------------------------------------------------------------------
* 25 ohm per side. At the hold-to-track edge the follower recharges H from its
* dip with several mA, when its Vce would otherwise pass 2.0 V at 2.625 V.
XRCFP VCC VCFP GND rsil w=4u l=13u
XRCFN VCC VCFN GND rsil w=4u l=13u

* ------------------------------------------------------------------------------
* Hold and cross-coupled capacitors
* ------------------------------------------------------------------------------
* One 4.4 um unit (29.7 fF at typ) for both arrays, each unit its own
* instance so that each draws its own mismatch, as the drawn arrays are.
* 13 units per side, 387 fF: kT/C and the 40 ps track pole
XCHP1  HP GND cap_cmim w=4.4u l=4.4u
XCHP2  HP GND cap_cmim w=4.4u l=4.4u
XCHP3  HP GND cap_cmim w=4.4u l=4.4u
XCHP4  HP GND cap_cmim w=4.4u l=4.4u
XCHP5  HP GND cap_cmim w=4.4u l=4.4u
XCHP6  HP GND cap_cmim w=4.4u l=4.4u
XCHP7  HP GND cap_cmim w=4.4u l=4.4u
XCHP8  HP GND cap_cmim w=4.4u l=4.4u
XCHP9  HP GND cap_cmim w=4.4u l=4.4u
XCHP10 HP GND cap_cmim w=4.4u l=4.4u
XCHP11 HP GND cap_cmim w=4.4u l=4.4u
XCHP12 HP GND cap_cmim w=4.4u l=4.4u
XCHP13 HP GND cap_cmim w=4.4u l=4.4u
XCHN1  HN GND cap_cmim w=4.4u l=4.4u
XCHN2  HN GND cap_cmim w=4.4u l=4.4u
XCHN3  HN GND cap_cmim w=4.4u l=4.4u
XCHN4  HN GND cap_cmim w=4.4u l=4.4u
XCHN5  HN GND cap_cmim w=4.4u l=4.4u
XCHN6  HN GND cap_cmim w=4.4u l=4.4u
XCHN7  HN GND cap_cmim w=4.4u l=4.4u
XCHN8  HN GND cap_cmim w=4.4u l=4.4u
XCHN9  HN GND cap_cmim w=4.4u l=4.4u
XCHN10 HN GND cap_cmim w=4.4u l=4.4u
XCHN11 HN GND cap_cmim w=4.4u l=4.4u
XCHN12 HN GND cap_cmim w=4.4u l=4.4u
XCHN13 HN GND cap_cmim w=4.4u l=4.4u
* 2 units per side, 60 fF, equal to the off follower's base-emitter
* capacitance, which nulls the held gain error
XCXP1 HP AN cap_cmim w=4.4u l=4.4u
XCXP2 HP AN cap_cmim w=4.4u l=4.4u
XCXN1 HN AP cap_cmim w=4.4u l=4.4u
XCXN2 HN AP cap_cmim w=4.4u l=4.4u

* ------------------------------------------------------------------------------
* Tail steering, P side
* ------------------------------------------------------------------------------
* 4 mA at 0.35 V overdrive; lv because every terminal pair stays under 1.2 V
XMSHP HP TRKP TAILP GND sg13_lv_nmos w=40u l=0.13u ng=8
XMSAP SWAP TRKN TAILP GND sg13_lv_nmos w=40u l=0.13u ng=8
* hv cascode keeps the lv drain under 1.2 V while A swings to VCC; wide, so
* that its 4 mA Vgs leaves the lv drain 0.4 V at the low cascode gate
XMCAP AP VCASC SWAP GND sg13_hv_nmos w=160u l=0.45u ng=32
* 160 bias units, 4 mA at tt
XMTP TAILP VBN GND GND sg13_hv_nmos w=5u l=0.5u m=160

* ------------------------------------------------------------------------------
* Tail steering, N side
* ------------------------------------------------------------------------------
XMSHN HN TRKP TAILN GND sg13_lv_nmos w=40u l=0.13u ng=8
XMSAN SWAN TRKN TAILN GND sg13_lv_nmos w=40u l=0.13u ng=8
XMCAN AN VCASC SWAN GND sg13_hv_nmos w=160u l=0.45u ng=32
XMTN TAILN VBN GND GND sg13_hv_nmos w=5u l=0.5u m=160

* ------------------------------------------------------------------------------
* Cascode gate
* ------------------------------------------------------------------------------
* 0.64 VCC from an rppd divider at 100 uA. In track the off lv switch drain
* floats up to one threshold below this gate, which must stay under 1.2 V.
* The cascode gate kicks the divider at every edge. With 0.6 pF the gate sank
* by about 0.2 V in each hold, which left the tail node at 0.16 V at ss_hot
* and starved the pull-down of A, so the decoupling is 2.4 pF.
XRCT VCC VCASC GND rppd w=1u l=34u
XRCB VCASC GND GND rppd w=1u l=61u
XCCASC VCASC GND cap_cmim w=40u l=40u

* ------------------------------------------------------------------------------
* Clamps
* ------------------------------------------------------------------------------
* collectors on a rail 0.2 V below VCC keep Vce under 1.5 V
XRRAIL VCC VRAIL GND rsil w=4u l=72u
XCRAIL VRAIL GND cap_cmim w=25u l=25u
* eight units per side, up to 1.5 mA in hold at 85 C
XQCP1 VRAIL VCL AP GND npn13G2 Nx=1
XQCP2 VRAIL VCL AP GND npn13G2 Nx=1
XQCP3 VRAIL VCL AP GND npn13G2 Nx=1
XQCP4 VRAIL VCL AP GND npn13G2 Nx=1
XQCP5 VRAIL VCL AP GND npn13G2 Nx=1
XQCP6 VRAIL VCL AP GND npn13G2 Nx=1
XQCP7 VRAIL VCL AP GND npn13G2 Nx=1
XQCP8 VRAIL VCL AP GND npn13G2 Nx=1
XQCN1 VRAIL VCL AN GND npn13G2 Nx=1
XQCN2 VRAIL VCL AN GND npn13G2 Nx=1
XQCN3 VRAIL VCL AN GND npn13G2 Nx=1
XQCN4 VRAIL VCL AN GND npn13G2 Nx=1
XQCN5 VRAIL VCL AN GND npn13G2 Nx=1
XQCN6 VRAIL VCL AN GND npn13G2 Nx=1
XQCN7 VRAIL VCL AN GND npn13G2 Nx=1
XQCN8 VRAIL VCL AN GND npn13G2 Nx=1

.ends th_core
