step bench: full-scale steps both ways, held value at the next sample
* ==============================================================================
* step.sp  Full-scale input steps just after the track edge
* ==============================================================================

.include $ROOT/netlist/cachet_track.spice
.include $ROOT/benches/fixture.sp

* mid codes, before trim
.param ofs5=1 ofs4=0 ofs3=0 ofs2=0 ofs1=0 ofs0=0
.param gain4=1 gain3=0 gain2=0 gain1=0 gain0=0

* ------------------------------------------------------------------------------
* Steps
* ------------------------------------------------------------------------------
* -0.2 V to +0.2 V differential at the pins, then back, each 50 ps after the
* core's own hold-to-track edge; the times are set once that edge is measured.
Vlevel level 0 DC 0 PWL(0 -0.2 3.55n -0.2 3.57n 0.2 7.55n 0.2 7.57n -0.2)

.control
set num_threads=1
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

* the core's hold-to-track edge that follows the pins' edge at 1.5 ns
save v(xdut.trkp)
tran 5p 2.5n
meas tran track_edge when v(xdut.trkp)=0.55 rise=1 td=1n
let up = track_edge + 2e-9 + 50e-12
let up_end = up + 20e-12
let down = up + 4e-9
let down_end = down + 20e-12
alter @vlevel[pwl] = [ 0 -0.2 $&up -0.2 $&up_end 0.2 $&down 0.2 $&down_end -0.2 ]

save v(inp) v(inn) v(outp) v(outn) v(xdut.trkp)
tran 2p 12.2n
set wr_singlescale
set wr_vecnames
wrdata step.txt v(inp) v(inn) v(outp) v(outn) v(xdut.trkp)
.endc
.end
