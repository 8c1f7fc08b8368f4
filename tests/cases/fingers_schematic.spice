* schematic of the merge test: copies with m for the tail, fingers for the switch
.subckt core A H TRK VB GND
XMT  TAIL VB  GND  GND sg13_hv_nmos w=5u  l=0.5u  m=3
XMSH H    TRK TAIL GND sg13_lv_nmos w=10u l=0.13u ng=2
.ends core
