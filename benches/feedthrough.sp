feedthrough bench: clock held in hold, 980 MHz full-scale input
* ==============================================================================
* feedthrough.sp  Input tone leaking through the held core
* ==============================================================================

.include $ROOT/netlist/cachet_track.spice
.include $ROOT/benches/fixture.sp

* mid codes, before trim
.param ofs5=1 ofs4=0 ofs3=0 ofs2=0 ofs1=0 ofs0=0
.param gain4=1 gain3=0 gain2=0 gain1=0 gain0=0

* one track phase, then hold from 1 ns on
.param clk_run=0 clk_once=1

* 980 MHz at full scale, 0.2 V peak differential at the pins
Vlevel level 0 DC 0 SIN(0 0.2 980e6)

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

save v(inp) v(inn) v(outp) v(outn)
tran 5p 53n
set wr_singlescale
set wr_vecnames
wrdata feedthrough.txt v(inp) v(inn) v(outp) v(outn)
.endc
.end
