* ==============================================================================
* ia.spice  Gain-2 input amplifier with offset and gain trim
* ==============================================================================

.subckt ia INP INN AP AN VCL VCM MUTEP MUTEN
+ OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 GAIN4 GAIN3 GAIN2 GAIN1 GAIN0 VBN VCC GND

* ------------------------------------------------------------------------------
* Termination
* ------------------------------------------------------------------------------
* 50 ohm per side to the common-mode centre tap
XRTP INP VCM GND rsil w=4u l=27.5u
XRTN INN VCM GND rsil w=4u l=27.5u

* ------------------------------------------------------------------------------
* Signal pair
* ------------------------------------------------------------------------------
* Eight units per side, each with its own 740 ohm degeneration (92 ohm per
* side, gm*Re 10.7 at 3 mA). The INN half drives AP so that AP is in phase
* with INP.
XQSP1 AP INN ESP1 GND npn13G2 Nx=1
XREP1 ESP1 TAIL GND rsil w=1u l=105.5u
XQSP2 AP INN ESP2 GND npn13G2 Nx=1
XREP2 ESP2 TAIL GND rsil w=1u l=105.5u
XQSP3 AP INN ESP3 GND npn13G2 Nx=1
XREP3 ESP3 TAIL GND rsil w=1u l=105.5u
XQSP4 AP INN ESP4 GND npn13G2 Nx=1
XREP4 ESP4 TAIL GND rsil w=1u l=105.5u
XQSP5 AP INN ESP5 GND npn13G2 Nx=1
XREP5 ESP5 TAIL GND rsil w=1u l=105.5u
XQSP6 AP INN ESP6 GND npn13G2 Nx=1
XREP6 ESP6 TAIL GND rsil w=1u l=105.5u
XQSP7 AP INN ESP7 GND npn13G2 Nx=1
XREP7 ESP7 TAIL GND rsil w=1u l=105.5u
XQSP8 AP INN ESP8 GND npn13G2 Nx=1
XREP8 ESP8 TAIL GND rsil w=1u l=105.5u
XQSN1 AN INP ESN1 GND npn13G2 Nx=1
XREN1 ESN1 TAIL GND rsil w=1u l=105.5u
XQSN2 AN INP ESN2 GND npn13G2 Nx=1
XREN2 ESN2 TAIL GND rsil w=1u l=105.5u
XQSN3 AN INP ESN3 GND npn13G2 Nx=1
XREN3 ESN3 TAIL GND rsil w=1u l=105.5u
XQSN4 AN INP ESN4 GND npn13G2 Nx=1
XREN4 ESN4 TAIL GND rsil w=1u l=105.5u
XQSN5 AN INP ESN5 GND npn13G2 Nx=1
XREN5 ESN5 TAIL GND rsil w=1u l=105.5u
XQSN6 AN INP ESN6 GND npn13G2 Nx=1
XREN6 ESN6 TAIL GND rsil w=1u l=105.5u
XQSN7 AN INP ESN7 GND npn13G2 Nx=1
XREN7 ESN7 TAIL GND rsil w=1u l=105.5u
XQSN8 AN INP ESN8 GND npn13G2 Nx=1
XREN8 ESN8 TAIL GND rsil w=1u l=105.5u
* 240 bias units, 6 mA at tt
XMTAIL TAIL VBN GND GND sg13_hv_nmos w=5u l=0.5u m=240

* ------------------------------------------------------------------------------
* Mute pair
* ------------------------------------------------------------------------------
* Takes the whole tail in hold. The collectors feed the load taps, not A,
* because A is pulled 0.5 V below the mute bases in hold and would saturate
* them.
* npn13G2v, because off in track they see 1.75 V collector-emitter
XQMP TAPP MUTEP TAIL GND npn13G2v Nx=4 le=2.5u
XQMN TAPN MUTEP TAIL GND npn13G2v Nx=4 le=2.5u
* MUTEN is unused here; its cap matches the MUTEP load for even clock edges
XCMUTEN MUTEN GND cap_cmim w=7u l=7u

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* 144.5 ohm upper part, trimmed down by the switched branches, and 94 ohm
* lower part: 224 ohm at mid code, 0.67 V drop at 3 mA
XRL1P VCC TAPP GND rsil w=4u l=81u
XRL2P TAPP AP GND rsil w=4u l=52.6u
XRL1N VCC TAPN GND rsil w=4u l=81u
XRL2N TAPN AN GND rsil w=4u l=52.6u

* ------------------------------------------------------------------------------
* Gain trim
* ------------------------------------------------------------------------------
* Branch k conducts 2^k steps of 51.5 uS (one 0.4 % gain step each) across
* the upper load, as one resistor so that its parasitic capacitance stays small. A code bit at 1 turns its hv PMOS off, so a higher code gives a
* higher gain.
XMGP0 GDP0 GAIN0 VCC VCC sg13_hv_pmos w=2u l=0.45u m=1
XRGP0 GDP0 TAPP GND rsil w=0.5u l=1237u
XMGP1 GDP1 GAIN1 VCC VCC sg13_hv_pmos w=2u l=0.45u m=2
XRGP1 GDP1 TAPP GND rsil w=0.5u l=618.5u
XMGP2 GDP2 GAIN2 VCC VCC sg13_hv_pmos w=2u l=0.45u m=4
XRGP2 GDP2 TAPP GND rsil w=0.5u l=309.25u
XMGP3 GDP3 GAIN3 VCC VCC sg13_hv_pmos w=2u l=0.45u m=8
XRGP3 GDP3 TAPP GND rsil w=0.5u l=154.625u
XMGP4 GDP4 GAIN4 VCC VCC sg13_hv_pmos w=2u l=0.45u m=16
XRGP4 GDP4 TAPP GND rsil w=0.5u l=77.3125u
XMGN0 GDN0 GAIN0 VCC VCC sg13_hv_pmos w=2u l=0.45u m=1
XRGN0 GDN0 TAPN GND rsil w=0.5u l=1237u
XMGN1 GDN1 GAIN1 VCC VCC sg13_hv_pmos w=2u l=0.45u m=2
XRGN1 GDN1 TAPN GND rsil w=0.5u l=618.5u
XMGN2 GDN2 GAIN2 VCC VCC sg13_hv_pmos w=2u l=0.45u m=4
XRGN2 GDN2 TAPN GND rsil w=0.5u l=309.25u
XMGN3 GDN3 GAIN3 VCC VCC sg13_hv_pmos w=2u l=0.45u m=8
XRGN3 GDN3 TAPN GND rsil w=0.5u l=154.625u
XMGN4 GDN4 GAIN4 VCC VCC sg13_hv_pmos w=2u l=0.45u m=16
XRGN4 GDN4 TAPN GND rsil w=0.5u l=77.3125u

* ------------------------------------------------------------------------------
* Offset DAC
* ------------------------------------------------------------------------------
* One bias unit (25 uA) into a 16-unit diode gives a 1.56 uA step; full
* scale 98 uA is +-21.5 mV across the loads, +-10 mV at the input. The DAC
* units are long (2u/8u, 0.3 V overdrive, about 0.8 % sigma each), because
* units in weak inversion left the 32-step bit non-monotonic.
XMDR  DPD VBN GND GND sg13_hv_nmos w=5u l=0.5u
XMDP  DPD DPD VCC VCC sg13_hv_pmos w=12u l=0.5u
XMDP2 VDAC DPD VCC VCC sg13_hv_pmos w=12u l=0.5u
XMDD  VDAC VDAC GND GND sg13_hv_nmos w=2u l=8u m=16
* A bit at 1 sinks its current from AN, so a higher code raises AP - AN.
XMDC0 DS0 VDAC GND GND sg13_hv_nmos w=2u l=8u m=1
XMDA0 AN OFS0 DS0 GND sg13_hv_nmos w=1u l=0.45u ; steers at most 50 uA, minimum hv size
XMDB0 AP OFSB0 DS0 GND sg13_hv_nmos w=1u l=0.45u ; steers at most 50 uA, minimum hv size
XMIP0 OFSB0 OFS0 VCC VCC sg13_hv_pmos w=1u l=0.45u ; code inverter, hv because the pins swing to VCC
XMIN0 OFSB0 OFS0 GND GND sg13_hv_nmos w=0.5u l=0.45u ; code inverter, hv because the pins swing to VCC
XMDC1 DS1 VDAC GND GND sg13_hv_nmos w=2u l=8u m=2
XMDA1 AN OFS1 DS1 GND sg13_hv_nmos w=1u l=0.45u ; steers at most 50 uA, minimum hv size
XMDB1 AP OFSB1 DS1 GND sg13_hv_nmos w=1u l=0.45u ; steers at most 50 uA, minimum hv size
XMIP1 OFSB1 OFS1 VCC VCC sg13_hv_pmos w=1u l=0.45u ; code inverter, hv because the pins swing to VCC
XMIN1 OFSB1 OFS1 GND GND sg13_hv_nmos w=0.5u l=0.45u ; code inverter, hv because the pins swing to VCC
XMDC2 DS2 VDAC GND GND sg13_hv_nmos w=2u l=8u m=4
XMDA2 AN OFS2 DS2 GND sg13_hv_nmos w=1u l=0.45u ; steers at most 50 uA, minimum hv size
XMDB2 AP OFSB2 DS2 GND sg13_hv_nmos w=1u l=0.45u ; steers at most 50 uA, minimum hv size
XMIP2 OFSB2 OFS2 VCC VCC sg13_hv_pmos w=1u l=0.45u ; code inverter, hv because the pins swing to VCC
XMIN2 OFSB2 OFS2 GND GND sg13_hv_nmos w=0.5u l=0.45u ; code inverter, hv because the pins swing to VCC
XMDC3 DS3 VDAC GND GND sg13_hv_nmos w=2u l=8u m=8
XMDA3 AN OFS3 DS3 GND sg13_hv_nmos w=1u l=0.45u ; steers at most 50 uA, minimum hv size
XMDB3 AP OFSB3 DS3 GND sg13_hv_nmos w=1u l=0.45u ; steers at most 50 uA, minimum hv size
XMIP3 OFSB3 OFS3 VCC VCC sg13_hv_pmos w=1u l=0.45u ; code inverter, hv because the pins swing to VCC
XMIN3 OFSB3 OFS3 GND GND sg13_hv_nmos w=0.5u l=0.45u ; code inverter, hv because the pins swing to VCC
XMDC4 DS4 VDAC GND GND sg13_hv_nmos w=2u l=8u m=16
XMDA4 AN OFS4 DS4 GND sg13_hv_nmos w=1u l=0.45u ; steers at most 50 uA, minimum hv size
XMDB4 AP OFSB4 DS4 GND sg13_hv_nmos w=1u l=0.45u ; steers at most 50 uA, minimum hv size
XMIP4 OFSB4 OFS4 VCC VCC sg13_hv_pmos w=1u l=0.45u ; code inverter, hv because the pins swing to VCC
XMIN4 OFSB4 OFS4 GND GND sg13_hv_nmos w=0.5u l=0.45u ; code inverter, hv because the pins swing to VCC
XMDC5 DS5 VDAC GND GND sg13_hv_nmos w=2u l=8u m=32
XMDA5 AN OFS5 DS5 GND sg13_hv_nmos w=1u l=0.45u ; steers at most 50 uA, minimum hv size
XMDB5 AP OFSB5 DS5 GND sg13_hv_nmos w=1u l=0.45u ; steers at most 50 uA, minimum hv size
XMIP5 OFSB5 OFS5 VCC VCC sg13_hv_pmos w=1u l=0.45u ; code inverter, hv because the pins swing to VCC
XMIN5 OFSB5 OFS5 GND GND sg13_hv_nmos w=0.5u l=0.45u ; code inverter, hv because the pins swing to VCC

* ------------------------------------------------------------------------------
* Clamp reference
* ------------------------------------------------------------------------------
* Replica of the load drop less 0.26 V: 200 uA in 1.96 kohm, 0.39 V at 27 C.
* The clamp then holds A at 27 C and above, where the follower's base-emitter
* limit in hold allows it. A held higher starts the hold-to-track dip of H
* higher, which keeps the followers under 1.95 V collector-emitter.
XMREP VCL VBN GND GND sg13_hv_nmos w=5u l=0.5u m=8
XRREP VCC VCL GND rsil w=1u l=280u
XCREP VCL GND cap_cmim w=25u l=25u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cwire_TAIL TAIL GND 5f  ; wire load
Cwire_TAPP TAPP GND 5f  ; wire load
Cwire_TAPN TAPN GND 5f  ; wire load

.ends ia
