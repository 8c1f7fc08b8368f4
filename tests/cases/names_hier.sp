names_hier: two-level hierarchy of kit transistors for node naming
* ==============================================================================
* names_hier.sp  Kit transistors in a two-level hierarchy
* ==============================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.global vglob

* ------------------------------------------------------------------------------
* Inner level
* ------------------------------------------------------------------------------
.subckt pair col base emit gnd
XQA col base emit gnd npn13G2 Nx=1
XQB col base tail gnd
* comment between a line and its continuation
+ npn13G2v Nx=1           ; emitter on the local tail
XMN col base tail GND sg13_lv_nmos w = 1u l = 0.13u $ spaced parameters
Etail tail 0 emit 0 0.5
Rtop base sense 1k
Rbot sense gnd 1k
Rbus base b[1] 1k
Rglob b[1] vglob 1k
.ends pair

* ------------------------------------------------------------------------------
* Outer level
* ------------------------------------------------------------------------------
.SUBCKT Stage Out In Bias Sub
XPAIR Out In Bias Sub PAIR
XMP Ref In Out Out sg13_hv_pmos w=1u l=0.45u m=1
Eref Ref 0 In 0 0.25
XRload Out Ref 0 rsil w=1u l=10u
XCref Ref 0 cap_cmim w=5u l=5u
.ENDS

* ------------------------------------------------------------------------------
* Top level
* ------------------------------------------------------------------------------
Vc    vc    0 1.2
Vb    vb    0 0.8
Ve    ve    0 0.2
Vsub  vsub  0 0.3
Vglob vglob 0 0.4
X1 vc vb ve vsub stage
XQT vc vb 0 0
+ npn13G2 Nx=1

.control
set num_threads=1
save all
dc Vc 1.0 1.2 0.1
write names_hier.raw
.endc
.end
