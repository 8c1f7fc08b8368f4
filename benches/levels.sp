levels bench: node levels and margins in track and hold, and the track-edge dip
* ==============================================================================
* levels.sp  DC levels over the input range and the H dip
* ==============================================================================

.include $ROOT/netlist/cachet_track.spice
.include $ROOT/benches/fixture.sp

* mid codes, before trim
.param ofs5=1 ofs4=0 ofs3=0 ofs2=0 ofs1=0 ofs0=0
.param gain4=1 gain3=0 gain2=0 gain1=0 gain0=0

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* DC for the track sweep; in the transient -0.2 V, then +0.2 V from 3.6 ns,
* so each side's H starts track phases from its lowest held value.
Vlevel level 0 DC 0 PWL(0 -0.2 3.6n -0.2 3.62n 0.2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* drive calibration from the pin change that vcal makes, so that the level's
* own value at time zero does not enter
op
let pins_zero = v(inp) - v(inn)
set pins_zero = $&pins_zero
alter vcal dc=0.05
op
let drive_scale = 0.05 / (v(inp) - v(inn) - $pins_zero)
alterparam drive = $&drive_scale
alter vcal dc=0
reset

* track, clock held
alterparam clk_run=0
alterparam clk_track=1
reset
dc vlevel -0.2 0.2 0.02
wrdata levels_track.txt v(vccm) v(inp) v(inn) v(xdut.ap) v(xdut.an) v(xdut.hp) v(xdut.hn) v(xdut.xth_core.tailp) v(xdut.xth_core.tailn) v(xdut.xoa.sp) v(xdut.xoa.sn) v(xdut.xoa.ep) v(xdut.xoa.en) v(outp) v(outn)

* hold levels and the dip, clock running
alterparam clk_run=1
alterparam clk_track=0
reset
save v(inp) v(inn) v(xdut.ap) v(xdut.an) v(xdut.hp) v(xdut.hn) v(xdut.trkp)
tran 2p 7.6n
wrdata levels_tran.txt v(inp) v(inn) v(xdut.ap) v(xdut.an) v(xdut.hp) v(xdut.hn) v(xdut.trkp)
.endc
.end
