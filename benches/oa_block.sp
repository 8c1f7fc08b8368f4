oa block bench: output amplifier alone, driven as the core drives its hold nodes
* ==============================================================================
* oa_block.sp  Output amplifier transfer, input load and settling
* ==============================================================================

.include $ROOT/netlist/cachet_track.spice
.include $ROOT/benches/fixture.sp

* The macro runs in track at zero input only to give its own H common mode.
.param ofs5=1 ofs4=0 ofs3=0 ofs2=0 ofs1=0 ofs0=0
.param gain4=1 gain3=0 gain2=0 gain1=0 gain0=0
.param clk_run=0 clk_track=1
Vlevel level 0 DC 0

* ------------------------------------------------------------------------------
* Reference and bias for the oa under test
* ------------------------------------------------------------------------------
* Same constant-gm reference as the fixture, on its own bias block.
Bptat_oa   nptat_oa 0        V = 0.2*(temper+273.15)/300.15
XRref_oa   nptat_oa nref_oa  0 rsil w=1u l=290u
Vref_oa    nref_oa  0        0
Firef_oa   vcc      iref_oa  Vref_oa 1
Xbias_oa   iref_oa vbn_oa vbp_oa vcm_oa vcc 0 bias
* supply current of the oa alone
Voa        vcc      vcc_oa   0

* ------------------------------------------------------------------------------
* Hold-node drive
* ------------------------------------------------------------------------------
* As in the core, a low source impedance (the follower's 1/gm, 10 ohm) drives
* C_H, here through a bench switch that opens at each hold edge so that H
* floats and the oa's own input current acts on it. Vhcm is set from the
* macro before any analysis. The PWL sources start at zero and are written
* only for the transient, so the operating points, the sweep and the AC runs
* see the switch closed and the DC sources alone.
Vhcm       hcm      0        DC 1.0
Vdiff_dc   hdiff_dc 0        DC 0 AC 1
Vdiff_tran hdiff    hdiff_dc PWL(0 0 1n 0)
Vcm_tran   hcmw     0        PWL(0 0 1n 0)
Vhold      hold     0        PWL(0 1 1n 1)
Bsrc_p     hsrc_p   0        V = v(hcm) + v(hcmw) + 0.5*v(hdiff)
Bsrc_n     hsrc_n   0        V = v(hcm) + v(hcmw) - 0.5*v(hdiff)
Rsrc_p     hsrc_p   hsw_p    10
Rsrc_n     hsrc_n   hsw_n    10
Bsw_p      hsw_p    hp       I = v(hsw_p, hp)*(1e-12 + 100*v(hold))
Bsw_n      hsw_n    hn       I = v(hsw_n, hn)*(1e-12 + 100*v(hold))

* C_H of 387 fF at typ as in th_core, and the top level's wire to the oa
XCH_p      hp       0        cap_cmim w=16u l=16u
XCH_n      hn       0        cap_cmim w=16u l=16u
Cwire_hp   hp       0        10f
Cwire_hn   hn       0        10f

* ------------------------------------------------------------------------------
* oa under test and its ADC load
* ------------------------------------------------------------------------------
* Vpin_p reads the current into the oa's own HP pin, without C_H.
Vpin_p     hp       hp_pin   0
XOA hp_pin hn outp_oa outn_oa vbn_oa vbp_oa vcc_oa 0 oa
Cwire_outp outp_oa  0        10f
Cwire_outn outn_oa  0        10f
Cload_p    outp_oa  0        200f
Cload_n    outn_oa  0        200f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the macro's H common mode in track at zero input
op
let hcm_track = 0.5*(v(xdut.hp) + v(xdut.hn))
let hcm_hold = hcm_track - 0.15
echo "hcm_track_v = $&hcm_track"
echo "hcm_hold_v = $&hcm_hold"
set hcm_track = $&hcm_track
set hcm_hold = $&hcm_hold

* Then the macro is switched off and cut from its sources. Every later
* operating point runs gmin stepping over the whole circuit, and the
* macro's clock amplifier fails it at ss_hot once the oa moves.
let supply = v(vcc)
set supply = $&supply
alter vsup dc=$supply
alter rclkp 1e12
alter rclkn 1e12
alter rsigp 1e12
alter rsign 1e12

* supply and input load at the track common mode
alter vhcm dc=$hcm_track
op
let supply_track = 1e3*i(voa)
echo "supply_track_ma = $&supply_track"
ac lin 1 1e9 1e9
let cin_track = 1e15*imag(i(vpin_p)/v(hp_pin))/(2*pi*frequency)
let cin_track_r = real(cin_track)
echo "cin_track_ff = $&cin_track_r"

* transfer, supply and input load with the hold step applied
alter vhcm dc=$hcm_hold
op
let supply_hold = 1e3*i(voa)
echo "supply_hold_ma = $&supply_hold"
ac lin 1 1e9 1e9
let cin_hold = 1e15*imag(i(vpin_p)/v(hp_pin))/(2*pi*frequency)
let cin_hold_r = real(cin_hold)
echo "cin_hold_ff = $&cin_hold_r"
dc vdiff_dc -0.45 0.45 0.002
wrdata oa_transfer.txt v(hp) v(hn) v(outp_oa) v(outn_oa) v(xoa.sp) v(xoa.sn) v(xoa.ep) v(xoa.en)

* Full-scale changes on H at the track common mode, starting from a held
* -0.4255 V in its thermal steady state. Each track edge (2 and 9 ns) carries
* a common-mode dip of 0.1 V that recovers within 0.3 ns.
alter vhcm dc=$hcm_track
alter vdiff_dc dc=-0.4255
alter @vdiff_tran[pwl] = [ 0 0 2.18e-9 0 2.20e-9 0.851 9.18e-9 0.851 9.20e-9 0 16e-9 0 ]
alter @vcm_tran[pwl] = [ 0 0 2.0e-9 0 2.1e-9 -0.1 2.3e-9 0 9.0e-9 0 9.1e-9 -0.1 9.3e-9 0 16e-9 0 ]
alter @vhold[pwl] = [ 0 1 0.1e-9 1 0.12e-9 0 2.0e-9 0 2.02e-9 1 2.5e-9 1 2.52e-9 0 9.0e-9 0 9.02e-9 1 9.5e-9 1 9.52e-9 0 16e-9 0 ]
save v(hp) v(hn) v(outp_oa) v(outn_oa) v(xoa.sp) v(xoa.sn)
tran 2p 16n
wrdata oa_settling.txt v(hp) v(hn) v(outp_oa) v(outn_oa) v(xoa.sp) v(xoa.sn)

* Final values. The pair's thermal time constant is about 8 ns, so the output
* is still moving at the end of each hold. The final value is the operating
* point with H held where it floated to at the read instant, where
* self-heating has settled.
meas tran hp_rise find v(hp) at=2.99e-9
meas tran hn_rise find v(hn) at=2.99e-9
meas tran hp_fall find v(hp) at=9.99e-9
meas tran hn_fall find v(hn) at=9.99e-9
let h_cm_rise = 0.5*(hp_rise + hn_rise)
let h_diff_rise = hp_rise - hn_rise
let h_cm_fall = 0.5*(hp_fall + hn_fall)
let h_diff_fall = hp_fall - hn_fall
set h_cm_rise = $&h_cm_rise
set h_diff_rise = $&h_diff_rise
set h_cm_fall = $&h_cm_fall
set h_diff_fall = $&h_diff_fall
alter vhcm dc=$h_cm_rise
alter vdiff_dc dc=$h_diff_rise
op
let final_rise = v(outp_oa) - v(outn_oa)
echo "final_rise_v = $&final_rise"
alter vhcm dc=$h_cm_fall
alter vdiff_dc dc=$h_diff_fall
op
let final_fall = v(outp_oa) - v(outn_oa)
echo "final_fall_v = $&final_fall"
.endc
.end
