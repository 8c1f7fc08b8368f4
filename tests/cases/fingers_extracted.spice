* three fingers of a tail, two of a switch, wiring capacitors
.subckt core A H TRK VB GND
X0 tail VB GND GND sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=5u l=0.5u pre_layout=0
X1 GND VB tail GND sg13_hv_nmos ad=1p pd=6u as=2p ps=10u w=5u l=0.5u pre_layout=0
X2 tail VB GND GND sg13_hv_nmos ad=1p pd=6u as=0p ps=0u w=5u l=0.5u pre_layout=0
X3 H TRK tail GND sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=5u l=0.13u pre_layout=0
X4 tail TRK H GND sg13_lv_nmos ad=1.5p pd=7u as=0.5p ps=3u w=5u l=0.13u pre_layout=0
Cw0 H GND 1.5e-15
.ends core
