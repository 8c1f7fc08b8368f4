th_core hold bench: held against tracked difference of the core alone
* ==============================================================================
* th_core_hold.sp  Held gain error of th_core at the ia's output level
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
VCC   vcc   0     {vdd}

* constant-gm reference as in the macro fixture, 100 uA at 27 C
Bptat nptat 0     V = 0.2*(temper+273.15)/300.15
XRref nptat nref  0 rsil w=1u l=290u            $ 2 kohm, 100 uA from 0.2 V
Vref  nref  0     0
Fref  vcc   vbn   Vref 1
XMD   vbn   vbn   0 0 sg13_hv_nmos w=5u l=0.5u m=4  $ 25 uA per unit, as the bias block
XCBN  vbn   0     cap_cmim w=26u l=26u          $ 1 pF, as the bias block's VBN

* VCL at the ia replica's 27 C level
XRCLT vcc   vcl   0 rsil w=1u l=368u            $ 0.515 V below VCC at 2.5 V
XRCLB vcl   0     0 rsil w=1u l=1418u           $ 200 uA at 2.5 V
XCCL  vcl   0     cap_cmim w=25u l=25u          $ as the replica's own decoupling

* ------------------------------------------------------------------------------
* Input through the ia's output resistance
* ------------------------------------------------------------------------------
* A sits 0.65 V x T/300 K below VCC, as the ia load drop. The difference is
* the ia's output for +0.2 V at the macro input, 2.15 x 0.2 V = 0.43 V, which
* puts AP about 0.45 V below VCC at 27 C.
Bap   sap   0     V = {vdd} - 0.65*(temper+273.15)/300.15 + 0.215
Ban   san   0     V = {vdd} - 0.65*(temper+273.15)/300.15 - 0.215
XRAP  sap   ap    0 rsil w=4u l=128u            $ 224 ohm, the ia load at mid code
XRAN  san   an    0 rsil w=4u l=128u            $ 224 ohm, the ia load at mid code

* ------------------------------------------------------------------------------
* Switch gates, 1 GS/s
* ------------------------------------------------------------------------------
* 0.2 to 1.1 V with 25 ps (10-90 %) tanh edges. Track is centred on each
* whole nanosecond, so the operating point is in track and the core samples
* 0.25 ns after it.
Btrk  trk   0     V = 0.5*(1 + tanh(14*cos(6.283185307e9*time)))
Btrkp strkp 0     V = 0.2 + 0.9*v(trk)
Btrkn strkn 0     V = 1.1 - 0.9*v(trk)
Rtrkp strkp trkp  50                            $ clock amplifier output stage
Rtrkn strkn trkn  50                            $ clock amplifier output stage

* ------------------------------------------------------------------------------
* Core and the output amplifier's input load
* ------------------------------------------------------------------------------
XDUT  ap an vcl trkp trkn hp hn vbn vcc 0 th_core
Chp   hp    0     40f                           $ oa input budget at 1 GHz
Chn   hn    0     40f                           $ oa input budget at 1 GHz

.control
set num_threads=1
save v(hp) v(hn)
tran 1p 3.8n
let hold_difference = v(hp) - v(hn)

* A failed measure keeps the value it had, so each starts from -999.
let tracked_diff_v = -999
let held_diff_v = -999
meas tran tracked_diff_v find hold_difference at=3.24n
meas tran held_diff_v find hold_difference at=3.74n
if (tracked_diff_v = -999) | (held_diff_v = -999)
  echo "error: a hold measure did not run"
  quit 1
end

let error = 100*(held_diff_v - tracked_diff_v)/tracked_diff_v
echo "held_gain_error_pct = $&error"
.endc
.end
